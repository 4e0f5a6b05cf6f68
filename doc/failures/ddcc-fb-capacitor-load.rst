DDCC fb capacitor load on x
===========================

What failed
-----------

With C_B raised from 4 pF to 6 pF (64 x 64 um) for noise, and the Miller
capacitor raised to 2.4 pF for margin, the filter's tt cutoff was 157 Hz at
code 0, 134 Hz at code 10 and 103 Hz at code 31. The trim range fell from
1.64 to 1.53 times. The run was the ``ac`` bench at tt, codes 0, 10 and 31.

Cause
-----

The fb capacitor loads x with about 0.58 C_B, and its current together with
the Miller current is copied to z with the resistor current. In the filter
this acts as a fixed capacitance of about 27 trim steps.

Fix
---

C_B was returned to 4 pF and the Miller capacitor set to 1.9 pF. The cutoff
is then 186 Hz, 155 Hz and 113 Hz at codes 0, 10 and 31 (``ac``, tt), a
range of 1.64 times. The DDCC noise at its own input is 126 uV instead of
113 uV (``ddcc_noise``, tt), while the filter noise changed only from 523 uV
to 526 uV (``noise``, tt).
