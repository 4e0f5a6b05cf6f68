DDCC zero cancel gate held by leakage alone
===========================================

What failed
-----------

With the follower gate of the zero cancel held only by the thick-oxide preset
switch, the gate settled 0.33 V above vss at tt and 0.30 V at slow. The
follower source then sat at 0.57 V and 0.55 V, with the current source out of
saturation, so the follower no longer followed. The run was a device deck of
the follower (1/1 um, 7.5 nA from three CMFB source units) with the switch
alone on its gate, op at tt, ss (0 C, 0.55 V) and ff (70 C, 0.9 V).

Cause
-----

The lv PMOS follower leaks out of its gate toward its source, 0.26 pA at tt,
0.04 pA at ss and 1.6 pA at ff for 1 um2 of gate at 0.35 V. The switch passes
only its channel leakage at Vgs = 0, a few fA, so the gate rises until the
follower nearly turns off.

Fix
---

A 0.3/40 um PMOS diode to vss, in its own well, carries the gate leakage. In
the same deck the gate sits 50 mV above vss at tt, 109 mV at slow and 7 mV at
fast, and the follower source 0.31 V, 0.44 V and 0.17 V. The follower is kept
at 1/1 um so that its leakage stays small.
