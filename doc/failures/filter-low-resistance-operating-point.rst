Filter operating point at slow and 0.9 V with lower resistors
=============================================================

What failed
-----------

With ``impedance_scale`` at 0.40 or 0.38, ngspice found no DC operating point of
the filter at ss, 0 C and 0.9 V (``thd`` at slow with ``--at vdd=0.9``,
schematic). Dynamic gmin stepping, true gmin stepping and source stepping all
failed. In a hand run the transient fallback settled in a dead state, with vcm
at 0.277 V and both outputs at 63 mV. The DDCC of the previous revision failed
in the same way with these resistors, so the resistors cause it, not the
class-AB control.

Cause
-----

Not found. The same deck converges directly with ``impedance_scale`` at 0.42,
0.45, 0.5 and 0.7, and every other bench converged at 0.40 (``classab``,
``loop``, ``noise``, ``power`` and ``thd`` at tt and fast).

Fix
---

``impedance_scale`` is 0.45, which costs about 1 uV of noise against 0.40.
Before the resistors are lowered again, run the ``thd`` bench at slow with
``--at vdd=0.9`` and check that its operating point converges directly.
