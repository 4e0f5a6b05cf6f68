Cutoff, attempt 4
=================

What was changed
----------------

Third DDCC, whose bulk resistors keep their weights over the input level (Attempts on missed
rows, DC gain, THD and noise). ``make centre`` gave 180.9, 149.6, 127.9 and 109.7 Hz.

Figures
-------

150.49 Hz at typical (code 10) and 148.2 to 153.7 Hz in the 8 mismatch samples (both met).
Slow read 121.1 Hz at code 0 and fast 188.6 Hz at code 31. At 0.45 V (stretch row) typical read
152.0 Hz.

Run
---

``signoff run signoff/taifilt.toml``, schematic.
