taifilt follower and CMFB loop margins of one DDCC in the filter
.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/biquad.sp
.include $ROOT/circuits/filter.sp
.include $ROOT/benches/stage_filter.sp
.csparam opened_stage={stage}
.param trim_code=0

vsupply vdd 0 {vdd}
xreference vdd iref reference_source
xbias vdd 0 iref ib1 ib2 ib3 ib4 vcm vsrc vsrc bias
xcode 0 t0 t1 t2 t3 t4 code_source code={trim_code}
vpreset preset_source 0 0
rpreset preset_source preset 1k
vd sp sn 0
xinput 0 sp sn inp inn input_network
xload 0 outp outn output_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* both ends of the trim and the code that the search finds at typical
foreach code 0 10 31
  alterparam trim_code = $code
  reset

  * voltage probe, then current probe, on the p side alone
  alter @vinjectp[acmag] = 1
  ac dec 40 1 10meg
  set voltage_run = $curplot
  let vp_first = v(lfp)
  let vn_first = v(lfn)
  let ip_first = -vinjectp#branch
  let in_first = -vinjectn#branch
  alter @vinjectp[acmag] = 0
  alter @iinjectp[acmag] = 1
  ac dec 40 1 10meg
  alter @iinjectp[acmag] = 0

  * The halves mirror each other, so the n side's response to the p side is the p side's
  * response to the n side. Their difference is the response to an antiphase drive, and
  * their sum the response to an in-phase drive.
  foreach sign -1 1
    set mode = common
    if $sign < 0
      set mode = differential
    end

    * loop gain by Tian's method from the p side
    let v_first = {$voltage_run}.vp_first + $sign * {$voltage_run}.vn_first
    let i_first = {$voltage_run}.ip_first + $sign * {$voltage_run}.in_first
    let v_second = v(lfp) + $sign * v(lfn)
    let i_second = -(vinjectp#branch + $sign * vinjectn#branch)
    let product = v_first * i_second - v_second * i_first
    let loop_gain = product / (v_first * product - v_second * i_first) - 1
    let mag_db = db(loop_gain)
    let phase_deg = 180 / pi * cph(loop_gain)
    wrdata loop_{$mode}_$code mag_db phase_deg
  end

  * CMFB loop, opened at its sense input
  alter @vinjectc[acmag] = 1
  ac dec 40 1 10meg
  let loop_gain = -v(lcm)/v(lcs)
  let mag_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)
  wrdata loop_cmfb_$code mag_db phase_deg
  alter @vinjectc[acmag] = 0
end
.endc
.end
