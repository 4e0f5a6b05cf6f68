Class-AB current under mismatch at slow
=======================================

What failed
-----------

``make classab-mismatch`` (extracted DDCC, eight samples at slow and fast, stages 1 to 4)
read 0.492 of the 39.2 nA nominal in the positive half of stage 2 at slow in sample 8, under
the specification's 0.5. The other 63 runs held, the lowest of them at 0.512 (stage 4, sample 8,
negative half, slow).

Cause
-----

Without mismatch the stage sits at 0.573 at slow, so a spread of -0.08 is enough. Stages 2 and
4, the second DDCC of each section, spread further than stages 1 and 3 (0.492 to 0.618
against 0.544 to 0.592 for the positive half at slow). A power-up of the failing sample runs
near 1.0 just after preset and falls to about 0.52 within 100 ms, then creeps on toward the
operating point, so the DC current is lost after preset, most likely on the class-AB coupling
node as it settles through its pseudo-resistor. Its voltage was not probed.

Fix
---

None yet. The slow ratio must rise toward 1 in the output stage, where the DC level of the
coupling node is set. The runs are in Verification, Class-AB current under mismatch at slow
and fast.
