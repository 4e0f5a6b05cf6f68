Attempts on missed rows
=======================

Every figure here comes from the schematic with estimated wire loads, in ``signoff run
signoff/taifilt.toml`` (the whole configuration) unless a single bench is named. A row leaves the
pending list only when it is met, or when this analysis and three recorded attempts show it out
of reach.

Cutoff at every corner and under mismatch
-----------------------------------------

Each attempt on this row has its own record under ``doc/attempts`` (``cutoff-1.rst`` onwards),
with what was changed, its figures and the run that gave them. The row is listed as out of
reach in the specification's limits, and it is still run and printed at every corner.

The 5.3 Hz of attempt 3 was the -3 dB point taken against a gain shelf of +5.8 dB below 3 Hz,
which attempt 4 removed. What remains at slow and fast is the trim's reach. The search ends at
the end codes there, as the expected codes (0 and 31) from each corner's own replica units say.
The kit's RC spreads 2.39 to 1 between those corners, while the trim spans 2.0 to 1 by the
specification. Since attempt 5 the filter spans the full 2.0 to 1, because the zero cancel takes
the capacitive x current back out of z. With code 10 at 149.9 Hz at tt, the end codes bound the
calibrated cutoff at 135.6 Hz at slow and 162.3 Hz at fast, 3.8 % and 2.1 % outside the
specification's 141 to 159 Hz.

The filter must still follow its replica at the end codes. Its own error against what the
replica's RC asks for at code 0 and code 31 must stay within 1.5 %, so at least 133.6 Hz at slow
and at most 164.7 Hz at fast. The ``ac`` bench splits that error into its RC part (each
section's f0) and its Q part. On the revision with the 14 nA bias (extracted DDCC, ``signoff sim
signoff/taifilt.toml ac --corner CORNER --at trim_code=CODE``) it read:

======== ====== ========= ========= ========= =========
corner   code   f0, A     Q, A      f0, B     Q, B
======== ====== ========= ========= ========= =========
tt       10     148.6 Hz  0.549     149.5 Hz  1.280
slow     0      130.8 Hz  0.547     131.6 Hz  1.268
fast     31     152.2 Hz  0.620     159.9 Hz  1.418
======== ====== ========= ========= ========= =========

The ideal Q are 0.541 and 1.307. At fast both f0 lie inside the 164.7 Hz line, and the cutoff of
177.6 Hz comes from Q, 15 % and 8.5 % high, which the followers' unity-gain frequency of about
1.1 kHz at 70 C sets (Shape and stopband). At slow Q is close to ideal, and both f0 sit about 3 %
below the 135.6 Hz that the replica asks for, so there the filter's own RC does not follow the
replica's over the corner.

DC gain, THD and noise
----------------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was changed
     - Result
   * - 1
     - First-cut DDCC.
     - DC gain +6.09 dB at fast, THD 4.25 % at fast with 0.9 V, noise 555.6 uV at typical.
   * - 2
     - Second DDCC, as above.
     - DC gain +5.42 dB at fast, THD 2.48 % at fast with 0.9 V, noise 541.2 uV at typical.
   * - 3
     - Third DDCC: a diode-connected PMOS beside every bulk resistor, whose conductance moves the
       other way with the input level, and x and z output devices of 16 times the area at the
       same W/L.
     - DC gain -0.51, -0.51 and -0.55 dB at tt, slow and fast (met). THD 1.17 and 1.18 % at
       fast with 0.55 V and 0.9 V, 0.36 % or less elsewhere. Noise 348.6 uV at typical, with
       260.1 uV from the first DDCC of section A and 202.3 uV from that of section B.

The shelf of attempts 1 and 2 came from the input level. At 0.9 V the filter input sits at
vdd/2 while vcm from the bias divider is 18.5 mV lower, and below the C_B and R_L corner each
bulk resistor (gate at vcm) conducts exponentially more as its input rises, so the y1 weight
was twice the y2 weight at 0.01 Hz (``benches/blocks/ddcc_levels.sp`` at ff, 70 C, 0.9 V). The
diode-connected PMOS beside each resistor cancels that slope (0.975 at 0.01 Hz against 0.971
at 100 Hz).

The noise bench prints each DDCC's share. Inside the first DDCC of each section the x and z
output devices and the CMFB source dominate. Their noise current flows into the integrator and
is referred to the input through R1, so the DDCC's own input noise (126 uV in its block deck)
is not the figure that matters. Longer sinks (0.6/40 um) gave 312 uV but let the class-AB
current fall to 0.40 of nominal under mismatch at slow, so they were not kept. Lower
output-stage currents with class-AB drive, or degenerated output devices, are the next step.

Noise shares and THD at fast after the first transistor run
-----------------------------------------------------------

