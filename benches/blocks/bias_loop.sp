* taifilt bias, rail regulator loop gain
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=0.6
.param iload=500n

.include ../../circuits/bias.sp

vsupply vdd 0 {vdd}
ireference 0 iref 10n
rreference iref 0 10G

* DDCC bias diodes
xload1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=20u
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=20u
xload3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=20u
xload4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=20u

* resistive rail load, iload at the nominal rail voltage
rrail vsrc 0 {(vdd/2+0.1)/iload}

* loop broken at the sense input: closed for DC, open for AC
lbreak vsrc vsrc_sense 1G
cinject inject vsrc_sense 1
vinject inject 0 dc 0 ac 1

xbias vdd 0 iref ib1 ib2 ib3 ib4 vcm vsrc vsrc_sense bias

.control
set num_threads=1
save vsrc vsrc_sense vcm

* run both loads
foreach load 500n 20n 1f
  alterparam iload=$load
  reset
  op
  let offset_mv = (v(vsrc) - v(vcm)) * 1e3
  print offset_mv
  ac dec 20 0.1 10meg
  let loop = -v(vsrc) / v(vsrc_sense)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac dc_gain_db find loop_db at=0.1
  meas ac dc_phase_deg find loop_deg at=0.1
  meas ac unity_hz when loop_db=0 fall=1
  meas ac phase_deg find loop_deg at=unity_hz
  let pm_deg = 180 + phase_deg
  echo "load = $load"
  print dc_gain_db dc_phase_deg unity_hz pm_deg
  destroy all
end
.endc

.end
