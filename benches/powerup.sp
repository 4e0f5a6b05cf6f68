taifilt gain and offset after a power-up with no operating point
.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/biquad.sp
.include $ROOT/circuits/filter.sp
.include $ROOT/circuits/taifilt.sp
.param trim_code=10

* Ramp the supply from 0 V in 100 us and release preset 1 ms after the ramp. Step the
* differential input by 20 mV at 4 ms, once the output has settled.
vsupply vdd 0 pwl(0 0 100u {vdd})
vpreset preset_source 0 pwl(0 0 100u {vdd} 1.1m {vdd} 1.1002m 0)
rpreset preset_source preset 1k
cpreset preset 0 100f
xreference vdd iref reference_source
xtop vdd 0 iref inp inn outp outn preset charge discharge strobe enable compare t0 t1 t2 t3 t4 taifilt
xcode 0 t0 t1 t2 t3 t4 code_source code={trim_code}
vidle idle 0 0
rcharge idle charge 1k
rdischarge idle discharge 1k
rstrobe idle strobe 1k
renable idle enable 1k
ccompare compare 0 5f
vd sp sn pwl(0 0 4m 0 4.01m 20m)
xinput 0 sp sn inp inn input_network
xload 0 outp outn output_load

.control
set num_threads=1

* power up from a dead supply, then read the offset before the step and the gain after it
* A 2 us first step keeps the slow corner from a timestep too small at the end of the ramp.
tran 2u 20m 0 5u
let output = v(outp)-v(outn)
let common = (v(outp)+v(outn))/2-v(xtop.vcm)
meas tran output_before find output at=3.9m
meas tran output_after find output at=19.9m
meas tran common_before find common at=3.9m
let gain_db = 20*log10(abs(output_after-output_before)/20m)
let offset_mv = 1000*output_before
let out_cm_offset_mv = 1000*common_before
echo "gain_db = $&gain_db"
echo "offset_mv = $&offset_mv"
echo "out_cm_offset_mv = $&out_cm_offset_mv"
.endc
.end
