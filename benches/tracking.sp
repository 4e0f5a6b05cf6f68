taifilt filter cutoff against the replica's RC over the trim bits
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
vd sp sn dc 0 ac 1
xinput 0 sp sn inp inn input_network
xload 0 outp outn output_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the reference code and each single bit
foreach code 10 1 2 4 8 16
  alterparam trim_code = $code
  reset
  ac dec 40 0.5 2k
  let gain_db = db(v(outp)-v(outn))
  wrdata tracking_$code gain_db
end
.endc
.end
