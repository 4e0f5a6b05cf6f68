* DDCC follower gain at low frequency with the y inputs at filter levels
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.temp 70
.param vdd=0.9
.include ../../circuits/ddcc.sp

* levels of the first DDCC of section A at fast
* The source holds y1 at vdd/2, while y2 sits at the output common mode and vcm comes from the
* bias block, both about 20 mV lower. The R_L weights at DC depend on these levels.
.param vcm_level=0.4315 y1_level=0.45 y2_level=0.428

* supplies and bias
vdd vdd 0 {vdd}
vcm vcm 0 {vcm_level}
vsrc vsrc 0 {vcm_level+0.105}
ib vdd ibias 14n
vpreset preset 0 0

* inputs, one driven at a time
vy1p y1p 0 dc {y1_level} ac 1
vy1n y1n 0 dc {y1_level}
vy2p y2p 0 dc {y2_level} ac 0
vy2n y2n 0 dc {y2_level}

* z held at vcm, R1 of section A across x
vzp zp vcm 0
vzn zn vcm 0
xdut vdd vsrc 0 ibias vcm vcm preset y1p y1n y2p y2n xp xn xp xn zp zn vdd vdd ddcc
rload xp xn 74meg

.control
set num_threads=1

* y1 gain, then y2 gain, at 0.01 Hz and 100 Hz
ac dec 5 0.01 100
meas ac y1_gain_dc find vm(xp) at=0.01
meas ac y1_gain_band find vm(xp) at=100
alter vy1p ac=0
alter vy2p ac=1
ac dec 5 0.01 100
meas ac y2_gain_dc find vm(xp) at=0.01
meas ac y2_gain_band find vm(xp) at=100
let weight_ratio_dc = ac1.y1_gain_dc/y2_gain_dc
print weight_ratio_dc
.endc
.end
