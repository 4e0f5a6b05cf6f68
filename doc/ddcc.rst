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
input device carry the difference signal. The cross-coupled NMOS load has
m = 0.5. The two load currents are mirrored onto one gain node, which drives
the PMOS of the x stage directly and the NMOS sink through a 1 pF coupling
capacitor (class-AB action above a few hundred hertz). The DC bias of the
sink gate comes from the reference diode through an NMOS at Vgs = 0, which is
a few tens of megohms and so cannot be shifted by gate leakage. The z stage
is a copy of the x stage on the same gate nodes. Both stages are cascoded so
that the z copy does not depend on the x and z voltages.

Every R_L sits in the n-well of the input devices it feeds, so its junctions
see no bias. Its gate is held at vcm in operation. A gate 0.1 V above the
inputs leaves R_L in the teraohm range at 27 C, where junction and gate
leakage pin the bulks instead (see ``doc/failures/ddcc-bulk-resistor-gate.rst``).

The CMFB amplifier is an NMOS pair (cms against vcm, 5 nA tail). Its output
current is mirrored into an NMOS sink on each z node, balanced by a fixed
2.5 nA PMOS source on each z node. When cms rises above vcm, both z nodes
sink more.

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
input pair xm1 to xm4      20/10 um         7.5 nA each, 200 um2 for flicker
C_B (four a half)          52 x 52 um       4 pF
R_L (four a half)          0.5/10 um        about 100 Gohm at 27 C
input sinks xm5, xm6       3 x 0.3/20 um    7.5 nA
loads xm9, xm10            2 x 0.5/8 um     5 nA diodes
cross-coupled xm7, xm8     0.5/8 um         m = 0.5
mirrors xm11 to xm14       2 units          5 nA
Miller capacitor xcc       32 x 32 um       1.5 pF
coupling capacitor xcq     26 x 26 um       1 pF
x and z PMOS               6 x 1/4 um       14 nA each at tt
x and z NMOS sinks         6 x 0.3/20 um    14 nA each at tt
cascodes                   4/1 um, 8/1 um   0.1 V across the device below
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
supply current, without ibias      160 nA     133 nA     201 nA     ddcc_dc            180 nA
current from vsrc                  60.5 nA    55.8 nA    72.6 nA    ddcc_dc            60 nA
class-AB Iq, half p / nominal      1.00       0.70       1.18       ddcc_dc            0.5 to 2
follower loop gain at 1 Hz         45.5 dB    45.2 dB    34.2 dB    ddcc_loop          46 dB
follower unity-gain frequency      8.3 kHz    6.8 kHz    6.5 kHz    ddcc_loop          10 kHz
follower phase margin              62.4 deg   62.8 deg   71.4 deg   ddcc_loop          55 deg
follower gain at 10 Hz             0.9949     0.9955     0.9646     ddcc_noise         1 +/- 0.5 %
follower gain at DC (op)           0.980      0.958      0.935      ddcc_dc            1 +/- 0.5 %
CMFB phase margin, code 0 / 31     91 / 92    91 / 91    91 / 91    ddcc_cmfb          55 deg
CMFB unity-gain, code 0 / 31       385/134 Hz 387/134 Hz 403/140 Hz ddcc_cmfb
z resistance a side                0.71 Gohm  0.82 Gohm  0.82 Gohm  ddcc_dc            5 Gohm
current gain z over x              1.0085     1.0070     1.0056     ddcc_dc            1 +/- 0.3 %
bulk level above vcm               9.6 mV     10.3 mV    8.0 mV     ddcc_dc            30 mV
x offset from vcm                  0.3 mV     0.8 mV     1.5 mV     ddcc_dc
noise, 1 Hz to 150 Hz, own input   176 uV     168 uV     350 uV     ddcc_noise         75 uV (tt)
start-up error 10 ms to 12 ms      0.22 mV    0.85 mV    0.62 mV    ddcc_startup       5 mV
================================== ========== ========== ========== ================== ===========

The crossings, run with ``ddcc_dc`` and ``ddcc_loop``:

============================= ========== ========= ========= ============ ==========
case                          bulk level Iq ratio  DC gain   phase margin current
============================= ========== ========= ========= ============ ==========
mos_ff, 0.55 V, 70 C          13.4 mV    1.17      0.924     74.2 deg     190 nA
mos_ss, 0.55 V, 70 C          27.2 mV    1.03      0.842     64.8 deg     159 nA
mos_tt, 0.55 V, 70 C          22.4 mV    1.07      0.908                  167 nA
mos_tt, 0.9 V, 70 C           12.4 mV    1.07      0.908                  177 nA
mos_tt, 0.45 V, 27 C          10.8 mV    0.99      0.983                  154 nA
============================= ========== ========= ========= ============ ==========

The start-up deck ramps vdd from 0 V in 100 us, holds preset for 1 ms and
releases it with y1p 5 mV off y1n. The error is the sum of the differential
and common-mode distance of x from its operating point. It stays within
5 mV from 1.002 ms on at every corner (the largest step at release is 5.4 mV
at fast and lasts about 1 us).

Open items
----------

The first cut misses these targets:

- Noise is 176 uV against 75 uV. The load, mirror and sink devices dominate,
  because their noise current is referred to the input through the small
  bulk transconductance (about 21 nS after the C_B divider). Larger input
  devices alone will not close the gap. The loads and sinks need low gm/I
  and large area, and C_B must grow against the bulk parasitics.
- The unity-gain frequency is 6.5 kHz to 8.3 kHz against 10 kHz. The replica
  gate node (xm1 and xm2 gates) has a pole near 6 kHz and the x stage adds
  phase from 15 kHz on, so the Miller capacitor was sized for margin first.
- Loop gain is 45 dB at tt and 29 dB to 34 dB at 70 C. At DC the R_L
  conductances compete with the forward-biased source junctions, so the true
  DC follower gain is 0.93 to 0.98. A cascoded gain node is the next step.
- z resistance is 0.6 Gohm to 0.9 Gohm against 5 Gohm, set by the
  uncascoded CMFB source and sink on z. The current gain error (0.5 % to
  1.2 %) follows from the same devices.
- The vsrc current reaches 73 nA at fast.

Note that the fb capacitor current is part of the x current, so the z copy
carries it too (about 15 % of the R2 current, in quadrature, at 150 Hz).
The biquad centring must include it.
