Cutoff, attempt 6
=================

What was changed
----------------

Extracted DDCC with the 3.75 pF Miller capacitor, cancel 1.34, damping 0.81 and 0.8262, and
``filter_scale`` 0.4107, which puts tt a little below 150 Hz to balance the two misses of
attempt 5.

Figures
-------

150.6 Hz at tt (code 10) and 178.5 Hz at fast (code 31). Slow gave no operating point in that
run. The later revision with the 14 nA bias, the 4.70 pF Miller capacitor and the cancel at 1.46
units, which was made for the shape and the replica tracking and not for this row, reads
149.9 Hz at tt (code 10), 130.1 Hz at slow (code 0) and 177.6 Hz at fast (code 31), and 148.4 to
153.3 Hz in eight mismatch samples at tt.

Run
---

``signoff run signoff/taifilt.toml``, extracted DDCC.
