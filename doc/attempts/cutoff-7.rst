Cutoff, attempt 7
=================

What was changed
----------------

A trial revision with a class-AB control and every filter resistor at 0.45 of its former scale
(Attempts on missed rows, noise attempts 4 to 6) loads each follower's x node with a lower R1,
and its quiescent current is 15.1 nA an output instead of 20.3 nA, so the followers are slower
at fast and the sections' Q rise there. This attempt put the selector's reference device xmsr of
that trial at 1.2/64 um instead of 0.85/64 um, in the schematic and the drawn cell alike, which
sets the quiescent current back near 20 nA an output, to lower the Q part of the filter's error
at code 31.

Figures
-------

Each section's f0 and Q at fast and code 31:

============================= ========= ========= ========= =========
revision                      f0, A     Q, A      f0, B     Q, B
============================= ========= ========= ========= =========
14 nA bias, resistors x 1     152.2 Hz  0.620     159.9 Hz  1.418
impedance scaled, 15.1 nA     143.2 Hz  0.666     156.6 Hz  1.540
impedance scaled, xmsr 1.2 um 148.6 Hz  0.641     159.4 Hz  1.473
============================= ========= ========= ========= =========

The ideal Q are 0.541 and 1.307. The larger quiescent current takes back about 40 % of the rise
in Q that the impedance scaling brought, and adds about 2.3 uV of noise by step 7 of the trial's
noise table, which would leave the noise row some 2 uV under its limit. With it the replica
tracking at fast still read -2.64 % at code 1, against -3.43 % without it and 1.5 % allowed.
It was not kept, and the trial itself was taken back. The trial read 152.0 Hz at tt (code 10),
127.9 Hz at slow (code 0) and 184.6 Hz at fast (code 31). The design keeps the figures of
attempt 6.

Run
---

Every figure is from the extracted DDCC. The sections' f0 and Q come from ``signoff sim
signoff/taifilt.toml ac --corner fast --at trim_code=31``, once on each revision of the table.
The replica tracking comes from ``signoff sim signoff/taifilt.toml tracking --corner fast`` on
both impedance-scaled revisions, and the trial's cutoff figures from ``signoff run
signoff/taifilt.toml`` on that trial.
