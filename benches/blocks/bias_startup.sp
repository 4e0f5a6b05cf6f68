* taifilt bias, supply ramp from 0 V
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=0.6

.include ../../circuits/bias.sp

vsupply vdd 0 pwl(0 0 100u {vdd})
ireference 0 iref 10n
rreference iref 0 10G

* DDCC bias diodes and input stages
vprobe1 ib1 ld1 0
xload1 ld1 ld1 0 0 sg13_lv_nmos w=2u l=20u
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=20u
xload3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=20u
xload4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=20u
rrail vsrc 0 {(vdd/2+0.1)/500n}

xbias vdd 0 iref ib1 ib2 ib3 ib4 vcm vsrc vsrc bias

.control
set num_threads=1
option method=gear reltol=1e-4
save vdd vcm vsrc vprobe1#branch
tran 1u 3m 0 2u

* settle against the values at the end of the run
let offset = v(vsrc) - v(vcm)
meas tran offset_end find offset at=3m
meas tran vcm_end find v(vcm) at=3m
meas tran ib1_end find i(vprobe1) at=3m
let offset_error = abs(offset - offset_end)
let vcm_error = abs(v(vcm) - vcm_end)
let ib1_error = abs(i(vprobe1) / ib1_end - 1)
meas tran offset_settle_s when offset_error=5m fall=last
meas tran vcm_settle_s when vcm_error=5m fall=last
meas tran ib1_settle_s when ib1_error=0.01 fall=last
let offset_mv = offset_end * 1e3
let ib1_na = ib1_end * 1e9
compose settle_times values $&offset_settle_s $&vcm_settle_s $&ib1_settle_s
let settle_us = vecmax(settle_times) * 1e6
echo "offset_mv = $&offset_mv"
echo "ib1_na = $&ib1_na"
echo "settle_us = $&settle_us"
.endc

.end