The noise budget is held as shares at the filter input (see the noise table in the DDCC design
note). Each figure comes from ``signoff sim signoff/taifilt.toml BENCH --corner CORNER`` on the
schematic. Noise is at tt, THD at fast with ``--at vdd=0.55`` and ``--at vdd=0.9``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was changed
     - Result
   * - 1
     - The planned sizes of the noise table, with three changes found on the way. The input
       pair runs at 11.25 nA instead of 15 nA (nine stacked sink units), because the vsrc rail
       does not carry more at slow (see the failure note "DDCC input pair current against the
       vsrc rail"). The x and z PMOS stay at 4/16 um (see the failure note "DDCC x and z PMOS
       at four times the area"). The Miller capacitor is 2.4 pF (40 um square) to keep the
       follower margin. ``filter_scale`` is 0.416, from ``make centre`` (187.8, 150.0, 125.6
       and 105.3 Hz at codes 0, 10, 20 and 31).
     - Noise 181.5 uV (A1 111.6, A2 56.3, B1 117.8, B2 56.5, resistors 16.2 uV). THD 0.80 %
       at 0.55 V and 0.93 % at 0.9 V (met). Power 0.539 uW at tt.
   * - 2
     - Every NMOS on the reference moved from 0.6/40 um to 1.2/80 um (x and z sinks seven units
       each, to hold the class-AB current at 1.04 of nominal at tt and 0.64 at slow), and the
       bulk resistors from 20 um to 30 um (see the failure note "DDCC bulk resistors at 40 um").
       ``filter_scale`` is 0.419 (188.1, 149.7, 125.0 and 104.8 Hz at codes 0, 10, 20 and 31).
     - Noise 177.0 uV (A1 107.1, A2 56.5, B1 114.8, B2 56.8, resistors 16.3 uV). THD 0.55 % at
       0.55 V and 0.69 % at 0.9 V (met). Power 0.544 uW at tt.

In attempt 1 the THD at fast was set in section A, in the follower of its first DDCC. A hand
rerun of the ``thd`` deck at fast and 0.9 V that wrote the internal nodes gave a third harmonic
of 199 uV on the differential x of that DDCC, whose own signal is only 6.9 mV there. The
integrator carries it to 1.14 mV on z1 (0.95 % of z1) and 0.71 mV at the section output, while
section B adds little. Both bulk nodes of the same half carry 7.7 % of second harmonic in common
mode. At 70 C the bulk resistors conduct so much that the corner of C_B against R_L approaches
10 Hz, so the input weights are partly set by the resistors, whose conductance is exponential
in the input level. A larger C_B and longer resistors both move that corner down. Attempt 1,
which doubled C_B among its other changes, read 0.93 % at 0.9 V, and the 30 um resistors alone
took that circuit to 0.72 %.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was changed
     - Result
   * - 3
     - Attempt 2 with the x and z PMOS at 6/24 um (six each, 2.25 times the area, W/L kept),
       for their flicker noise, now the largest device share in A1.
     - Noise 172.6 uV (A1 103.0, A2 56.3, B1 112.4, B2 56.0 uV), but the ``power`` bench at tt
       needed ngspice's transient fallback and read 0.493 uW, as with 8/32 um (see the failure
       note "DDCC x and z PMOS at four times the area"). Not kept.

The noise row stays missed after these three attempts, at 177.0 uV with the circuit of attempt 2.
The estimate in the noise table of the DDCC design note shows why. A share of about 60 uV at the
DDCC's own input does not fall with current at C_B = 8 pF, B1 sees it through 1/\|H_A\|, and the
output stage adds its thermal noise at the quiescent current that the follower's output pole
needs.

Attempts 4 to 6 are one trial revision, which met the row on the extracted DDCC and was then
taken back, because it moved the replica tracking at fast out of its limit. It joined two
changes.

Every filter resistor was scaled by ``impedance_scale`` and every integrator and trim unit by
its inverse, so RC held. The output stage and the CMFB put their noise current into z, so in
the first DDCC of a section it reaches the filter input through R1/2, in proportion to R1.
Each resistor then draws 1/``impedance_scale`` times the signal current, which the former sinks,
a fixed current at 10 Hz, cannot sink (THD 16.8 % at fast with the resistors at 0.57).

The NMOS sink of each x and z output was split into two parts that both follow the signal down
to DC. The steered part (three 1.2/80 um units) had its gate on a diode that carries a copy of
the other half's PMOS current, so it sinks more when this half's PMOS sources less. The common
part (two units each) sat on one node for both halves, set by a minimum selector: two PMOS
units in series on the two gain nodes, whose current is close to the smaller of the two halves'
PMOS currents, held against a 0.85/64 um reference on vbcp with 5.4 pF on the node. The
smaller PMOS current then stays near its quiescent value, and the other half's sink rises as
far as the signal needs. The trial's circuit and drawing (DRC 0, LVS match, follower margin
64.6, 64.8 and 82.4 deg at tt, slow and fast, ``signoff run signoff/ddcc.toml``) are not in the
design.

The table gives each step. Every figure is from the schematic DDCC with
``signoff sim signoff/taifilt.toml BENCH --corner CORNER --schematic``: noise
and the four shares at tt (``noise``), THD at fast with ``--at vdd=0.9`` and
``--at vdd=0.55`` (``thd``), supply power at tt (``power``), and the follower
margin and unity-gain frequency of the DDCC alone at slow (``signoff sim
signoff/ddcc.toml follower --corner slow --schematic``). The cmim area is the
sum of w x l x m of every cap_cmim of the IP in the netlists. A dash is a run
that was not made. Steps 3 to 8 were not centred again. Their cutoff at code 10
lies above 150 Hz (165.7 Hz in step 8), so step 8 reads 3.1 uV below step 9,
which is the same circuit centred.

==== ===================================== ======= ===================== =========== ======== ============== ========
step change                                noise   A1, A2, B1, B2        THD, fast   power    margin, f_u    cmim
                                                                         0.9/0.55 V           at slow
==== ===================================== ======= ===================== =========== ======== ============== ========
0    as landed, sinks on quasi, R x 1      172.5   105.8, 46.2, 114.0,   0.53/0.36 % 0.780 uW 59.6 deg,      0.868
                                                   56.5                                       1.94 kHz
