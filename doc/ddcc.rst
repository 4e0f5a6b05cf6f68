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

The bias block gives each DDCC 14 nA at ibias, mirrored from the IP's 10 nA reference.
It was 10 nA until the follower's unity-gain frequency at 70 C (1.1 kHz in the filter's
follower bench at fast) was found to set the replica tracking and the shape at fast
(Attempts on missed rows, Replica tracking). Every DDCC current scales with it. The
currents in the text and in the Sizes table are at 14 nA; the noise and planning tables
below keep the currents of their own revision at 10 nA.

Each half has two bulk nodes. Bulk A is fed from y1 and vcm, bulk B from y2
and fb, each input through its own cmim capacitor C_B (8 pF) and its own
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
capacitor (class-AB action above a few hundred hertz). The Miller capacitor
(4.70 pF) joins x to the gain node through a 4.45 Mohm rhigh nulling
resistor, which is larger than 1/gm of the x stage at every corner and so
turns the capacitor's zero into a phase lead. Without it the follower held its
margin only under the resistive load that R1 and R2 give x in antiphase, and
with both halves in phase, where x drives capacitance alone, the margin fell
to 38.6 deg at slow (see the failure note "DDCC follower margin with the
halves in phase"). The DC bias of the
sink gate comes from the reference diode through an NMOS at Vgs = 0, which is
a few tens of megohms and so cannot be shifted by gate leakage. The z stage
is a copy of the x stage on the same gate nodes. Both stages have long
cascodes (16/4 um PMOS, 16/2 um NMOS), because the devices below them run
with only about 0.1 V across them and a short cascode lets the x voltage
reach their drains (see the failure note "DDCC z copy through short cascodes").

Every NMOS that mirrors the reference diode is a 1.2/80 um unit, sixteen
times the area of the first cut at the same W/L: the input sinks (stacks of
two, nine a side), the x and z sinks (seven each), the bias mirrors and the
CMFB tail. The CMFB sink and its diode are 1.2/80 um as well, and the CMFB
source with its diode and the vbnc source are 4/64 um. The loads and mirrors
of the input stage are 2/32 um (NMOS) and 4/16 um (PMOS). These sizes are set
by flicker noise, because in the filter the output and CMFB noise current
reaches the integrator directly and is referred to the input through R1.
Keep the W/L and the reference unit of these devices when you resize them
(see the failure note "DDCC output devices enlarged for flicker noise"). The
x and z PMOS stay at six 4/16 um devices, because a larger gate on the gain
node stalls the operating point (see the failure note "DDCC x and z PMOS at
four times the area").

Every R_L sits in the n-well of the input devices it feeds, so its junctions
see no bias. Each R_L is a pair of 40 um long PMOS. The first (0.5 um wide)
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

The CMFB amplifier is an NMOS pair (cms against vcm, 7 nA tail). Its output
current is mirrored into an NMOS sink on each z node, balanced by a fixed
3.5 nA PMOS source on each z node, both cascoded. When cms rises above vcm,
both z nodes sink more.

Preset
~~~~~~

While preset is high, four NMOS switches (xsw1, xsw3, xsw2 and xswf, 1/0.5 um)
tie each bulk node to its inputs, and the gates of the R_L devices are pulled
to vss, so each bulk starts at the average of its own inputs with the follower
loop still closed. The R_L devices alone need tens of ms to settle a bulk at
ss, 0 C and 0.55 V, which left the filter dead for seconds after a 1 ms preset
(see the failure note "Preset without effect at the slow corner"). The
switches are NMOS so that, once off, their gates sit at the body and put no
tunnelling current into a bulk.

Each z node is also pulled to mid-supply during preset, through a 5 Mohm
rhigh from each rail and a switch that sits at z (xzun to the upper resistor,
xzdp to the lower one, the PMOS with its well on z). Without it, the CMFB
lifted the integrating capacitors from 0 V with a few nA, which took most of
the start-up time. The switches are held off by half the supply and leak only
fA at 70 C. The preset inverter inside the cell (xpresetp, xpresetn) drives
the PMOS switches.

The sink coupling node is shorted to its bias at the same time, and the gate
of the zero-cancel follower is shorted to vss by a thick-oxide switch. When
preset falls, the R_L gates return to vcm through a PMOS pass device, and the
x outputs are already at their operating point. The gate driver takes no DC
current from vcm (stacked long NMOS, pA leakage).

Noise
-----

The filter's noise is held as one share a DDCC position at the filter input,
as the ``noise`` bench prints them (``in_uvrms_a1`` and so on). The budget
lines are A1 90 uV, B1 80 uV, A2 55 uV and B2 45 uV, which add to 142 uV with
the resistors' 22 uV against the specification's 150 uV (1 Hz to 150 Hz).

Each DDCC adds two kinds of noise. The input stage (pair, loads, mirrors,
input sinks and bulk resistors) is referred to the DDCC's own input and
reaches the filter input through the noise gain of its position: 1 for A1,
2 pi f R1 C for A2, 1/\|H_A\| for B1 and the product of both for B2. The x
and z output devices and the CMFB source and sink put current into z, so in
the first DDCC of a section their noise is referred to the input through
R1/2 a side. In weak inversion every device gives about 2qI of white current
noise (the kit model splits it into a channel and a gate term, which this
note adds up as thermal) whatever its size, so only a lower R1 or a lower
current lowers the thermal part of the output stage. Its flicker part grows
as (gm/I)^2 I^2/(W L). The input stage sees its own noise through the
bulk-driven transconductance ((n - 1)/n, about 0.15 of a gate) and the
capacitive divider C_TOT/C_B, where C_TOT is both C_B of a bulk plus the
depletion capacitance of the pair devices in that well (about 2 fF a square
micrometre of gate). The bulk resistors and the source junction of the pair
(forward biased by about 90 mV) put current noise into the bulk node, which
is referred to the input as i/(2 pi f C_B), so both fall only with a larger
C_B.

The share column is the figure of ``signoff sim signoff/taifilt.toml noise
--corner tt`` on the schematic, for the circuit before this change and for
the planned sizes of the next table, and for the final circuit (attempt 2 in
the attempt notes). The parts come from the same deck, rerun
by hand in a copy of the run folder to write ngspice's per-device spectra
(the noise1 plot), each referred to the input and integrated over the bench's
frequency points. Use the device totals only from ``noise_summary.txt``,
because ngspice prints the integrated parts of the kit's devices there under
shifted names (the part called idid holds the device total). Loads, mirrors
and input sinks are one column.

====== ===== ========= ========== ====== ======== ======= ====== ===========
share  line  state     output     CMFB   pair     loads,  bulk   share
                       stage                      mirrors R_L
====== ===== ========= ========== ====== ======== ======= ====== ===========
A1     90    before    125.7      46.7   81.7     93.3    55.4   191.8
A1     90    planned   62.7       16.1   57.9     49.3    28.9   105.0
A1     90    final     61.8       14.9   62.2     53.0    24.1   107.1
A2     55    before    21.9       7.6    65.5     66.4    8.5    98.7
A2     55    planned   17.8       5.0    37.2     33.9    3.5    55.6
A2     55    final     16.0       4.3    38.9     35.5    2.7    56.5
B1     80    before    73.4       26.9   97.8     108.6   57.8   177.0
B1     80    planned   51.0       13.6   70.6     61.3    30.1   113.5
B1     80    final     48.4       12.0   74.6     64.6    25.1   114.8
B2     45    before    32.0       11.0   48.9     48.8    5.6    79.1
B2     45    planned   27.6       7.8    37.6     34.1    3.0    60.6
B2     45    final     23.2       6.2    37.0     33.6    2.2    56.8
total  142   before                                              290.6
total  142   planned                                             176.0
total  142   final                                               177.0
====== ===== ========= ========== ====== ======== ======= ====== ===========

All figures are uVrms at the filter input. The resistors give 18.2 uV before,
18.1 uV planned and 16.3 uV final. The planned pair and output stage split as follows.

====== ========== ========= ========== ============ ============
share  pair       pair      pair       output       output
       thermal    flicker   junction   thermal      flicker
====== ========== ========= ========== ============ ============
A1     40.8       31.1      26.7       46.4         41.4
A2     34.3       14.2      3.3        16.3         7.7
B1     54.7       35.1      27.8       40.9         30.5
B2     34.8       13.7      2.9        25.4         11.5
====== ========== ========= ========== ============ ============

The planned sizes and currents are these. Every enlarged device keeps the W/L
of the device it mirrors or copies, and the reference diode moves to the new
unit with its mirrors.

=============================== ============================ ==================
part                            planned                      before
=============================== ============================ ==================
section A R2/R1, R1 at 0.45     0.42, 34.7 Mohm              0.25, 45 Mohm
section B R2/R1, R1             1, 22.5 Mohm                 same
C_B                             8 pF (73.5 um square)        4 pF
input pair xm1 to xm4           80/10 um, 8 fingers, 15 nA   40/10 um, 7.5 nA
input sinks                     2 x 12 x 0.6/40 um           2 x 6 x 0.3/20 um
loads xm9, xm10 / xm7, xm8      4 / 2 x 2/32 um, 10 nA       2 / 1 x 1/16 um
NMOS mirrors xm12, xm14         2 x 2/32 um, 5 nA            2 x 1/16 um
PMOS mirrors xm11, xm13         2 x 4/16 um, 5 nA            2 x 2/8 um
reference unit and mirrors      0.6/40 um                    0.3/20 um
x and z NMOS sinks              6 x 0.6/40 um, 14 nA         6 x 0.3/20 um
x and z PMOS                    6 x 8/32 um, 14 nA           6 x 4/16 um
CMFB sink xmcz, diode xmnd      1.2/80 um, 2.5 nA            0.3/20 um
CMFB source xmcp, xmbpd, xmbn   4/64 um, 2.5 nA              1/16 um
DDCC supply current (tt)        about 216 nA                 158 nA
=============================== ============================ ==================

The class-AB quiescent current stays at 28 nA a half. The IP's power at
0.6 V rises from 0.484 uW to 0.621 uW (``power``, tt, with the planned sizes
but the x and z PMOS at 4/16 um, because the run with 8/32 um needed the
transient fallback), inside 0.8 uW. The final circuit draws 0.544 uW. The
cmim area of the IP rises from 0.714 mm2 to 0.800 mm2 in both:

================================================ ============ ============
cmim                                             before       planned
================================================ ============ ============
integrators, 4 x (15 floating + 4 banks)         0.557 mm2    0.557 mm2
replica (14 fixed units and a bank)              0.042 mm2    0.042 mm2
C_B, 32 capacitors                               0.087 mm2    0.173 mm2
compensation and coupling, 8 each                0.016 mm2    0.016 mm2
bias (vcm, Miller, rail)                         0.010 mm2    0.010 mm2
comparator and threshold                         0.003 mm2    0.003 mm2
total                                            0.714 mm2    0.800 mm2
================================================ ============ ============

The table does not close. With every lever inside 0.8 uW and 0.8 mm2 the
estimate is 176 uV, and A1, B1 and B2 stay above their lines. Note that the
parts that no current lowers set a floor. At C_B = 8 pF the pair flicker and
junction noise, the flicker of the loads, mirrors and sinks, and the bulk
resistors add to about 60 uV at the DDCC's own input. B1 sees that through
1/\|H_A\| and adds about 41 uV of output-stage thermal noise at 14 nA and
R1 = 22.5 Mohm, so B1 stays near 80 uV even with unlimited input-stage
current. The final circuit differs from the plan in three places, each for another
row: the pair runs at 11.25 nA (the vsrc rail), the x and z PMOS stay at
4/16 um (the operating point), and the reference unit is 1.2/80 um, with
seven x and z sink units. The five largest device contributors of A1 and B1
are these, each device with both halves, from the device totals in
``noise_summary.txt`` (``noise``, tt, schematic).

====== ================================== ==================================
share  before                             final
====== ================================== ==================================
A1     x sink xmn 72.2, z sink xmnz 72.2, x PMOS xmp 38.3, z PMOS xmpz 38.3,
       x PMOS xmp 52.6, z PMOS xmpz 52.6, pair xm3 31.8, xm1 31.7, xm4 30.9
       pair xm3 41.6
B1     pair xm3 50.0, xm1 49.9, xm4 49.0, pair xm3 38.2, xm1 38.1, xm4 37.4,
       xm2 49.0, load xm10 41.9           xm2 37.3, z PMOS xmpz 29.9
====== ================================== ==================================

The remaining levers each cost another row:

- Loads and mirrors of four times the area (W/L kept) lower the flicker
  column by half but move the follower's second pole, and the phase margin
  at tt fell from 67.7 deg to 56.4 deg (``loop``, stage 1) for the step that
  is already in the plan. Twice the mirror current, for the thermal part, left
  16.6 deg.
- A pair of three times the current and 120/10 um gave 171 uV, but the
  regulator of vsrc then has to deliver about 0.74 uA, three times what its
  pass device is sized for at slow and 0.55 V, and the operating point at tt
  needed the transient fallback.
- C_B of 12 pF, x and z NMOS sinks of 1.2/80 um and twice the mirror
  current gave 164 uV at 0.843 mm2, with the margin problem above.
- Section B at R2/R1 = 1.5 took a further 6 uV off (158 uV) and takes its
  z1 swing to 1.09 times the input at f0.

Zero cancel
~~~~~~~~~~~

The z stage copies the whole x current, and that includes the current of the
capacitance C_x on x: the fb capacitor (its bulk follows x at about 0.435, so it
draws 0.565 C_B), the Miller capacitor and the body capacitance of the rhigh
resistor. R1 floats between xp and xn, so each side sees R1/2 and the integrator
becomes (1 + s R1 C_x / 2) / (s R1 C). Before the cancel the ``zero`` bench put C_x
at 4.8 to 5.4 pF in all four positions and at all three corners, and the zero of
the first integrator of section A at 1.0 kHz at slow.

Each half takes that current back from a node that moves as -x and whose own
current is not copied. A PMOS source follower (xkf, 1/1 um, 7.5 nA from three CMFB
source units) in its own n-well, with its bulk on its source, follows the other
half's x and drives xkc into z. Its gate is coupled from x through xkg and sits
10 to 110 mV above vss, where the diode xkd carries the follower's own gate
leakage. The follower then has 0.11 V of headroom for its current source at
0.55 V and 0 C. While preset is high, the thick-oxide switch xkb holds the gate
at vss. The follower's gain is 0.978 and its output pole about 8 kHz at tt.

The follower also drives xky into y2. The loop holds bulk B at the level of bulk
A, so the C_B of y2 passes 0.435 of y1 on to the y2 node. In the first DDCC of a
section that node is the section output, and the path would leave a notch near
7 fc (see the failure note "Section output fed from its input through the y2
capacitor"). In the second DDCC, y2 sits at vcm and xky does nothing.

The two capacitors add to the fixed capacitance of z and of the section output.
The banks and the second integrator capacitor are sized with them counted (see
the calibration document, section Trim span).

To retune the cancel after a change of C_B, of the Miller capacitor or of the
output devices, size it from the x-node capacitance:

* ``cancel`` = C_x / (0.97 x 8.1 pF), where 0.97 is the follower gain times the
  gate coupling and 8.1 pF the 73.5 um C_B unit at 1.5 fF/um2. C_x is about 0.565 C_B, plus 0.9
  of the Miller capacitor, plus 0.3 to 0.6 pF of device and rhigh capacitance.
* ``cancel_y`` = (C_B over the bulk node's total capacitance) / 0.978, 0.445 now.

``cancel`` was 1.02 with a Miller capacitor of 2.4 pF. The 3.75 pF capacitor
that the drawn DDCC needs for its follower margin, and the wiring of x, moved
it to 1.34, found with the ``zero`` bench on the extracted DDCC (see Attempts
on missed rows, Integrator zero). The 4.70 pF capacitor of the 14 nA bias moved
it to 1.46 (same section, attempt 5). At 1.46 C_B units the capacitor is larger
than the kit's largest MIM (75 x 75 um), so it is drawn as two in parallel
(``m=2``).

Then run the ``zero`` bench at slow, tt and fast. A positive figure is an
under-cancelled zero, a negative one a lag. The residual capacitance of a
position is 1 / (2 pi f_z R/2). A step of 0.1 in ``cancel`` moves it by 0.39 pF,
and the first DDCC of section A at slow, where R1/2 is 32.7 Mohm, allows
0.32 pF for its zero to stay above 15 kHz.

Keep the top plate of xkg on x and the follower gate small. The first keeps the
operating point at slow convergent (see the failure note "Operating point at
slow with the zero cancel"), the second keeps the gate leakage within what xkd
holds (see "DDCC zero cancel gate held by leakage alone").

Ports
-----

=========== ======================================================
port        use
=========== ======================================================
vdd, vss    supply
vsrc        input-stage rail, vcm + 0.1 V from the bias block
ibias       14 nA into the pin, NMOS diode reference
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

========================== ================== ===============================
device                     size               current, reason
========================== ================== ===============================
input pair xm1 to xm4      80/10 um, 8 fgr    15.75 nA each, 800 um2 for flicker
C_B (four a half)          73.5 x 73.5 um     8 pF, bulk resistor and junction noise
R_L, gate at vcm (four)    0.5/30 um          THD at fast
R_L, diode (four)          0.8/30 um          weights at unequal levels
input sinks xm5, xm6       2 x 9 x 1.2/80 um  15.75 nA, stack of two
loads xm9, xm10            4 x 2/32 um        10.5 nA diodes, flicker
cross-coupled xm7, xm8     2 x 2/32 um        m = 0.5
NMOS mirrors xm12, xm14    2 x 2/32 um        5.25 nA, 8/1 um cascodes
PMOS mirrors xm11, xm13    2 x 4/16 um        5.25 nA, 4/1 um cascodes
Miller capacitor xcc       56 x 56 um         4.70 pF, follower unity gain
nulling resistor xrz       0.5/150 um, 9 bends 4.45 Mohm rhigh, follower margin
coupling capacitor xcq     26 x 26 um         1 pF
x and z PMOS               6 x 4/16 um        20.3 nA each at tt, flicker
x and z NMOS sinks         7 x 1.2/80 um      20.3 nA each at tt, flicker
x and z cascodes           16/4 um, 16/2 um   copy accuracy, 0.1 V below
CMFB pair                  8/16 um            3.5 nA each, offset under 1 mV
CMFB source xmcp, xmbpd    4/64 um            3.5 nA, flicker
CMFB sink xmcz, diode xmnd 1.2/80 um          3.5 nA, flicker
reference diode xmb        4 x 1.2/80 um      14 nA, unit of every NMOS mirror on it
CMFB mirrors xmpa to xmpm  4/16 um            3.5 nA, output common-mode offset
preset switches xsw        1/0.5 um NMOS      bulk to its input in preset
z reset xzun, xzdp         5/0.5, 80/0.5 um   z to mid-supply in preset
z reset resistors          5 Mohm rhigh       0.15 ms with the integrator
cancel follower xkf        1/1 um             10.5 nA, own well, small gate
cancel source xks          3 x 1/16 um        10.5 nA from vbcp
cancel diode xkd           0.3/40 um          holds the gate leakage
cancel switch xkb          0.3/1 um, hv       preset, fA when off
coupling capacitor xkg     52 x 26 um         2 pF
cancel capacitor xkc       cancel C_B units   into z
y2 capacitor xky           cancel_y C_B units into y2
========================== ================== ===============================

The nominal class-AB quiescent current of one half, drawn from vddxp at tt
with x at vcm and no load current, is 39.2 nA at the 14 nA bias (x stage and z
copy, about 20 nA each); it was 28 nA at 10 nA. The specification's class-AB row
is held against this value (``iq_nominal`` of the ``classab`` bench), and the
seven sink units put the stage at 0.97 of it at tt, 0.57 at slow and 1.23 at fast
(``signoff run signoff/taifilt.toml``, extracted). At the 10 nA bias slow read 0.64, so
the margin to the 0.5 bound is smaller at 14 nA.

The ``ddcc_dc`` block deck at tt with 14 nA (schematic, no wire loads) gives a supply
current of 275.9 nA without ibias, 124.5 nA of it from vsrc, a class-AB current of
38.5 nA a half, a follower gain of 0.969, a current gain of 1.0032, a z resistance of
3.45 Gohm a side, the bulks 18.4 mV above vcm and x 0.50 mV below vcm. The bias block's
``bias_dc`` deck with a 0.5 uA rail load gives 13.74 to 13.90 nA at ib1 from 0.55 V to
0.9 V and vsrc 89 mV to 92 mV above vcm, and ``bias_loop`` a rail margin of 87.8 deg at
that load.

Each x node carries about 7.6 pF in the first DDCC of section A, all of whose
current the z copy repeats: the fb capacitor about 4.7 pF (0.58 C_B, since
C_TOT/C_B is near 2.4 with the larger pair), the Miller capacitor 2.4 pF and
the end of R1's body about 0.5 pF (32 Mohm). These are estimates from the
sizes, not a measurement, and they predate the larger Miller capacitor (4.70 pF
now), which adds about 2.1 pF. The same DDCC in section B sees about 0.35 pF of
R1 body instead (21 Mohm).

Results
-------

The filter figures come from ``signoff sim signoff/taifilt.toml BENCH
--corner CORNER`` on the schematic with estimated wire loads, the block
figures from ``tclsh benches/blocks/run.tcl``, whose decks each fix their own
corner (tt unless noted). Corners: tt (mos_tt, res_typ, cap_typ, 0.6 V, 27 C),
slow (mos_ss, res_wcs, cap_wcs, 0.55 V, 0 C), fast (mos_ff, res_bcs, cap_bcs,
0.9 V, 70 C). The block decks were not rerun at slow and fast for this
circuit.

================================== ============ ============ ============ =============== ===========
figure                             tt           slow         fast         bench           limit
================================== ============ ============ ============ =============== ===========
filter noise, 1 Hz to 150 Hz       177.0 uV                               noise           150 uV
IP power                           0.544 uW     0.393 uW     1.169 uW     power           1.0 uW (tt)
DC gain                            -0.58 dB     -0.49 dB     -0.74 dB     ac              -3 to 0 dB
THD at 0.55 V / 0.9 V              0.009/0.016% 0.006/0.009% 0.55/0.69 %  thd             1 %
follower phase margin, stages 1-4  62.9 deg     60.5 deg     77.1 deg     loop            55 deg
CMFB phase margin, stages 1-4      71.9 deg     69.7 deg     76.5 deg     loop            55 deg
follower unity gain, stage 1       2.37 kHz     2.19 kHz     1.66 kHz     loop
class-AB Iq over nominal, 1-4      1.04         0.64         1.30         classab         0.5 to 2
same, 8 mismatch samples, 1-4      0.89 to 1.22 0.61 to 0.70              classab         0.5 to 2
vsrc rail phase margin             64.7 deg     70.3 deg     59.8 deg     rail            55 deg
start-up settling                  7.98 ms      8.77 ms      6.00 ms      startup         10 ms
supply current, without ibias      183 nA                                 ddcc_dc
current from vsrc                  89.3 nA                                ddcc_dc
follower gain at DC (op)           0.967                                  ddcc_dc         weight 0.97
z resistance a side                4.97 Gohm                              ddcc_dc
current gain z over x              1.0025                                 ddcc_dc
bulk level above vcm               19.3 mV                                ddcc_dc         30 mV
x offset from vcm                  -0.59 mV                               ddcc_dc
y1 over y2 weight, 0.01 Hz                                   0.942 (fast) ddcc_levels     0.970 band
noise at its own input             85.6 uV                                ddcc_noise
CMFB phase margin, code 0 / 31     88 / 90 deg                            ddcc_cmfb
start-up settling within 5 mV      0.41 ms                                ddcc_startup
================================== ============ ============ ============ =============== ===========

The slow THD run at 0.9 V found its operating point only through ngspice's
transient fallback, so that figure is not valid. The slow mismatch figure is
from stage 2 alone and from the three samples that reached their operating
point directly. The other five needed the fallback and read 0.07 to 0.12
(see the failure note "DDCC sink bias under larger sinks"). Every other run
of this table reached its operating point directly. ``make centre`` gives 188.1 Hz,
149.7 Hz, 125.0 Hz and 104.8 Hz at codes 0, 10, 20 and 31 at tt.

The ``ddcc_loop`` deck reads 50.0 deg at tt (57.5 deg before), because it
still loads the DDCC with the section A resistors of the first cut
(R2 = 26.9 Mohm, Rq = 27 Mohm). In the filter the same position (``loop``,
stage 2) has 69.1 deg at tt.

Follower poles
--------------

The gain node is the follower's dominant pole, set by the Miller capacitor xcc.
The phase lost above the unity-gain frequency f_u comes from the poles and zeros
of the table below, at the slow corner (ss, 0.55 V, 0 C, cap wcs, so xcc is
5.17 pF), where the margin is lowest. The loop figures come from ``signoff sim
signoff/ddcc.toml follower --corner slow`` on the extracted DDCC and with
``--schematic``. At code 0 these gave 57.46 deg at 1.872 kHz (extracted) and
59.60 deg at 1.938 kHz (schematic) before the nulling resistor xrz, and the
table and its analysis below describe that revision.

With xrz the Miller zero lies at 1/(2 pi C_c (R_z - 1/gm)) in the left half
plane, about 8 kHz at slow (R_z 5.9 Mohm, 1/gm 2.1 Mohm, C_c 5.17 pF), so the
row that lagged by 7.7 deg now leads. The extracted follower bench at slow then
gives 77.49 deg at 1.961 kHz in antiphase. The other rows were not measured
again.

The node figures come from hand-edited copies of the two decks that ``signoff
sim`` wrote, each run with ``ngspice -b run.sp`` in a copy of its run folder.
The copies run code 0 only, print the .op of half p (gm, gds, gmb, the PSP
charge derivatives cgg, cdd, css and their cross terms, and the junction
capacitances cjd and cjs) and write the differential voltage of every inner node.
The conductance g of a node is what its own devices give it, and C is the sum of
the device capacitances on it, in the half-circuit of the differential signal.
The extracted figures add the node's wiring capacitance from the extracted
netlist to the device values of the schematic's .op, because the extracted
devices are unnamed fingers. Phases are in degrees at f_u, schematic and
extracted. The last column checks each estimate with two more copies of the
decks, in which a capacitor equal to the node's own capacitance is added to the
node in both halves. The margin change in degrees is then about the phase that a
pole well above f_u costs. The output pole row adds 1 pF on x instead, and the
class-AB row doubles the capacitance of quasi.

================= ============ ======================= ========== ================ =============== ============ =============
pole or zero      node         devices                 g          C, sch. (ext.)   f, sch. / ext.  phase at f_u C doubled
================= ============ ======================= ========== ================ =============== ============ =============
output pole       x            xmp, xmn through xcq    467 nS     see below        6.5 / 5.9 kHz   16.6 / 17.6  -1.59 / -1.55
Miller zero       gain, x      xcc                     467 nS     5.17 pF          14.4 / 14.2 kHz 7.7 / 7.5
load              n1, n2       xm9 less xm7, xm12, xm1 167 nS     0.98 (1.22) pF   27.1 / 21.8 kHz 4.1 / 4.9    -3.79 / -4.41
gate replica      gatea, gateb xm2, xm1, xm5           556 nS     3.55 (3.98) pF   24.9 / 22.3 kHz 2.2 / 2.4    -1.96 / -2.08
PMOS mirror       mirror       xm11, xm11c, xm13       160 nS     0.65 (0.71) pF   39.4 / 35.7 kHz 1.4 / 1.5    -1.24 / -1.32
gate-well zeros   gatea, gateb xm1 to xm4              101 nS     1.63 pF          9.8 kHz         about 0      see below
cascode sources   m11d to xsn  xm11c to xmnc           195-468 nS 5-25 (18-145) fF 0.5 to 7 MHz    under 0.2
class-AB coupling quasi        xmq, xcq, xmn, xmnz     78.5 pS    4.6 pF           2.7 Hz          0            -1.31 / -1.25
================= ============ ======================= ========== ================ =============== ============ =============

The output pole is p2 = gm C_c / (C_gain C_x + C_c (C_gain + C_x)) of a Miller
stage, with gm the transconductance of xmp plus that of xmn times the share of
the gain swing that reaches quasi (0.239 schematic, 0.221 extracted). C_x, about
5.7 pF (6.0 pF extracted), is the fb capacitor in series with the rest of bulk B
(5.2 pF, since bulk B follows fb by 0.41 at f_u), the end of R1's body (0.5 pF,
the estimate of the Sizes section) and, extracted, 0.23 pF of wiring. C_gain,
2.70 pF (2.94 pF), holds the gates of xmp and xmpz (1.85 pF) and xcq in series
with quasi. Adding the gate capacitance of the gain node (1.85 pF) moved the margin
by -2.37 deg (schematic) and -2.45 deg (extracted), and f_u by 5 %.

The signal of a half takes two paths of equal strength to the gain node. The n2
path runs from bulk B through the bulk of xm3, the n1 path through the replica
xm2, the gatea node and xm1, and then through the PMOS mirror. A pole on the n1
path alone costs half its phase in the loop, so the gate and mirror rows give
half of 4.5 deg and 2.8 deg (schematic). The gate capacitance of the pair
devices lies almost wholly to their well (cgb 1.63 pF of cgg 1.74 pF), and
gmb / cgb puts a zero at 9.8 kHz on each path. It lags on the n1 path, where bulk
B reaches gatea through xm2's gate in the opposite sense to its transconductance,
and leads on the n2 path, where it reaches gateb through xm3 in the same sense,
so the pair cancels in the sum. Cancelling only the xm2 and xm4 coupling in the
schematic deck (a negative capacitor from gate to well and the same capacitance
to ground) raised the margin to 63.23 deg, and cancelling only that of xm1 and
xm3 lowered it to 52.60 deg.

The rows add up to 122.3 deg of lag in the schematic and 124.4 deg extracted
with the dominant pole's 90 deg, so about 57.7 deg and 55.6 deg of margin,
about 2 deg under the measured figures. Note that the n1 and n2 pole is near
27 kHz (22 kHz with wiring) and not near 9 kHz. The output stage, p2 and its
Miller zero, takes about 24 deg of the 30 deg lost at slow, and both move with
gm of the output stage, so the stage's current and its gate capacitance on the
gain and quasi nodes are the lever. The n1 and n2 nodes come next (4 to 5 deg),
where the wiring adds 24 % to the device capacitance.

Fewer drawn devices
-------------------

Every filter bench evaluates the extracted DDCCs at each Newton iteration, one
device a drawn finger or unit. A drawing with fewer devices was tried and taken
back. It drew the input pair in six fingers of 13.3 um instead of eight of
10 um, and the PMOS mirrors xm11 and xm13 as one 8/16 um device each instead of
two 4/16 um units, both at the same W/L and area. The 1.2/80 um units, the
2/32 um loads and mirrors and the cancel source were not merged (see the
failure note "DDCC mirror units merged into wider devices"). In the CI run of
``make test`` on that drawing, the ``rail`` bench at slow with 0.9 V
(``rail_phase_margin_supply``) found no operating point, while the drawing as it
is gives 70.73 deg there (``signoff sim signoff/taifilt.toml rail --corner slow --at
vdd=0.9``), and every other filter figure moved by less than 0.1 %.
The gain in run time did not justify it.

Each figure below comes from one run on the extracted DDCC before (the drawing
as it is) and one after the change (the trial). The DDCC rows come from ``signoff run signoff/ddcc.toml``, the
filter rows from ``signoff sim signoff/taifilt.toml BENCH --corner tt``.

==================================== ===================== =====================
figure                               before                after
==================================== ===================== =====================
MOS devices in the extracted DDCC    337                   317
follower margin, tt / slow / fast    61.63 / 57.44 / 73.97 61.65 / 57.48 / 73.99
                                     deg                   deg
follower f_u, tt / slow / fast       2.070 / 1.872 / 1.473 2.073 / 1.873 / 1.474
                                     kHz                   kHz
wiring capacitance                   11779 fF              11635 fF
cell                                 685.4 x 797.3 um      685.4 x 808.0 um
filter noise (``noise``)             175.13 uV             174.98 uV
noise shares A1 / A2                 106.73 / 47.30 uV     106.66 / 47.24 uV
noise shares B1 / B2                 115.80 / 57.94 uV     115.69 / 57.89 uV
DC gain (``ac``)                     -0.546 dB             -0.546 dB
Q and f0 of section A (``ac``)       0.5491, 148.62 Hz     0.5489, 148.65 Hz
Q and f0 of section B (``ac``)       1.2802, 149.49 Hz     1.2798, 149.50 Hz
bulk of A1 above vcm (``ac``)        14.03 mV              14.02 mV
IP power (``power``)                 0.7783 uW             0.7782 uW
==================================== ===================== =====================

The filter's ``power`` bench at tt (``signoff sim signoff/taifilt.toml power
--corner tt``, run alone) took 141.3 s, 130.0 s and 126.8 s of wall time before
and 129.0 s, 129.8 s and 142.0 s after, so the change is within the spread that
the shared machine gives. Hand runs of the two generated decks side by side,
with ngspice's ``rusage``, took 148.3 s of analysis before and 136.3 s after,
of which the transient took 14.9 s and 15.5 s. The rest is the operating point
(both gmin steppings fail and source stepping succeeds), which took 5247 and
5644 iterations at about 25 ms and 21 ms each. For this bench the operating point, which Newton does not reach directly,
is the larger lever, and the device count only shortens each iteration.

Layout
------

The DDCC is drawn by ``layout/ddcc.py`` from the kit's PCells, and ``make
layout`` writes ``build/layout/ddcc.gds``. ``make layout-picture`` renders it
into ``doc/plots/ddcc_layout.png``.

.. image:: plots/ddcc_layout.png

The two halves mirror about the vertical axis, with half p on the left. The
bias, the bulk resistor gate driver, the preset inverter and the CMFB amplifier
are shared and sit below the halves, centred on the axis. From the bottom up,
each half holds five rows of x and z sinks, twelve rows of input sinks, two
reset rows (the z reset resistors, switches and bulk preset switches, and the
PMOS reset switch in a well of its own on z), the nulling resistor, the
cascodes, the PMOS mirrors
and cancel current source in the vdd well, the x and z PMOS in the well of its
own vddx pin, two load rows, the well of bulk A, the well of bulk B, the cancel
row and three capacitor rows. The wells of bulk A and bulk B each hold the
eight input fingers driven from that bulk and the four R_L devices whose source
and body are that bulk. The cancel row holds the thick-oxide switch xkb, the
diode xkd in a well on the cancel gate and the follower xkf in a well on its
source. The cell is 687.8 um by 812.5 um (0.559 mm2), most of it in the
1.2/80 um NMOS units and the capacitors.

Every device finger and every m copy is placed as a unit of its own. The
input fingers of a well alternate in pairs (m1 m4 m4 m1 m1 m4 m4 m1 m1 m4 m4
m1 m1 m4 m4 m1 in well A, the same with m3 and m2 in well B), so each device
of a well has its centroid at the middle of the row, and the rows of the two
wells line up finger by finger. Each row ends in a dummy gate: the poly of a
finger over field oxide, tied to its well, because a dummy transistor stops
the operating point of the extracted netlist (see the failure note "DDCC dummy
transistors on the bulk nodes"). The load, mirror and sink rows are placed in
the same order in both halves, so every unit faces its twin across the axis,
and the units of each pair inside a half alternate about the middle of its
row (m5 m6 m5, then m6 m5 m6, and so on). The two C_B of a bulk node sit side
by side and share one bottom plate. Substrate and well taps stand between the
units. A unit of 40 um or longer also gets a tap strip along its whole length
below it, so every diffusion is within 20 um of a tap. The three rhigh
resistors of a half (the two z reset resistors and the nulling resistor) lie
on their side with both ends towards the axis.

The wiring is drawn by a few helpers. Every row has a channel of Metal2 tracks
below it for sources and drains and one above it for gates, with one track a
net, and each pin reaches its track by a Metal1 stub. Two high-impedance
tracks are never neighbours: a supply or bias track stands between them, or
else an empty track. Nets that leave a row run on Metal3 lanes in a spine next
to the axis, in the order of ``HALF_LANES``, where supplies and bias lines
separate the high-impedance nets. The cancel group of each half takes the
other half's x (``xo`` in the script) through a Metal2 bridge under the
halves. The capacitor rows use Metal4 tracks and Metal5 stubs in the same way.
Every port is labelled on Metal3 in the top cell.

To change the circuit, you edit the script in three places:

================================ =============================================
change                           where
================================ =============================================
size of a device                 its row in ``HALF`` or ``SHARED`` (unit width,
                                 length, number of units)
more or fewer units              the tokens of ``HALF_ROWS`` or ``SHARED_ROWS``
a new group of devices           its entries in ``HALF``, a new row or new
                                 tokens, and a lane for each net that leaves
                                 its row
a capacitor                      ``HALF_CAPS`` and ``HALF_CAP_ROWS``
================================ =============================================

The script stops when a row places more or fewer units than the table gives,
and when a net that leaves its row has no lane.

Checks of the drawn cell
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/ddcc.toml`` runs the kit's DRC deck, Magic's extraction
and the netgen match, and simulates the extracted netlist. Its follower bench
(``benches/follower.sp``) loads one DDCC as the first DDCC of section A, the
heaviest load of the four positions: R1 of section A across x, the integrating
capacitor, two trim banks a side at codes 0 and 31 and the y1 inputs of the
next DDCC on z. Its y2 inputs come from a source at vcm, so the section's own
loop does not hold x at low frequency. The loop is broken at fbp and fbn by
voltage and current probes (Tian's method), driven in antiphase for
``pm_deg`` and in phase for ``pm_common_deg``. The configuration holds the
first to the specification's DDCC row and the second to a row of its own,
also at least 55 deg. The configuration deselects
ngspice's transient operating point, so that a run whose operating point does
not converge stops with an error, and sets ``itl1=1000`` so that the extracted
netlist converges at every corner.

The rule script ``layout/rules.py`` measures two of the kit's rules on its
own. It counts the pieces of N+ active outside a well that lie more than 20 um
from every substrate tie, every part of an area counted (LU.b), and the places
where metal comes closer to a wide line than its space over the rule's
parallel run (0.22 um on Metal1 beside lines wider than 0.3 um, 0.24 um on
Metal2 to Metal5 beside lines wider than 0.39 um, over more than 1 um, 0.6 um
where width and run pass 10 um, 5 um on TopMetal2 beside lines wider than
5 um over more than 50 um). It takes the layer numbers from the kit's layer
table. Note that the kit's deck checks the wide-metal rules with shielding, so
it misses a gap between two wide lines. The planted fault of the
configuration (``tests/cases/layout_packed_caps.patch``) packs the capacitor
rows to 0.25 um, which the kit's deck passes and the rule script catches.

The figures of the table come from ``signoff run signoff/ddcc.toml`` on the
3.75 pF revision, on the extracted layout unless marked schematic; the
paragraph after it gives the later revisions. The schematic
figures come from ``signoff sim signoff/ddcc.toml follower --corner CORNER
--schematic``, without wire loads.

====================================== ========== ========== ========== ========
figure                                 tt         slow       fast       limit
====================================== ========== ========== ========== ========
DRC errors, kit deck                   0                                0
LVS                                    match
N+ beyond tie reach (rule script)      0                                0
wide-metal spaces (rule script)        0                                0
planted fault (packed capacitors)      caught
extracted wiring capacitance           11669 fF
follower phase margin                  59.2 deg   none       73.7 deg   55 deg
follower unity-gain frequency          1.80 kHz   none       1.24 kHz
follower phase margin, schematic       61.7 deg   none       75.0 deg   55 deg
====================================== ========== ========== ========== ========

The margin is the same at codes 0 and 31 to 0.01 deg. The whole run takes
about 4 minutes (218 s). The table is the 3.75 pF revision at reltol 1e-4, where
ngspice found no operating point at slow. With reltol 1e-3 (see the failure note
"DDCC operating point at slow") that revision gave 54.97 deg at slow, and the
Miller capacitor went to 4.06 pF (52 x 52 um): 56.87 deg at slow and 75.72 deg at
the best corner, DRC 0 and LVS match (``signoff run signoff/ddcc.toml``). With
the 14 nA bias, the Miller capacitor at 56 x 56 um (4.70 pF) and the cancel at
1.46 units, the same run gives 61.51, 57.30 and 73.84 deg at tt, slow and fast
(unity gain at 2.08, 1.88 and 1.48 kHz), DRC 0, LVS match, both rule counts 0,
the planted fault caught and a cell of 685.4 x 797.3 um. With the nulling
resistor the same run gives 77.03, 77.48 and 80.70 deg in antiphase (unity gain
at 2.13, 1.96 and 1.47 kHz) and 66.35, 67.05 and 66.37 deg in phase at tt, slow
and fast, the lower of codes 0 and 31, with DRC 0, LVS match, both rule counts
0, the planted fault caught and a cell of 687.8 x 812.5 um. The
wiring adds about 240 fF to n1, 220 fF to n2 and 215 fF to the gain node. Part of
it follows the gate area of the 2/32 um loads and of the x and z PMOS (see the
failure note "DDCC follower margin lost to wiring"). The attempts are recorded in
the attempts document, section DDCC follower margin.

From the schematic to the extracted DDCC
----------------------------------------

The filter's configuration gives the DDCC its layout key, so every filter bench runs on the
netlist that Magic extracts from the drawn cell, and the DDCC has no estimated wire loads. The
move changed the Miller capacitor (2.4 pF to 3.75 pF, for the follower margin), the cancel
(1.02 to 1.34 C_B units), the damping (0.9 and 0.918 to 0.81 and 0.8262) and ``filter_scale``
(0.4473 to 0.4107).

The same filter values on both netlists, ``ac`` at tt and code 10. The schematic column is a
hand run of the deck that ``signoff sim`` wrote, the extracted one ``signoff sim
signoff/taifilt.toml ac --corner tt``, both before the cancel and damping were retuned:

==================================== ================ ================
figure                               schematic        extracted
==================================== ================ ================
Miller capacitor, cancel             2.4 pF, 1.02     3.75 pF, 1.02
cutoff at code 10                    142.7 Hz         151.0 Hz
Q of section A and B                 0.567, 1.348     0.582, 1.398
shape, 10 fc                         0.23 dB, 72.1 dB 1.16 dB, 75.0 dB
residual zeros A1, A2, B1, B2 (kHz)  111, -3027, 70,  3.84, 9.85,
                                     84               5.29, 5.56
==================================== ================ ================

The larger Miller capacitor and the wiring of x raised C_x by about 1.3 pF, which brought the
zeros down to a few kHz and lifted the cutoff. With the cancel at 1.34 the ``zero`` bench reads
-184, -136, 73.8 and 103 kHz at tt on the extracted DDCC. The smaller unity-gain frequency of
the follower (1.6 kHz at tt, 1.0 kHz at fast in the ``loop`` bench) raises both sections' Q, so
the damping came down by 10 %.

Rows of the last schematic runs against the extracted DDCC, first with the 3.75 pF Miller
capacitor at reltol 1e-4, then with 4.06 pF at reltol 1e-3, then with the 14 nA bias, the
4.70 pF Miller capacitor and the cancel at 1.46 (``signoff run signoff/taifilt.toml`` of
revision ec95d7c), and last with the nulling resistor (the same run of revision e053784):

========================= ================ ================ ================ ================ ================
row                       schematic        extracted,       extracted,       extracted,       extracted,
                                           3.75 pF          4.06 pF          14 nA            nulling R
========================= ================ ================ ================ ================ ================
cutoff, tt / fast         150.9 / 173.1 Hz 150.6 / 178.5 Hz 151.3 / 179.3 Hz 149.9 / 177.6 Hz 149.8 / 177.1 Hz
cutoff, slow              132.6 Hz         no operating     130.7 Hz         130.1 Hz         130.1 Hz
                          (code 0)         point            (code 0)         (code 0)         (code 0)
butterworth_shape, tt     0.56 dB          0.72 dB          1.13 dB          1.86 dB          1.81 dB
butterworth_shape, slow   0.76 dB          no operating     1.03 dB          2.05 dB          2.05 dB
                                           point
butterworth_shape, fast   3.09 dB          6.03 dB          6.87 dB          2.67 dB          3.08 dB
stopband, tt / fast       71.7 / 78.9 dB   72.4 / 84.3 dB   73.2 / 85.5 dB   74.7 / 83.0 dB   76.0 / 84.2 dB
stopband, slow            68.9 dB          no operating     69.2 dB          72.2 dB          74.0 dB
                                           point
noise, tt                 177.0 uV         184.3 uV         184.1 uV         175.1 uV         175.2 uV
THD, fast 0.55 / 0.9 V    0.55 / 0.69 %    0.52 / 0.63 %    0.52 / 0.63 %    0.36 / 0.51 %    0.36 / 0.52 %
follower margin, lowest   62.9 deg (tt)    67.1 deg (tt)    65.6 deg (slow)  65.7 deg (slow)  75.5 deg (tt)
follower margin in phase  not measured     not measured     not measured     not measured     70.8 deg (tt)
DC gain, tt               -0.58 dB         -0.54 dB         -0.54 dB         -0.55 dB         -0.55 dB
power, tt                 0.544 uW         no operating     0.600 uW         0.778 uW         0.778 uW
                                           point
========================= ================ ================ ================ ================ ================

The follower margins up to the 14 nA column were read from a voltage probe alone with the
halves in antiphase, and the last column by Tian's method in both modes (failure note "DDCC
follower margin with the halves in phase").

The schematic cutoff and shape figures come from ``signoff sim signoff/taifilt.toml cutoff
--samples 0`` at each corner with the schematic filter of attempt 4 in Attempts on missed
rows, Shape and stopband. With 3.75 pF at reltol 1e-4, ngspice found no DC operating point
of the extracted filter at slow and in a few tt runs. The larger Miller capacitor lowered the
follower's unity-gain frequency by about 6 %, which moved the shape at tt from 0.72 dB to
1.13 dB (Attempts on missed rows, Shape and stopband, attempt 6). The 14 nA bias raised the
followers' unity-gain frequency in the filter to 1.1 kHz to 1.9 kHz (``loop``), which took the
shape at fast from 6.87 dB to 2.67 dB, met the stopband and the replica tracking at every corner
and lowered the noise, while the damping that balances the corners left tt and slow near 2 dB
(same section, attempt 7).

Open items
----------

These targets are still missed:

- The filter noise is 175.2 uV at tt on the extracted DDCC against 150 uV.
  The noise table above gives the parts and the floor that neither current
  nor device area within 0.8 uW and about 0.8 mm2 removes.
- The follower's unity-gain frequency is 1.8 kHz to 2.2 kHz at tt and 1.1 kHz
  to 1.5 kHz at fast in the filter (``loop``, halves in antiphase), against
  10 kHz in the plan. The DDCC bias is a fixed 14 nA, so gm falls with
  temperature, and the shape misses by 0.8 dB to 2.1 dB over the corners. More
  current in the output stage, or a bias that rises with temperature, is the
  next step. The nulling resistor leaves 70.8 deg or more in both modes, room
  for a smaller Miller capacitor that has not been tried.
- With reltol 1e-4 ngspice found no DC operating point of the DDCC with ss
  transistors; with reltol 1e-3 every sign-off run converges, but the ``ac`` deck
  of the filter at ss, 0 C and 0.9 V still does not (see the failure note "DDCC
  operating point at slow" and Verification, DDCC and filter at the crossings).
- The DC weight of y1 against y2 at fast is 0.942 at 0.01 Hz against 0.970 in
  the band. The larger pair devices leak more into the bulks (0.952 with the
  20 um resistors) and the longer resistors let that leakage weigh more.
- Under mismatch at slow, five of eight class-AB runs (stage 2) reach their
  operating point only through the transient fallback and read 0.07 to 0.12
  of nominal, which the specification's class-AB row would count as a miss.
  With reltol 1e-3 every run of ``make classab-mismatch`` converges by Newton,
  a power-up of its lowest sample shows no second state, and one of its 64
  runs reads 0.492 (slow, stage 2, sample 8, positive half). See
  Verification, Class-AB current under mismatch at slow and fast.
- The pair runs at 15.75 nA a device with the 14 nA bias, and the vsrc rail
  sits 79.6 mV above vcm with it at slow and 0.55 V, just under the
  block's own 80 mV bound (``signoff sim
  signoff/taifilt.toml ac --corner slow``). A larger pair current may need a
  larger pass device (see the failure note "DDCC input pair current against
  the vsrc rail").
- The DC operating point of the filter converges less easily with the diode
  R_L devices. Check the DC sweep of the ``ac`` bench at every corner after
  any change to the DDCC (see the failure note "DDCC bulk resistors with the
  gate on the bulk").

The fb capacitor current and the Miller current are part of the x current,
so the z copy carries them too. Without the zero cancel the cutoff followed
K/(31 + code + 17.3) instead of K/(31 + code) at tt, and the trim spanned 1.64
times. With the cancel and the banks of the calibration document it spans
2.01 times.
