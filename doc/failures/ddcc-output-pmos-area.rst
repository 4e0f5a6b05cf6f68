DDCC x and z PMOS at four times the area
========================================

What failed
-----------

The x and z PMOS at 8/32 um (six each, W/L kept) halved their flicker noise
in the filter, but the ``classab`` bench at tt (stage 1) read a quiescent
ratio of 1.62, and its operating point and that of the ``power`` bench at tt
needed ngspice's transient fallback.

Cause
-----

The gate of these devices is the gain node, so four times their area adds
several picofarads there. The follower's unity-gain frequency fell from
3.8 kHz to 2.8 kHz (``loop``, tt, stage 1), and the operating point solver
no longer converged from its usual start.

Fix
---

The x and z PMOS stay at six 4/16 um devices.
