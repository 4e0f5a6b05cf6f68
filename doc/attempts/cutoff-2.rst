Cutoff, attempt 2
=================

What was changed
----------------

Filter resistors scaled by 0.72 (``filter_scale`` in the filter netlist).

Figures
-------

153.2 Hz at typical (code 10, met). The fast corner read 7.8 Hz and the mismatch samples 129 to
250.7 Hz.

Run
---

``signoff run signoff/taifilt.toml``, schematic.
