DDCC mirror diodes at the fast corner
=====================================

What failed
-----------

At mos_ff, 70 C the z common mode settled 20 mV below vcm and every mirror
gave about 18 % more than its ratio. The run was an operating point of the
DDCC with the ``ddcc_dc`` loads at mos_ff, 0.55 V and 0.9 V, 70 C.

Cause
-----

The NMOS units were 0.5/8 um. At that corner their diode voltage at 2.5 nA
was 44 mV to 50 mV, under two thermal voltages, so each diode ran
unsaturated while its mirrors ran saturated. The CMFB diode and its z sinks
differed the most, which offset the CMFB balance.

Fix
---

Every NMOS that mirrors the reference is now a 0.3/20 um unit, which lifts
the diode voltage by about 45 mV. The CMFB diode uses the same unit as the
z sinks. The z common mode is now within 10 mV of vcm at the fast corner.
