* DDCC input-referred noise and follower gain, section A second-stage load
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
vyp ypsrc 0 dc {vdd/2} ac 1
vyn ynsrc 0 {vdd/2}
ryp ypsrc y1p 1meg
ryn ynsrc y1n 1meg
cyp y1p 0 16.5p
cyn y1n 0 16.5p

xdut vdd vsrc 0 ibias vcm cms preset y1p y1n vcm vcm xp xn xp xn zp zn vddxp vddxn ddcc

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

* follower gain at the filter's frequencies
ac dec 20 1 1meg
let gain = mag(v(xp,xn)/v(y1p))
let gain_db = db(v(xp,xn)/v(y1p))
meas ac gain_10hz find gain at=10
meas ac gain_150hz find gain at=150
meas ac bandwidth_hz when gain_db=-3

* noise at its own input, 1 Hz to 150 Hz
noise v(xp,xn) vyp dec 20 1 150
setplot noise2
let in_uvrms = inoise_total*1e6
print in_uvrms
setplot noise1
let density_1hz_uv = inoise_spectrum[0]*1e6
let density_150hz_uv = inoise_spectrum[length(inoise_spectrum)-1]*1e6
print density_1hz_uv density_150hz_uv
.endc
.end
