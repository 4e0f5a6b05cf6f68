DDCC
====

The DDCC (``circuits/ddcc.sp``, subcircuit ``ddcc``) is a fully differential
pair of MIBD DDCC halves after the reference paper by Kumngern, Khateb and
Kulej, "Extremely low-voltage low-power differential difference current
conveyor using multiple-input bulk-driven technique" (Section 2, Fig. 3), with
a shared bias and CMFB amplifier. Each half gives x = y1 - y2 + vcm and copies
the x current to z with the same sign, as the paper's z+ output does.

Design
------

Each half has two bulk nodes. Bulk A is fed from y1 and vcm, bulk B from y2
and fb, each input through its own cmim capacitor C_B (4 pF) and its own
cut-off PMOS resistor R_L. The loop forces bulk A to equal bulk B. The
``weight`` parameter scales the y1 capacitor and the y1 R_L width, and the vcm
input takes 2 - weight of both, so the bulk totals stay equal and x stays at
vcm when every input sits at vcm. The y1 gain is then exactly ``weight`` at DC
and at signal frequencies.

The input stage runs from vsrc. It is the non-tailed pair of the paper: xm1
and xm3 are driven at bulks A and B, and their gates come from the diode
replicas xm2 (bulk B) and xm4 (bulk A), so both the bulk and the gate of each
input device carry the difference signal. The input devices are drawn with
10 um fingers, because a single sg13_lv_pmos finger wider than about 15 um
loses current per micrometre in the kit model. The cross-coupled NMOS load
has m = 0.5. The two load currents are mirrored onto one cascoded gain node,
which drives
the PMOS of the x stage directly and the NMOS sink through a 1 pF coupling
capacitor (class-AB action above a few hundred hertz). The DC bias of the
sink gate comes from the reference diode through an NMOS at Vgs = 0, which is
a few tens of megohms and so cannot be shifted by gate leakage. The z stage
is a copy of the x stage on the same gate nodes. Both stages have long
cascodes (16/4 um PMOS, 16/2 um NMOS), because the devices below them run
with only about 0.1 V across them and a short cascode lets the x voltage
reach their drains (see the failure note "DDCC z copy through short cascodes").

The loads, mirrors and input sinks are drawn with four times the area of the
first cut at the same W/L, for flicker noise. The input sinks are stacks of
two 0.3/20 um units so that they keep the unit of the reference.

Every R_L sits in the n-well of the input devices it feeds, so its junctions
see no bias. Its gate is held at vcm in operation. A gate 0.1 V above the
inputs leaves R_L in the teraohm range at 27 C, where junction and gate
leakage pin the bulks instead (see the failure note "DDCC bulk resistor gate").

The CMFB amplifier is an NMOS pair (cms against vcm, 5 nA tail). Its output
current is mirrored into an NMOS sink on each z node, balanced by a fixed
2.5 nA PMOS source on each z node, both cascoded. When cms rises above vcm,
both z nodes sink more.

Preset
~~~~~~

While preset is high, the R_L gates are pulled to vss, so every R_L conducts
hard and each bulk settles to the average of its own inputs with the follower
loop still closed. The sink coupling node is shorted to its bias at the same
time. When preset falls, the R_L gates return to vcm through a PMOS pass
device, and the x outputs are already at their operating point. The gate
driver takes no DC current from vcm (stacked long NMOS, pA leakage).

Ports
-----

=========== ======================================================
port        use
=========== ======================================================
vdd, vss    supply
vsrc        input-stage rail, vcm + 0.1 V from the bias block
ibias       10 nA into the pin, NMOS diode reference
vcm         mid-supply reference, gates, C_B and R_L only
cms         common-mode sense, gate input
preset      high while the calibration is in reset, gates only
y1p, y1n    y1 inputs, gain ``weight``
y2p, y2n    y2 inputs, gain -1
fbp, fbn    feedback bulk inputs, tie to xp, xn
xp, xn      follower outputs
zp, zn      current outputs, z current equals x current
vddxp/n     supply of each half's x and z stage, tie to vdd
=========== ======================================================

Sizes
-----

========================== ================ ===========================
device                     size             current, reason
========================== ================ ===========================
input pair xm1 to xm4      40/10 um, 4 fgr  7.5 nA each, 400 um2 for flicker
C_B (four a half)          52 x 52 um       4 pF
R_L (four a half)          0.5/20 um        about 200 Gohm at 27 C
input sinks xm5, xm6       2 x 6 x 0.3/20   7.5 nA, stack of two
loads xm9, xm10            2 x 1/16 um      5 nA diodes
cross-coupled xm7, xm8     1/16 um          m = 0.5
NMOS mirrors xm12, xm14    2 x 1/16 um      5 nA, 8/1 um cascodes
PMOS mirrors xm11, xm13    2 x 2/8 um       5 nA, 4/1 um cascodes
Miller capacitor xcc       36 x 36 um       1.9 pF
coupling capacitor xcq     26 x 26 um       1 pF
x and z PMOS               6 x 1/4 um       14 nA each at tt
x and z NMOS sinks         6 x 0.3/20 um    14 nA each at tt
x and z cascodes           16/4 um, 16/2 um copy accuracy, 0.1 V below
CMFB pair                  2/4 um           2.5 nA each
reference diode xmb        4 x 0.3/20 um    10 nA, Vgs near 5 UT
========================== ================ ===========================

