DDCC bulk resistors at 40 um
============================

What failed
-----------

The bulk resistors at 40 um instead of 20 um (both devices of each pair, W
kept) lowered the THD at fast to 0.43 % at 0.55 V and 0.56 % at 0.9 V, but
the ``power`` bench at tt then found its operating point only through
ngspice's transient fallback and read 0.498 uW against 0.544 uW for a normal
operating point.

Cause
-----

The bulk nodes are fed only through these resistors and C_B. At twice the
length their conductance at 27 C is so low that the operating point solver
no longer converges on the whole IP with its calibration blocks.

Fix
---

The bulk resistors are 30 um long. The ``power`` bench at tt then converges
directly (0.544 uW), and the THD at fast is still well inside 1 %.
