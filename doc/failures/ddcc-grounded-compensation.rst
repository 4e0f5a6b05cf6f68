DDCC compensation to vdd
========================

What failed
-----------

To keep the compensation current out of the z copy, the Miller capacitor was
moved from the gain node to vdd (1.5 pF). The follower under the section A
load then had a phase margin of -27 deg at 15.6 kHz at tt, and 2 deg to
9 deg with a small Miller capacitor added. The runs were ``ddcc_loop`` at tt.

Cause
-----

Without pole splitting the x node pole (the x stage transconductance against
the fb capacitor, the wiring and the resistor body) and the poles of the
input stage sit within a factor of two of the unity-gain frequency. Doubling
the x stage current moved the margin by only 5 deg, so the input stage poles
limit it as much as the output.

Fix
---

The Miller capacitor stays between the gain node and x, at 1.9 pF
(36 x 36 um), which gives 63.6 deg at tt, 62.5 deg at slow and 72.5 deg at
fast. Its current is still copied to z (see the open items in the design
note).
