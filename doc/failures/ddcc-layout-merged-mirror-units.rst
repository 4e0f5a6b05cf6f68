DDCC mirror units merged into wider devices
===========================================

What failed
-----------

The plan to draw fewer devices merged units into wider devices of the same W/L
and area. For the 1.2/80 um NMOS units on the reference diode's gate (the input
sink stacks as two 5.4/80 um units a device, the reference diode as one
4.8/80 um device), a hand deck of the kit model (tt, 27 C, 14 nA into the
diode, 0.3 V on each mirror drain) showed that the currents would no longer
follow the unit count. With the diode of four 1.2/80 um units, nine 1.2/80 um
units carry 32.8 nA and two 5.4/80 um units 50.4 nA, 1.54 times as much (1.72
times at ss). With the diode as one 4.8/80 um device, a single 1.2/80 um unit
carries 2.47 nA instead of 3.65 nA, which would take the x and z sinks and the
bias mirrors down by a third.

The loads and NMOS mirrors of the input stage were drawn as 4/32 um units
instead of 2/32 um ones (xm9 and xm10 two units each, the others one). The
follower's unity-gain frequency at fast fell from 1.473 kHz to 1.398 kHz on the
extracted DDCC (``signoff run signoff/ddcc.toml``) and from 1.520 kHz to
1.441 kHz in the schematic deck, while tt and slow moved by 2 % or less.

Cause
-----

In weak inversion the kit model gives a 1.2 um wide NMOS about a third less
current a micrometre than a 5 um wide one at the same gate voltage. A mirror
ratio therefore holds only between units of the same width. The x and z sinks
(seven 1.2/80 um units each) take their bias from the same gate, and the single
mirrors xmbp, xmbc, xmcz and xmnd cannot be drawn wider at their W/L and area.
The cancel source xks shows the same effect on the PMOS side: one 3/16 um device
gave 10.9 nA against 12.5 nA for three 1/16 um units (tt, 0 C).

At fast (70 C) the load diodes sit at Vgs = Vds = 50 mV, below saturation, where
gds is a third of gm. The wider units sat 5 mV lower, which raised gds of xm9
from 99 nS to 120 nS against a gm of 293 nS, so the differential conductance
of n1 and n2 (gm less that of the cross-coupled half, plus every gds) rose by
about 10 % and the first stage's gain fell.

Fix
---

Every NMOS on the reference diode's gate keeps the 1.2/80 um unit, the cancel
source keeps its three 1/16 um units and the loads and NMOS mirrors keep their
2/32 um units. Only the PMOS mirrors (single 8/16 um devices) and the input pair
(six fingers of 13.3 um instead of eight of 10 um) are merged. Neither moved
the follower at fast in the schematic deck (76.27 deg at 1.441 kHz either way,
with the 4/32 um loads).