1    sinks 4 on nb and 3 steered (share    not run                       0.50/ -     not run  not run        0.868
     0.5) on a 2-unit diode, R x 1
2    3 on nb and 3 steered, R x 1          175.2   107.9, 46.4, 115.6,   not run     not run  not run        0.868
                                                   57.1
3    step 2, R x 0.5, C x 2                145.7   86.8, 42.1, 98.5,     3.67/ -     not run  not run        1.400
                                                   46.0
4    2 on nb and 5 steered (share 0.83)    not run                       0.53/ -     not run  not run        1.400
     on 1 diode unit, R x 0.5
5    1 on nb and 5 steered, R x 0.5        145.4   86.5, 42.0, 98.4,     0.54/0.42 % not run  not run        1.400
                                                   45.9
6    step 5, R x 0.4, C x 2.5              141.4   83.7, 41.4, 96.0,     0.94/ -     not run  not run        1.667
                                                   44.3
7    minimum selector on 2 units, 3        141.5   83.9, 41.4, 96.0,     0.56/ -     not run  69.4 deg,      1.681
     steered, xmsr 1.2 um (20 nA), R x 0.4         44.2                                       1.94 kHz
8    xmsr 0.85 um (15 nA), R x 0.4         139.2   82.1, 41.2, 94.5,     not run     not run  66.9 deg,      1.681
                                                   43.5                                       1.84 kHz
9    step 8 centred, R x 0.4               142.3   81.7, 42.1, 97.0,     0.60/0.44 % 0.765 uW not run        1.717
                                                   47.9
10   final: R x 0.45, centred              143.3   82.5, 42.3, 97.4,     0.59/0.42 % 0.765 uW 66.8 deg,      1.565
                                                   48.2                                       1.85 kHz
==== ===================================== ======= ===================== =========== ======== ============== ========

