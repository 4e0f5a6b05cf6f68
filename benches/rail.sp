taifilt input-stage rail loop margin under the filter load
.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/biquad.sp
.include $ROOT/circuits/filter.sp
.param trim_code=10

vsupply vdd 0 {vdd}
xreference vdd iref reference_source
xbias vdd 0 iref ib1 ib2 ib3 ib4 vcm vsrc sense bias
vinject sense vsrc dc 0 ac 1
xfilter vdd vsrc 0 ib1 ib2 ib3 ib4 vcm preset inp inn outp outn t0 t1 t2 t3 t4 filter
xcode 0 t0 t1 t2 t3 t4 code_source code={trim_code}
vpreset preset_source 0 0
rpreset preset_source preset 1k
vd sp sn 0
xinput 0 sp sn inp inn input_network
xload 0 outp outn output_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* break the loop at the regulator's sense input
ac dec 40 1 100meg
let loop_gain = -v(vsrc)/v(sense)
let mag_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
wrdata rail.dat mag_db phase_deg
.endc
.end
