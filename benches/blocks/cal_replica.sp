* Replica, threshold and comparator over one search step
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=0.6
.include ../../circuits/trim_bank.sp
.include ../../circuits/replica.sp
.include ../../circuits/threshold.sp
.include ../../circuits/comparator.sp

* one 32.768 kHz cycle, and the step timing in cycles
.param cycle=30.5176u
.param edge=20n
.param charge_start={2*cycle}
.param strobe_start={34*cycle}
.param idle_start={36*cycle}
.param code=10

* supply
vsupply vdd 0 {vdd}

* trial code, set before the step
vt0 d0 0 pwl(0 0 {edge} {vdd*(code-2*floor(code/2))})
vt1 d1 0 pwl(0 0 {edge} {vdd*(floor(code/2)-2*floor(code/4))})
vt2 d2 0 pwl(0 0 {edge} {vdd*(floor(code/4)-2*floor(code/8))})
vt3 d3 0 pwl(0 0 {edge} {vdd*(floor(code/8)-2*floor(code/16))})
vt4 d4 0 pwl(0 0 {edge} {vdd*floor(code/16)})
rt0 d0 t0 1k
rt1 d1 t1 1k
rt2 d2 t2 1k
rt3 d3 t3 1k
rt4 d4 t4 1k

* search step: discharge 2 cycles, charge 32 cycles, hold and strobe 1 cycle, then idle
* The strobe in the discharge cycles clears the latch, so the decision shows as an edge.
vdischarge dd 0 pwl(0 {vdd} {charge_start} {vdd} {charge_start+edge} 0)
vcharge dc 0 pwl(0 0 {charge_start} 0 {charge_start+edge} {vdd} {strobe_start} {vdd} {strobe_start+edge} 0)
vstrobe ds 0 pwl(0 0 {cycle} 0 {cycle+edge} {vdd} {2*cycle} {vdd} {2*cycle+edge} 0 {strobe_start} 0 {strobe_start+edge} {vdd} {strobe_start+cycle} {vdd} {strobe_start+cycle+edge} 0)
venable de 0 pwl(0 {vdd} {idle_start} {vdd} {idle_start+edge} 0)
rdischarge dd discharge 1k
rcharge dc charge 1k
rstrobe ds strobe 1k
renable de enable 1k

xreplica vdd 0 charge discharge t0 t1 t2 t3 t4 ramp replica
xthreshold vdd 0 enable vth threshold
xcomparator vdd 0 strobe ramp vth out comparator

* one R_rep segment and one capacitor unit on their own, for the ideal ramp
vsegment segment_probe 0 0.1
xsegment segment_probe 0 0 rhigh w=0.5u l=772u
vunit unit_probe 0 dc 0 ac 1
xunit unit_probe 0 cap_cmim w=26.2u l=26.2u

* Keep reltol at 1e-5, because at 1e-4 and 0.9 V the comparator's set-reset latch
* jumped state for a step at the strobe edge.
.option method=gear reltol=1e-5

.control
set num_threads=1
save v(ramp) v(vth) v(out) v(strobe) i(vsupply) i(vsegment) i(vunit)
let supply = @vsupply[dc]
let cycle = 30.5176e-6
let strobe_at = 34 * cycle
let kick_end = strobe_at + 5e-6
let search_from = strobe_at - 1e-6
let early_at = strobe_at + 100e-9
let out_at = 35 * cycle - 1e-6
let idle_from = 40 * cycle
let idle_to = 46 * cycle
let half = supply / 2
let charge_at = 2 * cycle
set codes = ( 9 10 11 )

* corner values of the units
op
let segment_ohm = 0.1 / -i(vsegment)
set segment_ohm = "$&segment_ohm"
ac lin 1 150 150
let unit_farad = imag(-i(vunit)) / (2 * pi * 150)
set unit_farad = "$&unit_farad"
let segment_mohm = 1e-6 * $segment_ohm
let unit_pf = 1e12 * unit_farad
echo "segment_mohm = $&segment_mohm"
echo "unit_pf = $&unit_pf"
destroy all
set agreed = 1
set highest_kept = -1

foreach code $codes
  echo "running code $code"
  alterparam code = $code
  reset
  tran 0.2u 1.404m

  * ramp and threshold at the strobe
  meas tran ramp_strobe find v(ramp) at=$&strobe_at
  meas tran vth_strobe find v(vth) at=$&strobe_at
  meas tran vth_early find v(vth) at=$&early_at
  meas tran vth_low min v(vth) from=$&strobe_at to=$&kick_end
  meas tran vth_high max v(vth) from=$&strobe_at to=$&kick_end
  meas tran out_level find v(out) at=$&out_at
  if out_level > half
    let out_bit = 1
  else
    let out_bit = 0
  end

  * the latch was cleared in the discharge cycles, so only a kept bit has an edge
  let decision = 0
  let vth_decided = vth_early
  if out_bit = 1
    meas tran decision trig v(strobe) val=$&half rise=1 td=$&search_from targ v(out) val=$&half cross=1 td=$&search_from
    meas tran vth_decided find v(vth) when v(out)=$&half cross=1 td=$&search_from
  end
  meas tran idle_current avg i(vsupply) from=$&idle_from to=$&idle_to
  meas tran ramp_discharged find v(ramp) at=$&charge_at

  let ramp_fraction = ramp_strobe / supply
  let vth_fraction = vth_strobe / supply
  let margin_mv = 1000 * (ramp_strobe - vth_strobe)
  let kick_decision_mv = 1000 * (vth_decided - vth_strobe)
  let kick_after_mv = 1000 * max(abs(vth_low - vth_strobe), abs(vth_high - vth_strobe))
  let decision_us = 1e6 * decision
  let idle_na = -1e9 * idle_current
  let discharged_mv = 1000 * ramp_discharged

  * ideal RC of ten segments and 31 + code units, and the RC that the ramp shows
  let ideal_rc = 10 * $segment_ohm * (31 + $code) * $unit_farad
  let ideal_fraction = 1 - exp(-32 * cycle / ideal_rc)
  let ramp_rc = -32 * cycle / ln(1 - ramp_fraction)
  let rc_error_pct = 100 * (ramp_rc / ideal_rc - 1)

  * a decision within the 2 mV offset budget may go either way
  if abs(margin_mv) > 2 and out_bit ne (margin_mv > 0)
    set agreed = 0
  end
  if out_bit = 1
    set highest_kept = $code
  end
  echo "code$code ramp_fraction = $&ramp_fraction"
  echo "code$code vth_fraction = $&vth_fraction"
  echo "code$code margin_mv = $&margin_mv"
  echo "code$code kick_decision_mv = $&kick_decision_mv"
  echo "code$code kick_after_mv = $&kick_after_mv"
  echo "code$code decision_us = $&decision_us"
  echo "code$code out = $&out_bit"
  echo "code$code idle_na = $&idle_na"
  echo "code$code discharged_mv = $&discharged_mv"
  echo "code$code ideal_fraction = $&ideal_fraction"
  echo "code$code rc_error_pct = $&rc_error_pct"
end

* every decision must follow its margin, and at typical the last code kept is 10
echo "decisions_agree = $agreed"
echo "highest_kept_code = $highest_kept"
.endc
.end
