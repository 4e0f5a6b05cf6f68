taifilt follower and common-mode loop margins of one DDCC in the filter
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

* run both ends of the trim
foreach code 0 31
  alterparam trim_code = $code
  reset

  * inject differentially at the feedback inputs
  alter @vinjectp[acmag] = 0.5
  alter @vinjectn[acmag] = 0.5
  alter @vinjectn[acphase] = 180
  ac dec 40 1 10meg
  let loop_gain = -(v(lxp)-v(lxn))/(v(lfp)-v(lfn))
  let mag_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)
  wrdata loop_differential_$code mag_db phase_deg

  * inject at the common-mode sense input
  alter @vinjectp[acmag] = 0
  alter @vinjectn[acmag] = 0
  alter @vinjectc[acmag] = 1
  ac dec 40 1 10meg
  let loop_gain = -v(lcm)/v(lcs)
  let mag_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)
  wrdata loop_common_$code mag_db phase_deg
  alter @vinjectc[acmag] = 0
end
.endc
.end