Noise is in uVrms from 1 Hz to 150 Hz at the filter input and the cmim area in
mm2. R x k gives the filter's resistors against the landed circuit and C x 1/k
its integrator and trim units. The resistors of steps 9 and 10 sit another
0.9024 lower, with the floating capacitors raised, from the centring. The
class-AB ratio of the ``classab`` bench read 1.36 in step 1 at tt, 1.03 (tt)
and 1.00 (slow, stage 2) in step 3, 1.88, 1.76 and 2.16 at tt, slow and fast
in step 4 (over the row's bound of 2), 1.00, 0.92 and 1.25 in step 5, 1.04,
0.98 and 1.02 in step 7 (stage 1), and 0.77, 0.71 and 0.73 to 0.78 in steps 8
and 10 (stages 1 to 4). Step 9 found no operating point at slow and 0.9 V (see
the failure note "Filter operating point at slow and 0.9 V with lower
resistors"), which step 10 does (THD 0.016 %).

The parts of each share before and after, from the device totals of
``noise_summary.txt`` (tt, schematic). The rest of the input stage is the
loads, mirrors, input sinks and bulk resistors.

====== ======== ========== ====== ======== ============= =======
share  state    output     CMFB   pair     rest of the   share
                stage                      input stage
====== ======== ========== ====== ======== ============= =======
A1     before   68.6       16.3   57.8     53.4          105.8
A1     after    23.9       6.6    57.8     53.4          82.5
A2     before   16.1       4.3    32.1     28.8          46.2
A2     after    5.6        1.7    31.2     28.0          42.3
B1     before   60.9       15.0   70.1     64.2          114.0
B1     after    21.9       6.2    69.8     64.0          97.4
B2     before   30.1       8.1    35.0     31.3          56.5
B2     after    11.0       3.4    34.9     31.2          48.2
====== ======== ========== ====== ======== ============= =======

The five largest device contributors of A1 and B1, each device with both
halves, in uV:

====== ================================== ==================================
share  before                             after
====== ================================== ==================================
A1     z PMOS xmpz 42.6, x PMOS xmp 42.6, pair xm3 29.3, xm1 29.3, xm4 28.5,
       pair xm3 29.3, xm1 29.3, xm4 28.5  xm2 28.5, PMOS mirror xm13 19.0
B1     z PMOS xmpz 37.5, x PMOS xmp 37.5, pair xm3 35.3, xm1 35.3, xm4 34.6,
       pair xm3 35.4, xm1 35.4, xm4 34.7  xm2 34.5, PMOS mirror xm13 23.1
====== ================================== ==================================

The 140 uV line is not met. The input stages alone (pair and rest, with the
resistors) give 138.6 uV at tt, which leaves about 20 uV rss for the output
stages and CMFBs against 36 uV now. By proportion that would take the
resistors to about 0.22 of their landed scale and some 2.6 mm2 of cmim, so the
input stage is the lever now. A larger C_B lowers the pair and the rest
together. Hand runs of the final noise deck with C_B alone enlarged (the
cancel and the centring left as they are) read:

====================== ======= ===================== ============== ========
C_B                    noise   A1, A2, B1, B2        margin, f_u    cmim
                                                     at slow
====================== ======= ===================== ============== ========
8 pF (73.5 um), final  143.3   82.5, 42.3, 97.4,     66.8 deg,      1.565
                               48.2                  1.85 kHz
12 pF (90 um)          132.9   74.5, 40.5, 90.1,     62.8 deg,      1.651
                               47.5                  1.95 kHz
16 pF (103.9 um)       129.3   71.0, 39.9, 87.5,     not run        1.738
                               48.0
====================== ======= ===================== ============== ========

The margin is a hand run of the follower bench's slow deck with the same
change. C_B of 12 pF is larger than the kit's largest MIM, so it would be drawn
as two capacitors, and the cancel has to grow with the fb capacitor's share of
C_x. Neither change is in the circuit.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was changed
     - Result
   * - 4
     - Resistors at 0.5 of their scale and units at twice their area, with the sinks split into
       a fixed part and a part steered by the other half's PMOS current (steps 3 and 5).
     - 145.7 uV with three steered units, but THD 3.67 % at fast and 0.9 V, because the steered
       sink is bounded (failure note "DDCC sinks steered by the other half alone"). With five
       steered units on one fixed unit, 145.4 uV and THD 0.54 % and 0.42 %.
   * - 5
     - Resistors at 0.4 and units at 2.5 times, with the minimum selector setting the fixed part
       at 15 nA an output (steps 8 and 9).
     - 142.3 uV centred, THD 0.60 % and 0.44 %, but no operating point at ss, 0 C and 0.9 V
       (failure note "Filter operating point at slow and 0.9 V with lower resistors").
   * - 6
     - Resistors at 0.45 and units at 1/0.45 times, centred again (step 10), then drawn, and
       ``signoff run signoff/taifilt.toml`` on the extracted DDCC (stopped after the power-up
       bench, when the tracking row had failed).
     - 145.45 uV (A1 83.5, A2 43.2, B1 98.9, B2 49.2, resistors 10.6 uV, met). THD at most
       0.55 %, power 0.764 uW, follower margin in the filter 69.0 deg or more, class-AB 0.63 to
       1.00 (every corner, and tt under mismatch), cutoff 152.0 Hz at tt and 149.8 to 156.8 Hz under mismatch
       (all met). But replica_tracking read -3.43, -2.84 and -1.88 % at codes 1, 2 and 4 at
       fast against 1.5 %, because the lower R1 and the 15.1 nA output stage bring the
       followers' unity-gain frequency in the filter down to 0.70 to 1.07 kHz at fast
       (``loop``). The shape read 2.22, 3.11 and 5.63 dB and the cutoff 127.9 Hz at slow and
       184.6 Hz at fast. A reference of 1.2/64 um (about 20 nA an output) gave -2.64 % (Cutoff,
       attempt 7). The trial was taken back.

The noise row stays missed at 175.1 uV with the design as it is (``signoff run
signoff/taifilt.toml``, extracted DDCC). Meeting it with
the impedance scaling needs followers that stay fast at 70 C under the lower R1, the same
condition that closes the shape row. The 140 uV line of the plan lies under the trial's input
stages and resistors alone (138.6 uV). A C_B of 12 pF read 132.9 uV in a hand run of the
trial's noise deck, which would need C_B drawn as two capacitors and the cancel retuned.

Trim span
---------

The trim must span 2.0 to 1 in the filter, as it does in the replica. Every figure is
``make centre`` (the ``ac`` bench at tt, codes 0, 10, 20 and 31), schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was changed
     - Result
   * - 1
     - Landed revision, uncancelled integrator zero.
     - 1.65 to 1 in the whole-configuration run.
   * - 2
     - Integrating capacitance doubled (two banks a side, 15 floating units), resistors
       lowered (``filter_scale`` 0.45).
     - 188.0, 147.7, 121.6 and 101.9 Hz, 1.84 to 1.
   * - 3
     - Zero cancel in the DDCC, banks still at 16 fixed units.
     - 200.1, 154.7, 126.7 and 104.9 Hz, 1.91 to 1. The cutoff follows
       K/(68.3 + 2 code) a side, so the fixed part was 6 units a side too large.
   * - 4
     - Banks at 13 fixed units, replica at 17.
     - 218.1, 165.6, 133.4 and 110.2 Hz, 1.98 to 1.
   * - 5
     - Second integrator capacitor drawn smaller (13 and 13.65 units), xky, Rq and
       ``filter_scale`` 0.4702.
     - 199.7, 149.9, 120.3 and 99.4 Hz, 2.01 to 1 (met).

Integrator zero
---------------

The residual zero of every integrator must sit at or above 15 kHz at the high-RC end.
Every figure is the ``zero`` bench (code 31), schematic, in the order A1, A2, B1, B2.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was changed
     - Result
   * - 1
     - No cancel.
     - 1.45, 5.81, 2.91 and 3.02 kHz at tt, 1.02, 4.07, 2.04 and 2.11 kHz at slow. C_x is
       4.8 to 5.4 pF.
   * - 2
     - Follower of the other half's x with a 1 pF gate coupling held at vss by a
       0.3/20 um lv NMOS, cancel 1.2 C_B units.
     - 33.5, 159, 56.1 and 95.5 kHz at tt, but 2.15, 9.05, 4.00 and 4.44 kHz at fast,
       where the NMOS leaks so much that the gate coupling cuts off near 1.5 kHz.
   * - 3
     - Gate held by a thick-oxide switch and an lv PMOS diode, 2 pF coupling, 1/1 um
       follower, top plate of the coupling on x, xky, 1 ohm z sense.
     - 33.0, -351, 59.8 and 146 kHz at tt, 44.9, 137, 85.3 and 99.5 kHz at slow, 20.9,
       -398, 30.6 and 74.6 kHz at fast (met). A negative figure is a lag.
   * - 4
     - Extracted DDCC with the 3.75 pF Miller capacitor, which adds about 1.2 pF to x. With
       the cancel still at 1.02 the ``zero`` bench read 3.84, 9.85, 5.29 and 5.56 kHz at tt.
       Hand runs of the generated tt deck with the cancel capacitor at 1.15, 1.3, 1.45 and
       1.6 units gave a reciprocal zero that falls linearly with the cancel and crosses zero
       between 1.33 and 1.36 for all four. The cancel is now 1.34 units, drawn as two
       capacitors under the kit's largest MIM area.
     - -184, -136, 73.8 and 103 kHz at tt (``signoff sim signoff/taifilt.toml zero --corner
       tt``, extracted).
   * - 5
     - The 4.70 pF Miller capacitor of the 14 nA bias (DDCC follower margin, attempt 5), with
       the cancel still at 1.34, read 12.8, 89.4, 14.7 and 19.3 kHz at tt, 9.04, 13.0, 10.3
       and 8.39 kHz at slow and 11.6, -80.3, 13.3 and 34.4 kHz at fast. Hand runs of the
       generated decks with the cancel capacitor at 1.46 and 1.52 units: 1.52 over-cancels
       at slow (-9.4 kHz for A1). The cancel is now 1.46 units.
     - -89.4, -37.1, 155 and -122 kHz at tt, -34.2, 39.2, 383 and 30.1 kHz at slow, 28.8,
       -26.0, 25.3 and -111 kHz at fast (met; ``signoff sim signoff/taifilt.toml zero``,
       extracted, this revision's passives).

Shape and stopband
------------------

The response from 0.5 Hz to 4 fc must stay within 1 dB of a fourth-order Butterworth at
the measured fc, and the response at 10 fc at least 70 dB below the gain at 10 Hz.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was changed
     - Result
   * - 1
     - Zero cancelled, Rq at its ideal ratio.
     - ``ac`` at tt, code 10: -5.3 dB at 4 fc, a notch near 1.1 kHz and a floor of
       -69 dB (see the failure note "Section output fed from its input through the y2
       capacitor").
   * - 2
     - xky added, Rq set from the loaded sections' Q (0.540 and 1.305).
     - ``ac`` at tt: -0.33, +0.81, +1.28 and +1.63 dB at codes 0, 10, 20 and 31. Q falls
       by 4 % from code 0 to code 31, which the follower's excess phase explains.
   * - 3
     - Second integrator capacitor balanced, Rq raised by 3.4 % so that the deviation
       centres over the code, ``filter_scale`` 0.4702.
     - ``ac`` at tt: -0.80, +0.36, +0.65 and +0.73 dB at codes 0, 10, 20 and 31, and 78.9
       to 79.6 dB at 10 fc. Cutoff bench: 0.151 dB and 79.8 dB at tt (code 10), 0.93 dB
       and 81.4 dB at fast (code 31). At slow the search ends at code 0, and the AC run
       falls back to a transient operating point with every pivot setting, so no figure
       is measured there. The ``ac`` bench at slow and code 0 gives 0.56 dB and 79.6 dB.
   * - 4
     - The 8 pF C_B retune of the zero cancel left 1.17 dB at tt. Hand runs of the
       generated ``ac`` deck at tt and code 10 put the best damping at 0.9 and 0.918 (0.23 dB
       there), and ``filter_scale`` 0.4473 re-centred the cutoff. Schematic, cutoff bench
       with ``--samples 0`` at each corner.
     - 0.56 dB and 71.7 dB at tt (code 10), 0.76 dB and 68.9 dB at slow (code 0), 3.09 dB
       and 78.9 dB at fast (code 31). The sections' Q, read at the -90 deg point, rise from
       0.567 and 1.348 at tt to 0.637 and 1.459 at fast, which the follower's smaller
       unity-gain frequency at 70 C explains. Each section also has a floor near -33 dB
       from 1 kHz to 5 kHz, where the follower of the next DDCC no longer holds the y2
       node against the C_B feedthrough, and at slow that floor sets the figure at 10 fc.
   * - 5
     - Extracted DDCC (3.75 pF Miller capacitor, cancel 1.34). Hand runs of the generated
       ``ac`` deck at tt, code 10, put the best damping near 0.90 times that of attempt 4
       (0.61 dB at 0.91, 1.02 dB at 0.895). Damping 0.81 and 0.8262.
     - Full sign-off run of that revision: 0.72 dB at tt, 6.03 dB at fast, no operating
       point at slow.
   * - 6
     - Miller capacitor 4.06 pF and reltol 1e-3 (DDCC follower margin, attempt 4), which
       left 1.13 dB at tt, 1.03 dB at slow and 6.87 dB at fast (``signoff run
       signoff/taifilt.toml``). The error rose to -1.15 dB at 4 fc, as from a real pole
       near 1.1 kHz, against +0.37 dB near 250 Hz, and the sections' f0 had moved apart
       (136.8 and 145.1 Hz at code 10). Hand runs of the ``ac`` deck at tt (code 10) and
       slow (code 0) over damping_a, damping_b and match_b put the balance at damping_a
       0.80 and match_b 1.15, which brings both f0 together again (141.8 and 142.3 Hz), and
       ``filter_scale`` 0.3916 re-centred the cutoff. Cutoff bench with ``--samples 0``.
     - 0.987 dB and 73.09 dB at tt (code 10, 151.99 Hz), 0.994 dB and 69.1 dB at slow
       (code 0, 131.7 Hz). The ``ac`` deck at fast and code 31 gave 6.85 dB before and
       6.46 dB with match_b 1.18 and ``filter_scale`` 0.3889, so fast still misses by far.
       With these values the DDCC's follower bench, which carries the filter's resistors
       as its load, found no operating point at fast for one of its runs in CI, while it
       converges with the values before. The margins at tt and slow (0.013 and 0.006 dB)
       did not justify that, so the retune was taken back: damping_a 0.81, match_b 1.073,
       ``filter_scale`` 0.4107, and the row stands at the figures of the full run.
   * - 7
     - Every DDCC's bias from 10 nA to 14 nA, Miller capacitor 4.70 pF, cancel 1.46 units
       (Replica tracking, DDCC follower margin attempt 5, Integrator zero attempt 5). Hand
       runs of the generated ``ac`` decks at tt (code 10), slow (code 0) and fast (code 31),
       shape in dB in that order, each run with ``match_b`` 1.07 to 1.10 and ``filter_scale``
       0.391 to 0.411 re-centring it: damping 0.81 and 0.8262 with the cancel at 1.34, 2.46 at
       tt and 1.94 at fast; 0.826 and 0.858, 0.95, 1.40 and 3.71; 0.812 and 0.830, 2.11,
       2.36 and 2.73. With the cancel at 1.46: 0.812 and 0.830, 1.37, 1.52 and 3.35; 0.79
       and 0.80, 2.65, 2.65 and 1.87. The fast miss sits at 4 fc (-2.7 dB against the
       ideal, the follower's pole), the tt and slow misses at 2 to 2.5 fc (+1.4 to +2.1 dB,
       a soft knee), and the damping moves one against the other, so it was set where the
       worst corner is least: damping 0.797 and 0.809, ``match_b`` 1.12 (both sections' f0
       within 1 % at tt), ``filter_scale`` 0.3823.
     - 1.86 dB at tt (code 10), 2.05 dB at slow (code 0), 2.67 dB at fast (code 31); stopband
       74.7, 72.2 and 83.0 dB (met) (``signoff run signoff/taifilt.toml``, extracted).

Attempt 7 lowered the worst corner from 6.87 dB to 2.67 dB and met the stopband at every corner,
at the cost of tt and slow, which had just touched the limit. The followers' unity-gain frequency
in the filter is now 1.1 kHz to 1.9 kHz (``loop`` bench, all stages and corners), against 10 kHz
in the plan, and it still falls with temperature at a fixed bias. At tt the same damping reads
4.37 dB at code 31 and 1.84 dB at code 0, so the Q moves with fc as well as with temperature.
Closing the row needs a follower several times faster than fc at every corner: more output-stage
current, so that the output pole lets the Miller capacitor shrink, or a bias that rises with
temperature. The row stays pending with the figures of attempt 7.

The trial of the noise row's attempts 4 to 6 (DC gain, THD and noise) came after attempt 7. Its
lower R1 loads each follower's x node, and its class-AB control ran the output stage at 15.1 nA
instead of 20.3 nA, so at fast the sections' Q rose to 0.666 and 1.540 at code 31 (``ac``,
extracted) against 0.620 and 1.418 without it. The shape then read 2.22 dB at tt (code 10),
3.11 dB at slow (code 0) and 5.63 dB at fast (code 31) in ``signoff run signoff/taifilt.toml``,
with the stopband at 79.5, 78.5 and 93.9 dB. A larger quiescent current took back about 40 % of
the rise in Q (Cutoff, attempt 7). The trial was taken back, and the row stays pending at the
figures of attempt 7. Closing it needs a Q correction that tracks the followers' unity-gain
frequency, which is not built.

Replica tracking
----------------

The filter's cutoff times the replica's relative RC at codes 1, 2, 4, 8 and 16 must stay within
1.5 % of its value at code 10, at every corner. With the 4.06 pF Miller capacitor and a 10 nA
bias it read -0.72 % to +0.71 % at tt and slow and -2.24 % at fast, code 1 (``signoff run
signoff/taifilt.toml``, extracted). At fast the bcs passives put fc at code 1 near 350 Hz
against the follower's 1.1 kHz unity-gain frequency at 70 C. The hand runs below edit the
``tracking`` deck that the sign-off run wrote for fast (ff, bcs, 70 C, 0.9 V) and run it with
its own post; each row gives codes 1, 2, 4, 8 and 16 in that order.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was changed
     - Result
   * - 1
     - Bias of every DDCC from 10 nA to 12.5, 14 and 15 nA (the four bias mirrors of the bias
       block at 10, 11.2 and 12 um instead of 8 um), Miller capacitor still 4.06 pF.
     - 12.5 nA: -0.54, -0.37, -0.14, +0.07, -0.53 %. 14 nA: +0.17, +0.18, +0.23, +0.11,
       -0.72 %. 15 nA: +0.58, +0.47, +0.45, +0.19, -0.68 %. Power at tt 0.600 uW at 10 nA,
       0.822 uW at 15 nA (``power`` deck by hand). 12, 12.5 and 14 nA each took the DDCC's
       follower margin at slow under 55 deg (DDCC follower margin, attempt 5), so none was
       kept alone.
   * - 2
     - 14 nA with the extracted Miller capacitor edited to 56 x 56 um (4.70 pF), which holds
       the follower margin at slow; cancel still 1.34, passives of the previous revision.
     - -0.33, -0.23, -0.06, +0.02, -0.65 %.
   * - 3
     - 14 nA, Miller capacitor drawn at 56 x 56 um, cancel 1.46 units (Integrator zero,
       attempt 5), damping 0.797 and 0.809, ``match_b`` 1.12, ``filter_scale`` 0.3823
       (Shape and stopband, attempt 7). Full sign-off run.
     - -0.58 to +0.22 % at tt, -0.20 to +0.15 % at slow, -0.84 to -0.01 % at fast (met;
       ``signoff run signoff/taifilt.toml``, extracted). Power at tt 0.778 uW.

The row is met at every corner since attempt 3, and leaves the pending list.

Start-up under mismatch
-----------------------

The output must settle within 10 ms of the supply ramp in each of four mismatch samples at tt,
against the operating point of the same sample. Every figure is ``signoff sim
signoff/taifilt.toml startup --corner tt --samples 4``, schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was changed
     - Result
   * - 1
     - Bulk preset switches and the integrator reset to mid-supply (see the failure note
       "Preset without effect at the slow corner").
     - 2 of 4 samples unsettled at 12 ms, the common mode -8.8 and +10 mV from vcm.
   * - 2
     - CMFB pair 8/16 um and its mirrors 4/16 um, against the CMFB offset.
     - 2 of 4 unsettled, the common mode -6.1 and +4.4 mV from vcm, the differential output
       1.4, 5.1, 0 and -2.2 mV from its operating point.
   * - 3
     - The bench measured the common mode against vcm, so a static CMFB offset of a few mV
       read as a start-up that never settles. It now takes the common mode against the
       operating point of the same sample, as the row defines, and the ``powerup`` bench
       still prints the output common-mode offset.
     - Common mode within 0.7 mV of its operating point from 4 ms in all four. The
       differential output of samples 2 and 3 stays 10.6 and -6.6 mV from the operating
       point at 12 ms, and it moves by less than 2 mV over the last 8 ms, so the drift is
       set by the R_L conductances of the bulks with time constants of seconds.

The bulks start at the average of their inputs, but under mismatch the operating point of each
bulk is set by the leakage of its R_L devices and junctions, which the preset cannot know.

The attempts below run on the extracted DDCC. Each one is a hand-edited copy of the decks that
``signoff sim signoff/taifilt.toml startup --corner tt --samples 4`` writes, rerun with ngspice,
and the figures come from the bench's own post (``tclsh benches/post.tcl startup``). As the row
stands, that command gives:

.. list-table::
   :header-rows: 1

   * - Run
     - settle_ms
     - residual_mv
   * - tt, no mismatch
     - 1.399
     - 0.492
   * - sample 1
     - 0.952
     - 2.139
   * - sample 2
     - 12.000 (not settled)
     - 6.881
   * - sample 3
     - 12.000 (not settled)
     - 7.917
   * - sample 4
     - 12.000 (not settled)
     - 6.053

The common mode settles within 0.6 mV in every sample, and the error left is differential. An
operating point of each sample's deck, with every DC path of each of the 16 bulk nodes split
through a 0 V source, gives the bulk's level above the average of its own inputs (the shift)
and the currents:

.. list-table::
   :header-rows: 1

   * - Run
     - Shift (mV)
     - From the pair (fA)
     - Out through R_L (fA)
     - Out through the switches (fA)
     - Output apart at the operating point (mV)
   * - tt, no mismatch
     - 13.9 to 14.2
     - 191 to 194
     - 165 to 169
     - 25.5
     - 0.0
   * - sample 1
     - 12.4 to 15.1
     - 172 to 200
     - 146 to 174
     - 24.9 to 25.9
     - -0.18
   * - sample 2
     - 11.2 to 20.3
     - 158 to 267
     - 132 to 239
     - 25.0 to 27.0
     - 11.14
   * - sample 3
     - 9.6 to 16.6
     - 142 to 218
     - 117 to 192
     - 24.8 to 25.7
     - -16.76
   * - sample 4
     - 11.7 to 18.3
     - 167 to 237
     - 141 to 211
     - 25.3 to 26.4
     - -12.78

R_L is 82 Gohm to 87 Gohm in every bulk. A ``show`` of the pair fingers of A2, half n, in
sample 2 splits the pair's current: each 10/10 um finger passes 52.6 fA forward through its
source junction and takes 44.6 fA (drain at n1) or 27.3 fA (drain at its gate) back through its
drain junction, so the 16 fingers put about 0.84 pA into the bulk and take 0.57 pA out. What
is known of the cause is in the failure note "Start-up offset under mismatch".

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was changed
     - Result
   * - 4
     - Forward bias 20 mV lower: a 20 mV source in the rail's sense line of the bias block
       (``vsrc`` 71.0 mV above vcm instead of 90.8 mV), sample 2.
     - The pair's net current into a bulk falls about four times (21 fA to 115 fA) and the
       shifts to -0.2 mV to 9.1 mV, but the operating point still puts the output 11.2 mV
       apart (11.1 mV as built), and the start-up gives 12 ms and 6.844 mV.
   * - 5
     - Forward bias 20 mV higher, the same way, sample 2.
     - 12 ms and 6.777 mV.
   * - 6
     - A preset whose bulk levels include the settled inputs: the bulk switches and the R_L
       gate held by a second preset until 6 ms, while the integrator reset is released at
       1.1 ms as before (a DDCC change in the extracted netlist, what-if only), sample 2.
     - At 5.9 ms, with the bulks still switched to their inputs, the output is 1.3 mV apart,
       9.8 mV from the operating point. After the release it ends at 12 ms and 7.954 mV, worse
       than as built.
   * - 7
     - Less junction current into the bulks: the source and drain areas and perimeters of
       every pair finger halved, as shared diffusions would give (a DDCC change in the
       extracted netlist, what-if only), sample 3.
     - 12 ms and 7.904 mV, against 7.917 mV as built.

The offset is present only while the bulks rest on R_L. With the bulks switched to their
inputs the output of sample 2 is 1.3 mV apart (attempt 6), and at the operating point 11.1 mV,
whatever the junction current: a four times smaller net current (attempt 4), a larger one
(attempt 5) and half the junction area (attempt 7) all leave the residual within 0.11 mV of
the build. So the I x R_L shift is not the cause, and a preset cannot
supply the missing part because it does not know it. A 20 mV differential DC step at the
filter's input (tt, no mismatch) moves the difference between the two bulks A of the first
DDCC by only 0.28 of the difference of their input averages, where the preset gives 1, and
moves both by -8.4 mV in common; what sets that DC gain was not found. The rail is already at
its lower bound at slow and 0.55 V (``bias_rail_offset``), and no change outside the DDCC
removed the offset. The row stays pending with its figures.

DDCC follower margin
--------------------

The follower bench of ``signoff/ddcc.toml`` must show at least 55 deg on the extracted DDCC at
tt, slow and fast. The extracted figures come from ``signoff run signoff/ddcc.toml``, and the
schematic ones from ``signoff sim signoff/ddcc.toml follower --corner CORNER --schematic``, both
on the revision of the attempt. Codes 0 and 31 agree to 0.01 deg in every run.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was changed
     - Result
   * - 1
     - Layout redrawn for the current schematic (preset switches, integrator reset, zero
       cancel, new sizes), Miller capacitor 2.4 pF, tracks as in the first drawing.
     - Extracted: 46.5 deg at tt, no operating point at slow, none at fast for code 0.
       Schematic: 50.1 deg at tt, no operating point at slow, 68.2 deg at fast. n1 and n2
       carried 273 and 265 fF, 61 fF of it between them. The schematic alone already misses
       at tt, so no floorplan could close the row.
   * - 2
     - An empty track between any two high-impedance tracks of a channel (n1 to n2 fell to
       27 fF), Miller capacitor xcc 50 x 50 um (3.75 pF). Schematic trials at tt before
       that: xcc 60 x 60 um gave 68.6 deg, and xcq at 40 x 40 um or 16 x 16 um with the
       2.4 pF xcc gave 50.4 and 49.8 deg, so xcq is no lever.
     - Extracted: 59.2 deg at tt (1.80 kHz), 73.7 deg at fast (1.24 kHz), no operating
       point at slow. Schematic: 61.7 deg at tt, 75.0 deg at fast, no operating point at
       slow. The run took 267 s.
   * - 3
     - Slow operating point only: hand runs of the generated slow deck with other solver
       options and nodesets on the cancel nodes (see the failure note "DDCC operating
       point at slow").
     - No operating point with any of them. Removing the cancel follower or its current
       source let that revision's slow deck converge, which was then read as a cause in the
       circuit at 0.55 V. A later, wider set of runs showed that reading to be wrong.
   * - 4
     - Both configurations at reltol 1e-3 in place of 1e-4 (see the same failure note),
       then the Miller capacitor from 50 x 50 um (3.75 pF) to 52 x 52 um (4.06 pF) in the
       schematic and the layout, same cell outline.
     - At reltol 1e-3 and 3.75 pF: 54.97 deg at slow (1.68 kHz), extracted, ``signoff sim
       signoff/ddcc.toml follower --corner slow``. Hand runs of that extracted slow deck
       with xcc at 52 and 54 um gave 56.87 and 58.60 deg (1.57 and 1.48 kHz). With 4.06 pF
       drawn: 56.87 deg at slow and 75.72 deg at the best corner, DRC 0, LVS match
       (``signoff run signoff/ddcc.toml``).
   * - 5
     - Bias of every DDCC raised from 10 nA to 14 nA in the bias block (Replica tracking,
       attempt 1). Hand runs of the generated slow deck of the follower bench: 54.99,
       54.55 and 53.38 deg at 12, 12.5 and 14 nA with 4.06 pF, so the margin needs a
       larger Miller capacitor with any of them. With 14 nA and the extracted Miller
       capacitor edited to 56 and 60 um: 57.00 and 60.04 deg (1.89 and 1.68 kHz). The
       Miller capacitor is drawn at 56 x 56 um (4.70 pF), and the cancel capacitor grew
       with it (Integrator zero, attempt 5).
     - 57.30 deg at slow and 73.85 deg at the best corner, DRC 0, LVS match (``signoff
       run signoff/ddcc.toml``, 14 nA, 4.70 pF, cancel 1.46).
   * - 6
     - The follower bench drives its probes in phase as well (failure note "DDCC follower
       margin with the halves in phase"), and a 4.45 Mohm rhigh nulling resistor is drawn
       in series with each Miller capacitor, in a row of its own.
     - Before the resistor, 49.9 deg in phase at slow. With it, 77.03, 77.48 and 80.70 deg
       in antiphase and 66.35, 67.05 and 66.37 deg in phase at tt, slow and fast, DRC 0,
       LVS match (``signoff run signoff/ddcc.toml``).

The row is met at every corner since attempt 4. Attempt 5 keeps it met with 40 % more current
in every DDCC, which raises the follower's unity-gain frequency at slow from 1.57 kHz to about
1.9 kHz.
