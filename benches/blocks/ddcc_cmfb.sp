* DDCC common-mode loop, section A second-stage load, trim codes 0 and 31
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=0.6
.param ztrim=16.5p
.include ../../circuits/ddcc.sp

* supplies and bias
vdd vdd 0 {vdd}
vxp vdd vddxp 0
vxn vdd vddxn 0
vcm vcm 0 {vdd/2}
vsrc vsrc 0 {vdd/2+0.1}
ib vdd ibias 14n
vpreset preset 0 0

* inputs through the source impedance of a z node
vyp ypsrc 0 {vdd/2}
vyn ynsrc 0 {vdd/2}
ryp ypsrc y1p 1meg
ryn ynsrc y1n 1meg
cyp y1p 0 16.5p
cyn y1n 0 16.5p

xdut vdd vsrc 0 ibias vcm cmsin preset y1p y1n vcm vcm xp xn xp xn zp zn vddxp vddxn ddcc

* loop opened at the sense gate, closed at DC
lbreak cms cmsin 1e12
cinject cmsin cmsac 1
vinject cmsac 0 dc 0 ac 1

* R2 of section A in two halves, 26.9 Mohm in all
xr2p1 xp r2p 0 rhigh w=0.5u l=2275u
xr2p2 r2p r2m 0 rhigh w=0.5u l=2275u
xr2n1 r2m r2n 0 rhigh w=0.5u l=2275u
xr2n2 r2n xn 0 rhigh w=0.5u l=2275u

* z load, Rq halves to the sense midpoint
xrqp1 zp rqp 0 rhigh w=0.5u l=2283u
xrqp2 rqp cms 0 rhigh w=0.5u l=2283u
xrqn1 cms rqn 0 rhigh w=0.5u l=2283u
xrqn2 rqn zn 0 rhigh w=0.5u l=2283u
czp zp 0 {ztrim}
czn zn 0 {ztrim}
czz zp zn 7.7p

.control
set num_threads=1
save cms cmsin

* trim code 0
ac dec 20 1 1meg
let loop = -v(cms)/v(cmsin)
let loopdb = db(loop)
let loopph = 180*cph(loop)/pi
meas ac code0_dc_db find loopdb at=1
meas ac code0_ugb_hz when loopdb=0
meas ac code0_phase find loopph when loopdb=0
let code0_pm_deg = 180 + code0_phase
print code0_pm_deg

* trim code 31
alterparam ztrim=48.4p
reset
ac dec 20 1 1meg
let loop = -v(cms)/v(cmsin)
let loopdb = db(loop)
let loopph = 180*cph(loop)/pi
meas ac code31_dc_db find loopdb at=1
meas ac code31_ugb_hz when loopdb=0
meas ac code31_phase find loopph when loopdb=0
let code31_pm_deg = 180 + code31_phase
print code31_pm_deg
.endc
.end
