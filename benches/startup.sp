taifilt power-up settling
.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/biquad.sp
.include $ROOT/circuits/filter.sp
.include $ROOT/circuits/taifilt.sp
.param trim_code=10

* Ramp the supply from 0 V in 100 us and release preset 1 ms after the ramp.
* The DC value of each source is its settled one, which the operating point uses.
vsupply vdd 0 dc {vdd} pwl(0 0 100u {vdd})
vpreset preset_source 0 dc 0 pwl(0 0 100u {vdd} 1.1m {vdd} 1.1002m 0)
rpreset preset_source preset 1k

* Load the preset net with its wire to the four DDCCs. Without it the slow corner stops
* on a timestep too small at the end of the supply ramp.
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
vd sp sn 0
xinput 0 sp sn inp inn input_network
xload 0 outp outn output_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settle against the operating point of the same sample, in both modes
* Cap the step at 5 us. At 20 us the slow corner stops on a timestep too small just after
* the supply ramp.
op
tran 10u 12m 0 5u
let common = (v(outp)+v(outn))/2 - v(xtop.vcm) - ((op1.v(outp)+op1.v(outn))/2 - op1.v(xtop.vcm))
let differential = v(outp) - v(outn) - (op1.v(outp) - op1.v(outn))
wrdata startup.dat common differential
.endc
.end
