* DDCC start-up from a supply ramp with preset held for 1 ms
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=0.6
.param offset=5m
.include ../../circuits/ddcc.sp
.option method=gear reltol=1e-4

* supply ramp, rails follow it
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
vxp vdd vddxp 0
vxn vdd vddxn 0
vcm vcm 0 dc {vdd/2} pwl(0 0 100u {vdd/2})
vsrc vsrc 0 dc {vdd/2+0.1} pwl(0 0 100u {vdd/2+0.1})
ib vdd ibias 14n

* preset follows the supply, then falls at 1 ms with a 1 us edge
vpreset preset 0 dc 0 pwl(0 0 100u {vdd} 1m {vdd} 1.001m 0)

* inputs from a 1 Mohm source, one of them off by 5 mV
voff ypsrc vcm {offset}
ryp ypsrc y1p 1meg
ryn vcm y1n 1meg
cyp y1p 0 16.5p
cyn y1n 0 16.5p

xdut vdd vsrc 0 ibias vcm cms preset y1p y1n vcm vcm xp xn xp xn zp zn vddxp vddxn ddcc

* R2 of section A and the z load at trim code 0
xr2p1 xp r2p 0 rhigh w=0.5u l=2275u
xr2p2 r2p r2m 0 rhigh w=0.5u l=2275u
xr2n1 r2m r2n 0 rhigh w=0.5u l=2275u
xr2n2 r2n xn 0 rhigh w=0.5u l=2275u
xrqp1 zp rqp 0 rhigh w=0.5u l=2283u
xrqp2 rqp cms 0 rhigh w=0.5u l=2283u
xrqn1 cms rqn 0 rhigh w=0.5u l=2283u
xrqn2 rqn zn 0 rhigh w=0.5u l=2283u
czp zp 0 16.5p
czn zn 0 16.5p
czz zp zn 7.7p

.control
set num_threads=1
save xp xn zp zn vcm preset

* operating point with the supply up and preset low
op
let xdiff_final = v(xp) - v(xn)
let xcm_final = (v(xp) + v(xn))/2 - v(vcm)
print xdiff_final xcm_final

* start-up from 0 V with preset
tran 10u 12m 0 10u
let xdiff_error = abs(v(xp) - v(xn) - op1.xdiff_final)
let xcm_error = abs((v(xp) + v(xn))/2 - v(vcm) - op1.xcm_final)
let worst = xdiff_error + xcm_error
meas tran settle_s when worst=5m cross=last
meas tran worst_after_10ms max worst from=10m to=12m
meas tran preset_at_1ms find v(preset) at=0.9m
meas tran worst_after_release max worst from=1m to=12m
meas tran zp_at_12ms find v(zp) at=12m
.endc
.end
