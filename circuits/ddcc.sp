* taifilt DDCC

* One half: MIBD input pair, cross-coupled load, gain node, class-AB x and z
.subckt ddcc_half vdd vsrc vss vddx vcm y1 y2 fb x z rlg preset preset_n nb vbnc vbpc vbcp vcmfb weight=1
.param cb_side=73.5u
.param rl_w=0.5u rld_w=0.8u

* bulk A inputs (y1 and vcm)
* y1 is scaled by weight and vcm by 2-weight, so both bulks keep the same total.
* Every input has two cut-off PMOS to its bulk. The one with its gate at vcm conducts less as the
* input falls below the bulk, and the diode with its gate on the input conducts more. Together they
* keep the input weights at DC when the inputs sit at different DC levels.
xcb1 y1 bulka cap_cmim w={cb_side} l={cb_side*weight} $ 8 pF, halves the bulk resistor and junction noise
xcb3 vcm bulka cap_cmim w={cb_side} l={cb_side*(2-weight)} $ complement keeps the bulk total
xrl1 y1 rlg bulka bulka sg13_lv_pmos w={rl_w*weight} l=30u $ longer than the first cut, moves the C_B corner down at 70 C for THD
xrd1 y1 y1 bulka bulka sg13_lv_pmos w={rld_w*weight} l=30u $ width from a 70 C run with the input 22 mV off the output
xrl3 vcm rlg bulka bulka sg13_lv_pmos w={rl_w*(2-weight)} l=30u $ conductance scaled by 2-weight
xrd3 vcm vcm bulka bulka sg13_lv_pmos w={rld_w*(2-weight)} l=30u $ scaled by 2-weight

* bulk B inputs (y2 and fb)
xcb2 y2 bulkb cap_cmim w={cb_side} l={cb_side} $ 8 pF
xcbf fb bulkb cap_cmim w={cb_side} l={cb_side} $ 8 pF, also loads x by about 4.7 pF
xrl2 y2 rlg bulkb bulkb sg13_lv_pmos w={rl_w} l=30u $ same as y1 at weight 1
xrd2 y2 y2 bulkb bulkb sg13_lv_pmos w={rld_w} l=30u $ same as y1 at weight 1
xrlf fb rlg bulkb bulkb sg13_lv_pmos w={rl_w} l=30u $ same as y1 at weight 1
xrdf fb fb bulkb bulkb sg13_lv_pmos w={rld_w} l=30u $ same as y1 at weight 1

* preset switches, one a bulk input
* The R_L devices alone take tens of ms to settle a bulk at ss, 0 C and 0.55 V, so a reset
* of 1 ms left the bulks off the average of their inputs and the filter dead for seconds.
* The switches are NMOS, so that when off their gates sit at the body and put no tunnelling
* current into a bulk, whose DC level a few fA move at 0 C.
xsw1 y1 preset bulka vss sg13_lv_nmos w=1u l=0.5u $ 3 Mohm during preset at ss, 0 C and 0.55 V
xsw3 vcm preset bulka vss sg13_lv_nmos w=1u l=0.5u
xsw2 y2 preset bulkb vss sg13_lv_nmos w=1u l=0.5u
xswf fb preset bulkb vss sg13_lv_nmos w=1u l=0.5u

* integrator reset to mid-supply during preset
* The CMFB moves z by a few nA, which took most of the start-up time to lift the
* integrating capacitors from 0 V. The switches sit at z, so that with their gates at
* the rails they are held off by half the supply and leak only fA at 70 C.
xzru vdd zup vss rhigh w=0.5u l=150u b=9 $ 5 Mohm, 0.15 ms with the integrating capacitance
xzun zup preset z vss sg13_lv_nmos w=5u l=0.5u $ 0.4 Mohm on at ss, 0 C and 0.55 V
xzdp zdn preset_n z z sg13_lv_pmos w=80u l=0.5u ng=8 $ 0.3 Mohm at ss, well on z against body effect
xzrd zdn vss vss rhigh w=0.5u l=150u b=9 $ matches the upper resistor

* non-tailed bulk-driven pair, wells on the bulk nodes
xm1 n1 gatea vsrc bulka sg13_lv_pmos w=80u l=10u ng=8 $ 800 um2 for flicker, 10 um fingers, 15.75 nA
xm2 gatea gatea vsrc bulkb sg13_lv_pmos w=80u l=10u ng=8 $ replica of xm1 on the other bulk
xm3 n2 gateb vsrc bulkb sg13_lv_pmos w=80u l=10u ng=8 $ 800 um2 for flicker, 15.75 nA
xm4 gateb gateb vsrc bulka sg13_lv_pmos w=80u l=10u ng=8 $ replica of xm3 on the other bulk
xm5 gatea nb sinka vss sg13_lv_nmos w=1.2u l=80u m=9 $ stack of two, 15.75 nA; at slow and 0.55 V the vsrc rail sits 79.6 mV above vcm with it
xm5s sinka nb vss vss sg13_lv_nmos w=1.2u l=80u m=9 $ lower half of the stack
xm6 gateb nb sinkb vss sg13_lv_nmos w=1.2u l=80u m=9 $ 15.75 nA, same stack
xm6s sinkb nb vss vss sg13_lv_nmos w=1.2u l=80u m=9 $ lower half

