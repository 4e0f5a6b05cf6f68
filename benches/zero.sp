taifilt residual zero of each integrator in the loaded filter
.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/biquad.sp
.include $ROOT/circuits/filter.sp
.param trim_code=31

* section with the z output of each DDCC brought out for a sense source
.subckt sensed_biquad vdd vsrc vss ib1 ib2 vcm preset inp inn outp outn x1p x1n x2p x2n
+ d1p d1n z1p z1n d2p d2n t0 t1 t2 t3 t4 r1_units=16 r2_units=4 rq_units=4.328 c2_units=15
xd1 vdd vsrc vss ib1 vcm cms1 preset inp inn outp outn x1p x1n x1p x1n d1p d1n vdd vdd ddcc
xd2 vdd vsrc vss ib2 vcm cms2 preset z1p z1n vcm vcm x2p x2n x2p x2n d2p d2n vdd vdd ddcc
xrc vdd vss x1p x1n z1p z1n x2p x2n outp outn cms1 cms2 t0 t1 t2 t3 t4 biquad_rc
+ r1_units={r1_units} r2_units={r2_units} rq_units={rq_units} c2_units={c2_units}
.ends

vsupply vdd 0 {vdd}
xreference vdd iref reference_source
xbias vdd 0 iref ib1 ib2 ib3 ib4 vcm vsrc vsrc bias
xa vdd vsrc 0 ib1 ib2 vcm preset inp inn z2p z2n x1p x1n x2p x2n
+ d1p d1n z1p z1n d2p d2n t0 t1 t2 t3 t4 sensed_biquad
+ r1_units={section_a_r1} r2_units={section_a_r2} rq_units={section_a_rq} c2_units={section_a_c2}
xb vdd vsrc 0 ib3 ib4 vcm preset z2p z2n z4p z4n x3p x3n x4p x4n
+ d3p d3n z3p z3n d4p d4n t0 t1 t2 t3 t4 sensed_biquad
+ r1_units={section_b_r1} r2_units={section_b_r2} rq_units={section_b_rq} c2_units={section_b_c2}
* Sense each z current on 1 ohm. With 0 V sources in their place the operating point at slow
* fell back to ngspice's transient one.
rsense1p d1p z1p 1
rsense1n d1n z1n 1
rsense2p d2p z2p 1
rsense2n d2n z2n 1
rsense3p d3p z3p 1
rsense3n d3n z3n 1
rsense4p d4p z4p 1
rsense4n d4n z4n 1
xcode 0 t0 t1 t2 t3 t4 code_source code={trim_code}
vpreset preset_source 0 0
rpreset preset_source preset 1k
vd sp sn dc 0 ac 1
xinput 0 sp sn inp inn input_network
xload 0 z4p z4n output_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1 100k

* write the z over x admittance of each DDCC
foreach stage 1 2 3 4
  let admittance = (v(d{$stage}p)-v(z{$stage}p)-v(d{$stage}n)+v(z{$stage}n))/(v(x{$stage}p)-v(x{$stage}n))
  let y_re = real(admittance)
  let y_im = imag(admittance)
  wrdata admittance_$stage y_re y_im
end
.endc
.end
