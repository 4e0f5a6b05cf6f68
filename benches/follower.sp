taifilt follower margin of one DDCC under the first integrator load of section A
.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/trim_bank.sp
.include $ROOT/circuits/biquad.sp
.include $ROOT/circuits/filter.sp
.param trim_code=0

* Section A carries the heaviest x load of the four positions: R1 is the longest
* rhigh string across x, with the most body capacitance. Its z node takes the
* integrating capacitor, two trim banks a side and the y1 inputs of the next DDCC.
* The y2 inputs come from a source at vcm instead of the section's output, so the
* section's own loop does not hold x at low frequency.
vsupply vdd 0 {vdd}
xreference vdd iref reference_source
xbias vdd 0 iref ib1 ib2 ib3 ib4 vcm vsrc vsrc bias
xcode 0 t0 t1 t2 t3 t4 code_source code={trim_code}
vpreset preset_source 0 0
rpreset preset_source preset 1k
vd sp sn 0
xinput 0 sp sn inp inn input_network
xreturn 0 vcm_source vcm_source retp retn input_network
vreturn vcm_source 0 {vdd/2}

* the DDCC under test, its loop broken at the feedback inputs by voltage and current probes
vinjectp fbp xp dc 0 ac 0
vinjectn fbn xn dc 0 ac 0
iinjectp 0 fbp dc 0 ac 0
iinjectn 0 fbn dc 0 ac 0
vsupplyp vdd vddxp 0
vsupplyn vdd vddxn 0
xdut vdd vsrc 0 ib1 vcm cms1 preset inp inn retp retn fbp fbn xp xn z1p z1n vddxp vddxn ddcc

* the next DDCC and the passives of the section
xnext vdd vsrc 0 ib2 vcm cms2 preset z1p z1n vcm vcm x2p x2n x2p x2n outp outn vdd vdd ddcc
xrc vdd 0 xp xn z1p z1n x2p x2n outp outn cms1 cms2 t0 t1 t2 t3 t4 biquad_rc
+ r1_units={section_a_r1} r2_units={section_a_r2} rq_units={section_a_rq}
xload 0 outp outn output_load

* start Newton near mid-supply, where the operating point is
.nodeset v(xp)={vdd/2} v(xn)={vdd/2} v(z1p)={vdd/2} v(z1n)={vdd/2} v(x2p)={vdd/2} v(x2n)={vdd/2}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(cms1)={vdd/2} v(cms2)={vdd/2} v(vcm)={vdd/2} v(vsrc)={vdd/2+0.1}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* both ends of the trim
foreach code 0 31
  alterparam trim_code = $code
  reset

  * halves in antiphase, then in phase
  foreach phase 180 0
    set mode = common
    if $phase = 180
      set mode = differential
    end

    * voltage probe, then current probe
    alter @vinjectp[acmag] = 1
    alter @vinjectn[acmag] = 1
    alter @vinjectn[acphase] = $phase
    ac dec 40 1 10meg
    set voltage_run = $curplot
    let v_first = v(fbp)
    let i_first = -vinjectp#branch
    alter @vinjectp[acmag] = 0
    alter @vinjectn[acmag] = 0
    alter @iinjectp[acmag] = 1
    alter @iinjectn[acmag] = 1
    alter @iinjectn[acphase] = $phase
    ac dec 40 1 10meg
    alter @iinjectp[acmag] = 0
    alter @iinjectn[acmag] = 0

    * loop gain by Tian's method from the p side
    let v_second = v(fbp)
    let i_second = -vinjectp#branch
    let v_first = {$voltage_run}.v_first
    let i_first = {$voltage_run}.i_first
    let product = v_first * i_second - v_second * i_first
    let loop_gain = product / (v_first * product - v_second * i_first) - 1
    let mag_db = db(loop_gain)
    let phase_deg = 180 / pi * cph(loop_gain)
    wrdata follower_{$mode}_$code mag_db phase_deg
  end
end
.endc
.end
