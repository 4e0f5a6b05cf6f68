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
``weight`` parameter scales the y1 capacitor and the y1 R_L widths, and the vcm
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
two 0.3/20 um units so that they keep the unit of the reference. The x and z
PMOS (4/16 um, six each) and the CMFB source (1/16 um) have four and sixteen
times their first area at the same W/L, because in the filter their noise
current reaches the integrator directly and is referred to the input through
R1. Keep the W/L and the reference unit of these devices when you resize
them (see the failure note "DDCC output devices enlarged for flicker noise").

Every R_L sits in the n-well of the input devices it feeds, so its junctions
see no bias. Each R_L is a pair of 20 um long PMOS. The first (0.5 um wide)
has its gate at vcm in operation. A gate 0.1 V above the
inputs leaves R_L in the teraohm range at 27 C, where junction and gate
leakage pin the bulks instead (see the failure note "DDCC bulk resistor gate").
The second (0.8 um wide) is diode-connected, with its gate on the input.

The pair is needed because the inputs of one DDCC do not sit at the same DC
level. The filter input arrives at the common mode of the source, which can
be 20 mV from vcm at 0.9 V. The conductance of the first device grows as
exp(V/U_T) with the input level V, so alone it weights a higher input more at
DC, and the filter gain rose to +5.4 dB below a few hertz at the fast corner
(``ac``, fast).
The diode's conductance moves the other way, and the pair keeps the ratio of
the y1 and y2 weights at DC within 0.5 % of its value in the band (see the
failure note "DDCC bulk resistors at different input levels"). The
``ddcc_levels`` deck gives 0.975 at 0.01 Hz against 0.971 at 100 Hz at fast.

The CMFB amplifier is an NMOS pair (cms against vcm, 5 nA tail). Its output
current is mirrored into an NMOS sink on each z node, balanced by a fixed
2.5 nA PMOS source on each z node, both cascoded. When cms rises above vcm,
both z nodes sink more.

Preset
~~~~~~

While preset is high, the gates of the first R_L devices are pulled to vss,
so every R_L conducts hard and each bulk settles to the average of its own inputs with the follower
loop still closed. The sink coupling node is shorted to its bias at the same
time. When preset falls, those gates return to vcm through a PMOS pass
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
R_L, gate at vcm (four)    0.5/20 um        about 200 Gohm at 27 C
R_L, diode (four)          0.8/20 um        weights at unequal levels
input sinks xm5, xm6       2 x 6 x 0.3/20   7.5 nA, stack of two
loads xm9, xm10            2 x 1/16 um      5 nA diodes
cross-coupled xm7, xm8     1/16 um          m = 0.5
NMOS mirrors xm12, xm14    2 x 1/16 um      5 nA, 8/1 um cascodes
PMOS mirrors xm11, xm13    2 x 2/8 um       5 nA, 4/1 um cascodes
Miller capacitor xcc       36 x 36 um       1.9 pF
coupling capacitor xcq     26 x 26 um       1 pF
x and z PMOS               6 x 4/16 um      14 nA each at tt, flicker
x and z NMOS sinks         6 x 0.3/20 um    14 nA each at tt
x and z cascodes           16/4 um, 16/2 um copy accuracy, 0.1 V below
CMFB pair                  2/4 um           2.5 nA each
CMFB source xmcp, xmbpd    1/16 um          2.5 nA, flicker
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
supply current, without ibias      158 nA     135 nA     192 nA     ddcc_dc            250 nA
current from vsrc                  59.9 nA    56.9 nA    70.6 nA    ddcc_dc            60 nA
class-AB Iq, half p / nominal      1.02       0.72       1.19       ddcc_dc            0.5 to 2
follower loop gain at 1 Hz         59.9 dB    65.2 dB    39.1 dB    ddcc_loop
follower unity-gain frequency      4.9 kHz    4.6 kHz    3.2 kHz    ddcc_loop          10 kHz
follower phase margin              57.5 deg   55.4 deg   69.8 deg   ddcc_loop          55 deg
follower gain at DC (op)           0.998      0.999      0.989      ddcc_dc            1 +/- 0.5 %
y1 over y2 weight at 0.01 Hz                             0.975      ddcc_levels        0.971 at 100 Hz
CMFB phase margin, code 0 / 31     90 / 90    90 / 90    90 / 90    ddcc_cmfb          55 deg
CMFB unity-gain, code 0 / 31       363/126 Hz 362/126 Hz 379/132 Hz ddcc_cmfb
z resistance a side                5.0 Gohm   7.2 Gohm   4.0 Gohm   ddcc_dc            5 Gohm
current gain z over x              1.0025     1.0021     1.0047     ddcc_dc            1 +/- 0.3 %
bulk level above vcm               12.9 mV    12.3 mV    11.6 mV    ddcc_dc            30 mV
x offset from vcm                  -0.31 mV   -0.09 mV   -1.24 mV   ddcc_dc
noise, 1 Hz to 150 Hz, own input   132 uV     112 uV     271 uV     ddcc_noise         75 uV (tt)
start-up error, worst after 1 ms   1.43 mV                          ddcc_startup       5 mV
================================== ========== ========== ========== ================== ===========

In the filter the ``loop`` bench gives a follower phase margin of at least
62.4 deg and a CMFB phase margin of at least 69.8 deg at stages 1 and 3 over
tt, slow and fast. The ``ac`` bench gives a DC gain of -0.51 dB at tt and at
slow and -0.55 dB at fast, and ``make centre`` gives a cutoff of 180.9 Hz,
149.6 Hz, 127.9 Hz and 109.7 Hz at codes 0, 10, 20 and 31. The ``classab``
bench (stage 1) gives 1.02 at tt, 0.71 at slow and 1.24 at fast, and 0.60 to
1.32 over the eight mismatch samples at the three corners. The ``noise`` bench
at tt gives 349 uV at the input, of which the first DDCC of section A gives
260 uV and that of section B 202 uV.

The start-up deck ramps vdd from 0 V in 100 us, holds preset for 1 ms and
releases it with y1p 5 mV off y1n. The error is the sum of the differential
and common-mode distance of x from its operating point. At tt the largest
error after release is 1.43 mV, and it settles within 5 mV at 0.45 ms,
while preset is still high.

Open items
----------

These targets are still missed:

- The filter noise is 349 uV at tt against 150 uV. In the first DDCC of
  section A the x and z NMOS sinks give about 84 uV each, the x and z PMOS
  61 uV each and the CMFB source 40 uV (``noise``, tt), because their noise current flows into the integrator and is
  referred to the input through R1. Sinks of 0.6/40 um lower the total to
  312 uV but spread the class-AB current at slow (see the failure note "DDCC
  output devices enlarged for flicker noise"). At its own input the DDCC gives
  132 uV at tt and 271 uV at fast against 75 uV.
- The unity-gain frequency is 3.2 kHz to 4.9 kHz against 10 kHz, and the
  block deck's phase margin is down to 55.4 deg at slow. The larger x and z
  PMOS load the gain node.
- At fast the current gain z over x is 1.0047, the z resistance 4.0 Gohm and
  the vsrc current 70.6 nA.
- The DC operating point of the filter converges less easily with the diode
  R_L devices. Check the DC sweep of the ``ac`` bench at every corner after
  any change to the DDCC (see the failure note "DDCC bulk resistors with the
  gate on the bulk").

The fb capacitor current and the Miller current are part of the x current,
so the z copy carries them too. In the filter at tt the cutoff follows
K/(31 + code + 17.3) instead of K/(31 + code), so the trim spans 1.64 times
instead of 2 times. The biquad centring must include it.
