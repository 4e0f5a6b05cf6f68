DDCC well taps on the first drawing
===================================

What failed
-----------

The kit's DRC deck reported NBL.a at every n-well tap, and after the input
rows were rearranged, LU.a at the two middle fingers of each group of four
between taps.

Cause
-----

The kit generates a buried layer 1 um inside every n-well wider than 3 um.
An ``ntap1`` at the well's edge draws its own nBuLay, which stuck out of the
generated one and left a step narrower than 1 um. Four 10 um fingers between
two taps put the top corners of the middle fingers more than 20 um from a tap.

Fix
---

Every well is drawn 1 um beyond its devices and taps, so the generated buried
layer covers each tap's own. The input rows hold a tap after every second
finger, in a pattern that stays symmetric about the centre of the row.