* cross-coupled load, m = 0.5
xm9 n1 n1 vss vss sg13_lv_nmos w=2u l=32u m=4 $ 10.5 nA diode, 256 um2 for flicker
xm10 n2 n2 vss vss sg13_lv_nmos w=2u l=32u m=4 $ 10.5 nA diode
xm7 n1 n2 vss vss sg13_lv_nmos w=2u l=32u m=2 $ half of xm9 sets m = 0.5
xm8 n2 n1 vss vss sg13_lv_nmos w=2u l=32u m=2 $ half of xm10

* mirrors onto the gain node
xm12 m12d n1 vss vss sg13_lv_nmos w=2u l=32u m=2 $ 1:2 with xm9, larger loads this stage move the second pole
xm12c mirror vbnc m12d vss sg13_lv_nmos w=8u l=1u $ matches the drain of xm14
xm11 m11d mirror vdd vdd sg13_lv_pmos w=4u l=16u m=2 $ 5.25 nA, 128 um2 for flicker
xm11c mirror vbpc m11d vdd sg13_lv_pmos w=4u l=1u $ matches the drain of xm13
xm13 m13d mirror vdd vdd sg13_lv_pmos w=4u l=16u m=2 $ 1:1 with xm11
xm13c gain vbpc m13d vdd sg13_lv_pmos w=4u l=1u $ cascode raises the DC gain
xm14 m14d n2 vss vss sg13_lv_nmos w=2u l=32u m=2 $ 1:2 with xm10
xm14c gain vbnc m14d vss sg13_lv_nmos w=8u l=1u $ cascode

* Miller compensation and class-AB coupling to the sinks
* The nulling resistor moves the Miller zero into the left half plane. Without it the
* follower kept its margin only under the resistive load that R1 and R2 give x in
* differential mode, and in common mode x carries none.
xrz gain miller vss rhigh w=0.5u l=150u b=9 $ 4.45 Mohm; 5.9 Mohm at slow, 2.8 times 1/gm of the x stage
xcc miller x cap_cmim w=56u l=56u $ 4.70 pF sets the follower's unity gain near 2 kHz
xcq gain quasi cap_cmim w=26u l=26u $ 1 pF drives the sinks from the gain node
xmq quasi nb nb vss sg13_lv_nmos w=1u l=2u $ tens of Mohm at Vgs = 0, so gate leakage cannot shift the sink bias
xmqs quasi preset nb vss sg13_lv_nmos w=0.3u l=2u $ shorts the coupling node during preset

* class-AB x stage
xmp xsp gain vddx vddx sg13_lv_pmos w=4u l=16u m=6 $ 20.3 nA, nominal class-AB Iq is 39.2 nA a half (x and z), larger stalls the op
xmpc x vbpc xsp vddx sg13_lv_pmos w=16u l=4u ng=2 $ long for the z copy accuracy, wide so xsp keeps 0.1 V
xmnc x vbnc xsn vss sg13_lv_nmos w=16u l=2u $ long for the z copy accuracy, wide so xsn keeps 0.1 V
xmn xsn quasi vss vss sg13_lv_nmos w=1.2u l=80u m=7 $ 20.3 nA, seven units hold the class-AB current at slow, flicker

* z copy
xmpz zsp gain vddx vddx sg13_lv_pmos w=4u l=16u m=6 $ copy of xmp, W/L kept for headroom at 0.55 V
xmpzc z vbpc zsp vddx sg13_lv_pmos w=16u l=4u ng=2 $ copy of xmpc
xmnzc z vbnc zsn vss sg13_lv_nmos w=16u l=2u $ copy of xmnc
xmnz zsn quasi vss vss sg13_lv_nmos w=1.2u l=80u m=7 $ copy of xmn

* common-mode correction into z
xmcp czp vbcp vdd vdd sg13_lv_pmos w=4u l=64u $ 3.5 nA fixed, 256 um2 for flicker
xmcpc z vbpc czp vdd sg13_lv_pmos w=4u l=1u $ cascode for the z resistance
xmcz czn vcmfb vss vss sg13_lv_nmos w=1.2u l=80u $ 3.5 nA at balance, 96 um2 for flicker
xmczc z vbnc czn vss sg13_lv_nmos w=8u l=1u $ cascode

.ends ddcc_half

.subckt ddcc vdd vsrc vss ibias vcm cms preset y1p y1n y2p y2n fbp fbn xp xn zp zn vddxp vddxn

* One drawn cell serves every position, so y1 has the same weight in all four. The
* filter scales R2 by the same factor, so the second integrator keeps its gain.
.param weight=0.97

* reference diode
xmb ibias ibias vss vss sg13_lv_nmos w=1.2u l=80u m=4 $ 14 nA, 4 units, the unit of every NMOS mirror on it

