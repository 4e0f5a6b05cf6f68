DDCC follower margin with the halves in phase
=============================================

What failed
-----------

With both halves of a DDCC driven in phase, the follower of every DDCC had less than 55 deg
of phase margin. The ``loop`` bench, with the loop broken at fbp and fbn and read by Tian's
method (``signoff sim signoff/taifilt.toml loop --corner slow``, extracted DDCC, stages 1 to 4,
codes 0, 10 and 31), gave 38.6 deg to 50.5 deg in phase against 56.4 deg to 65.1 deg in
antiphase, with the lowest figure of each stage at code 0. The follower bench of the drawn DDCC
gave 49.9 deg and 51.6 deg at slow in phase (codes 0 and 31) against 57.4 deg in antiphase.

Neither bench showed it before. The loop bench drove fbp and fbn in antiphase alone and read
the loop gain from a voltage probe alone, which reads high where the load at fb is not high
against the output resistance of x. The follower bench used Tian's method but drove the halves
in antiphase alone.

Cause
-----

The follower is a Miller-compensated two-stage amplifier whose output x drives fb through
C_B. In antiphase, R1 across x1p and x1n (and R2 across x2p and x2n in the second DDCC of a
section) loads each x with half its value, about 15 Mohm, which damps the output pole and the
right-half-plane zero of the Miller capacitor. In phase, R1 and R2 carry no current, so x drives
capacitance alone, and the loop gain crossed unity at 2.5 kHz instead of 1.9 kHz at slow.

The section adds to it in phase. Hand-edited copies of the slow loop deck (stage 1, code 0,
extracted DDCC, one change each, ideal elements) gave these in-phase margins:

================================================================ ========== ==========
change                                                           in phase   antiphase
================================================================ ========== ==========
none                                                             42.75 deg  56.39 deg
z1p and z1n held by 1 uF each                                    49.78 deg
section output (the y2 inputs of the DDCC) held by 1 uF a side   54.08 deg
both held                                                        50.07 deg
14.7 Mohm from each x to one node held by 1 uF                   57.57 deg
R1 in two halves, their midpoint to vss through 50 pF            51.75 deg  56.43 deg
same, through 1 uF                                               52.94 deg
2 Mohm in series with each Miller capacitor                      54.39 deg  62.68 deg
4 Mohm in series                                                 63.74 deg  68.75 deg
6 Mohm in series                                                 71.65 deg  74.62 deg
8 Mohm in series                                                 78.15 deg  80.22 deg
================================================================ ========== ==========

A resistive load on x in common mode alone must hang from the midpoint of R1 or R2, because
every current that leaves x is copied to z, and a load across the halves would change the
integrator. The midpoint of R2 is the CMFB sense of the first DDCC, and R1 split with a held
midpoint reached only 52.9 deg. The nulling resistor acts where the margin is lost, in the
follower's own compensation, and raises both modes.

Fix
---

A rhigh resistor of 0.5 um by 150 um with nine bends (4.45 Mohm at tt, 5.9 Mohm at slow and
3.0 Mohm at fast) now lies between the gain node and the Miller capacitor of each half (``xrz``
in ``circuits/ddcc.sp``). Above 1/gm of the x stage (2.1 Mohm at slow) it turns the Miller zero
into a left-half-plane zero. It carries no DC current, so the operating point is unchanged. In
the layout it takes a row of its own in each half, and the cell grew from 685.4 x 797.3 um to
687.8 x 812.5 um, with DRC clean and LVS matched (``signoff run signoff/ddcc.toml``).

On the extracted DDCC the loop bench then gives 75.5 deg to 84.3 deg in antiphase and 70.8 deg
to 75.7 deg in phase over tt, slow and fast, stages 1 to 4 and codes 0, 10 and 31
(``signoff sim signoff/taifilt.toml loop --corner CORNER``). The follower bench gives 77.0 deg
to 80.7 deg in antiphase and 66.4 deg to 72.0 deg in phase. A direct run with both probes driven
in each mode (stage 1, slow, code 0) gave the same figures as the bench, 76.05 deg and
73.22 deg.

The ``ac`` bench at the code of each corner's search moved little: at tt (code 10) the sections'
Q and f0 stayed at 0.549 and 1.280 and 148.5 Hz and 149.4 Hz, and the shape read from its
response went from 2.11 dB to 2.05 dB. At slow (code 0) the shape stayed at 2.18 dB and the
attenuation at 10 fc rose from 72.2 dB to 73.9 dB. At fast (code 31) the shape went from
2.66 dB to 3.06 dB, as the followers' extra attenuation at 4 fc grew, and the attenuation at
10 fc rose from 83.0 dB to 84.2 dB. These figures are from the ``ac`` decks of
``signoff sim signoff/taifilt.toml ac --corner CORNER --at trim_code=CODE``, run once more by
hand with the extracted netlist of the drawing before the resistor.
