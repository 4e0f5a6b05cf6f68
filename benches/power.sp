taifilt supply power with calibration idle
.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/biquad.sp
.include $ROOT/circuits/filter.sp
.include $ROOT/circuits/taifilt.sp
.param trim_code=10
.csparam supply={vdd}

vsupply vdd 0 {vdd}
xreference vdd iref reference_source
xtop vdd 0 iref inp inn outp outn preset charge discharge strobe enable compare t0 t1 t2 t3 t4 taifilt
xcode 0 t0 t1 t2 t3 t4 code_source code={trim_code}
vidle idle 0 0
rpreset idle preset 1k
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

* average the supply current once settled
tran 10u 3m
meas tran supply_current avg i(vsupply) from=2m to=3m
* The supply current already carries the 10 nA reference, which flows from vdd into iref.
let p_uw = -supply*supply_current*1e6
echo "p_uw = $&p_uw"
.endc
.end
