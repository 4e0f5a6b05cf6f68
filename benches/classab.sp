taifilt class-AB quiescent current of one DDCC in the filter
.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/biquad.sp
.include $ROOT/circuits/filter.sp
.include $ROOT/benches/stage_filter.sp
.csparam opened_stage={stage}

* Nominal current of one half's class-AB stage, from the DDCC design note
.param iq_nominal=39.2n
.param trim_code=10
.csparam nominal={iq_nominal}

vsupply vdd 0 {vdd}
xreference vdd iref reference_source
xbias vdd 0 iref ib1 ib2 ib3 ib4 vcm vsrc vsrc bias
xcode 0 t0 t1 t2 t3 t4 code_source code={trim_code}
vpreset preset_source 0 0
rpreset preset_source preset 1k
vd sp sn 0
xinput 0 sp sn inp inn input_network
xload 0 outp outn output_load

.control
set num_threads=1

* average the quiescent current over a short settled transient
tran 10u 2m
meas tran iq_p avg i(vsupplyp) from=1m to=2m
meas tran iq_n avg i(vsupplyn) from=1m to=2m
let iq_ratio_p = iq_p/nominal
let iq_ratio_n = iq_n/nominal
echo "iq_ratio_p = $&iq_ratio_p"
echo "iq_ratio_n = $&iq_ratio_n"
.endc
.end
