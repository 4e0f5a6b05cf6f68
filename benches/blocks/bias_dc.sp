* taifilt bias, supply sweep
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=0.6
.param iload=500n

.include ../../circuits/bias.sp

vsupply vdd 0 {vdd}

* reference, 10 nA into the pin from a source with 10 Gohm in parallel
ireference 0 iref 10n
rreference iref 0 10G

* DDCC bias diodes behind current probes
vprobe1 ib1 ld1 0
vprobe2 ib2 ld2 0
vprobe3 ib3 ld3 0
vprobe4 ib4 ld4 0
xload1 ld1 ld1 0 0 sg13_lv_nmos w=2u l=20u
xload2 ld2 ld2 0 0 sg13_lv_nmos w=2u l=20u
xload3 ld3 ld3 0 0 sg13_lv_nmos w=2u l=20u
xload4 ld4 ld4 0 0 sg13_lv_nmos w=2u l=20u

* four DDCC input stages at 14 nA bias (about 0.5 uA) as a resistor drawing iload at 0.6 V
vprobe_rail vsrc rail 0
rrail rail 0 {0.4/iload}

xbias vdd 0 iref ib1 ib2 ib3 ib4 vcm vsrc vsrc bias

.control
set num_threads=1
dc vsupply 0.55 0.9 0.05

* derive the figures
let ib1_na = i(vprobe1) * 1e9
let ib4_na = i(vprobe4) * 1e9
let vcm_v = v(vcm)
let offset_mv = (v(vsrc) - v(vcm)) * 1e3
let rail_na = i(vprobe_rail) * 1e9
let supply_na = -i(vsupply) * 1e9
let own_na = supply_na - rail_na - (i(vprobe1) + i(vprobe2) + i(vprobe3) + i(vprobe4)) * 1e9
print ib1_na ib4_na vcm_v offset_mv
print rail_na supply_na own_na

* summarise over the sweep
meas dc ib_min_na min ib1_na
meas dc ib_max_na max ib1_na
meas dc offset_min_mv min offset_mv
meas dc offset_max_mv max offset_mv
meas dc vcm_typ_v find vcm_v at=0.6
meas dc own_typ_na find own_na at=0.6
meas dc own_max_na max own_na
.endc

.end
