Cutoff, attempt 3
=================

What was changed
----------------

Second DDCC (cascoded gain node and copies, larger loads, 10 um fingers) and ``filter_scale``
0.742, from ``make centre`` (180.5, 149.4, 127.7 and 109.6 Hz at codes 0, 10, 20 and 31).

Figures
-------

150.24 Hz at typical (code 10, met). Fast read 5.3 Hz, slow missed at code 0, and the mismatch
samples read 129.0 to 255.1 Hz, 5 of 8 outside. The 5.3 Hz was the -3 dB point taken against a
gain shelf of +5.8 dB below 3 Hz, which attempt 4 removed.

Run
---

``signoff run signoff/taifilt.toml``, schematic.
