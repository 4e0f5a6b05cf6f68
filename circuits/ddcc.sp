* taifilt DDCC

* One half: MIBD input pair, cross-coupled load, gain node, class-AB x and z
.subckt ddcc_half vdd vsrc vss vddx vcm y1 y2 fb x z rlg preset nb vbnc vbpc vbcp vcmfb weight=1
.param cb_side=52u
.param rl_w=0.5u rld_w=0.8u

* bulk A inputs (y1 and vcm)
* y1 is scaled by weight and vcm by 2-weight, so both bulks keep the same total.
* Every input has two cut-off PMOS to its bulk. The one with its gate at vcm conducts less as the
* input falls below the bulk, and the diode with its gate on the input conducts more. Together they
* keep the input weights at DC when the inputs sit at different DC levels.
xcb1 y1 bulka cap_cmim w={cb_side} l={cb_side*weight} $ 4 pF, C_TOT/C_B near 2.4
xcb3 vcm bulka cap_cmim w={cb_side} l={cb_side*(2-weight)} $ complement keeps the bulk total
xrl1 y1 rlg bulka bulka sg13_lv_pmos w={rl_w*weight} l=20u $ about 200 Gohm at 27 C with gate at vcm
xrd1 y1 y1 bulka bulka sg13_lv_pmos w={rld_w*weight} l=20u $ width from a 70 C run with the input 22 mV off the output
xrl3 vcm rlg bulka bulka sg13_lv_pmos w={rl_w*(2-weight)} l=20u $ conductance scaled by 2-weight
xrd3 vcm vcm bulka bulka sg13_lv_pmos w={rld_w*(2-weight)} l=20u $ scaled by 2-weight

* bulk B inputs (y2 and fb)
xcb2 y2 bulkb cap_cmim w={cb_side} l={cb_side} $ 4 pF
xcbf fb bulkb cap_cmim w={cb_side} l={cb_side} $ 4 pF, also loads x by about 2.3 pF
xrl2 y2 rlg bulkb bulkb sg13_lv_pmos w={rl_w} l=20u $ same as y1 at weight 1
xrd2 y2 y2 bulkb bulkb sg13_lv_pmos w={rld_w} l=20u $ same as y1 at weight 1
xrlf fb rlg bulkb bulkb sg13_lv_pmos w={rl_w} l=20u $ same as y1 at weight 1
xrdf fb fb bulkb bulkb sg13_lv_pmos w={rld_w} l=20u $ same as y1 at weight 1

* non-tailed bulk-driven pair, wells on the bulk nodes
xm1 n1 gatea vsrc bulka sg13_lv_pmos w=40u l=10u ng=4 $ 400 um2 for flicker, 10 um fingers, 7.5 nA
xm2 gatea gatea vsrc bulkb sg13_lv_pmos w=40u l=10u ng=4 $ replica of xm1 on the other bulk
xm3 n2 gateb vsrc bulkb sg13_lv_pmos w=40u l=10u ng=4 $ 400 um2 for flicker, 7.5 nA
xm4 gateb gateb vsrc bulka sg13_lv_pmos w=40u l=10u ng=4 $ replica of xm3 on the other bulk
xm5 gatea nb sinka vss sg13_lv_nmos w=0.3u l=20u m=6 $ stack of two, 7.5 nA with four times the area for flicker
xm5s sinka nb vss vss sg13_lv_nmos w=0.3u l=20u m=6 $ lower half of the stack
xm6 gateb nb sinkb vss sg13_lv_nmos w=0.3u l=20u m=6 $ 7.5 nA, same stack
xm6s sinkb nb vss vss sg13_lv_nmos w=0.3u l=20u m=6 $ lower half

* cross-coupled load, m = 0.5
xm9 n1 n1 vss vss sg13_lv_nmos w=1u l=16u m=2 $ 5 nA diode, 32 um2 for flicker
xm10 n2 n2 vss vss sg13_lv_nmos w=1u l=16u m=2 $ 5 nA diode
xm7 n1 n2 vss vss sg13_lv_nmos w=1u l=16u $ half of xm9 sets m = 0.5
xm8 n2 n1 vss vss sg13_lv_nmos w=1u l=16u $ half of xm10

* mirrors onto the gain node
xm12 m12d n1 vss vss sg13_lv_nmos w=1u l=16u m=2 $ 1:1 with xm9
xm12c mirror vbnc m12d vss sg13_lv_nmos w=8u l=1u $ matches the drain of xm14
xm11 m11d mirror vdd vdd sg13_lv_pmos w=2u l=8u m=2 $ 5 nA, 32 um2 for flicker
xm11c mirror vbpc m11d vdd sg13_lv_pmos w=4u l=1u $ matches the drain of xm13
xm13 m13d mirror vdd vdd sg13_lv_pmos w=2u l=8u m=2 $ 1:1 with xm11
xm13c gain vbpc m13d vdd sg13_lv_pmos w=4u l=1u $ cascode raises the DC gain
xm14 m14d n2 vss vss sg13_lv_nmos w=1u l=16u m=2 $ 1:1 with xm10
xm14c gain vbnc m14d vss sg13_lv_nmos w=8u l=1u $ cascode

* Miller compensation and class-AB coupling to the sinks
xcc gain x cap_cmim w=36u l=36u $ 1.9 pF for 60 deg with the cascoded gain node
xcq gain quasi cap_cmim w=26u l=26u $ 1 pF drives the sinks from the gain node
xmq quasi nb nb vss sg13_lv_nmos w=1u l=2u $ tens of Mohm at Vgs = 0, so gate leakage cannot shift the sink bias
xmqs quasi preset nb vss sg13_lv_nmos w=0.3u l=2u $ shorts the coupling node during preset

