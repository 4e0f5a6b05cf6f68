DDCC mirrors at twice the current
=================================

What failed
-----------

Twice the current in the NMOS and PMOS mirrors (xm11 to xm14 at four units),
for their thermal noise, left a follower phase margin of 16.6 deg to
20.1 deg at tt (``loop``, stage 1, codes 0 and 31).

Cause
-----

The mirrors feed the gain node, so their current sets the input stage's
transconductance. The unity-gain frequency rose from 3.8 kHz to 6.5 kHz and
crossed the poles of the enlarged load and mirror nodes.

Fix
---

The mirrors stay at their unit current. Their thermal noise is lowered only
together with the pair current.