The nominal class-AB quiescent current of one half, drawn from vddxp at tt
with x at vcm and no load current, is 28 nA (x stage and z copy, about 14 nA
each). The specification's class-AB row is held against this value.

Results
-------

All figures come from the schematic with estimated wire loads. The decks are
in ``benches/blocks``. Corners: tt (mos_tt, res_typ, cap_typ, 0.6 V, 27 C),
slow (mos_ss, res_wcs, cap_wcs, 0.55 V, 0 C), fast (mos_ff, res_bcs, cap_bcs,
0.9 V, 70 C). The follower and CMFB decks load one DDCC as the second DDCC of
section A (R2 = 26.9 Mohm on x, Rq = 27 Mohm and the trim load on z).

================================== ========== ========== ========== ================== ===========
figure                             tt         slow       fast       deck               target
================================== ========== ========== ========== ================== ===========
supply current, without ibias      158 nA     134 nA     191 nA     ddcc_dc            250 nA
current from vsrc                  59.9 nA    56.8 nA    70.6 nA    ddcc_dc            60 nA
class-AB Iq, half p / nominal      1.02       0.72       1.19       ddcc_dc            0.5 to 2
follower loop gain at 1 Hz         68.7 dB    69.6 dB    38.1 dB    ddcc_loop
follower unity-gain frequency      5.3 kHz    4.9 kHz    3.7 kHz    ddcc_loop          10 kHz
follower phase margin              63.6 deg   62.5 deg   72.5 deg   ddcc_loop          55 deg
follower gain at DC (op)           0.999      0.996      0.969      ddcc_dc            1 +/- 0.5 %
CMFB phase margin, code 0 / 31     90 / 90    90 / 90    90 / 90    ddcc_cmfb          55 deg
CMFB unity-gain, code 0 / 31       363/126 Hz 362/126 Hz 379/132 Hz ddcc_cmfb
z resistance a side                5.0 Gohm   7.1 Gohm   3.6 Gohm   ddcc_dc            5 Gohm
current gain z over x              1.0025     1.0021     1.0031     ddcc_dc            1 +/- 0.3 %
bulk level above vcm               18.7 mV    19.2 mV    15.0 mV    ddcc_dc            30 mV
x offset from vcm                  0.003 mV   0.06 mV    0.54 mV    ddcc_dc
noise, 1 Hz to 150 Hz, own input   126 uV     112 uV     401 uV     ddcc_noise         75 uV (tt)
start-up error, worst after 1 ms   0.98 mV                          ddcc_startup       5 mV
================================== ========== ========== ========== ================== ===========

In the filter at tt the ``loop`` bench gives a follower phase margin of
66.7 deg to 71.4 deg and a CMFB phase margin of 72 deg to 89 deg over the four
stages, and the ``ac`` bench gives a cutoff of 186 Hz, 155 Hz and 113 Hz at
codes 0, 10 and 31. The filter noise from the ``noise`` bench at tt is
526 uV at the input.

The start-up deck ramps vdd from 0 V in 100 us, holds preset for 1 ms and
releases it with y1p 5 mV off y1n. The error is the sum of the differential
and common-mode distance of x from its operating point. At tt the largest
error after release is 0.98 mV, and it settles within 5 mV at 0.53 ms,
while preset is still high.

Open items
----------

These targets are still missed:

- Noise is 126 uV at tt and 401 uV at fast against 75 uV. The input devices
  now dominate through the small bulk transconductance. A 6 pF C_B lowers it
  to 113 uV but costs trim range in the filter (see
  the failure note "DDCC fb capacitor load on x").
- The unity-gain frequency is 3.7 kHz to 5.3 kHz against 10 kHz. The Miller
  capacitor was sized for margin with the cascoded gain node and the larger
  loads (see the failure note "DDCC compensation to vdd").
- At fast the DC follower gain is 0.969 and the loop gain 38 dB, because the
  R_L conductances compete with the source junctions at 70 C.
- The z resistance is 3.6 Gohm at fast, and the vsrc current 70.6 nA.

The fb capacitor current and the Miller current are part of the x current,
so the z copy carries them too. In the filter at tt the cutoff follows
K/(31 + code + 17.3) instead of K/(31 + code), so the trim spans 1.64 times
instead of 2 times. The biquad centring must include it.
