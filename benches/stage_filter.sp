* filter with one DDCC opened for probing

* The DDCC chosen by the parameter stage (1 to 4) gets its feedback inputs lfp, lfn through
* voltage sources from its own x nodes lxp, lxn, with a current source into each feedback
* input, its common-mode sense lcs through a source from the resistor midpoint lcm, and its
* class-AB supply pins lqp, lqn through sources from vdd. Every source is zero at DC, so the
* filter is the same as the one in filter.sp.
.param stage=1

vinjectp lfp lxp dc 0 ac 0
vinjectn lfn lxn dc 0 ac 0
iinjectp 0 lfp dc 0 ac 0
iinjectn 0 lfn dc 0 ac 0
vinjectc lcs lcm dc 0 ac 0
vsupplyp vdd lqp 0
vsupplyn vdd lqn 0

.if (stage == 1)
xa1 vdd vsrc 0 ib1 vcm lcs preset inp inn midp midn lfp lfn lxp lxn az1p az1n lqp lqn ddcc
xa2 vdd vsrc 0 ib2 vcm acms2 preset az1p az1n vcm vcm ax2p ax2n ax2p ax2n midp midn vdd vdd ddcc
xarc vdd 0 lxp lxn az1p az1n ax2p ax2n midp midn lcm acms2 t0 t1 t2 t3 t4 biquad_rc
+ r1_units={section_a_r1} r2_units={section_a_r2} rq_units={section_a_rq} c2_units={section_a_c2}
.elseif (stage == 2)
xa1 vdd vsrc 0 ib1 vcm acms1 preset inp inn midp midn ax1p ax1n ax1p ax1n az1p az1n vdd vdd ddcc
xa2 vdd vsrc 0 ib2 vcm lcs preset az1p az1n vcm vcm lfp lfn lxp lxn midp midn lqp lqn ddcc
xarc vdd 0 ax1p ax1n az1p az1n lxp lxn midp midn acms1 lcm t0 t1 t2 t3 t4 biquad_rc
+ r1_units={section_a_r1} r2_units={section_a_r2} rq_units={section_a_rq} c2_units={section_a_c2}
.else
xa vdd vsrc 0 ib1 ib2 vcm preset inp inn midp midn t0 t1 t2 t3 t4 biquad
+ r1_units={section_a_r1} r2_units={section_a_r2} rq_units={section_a_rq} c2_units={section_a_c2}
.endif

.if (stage == 3)
xb1 vdd vsrc 0 ib3 vcm lcs preset midp midn outp outn lfp lfn lxp lxn bz1p bz1n lqp lqn ddcc
xb2 vdd vsrc 0 ib4 vcm bcms2 preset bz1p bz1n vcm vcm bx2p bx2n bx2p bx2n outp outn vdd vdd ddcc
xbrc vdd 0 lxp lxn bz1p bz1n bx2p bx2n outp outn lcm bcms2 t0 t1 t2 t3 t4 biquad_rc
+ r1_units={section_b_r1} r2_units={section_b_r2} rq_units={section_b_rq} c2_units={section_b_c2}
.elseif (stage == 4)
xb1 vdd vsrc 0 ib3 vcm bcms1 preset midp midn outp outn bx1p bx1n bx1p bx1n bz1p bz1n vdd vdd ddcc
xb2 vdd vsrc 0 ib4 vcm lcs preset bz1p bz1n vcm vcm lfp lfn lxp lxn outp outn lqp lqn ddcc
xbrc vdd 0 bx1p bx1n bz1p bz1n lxp lxn outp outn bcms1 lcm t0 t1 t2 t3 t4 biquad_rc
+ r1_units={section_b_r1} r2_units={section_b_r2} rq_units={section_b_rq} c2_units={section_b_c2}
.else
xb vdd vsrc 0 ib3 ib4 vcm preset midp midn outp outn t0 t1 t2 t3 t4 biquad
+ r1_units={section_b_r1} r2_units={section_b_r2} rq_units={section_b_rq} c2_units={section_b_c2}
.endif