* class-AB x stage
xmp xsp gain vddx vddx sg13_lv_pmos w=4u l=16u m=6 $ 14 nA, nominal class-AB Iq is 28 nA a half (x and z), 384 um2 for flicker
xmpc x vbpc xsp vddx sg13_lv_pmos w=16u l=4u ng=2 $ long for the z copy accuracy, wide so xsp keeps 0.1 V
xmnc x vbnc xsn vss sg13_lv_nmos w=16u l=2u $ long for the z copy accuracy, wide so xsn keeps 0.1 V
xmn xsn quasi vss vss sg13_lv_nmos w=0.3u l=20u m=6 $ 15 nA, 6 units from the reference

* z copy
xmpz zsp gain vddx vddx sg13_lv_pmos w=4u l=16u m=6 $ copy of xmp, W/L kept for headroom at 0.55 V
xmpzc z vbpc zsp vddx sg13_lv_pmos w=16u l=4u ng=2 $ copy of xmpc
xmnzc z vbnc zsn vss sg13_lv_nmos w=16u l=2u $ copy of xmnc
xmnz zsn quasi vss vss sg13_lv_nmos w=0.3u l=20u m=6 $ copy of xmn

* common-mode correction into z
xmcp czp vbcp vdd vdd sg13_lv_pmos w=1u l=16u $ 2.5 nA fixed, 16 um2 for flicker
xmcpc z vbpc czp vdd sg13_lv_pmos w=4u l=1u $ cascode for the z resistance
xmcz czn vcmfb vss vss sg13_lv_nmos w=0.3u l=20u $ 2.5 nA at balance
xmczc z vbnc czn vss sg13_lv_nmos w=8u l=1u $ cascode

* estimated wire loads
cw_bulka bulka vss 5f
cw_bulkb bulkb vss 5f
cw_gatea gatea vss 2f
cw_gateb gateb vss 2f
cw_n1 n1 vss 3f
cw_n2 n2 vss 3f
cw_mirror mirror vss 2f
cw_gain gain vss 3f
cw_quasi quasi vss 2f
cw_xsp xsp vss 1f
cw_xsn xsn vss 1f
cw_zsp zsp vss 1f
cw_zsn zsn vss 1f
cw_sinka sinka vss 1f
cw_sinkb sinkb vss 1f
cw_m11d m11d vss 1f
cw_m12d m12d vss 1f
cw_m13d m13d vss 1f
cw_m14d m14d vss 1f
cw_czp czp vss 1f
cw_czn czn vss 1f
.ends ddcc_half

.subckt ddcc vdd vsrc vss ibias vcm cms preset y1p y1n y2p y2n fbp fbn xp xn zp zn vddxp vddxn weight=1

* reference diode
xmb ibias ibias vss vss sg13_lv_nmos w=0.3u l=20u m=4 $ 10 nA, 4 units, weak so Vgs stays near 5 UT

* PMOS bias and cascode gates
xmbp vbcp ibias vss vss sg13_lv_nmos w=0.3u l=20u $ 2.5 nA
xmbpd vbcp vbcp vdd vdd sg13_lv_pmos w=1u l=16u $ 2.5 nA diode, same unit as xmcp
xmbn vbnc vbcp vdd vdd sg13_lv_pmos w=1u l=16u $ 2.5 nA
xmbnd vbnc vbnc vss vss sg13_lv_nmos w=0.3u l=30u $ weak diode lifts vbnc about 0.1 V above the cascode Vgs
xmbc vbpc ibias vss vss sg13_lv_nmos w=0.3u l=20u $ 2.5 nA
xmbcd vbpc vbpc vdd vdd sg13_lv_pmos w=0.3u l=30u $ weak diode, same reason

* bulk resistor gate, vcm in operation and vss during preset
xmip rlg preset vcm vdd sg13_lv_pmos w=0.5u l=2u $ passes vcm, no DC load
xmin rlg preset stack vss sg13_lv_nmos w=0.3u l=20u $ stacked and long to keep leakage from vcm in the pA range
xmin2 stack preset vss vss sg13_lv_nmos w=0.3u l=20u $ second of the stack

* CMFB amplifier
xmca cmfba cms tail vss sg13_lv_nmos w=2u l=4u $ 2.5 nA each side
xmcb cmfbb vcm tail vss sg13_lv_nmos w=2u l=4u $ 2.5 nA
xmct tail ibias vss vss sg13_lv_nmos w=0.3u l=20u m=2 $ 5 nA tail
xmpa cmfba cmfba vdd vdd sg13_lv_pmos w=1u l=4u $ 2.5 nA diode
xmpb cmfbb cmfbb vdd vdd sg13_lv_pmos w=1u l=4u $ 2.5 nA diode
xmpm vcmfb cmfba vdd vdd sg13_lv_pmos w=1u l=4u $ 1:1 with xmpa
xmnd vcmfb vcmfb vss vss sg13_lv_nmos w=0.3u l=20u $ same unit as xmcz

* halves
xhalfp vdd vsrc vss vddxp vcm y1p y2p fbp xp zp rlg preset ibias vbnc vbpc vbcp vcmfb ddcc_half weight={weight}
xhalfn vdd vsrc vss vddxn vcm y1n y2n fbn xn zn rlg preset ibias vbnc vbpc vbcp vcmfb ddcc_half weight={weight}

* estimated wire loads
cw_vbcp vbcp vss 3f
cw_vbnc vbnc vss 3f
cw_vbpc vbpc vss 3f
cw_rlg rlg vss 5f
cw_tail tail vss 1f
cw_cmfba cmfba vss 1f
cw_vcmfb vcmfb vss 3f
.ends ddcc
