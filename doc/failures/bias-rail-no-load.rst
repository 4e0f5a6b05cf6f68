Rail loop margin without a load
===============================

What failed
  With a 10 nA floor sink and a 10 nA error amplifier tail, the rail loop had
  71 deg to 92 deg of phase margin with 20 nA and 200 nA loads but only 38 deg
  with no external load on the fast process at 0 C and 0.9 V (schematic,
  ``benches/blocks/bias_loop.sp``, third load).

Cause
  Without a load the pass device carries only the floor current, so its
  transconductance, and with it the rail pole, fell to about twice the loop's
  unity-gain frequency.

Fix
  The floor was doubled to 20 nA and the tail halved to about 5 nA. The
  lowest margin with no load is now 65.7 deg (same deck, fast process, 0 C,
  0.9 V), at a cost of 5 nA.
