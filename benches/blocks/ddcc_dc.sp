* DDCC DC figures: follower gain, current gain, Rz, class-AB Iq, bulk level
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=0.6
.include ../../circuits/ddcc.sp

* supplies and bias
vdd vdd 0 {vdd}
vxp vdd vddxp 0
vxn vdd vddxn 0
vcm vcm 0 {vdd/2}
vsrc vsrc 0 {vdd/2+0.1}
.param ibias_current=14n
.csparam ibias_current={ibias_current}
ib vdd ibias {ibias_current}
vpreset preset 0 0

* differential input through 1 Mohm
vyp ypsrc vcm 0
vyn ynsrc vcm 0
ryp ypsrc y1p 1meg
ryn ynsrc y1n 1meg

* z held at vcm, CMFB sense on vcm
vzp zp vcm 0
vzn zn vcm 0

xdut vdd vsrc 0 ibias vcm vcm preset y1p y1n vcm vcm xp xn xp xn zp zn vddxp vddxn ddcc

* R2 of section A, 26.9 Mohm, sensed at xp
vsense xp xps 0
xr2p1 xps r2p 0 rhigh w=0.5u l=2275u
xr2p2 r2p r2m 0 rhigh w=0.5u l=2275u
xr2n1 r2m r2n 0 rhigh w=0.5u l=2275u
xr2n2 r2n xn 0 rhigh w=0.5u l=2275u

.control
set num_threads=1

* quiescent point, then +-20 mV differential input, then z moved by +-10 mV
op
alter vyp dc=10m
alter vyn dc=-10m
op
alter vyp dc=-10m
alter vyn dc=10m
op
alter vyp dc=0
alter vyn dc=0
alter vzp dc=10m
op
alter vzp dc=-10m
op

* quiescent figures
setplot op1
let supply_na = (-i(vdd) - ibias_current - i(vsrc))*1e9
let vsrc_na = -i(vsrc)*1e9
let iq_p_na = i(vxp)*1e9
let iq_n_na = i(vxn)*1e9
let bulk_shift_mv = (v(xdut.xhalfp.bulka) - v(vcm))*1e3
let bulk_diff_mv = (v(xdut.xhalfp.bulka) - v(xdut.xhalfp.bulkb))*1e3
let x_offset_mv = (v(xp) - v(vcm))*1e3
print supply_na vsrc_na iq_p_na iq_n_na bulk_shift_mv bulk_diff_mv x_offset_mv

* gains and z resistance
let follower_gain = ((op2.v(xp) - op2.v(xn)) - (op3.v(xp) - op3.v(xn)))/40m
let current_gain = (op2.vzp#branch - op3.vzp#branch)/(op2.vsense#branch - op3.vsense#branch)
let rz_gohm = 20m/(op5.vzp#branch - op4.vzp#branch)/1e9
print follower_gain current_gain rz_gohm
.endc
.end
