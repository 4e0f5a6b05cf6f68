Cutoff, attempt 5
=================

What was changed
----------------

Zero cancel and 13 fixed bank units, so that the filter spans 2.0 to 1 as the replica does
(Attempts on missed rows, Trim span). ``filter_scale`` 0.4473, damping 0.9 and 0.918.

Figures
-------

150.9 Hz at tt (code 10), 132.6 Hz at slow (code 0) and 173.1 Hz at fast (code 31), so 6.0 %
low and 8.9 % high.

Run
---

``signoff sim signoff/taifilt.toml cutoff --samples 0`` at each corner,
schematic.
