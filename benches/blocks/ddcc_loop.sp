* DDCC follower loop under the section A second-stage load
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=0.6
.param ztrim=48.4p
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

xdut vdd vsrc 0 ibias vcm cms preset y1p y1n vcm vcm fbp fbn xp xn zp zn vddxp vddxn ddcc

* Tian probes between x and fb, driven antisymmetrically
vprobep fbp xp dc 0 ac 1
vproben fbn xn dc 0 ac 1 180
iprobep 0 fbp dc 0 ac 0
iproben 0 fbn dc 0 ac 0

* R2 of section A in two halves, 26.9 Mohm in all
xr2p1 xp r2p 0 rhigh w=0.5u l=2275u
xr2p2 r2p r2m 0 rhigh w=0.5u l=2275u
xr2n1 r2m r2n 0 rhigh w=0.5u l=2275u
xr2n2 r2n xn 0 rhigh w=0.5u l=2275u

* z load, Rq halves to the sense midpoint, trim code 31
xrqp1 zp rqp 0 rhigh w=0.5u l=2283u
xrqp2 rqp cms 0 rhigh w=0.5u l=2283u
xrqn1 cms rqn 0 rhigh w=0.5u l=2283u
xrqn2 rqn zn 0 rhigh w=0.5u l=2283u
czp zp 0 {ztrim}
czn zn 0 {ztrim}
czz zp zn 7.7p

.control
set num_threads=1
save fbp xp vprobep#branch
op
print v(xp) v(xn) v(zp) v(cms)
ac dec 20 1 10meg
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
ac dec 20 1 10meg
let vb1 = ac1.v(fbp)
let i1 = -ac1.vprobep#branch
let v2 = ac2.v(fbp)
let i2 = -ac2.vprobep#branch
let d = vb1*i2 - v2*i1
let loop = d/(vb1*d - v2*i1) - 1
let loopdb = db(loop)
let loopph = 180*cph(loop)/pi
meas ac dc_loop_db find loopdb at=1
meas ac ugb_hz when loopdb=0
meas ac phase_at_ugb find loopph when loopdb=0
let pm_deg = 180 + phase_at_ugb
print pm_deg
meas ac gm_db find loopdb when loopph=-180
.endc
.end
