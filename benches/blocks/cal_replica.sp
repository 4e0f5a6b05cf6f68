* Replica, threshold and comparator over one search step
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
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

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(ramp) v(vth) v(out) v(strobe) i(vsupply)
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
set codes = ( 9 10 11 )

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
  let decision = 0
  meas tran decision trig v(strobe) val=$&half rise=1 td=$&search_from targ v(out) val=$&half cross=1 td=$&search_from
  if decision > 0
    meas tran vth_decided find v(vth) when v(out)=$&half cross=1 td=$&search_from
  else
    let vth_decided = vth_early
  end
  meas tran idle_current avg i(vsupply) from=$&idle_from to=$&idle_to

  let ramp_fraction = ramp_strobe / supply
  let vth_fraction = vth_strobe / supply
  let margin_mv = 1000 * (ramp_strobe - vth_strobe)
  let kick_decision_mv = 1000 * (vth_decided - vth_strobe)
  let kick_after_mv = 1000 * max(abs(vth_low - vth_strobe), abs(vth_high - vth_strobe))
  let decision_us = 1e6 * decision
  if out_level > half
    let out_bit = 1
  else
    let out_bit = 0
  end
  let idle_na = -1e9 * idle_current
  echo "code$code ramp_fraction = $&ramp_fraction"
  echo "code$code vth_fraction = $&vth_fraction"
  echo "code$code margin_mv = $&margin_mv"
  echo "code$code kick_decision_mv = $&kick_decision_mv"
  echo "code$code kick_after_mv = $&kick_after_mv"
  echo "code$code decision_us = $&decision_us"
  echo "code$code out = $&out_bit"
  echo "code$code idle_na = $&idle_na"
  set bit_$code = "$&out_bit"
end

* the decision must flip between codes 10 and 11
if $bit_9 = 1 and $bit_10 = 1 and $bit_11 = 0
  echo "flip_between_10_and_11 = 1"
else
  echo "flip_between_10_and_11 = 0"
end
.endc
.end