* PMOS bias and cascode gates
xmbp vbcp ibias vss vss sg13_lv_nmos w=1.2u l=80u $ 3.5 nA
xmbpd vbcp vbcp vdd vdd sg13_lv_pmos w=4u l=64u $ 3.5 nA diode, same unit as xmcp
xmbn vbnc vbcp vdd vdd sg13_lv_pmos w=4u l=64u $ 3.5 nA
xmbnd vbnc vbnc vss vss sg13_lv_nmos w=0.3u l=30u $ weak diode lifts vbnc about 0.1 V above the cascode Vgs
xmbc vbpc ibias vss vss sg13_lv_nmos w=1.2u l=80u $ 3.5 nA
xmbcd vbpc vbpc vdd vdd sg13_lv_pmos w=0.3u l=30u $ weak diode, same reason

* preset inverter for the integrator reset
xpresetp preset_n preset vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ logic load only
xpresetn preset_n preset vss vss sg13_lv_nmos w=0.3u l=0.13u

* bulk resistor gate, vcm in operation and vss during preset
xmip rlg preset vcm vdd sg13_lv_pmos w=0.5u l=2u $ passes vcm, no DC load
xmin rlg preset stack vss sg13_lv_nmos w=0.3u l=20u $ stacked and long to keep leakage from vcm in the pA range
xmin2 stack preset vss vss sg13_lv_nmos w=0.3u l=20u $ second of the stack

* CMFB amplifier
xmca cmfba cms tail vss sg13_lv_nmos w=8u l=16u $ 3.5 nA each side, 128 um2 so its offset stays under 1 mV
xmcb cmfbb vcm tail vss sg13_lv_nmos w=8u l=16u $ 3.5 nA
xmct tail ibias vss vss sg13_lv_nmos w=1.2u l=80u m=2 $ 7 nA tail
xmpa cmfba cmfba vdd vdd sg13_lv_pmos w=4u l=16u $ 3.5 nA diode, 64 um2 against the output common-mode offset
xmpb cmfbb cmfbb vdd vdd sg13_lv_pmos w=4u l=16u $ 3.5 nA diode
xmpm vcmfb cmfba vdd vdd sg13_lv_pmos w=4u l=16u $ 1:1 with xmpa
xmnd vcmfb vcmfb vss vss sg13_lv_nmos w=1.2u l=80u $ same unit as xmcz

* halves
xhalfp vdd vsrc vss vddxp vcm y1p y2p fbp xp zp rlg preset preset_n ibias vbnc vbpc vbcp vcmfb ddcc_half weight={weight}
xhalfn vdd vsrc vss vddxn vcm y1n y2n fbn xn zn rlg preset preset_n ibias vbnc vbpc vbcp vcmfb ddcc_half weight={weight}

* zero cancel
* The z copy carries the current of every capacitance on x, and R1 floats, so the
* integrator gets a zero at 1/(pi R C_x). Each half takes that current back through
* xkc from a follower of the other half's x, whose own current is not copied.
* The follower's gate leakage biases the diode xkd, which holds the gate 10 to 110 mV
* above vss, so keep the follower gate small. Keep the top plate of xkg on x, because
* with it on the gate node the operating point at slow no longer converges.
* The loop holds bulk B at the same level as bulk A, so C_B of y2 passes the y1 signal
* on to the y2 node, which in the first DDCC of a section is the section's output. The
* follower takes that back through xky.
.param cancel_side=73.5u cancel=1.46 cancel_y=0.445
xkgp xn kgatep cap_cmim w=52u l=26u $ 2 pF, small against the follower gate leakage
xkbp kgatep preset vss vss sg13_hv_nmos w=0.3u l=1u $ thick oxide: shorts the gate in preset, over 200 Gohm after it
xkdp vss vss kgatep kgatep sg13_lv_pmos w=0.3u l=40u $ 12 to 700 Gohm at the leakage current
xkfp vss kgatep kfollowp kfollowp sg13_lv_pmos w=1u l=1u $ own well on the source for a gain near 1
xksp kfollowp vbcp vdd vdd sg13_lv_pmos w=1u l=16u m=3 $ 10.5 nA, three CMFB source units
xkcp zp kfollowp cap_cmim w={cancel_side} l={cancel_side*cancel/2} m=2 $ cancel times the C_B unit, in two under the kit's largest MIM
xkyp kfollowp y2p cap_cmim w={cancel_side} l={cancel_side*cancel_y} $ C_B times its share of the bulk node
xkgn xp kgaten cap_cmim w=52u l=26u
xkbn kgaten preset vss vss sg13_hv_nmos w=0.3u l=1u
xkdn vss vss kgaten kgaten sg13_lv_pmos w=0.3u l=40u
xkfn vss kgaten kfollown kfollown sg13_lv_pmos w=1u l=1u
xksn kfollown vbcp vdd vdd sg13_lv_pmos w=1u l=16u m=3
xkcn zn kfollown cap_cmim w={cancel_side} l={cancel_side*cancel/2} m=2
xkyn kfollown y2n cap_cmim w={cancel_side} l={cancel_side*cancel_y}

.ends ddcc
