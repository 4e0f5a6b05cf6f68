Cutoff, attempt 1
=================

What was changed
----------------

First-cut DDCC with the filter resistors at their planned values (square root of R1 R2 =
50 Mohm).

Figures
-------

``make centre`` read 130.5, 108.7, 92.9 and 80.3 Hz at codes 0, 10, 20 and 31, so the
calibrated cutoff at typical was 108 Hz. The response follows K/(31 + code + 17.6), because the
DDCC copies the capacitive x current (fb capacitor, compensation, rhigh body) to z.

Run
---

``make centre`` and ``signoff run signoff/taifilt.toml`` on the first
transistor revision, schematic.
