taifilt THD for 200 mVpp differential at 10 Hz
.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/biquad.sp
.include $ROOT/circuits/filter.sp
.param trim_code=10

vsupply vdd 0 {vdd}
xreference vdd iref reference_source
xbias vdd 0 iref ib1 ib2 ib3 ib4 vcm vsrc vsrc bias
xfilter vdd vsrc 0 ib1 ib2 ib3 ib4 vcm preset inp inn outp outn t0 t1 t2 t3 t4 filter
xcode 0 t0 t1 t2 t3 t4 code_source code={trim_code}
vpreset preset_source 0 0
rpreset preset_source preset 1k
vd sp sn dc 0 sin(0 0.1 10)
xinput 0 sp sn inp inn input_network
xload 0 outp outn output_load

* Start Newton near mid-supply. With ss transistors at 0 C and 0.9 V the search from a dead
* circuit found no operating point for the transient, and an op alone stopped at vcm 0.29 V
* with both outputs near vss.
.nodeset v(vcm)={vdd/2} v(vsrc)={vdd/2+0.08} v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(xfilter.midp)={vdd/2} v(xfilter.midn)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settle one period, keep two
tran 20u 300m 0 100u
let output = v(outp)-v(outn)
wrdata thd.dat output
.endc
.end
