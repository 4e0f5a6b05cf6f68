* Comparator offset and decision time
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=0.6
.include ../../circuits/comparator.sp

.param period=61.035u
.param common={0.6*vdd}
.param span=2m
.param sweep={80*period}
.param steps={2*sweep+0.1m}

* supply and strobe, one clock cycle high out of two
vsupply vdd 0 {vdd}
vstrobe strobe_source 0 pulse(0 {vdd} 10u 20n 20n 30.5u {period})
rstrobe strobe_source strobe 1k

* inputs, loaded like the ramp and the threshold
* The slow ramp goes up and back down, then +-1 mV steps give the decision time.
vinm inm_source 0 {common}
vinp inp_source 0 pwl(0 {common-span} {sweep} {common+span} {2*sweep} {common-span}
+ {steps} {common-span} {steps+20n} {common+1m}
+ {steps+period} {common+1m} {steps+period+20n} {common-1m})
rinm inm_source inm 1k
rinp inp_source inp 1k
cinm inm 0 5p
cinp inp 0 40p

xcomparator vdd 0 strobe inp inm out comparator

* Keep reltol at 1e-5. At 1e-4 and 0.9 V the set-reset latch jumped state for a step
* at a strobe edge with set and reset both low, and ff at 70 C stopped on a timestep
* too small.
.option method=gear reltol=1e-5

.control
set num_threads=1
save v(out) v(inp) v(inm) v(strobe)
let supply = @vsupply[dc]
let half = supply / 2
let sweep_end = 80 * 61.035e-6
let steps_start = 2 * sweep_end + 0.1e-3
echo "running the slow ramp and the step test"
tran 0.5u 10.0m

* flip points of the slow ramp
* Skip the first strobe, which resolves the set-reset latch from the balanced state
* that the operating point leaves it in.
let first_done = 61.035e-6
meas tran t_up when v(out)=$&half rise=1 td=$&first_done
meas tran inp_up find v(inp) when v(out)=$&half rise=1 td=$&first_done
meas tran inm_up find v(inm) when v(out)=$&half rise=1 td=$&first_done
meas tran t_down when v(out)=$&half fall=1 td=$&sweep_end
meas tran inp_down find v(inp) when v(out)=$&half fall=1 td=$&sweep_end
meas tran inm_down find v(inm) when v(out)=$&half fall=1 td=$&sweep_end

* decision time after the strobe edge with +-1 mV
meas tran decision_rise trig v(strobe) val=$&half rise=1 td=$&steps_start targ v(out) val=$&half rise=1 td=$&steps_start
let fall_start = steps_start + 61.035e-6
meas tran decision_fall trig v(strobe) val=$&half rise=1 td=$&fall_start targ v(out) val=$&half fall=1 td=$&fall_start

* report, refusing a flip outside its half of the sweep
if t_up > 0 and t_up < sweep_end and t_down > sweep_end and t_down < 2 * sweep_end
  let flip_up_mv = 1000 * (inp_up - inm_up)
  let flip_down_mv = 1000 * (inp_down - inm_down)
  let offset_mv = (flip_up_mv + flip_down_mv) / 2
  let hysteresis_mv = flip_up_mv - flip_down_mv
  echo "flip_up_mv = $&flip_up_mv"
  echo "flip_down_mv = $&flip_down_mv"
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "offset_mv = failed, no flip inside the sweep"
end
if decision_rise > 0 and decision_rise < 30e-6 and decision_fall > 0 and decision_fall < 30e-6
  let decision_rise_us = 1e6 * decision_rise
  let decision_fall_us = 1e6 * decision_fall
  echo "decision_rise_us = $&decision_rise_us"
  echo "decision_fall_us = $&decision_fall_us"
else
  echo "decision_us = failed, out did not follow the 1 mV steps"
end
.endc
.end
