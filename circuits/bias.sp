* taifilt bias

* vsrc_sense is the error amplifier's feedback input. The level above must tie
* it to vsrc, and a loop-gain bench breaks the rail loop there.
.subckt bias vdd vss iref ib1 ib2 ib3 ib4 vcm vsrc vsrc_sense

* reference diode and NMOS mirrors
* Each NMOS is a stack of a narrow long device under a wide one with a shared
* gate. A plain diode at 10 nA sits near 3 Ut at the fast corner and leaves
* its mirrors 20 % high at 0.9 V, and the stack keeps the lower device at the
* same drain voltage in the diode and in every output.
xnref_top   iref    iref stack_ref   vss sg13_lv_nmos w=5u   l=10u   $ cascode half, ten times the lower W/L
xnref       stack_ref iref vss       vss sg13_lv_nmos w=0.5u l=20u   $ narrow and long, 0.2 V at 10 nA
xnpref_top  pref    iref stack_pref  vss sg13_lv_nmos w=5u   l=10u
xnpref      stack_pref iref vss      vss sg13_lv_nmos w=0.5u l=20u   $ 10 nA into the PMOS diode
xntail_top  tail    iref stack_tail  vss sg13_lv_nmos w=2.5u  l=10u
xntail      stack_tail iref vss      vss sg13_lv_nmos w=0.25u l=20u  $ about 5 nA, low gm sets the rail loop bandwidth
xnfloor_top vsrc    iref stack_floor vss sg13_lv_nmos w=5u   l=10u m=2
xnfloor     stack_floor iref vss     vss sg13_lv_nmos w=0.5u l=20u m=2 $ 20 nA floor keeps the pass device gm up at no load

* PMOS diode and the four DDCC bias outputs
xpref   pref    pref vdd vdd sg13_lv_pmos w=8u l=20u   $ wide for low Vsg at 0.55 V, long for output resistance
xpib1   ib1     pref vdd vdd sg13_lv_pmos w=11.2u l=20u $ 14 nA: 10 nA left the followers' unity-gain frequency at 1.1 kHz at 70 C
xpib2   ib2     pref vdd vdd sg13_lv_pmos w=11.2u l=20u
xpib3   ib3     pref vdd vdd sg13_lv_pmos w=11.2u l=20u
xpib4   ib4     pref vdd vdd sg13_lv_pmos w=11.2u l=20u

* mid-supply divider
xrtop   vdd     vcm  vss rhigh w=0.5u l=190u b=12      $ 8 Mohm, 37 nA at 0.6 V, settles the C_B load in 0.2 ms
xrbot   vcm     vss  vss rhigh w=0.5u l=190u b=12
xcvcm   vcm     vss      cap_cmim w=50u l=50u          $ 3.8 pF against kickback and divider noise

* rail error amplifier
* The pair is 1 to 20 in width, so at equal currents its gates differ by
* n Ut ln 20, which sets vsrc about 0.1 V above vcm at any supply.
xnsense amirror vsrc_sense tail vss sg13_lv_nmos w=1u l=10u        $ one unit, the offset side
xnvcm   gate    vcm        tail vss sg13_lv_nmos w=1u l=10u m=20   $ twenty units
xpmir   amirror amirror    vdd  vdd sg13_lv_pmos w=8u l=10u   $ wide for low Vsg, keeps the sense device saturated at 0.45 V
xpout   gate    amirror    vdd  vdd sg13_lv_pmos w=8u l=10u

* pass device and compensation
* Keep PMOS fingers at 10 um or less, because the model loses current on a
* wider finger (a 40 um single finger passes 30 times less than four of 10 um).
xppass  vsrc    gate vdd vdd sg13_lv_pmos w=40u l=1u ng=4  $ 0.5 uA with 0.2 V across it on the slow corner at 0.55 V
xcmiller gate   vsrc     cap_cmim w=60u l=60u             $ 5.4 pF, splits the gate and rail poles
xcrail  vsrc    vss      cap_cmim w=60u l=60u             $ 5.4 pF rail decoupling

* estimated wire loads
cw_pref    pref    vss 2f
cw_iref    iref    vss 2f
cw_tail    tail    vss 1f
cw_amirror amirror vss 1f
cw_gate    gate    vss 2f
cw_stack_ref   stack_ref   vss 1f
cw_stack_pref  stack_pref  vss 1f
cw_stack_tail  stack_tail  vss 1f
cw_stack_floor stack_floor vss 1f

.ends bias
