DDCC z copy through short cascodes
==================================

What failed
-----------

The current gain from x to z was 1.0085 at tt, against 1 +/- 0.3 %, and did
not change when the z resistance was raised or the bulk resistors were made
longer. The run was ``ddcc_dc`` at tt with the 1/4 um x and z devices under
4/1 um PMOS and 8/1 um NMOS cascodes.

Cause
-----

The cascodes had an intrinsic gain near 20, so a 20 mV move of x shifted the
cascode source of the x stage by about 1 mV while the z stage, held at vcm,
did not move. The lower devices run with only about 0.1 V across them, where
their output conductance is high, so this shift alone gave a 1 % copy error.

Fix
---

The x and z cascodes were lengthened to 16/4 um (PMOS, two fingers) and
16/2 um (NMOS), which keeps their gate voltage and raises their gain. The
current gain is now 1.0025 at tt, 1.0021 at slow and 1.0031 at fast
(``ddcc_dc``), and the z resistance rose from 1.6 Gohm to 5.0 Gohm at tt.
