DDCC sink coupling node
=======================

What failed
-----------

The class-AB sink gates were first biased through an NMOS held off at
Vgs = -0.1 V (about 20 Gohm at 27 C). At mos_ss, 0.55 V, 0 C the class-AB
current from vddxp fell to 1.9 nA against 29 nA at tt. The run was an
operating point of the DDCC with the ``ddcc_dc`` loads.

Cause
-----

At the slow corner and 0 C that device was far above 100 Gohm, and the gate
leakage of the sinks pulled the coupling node down by tens of millivolts.

Fix
---

The bias device is now a 1/2 um NMOS at Vgs = 0, tens of megohms at tt.
The class-AB coupling then starts a few hundred hertz up, which still covers
the follower's unity-gain frequency. The quiescent ratio is 0.70 at slow and
1.18 at fast (``ddcc_dc``).
