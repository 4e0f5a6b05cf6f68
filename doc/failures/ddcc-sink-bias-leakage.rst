DDCC sink bias under larger sinks
=================================

What failed
-----------

With the x and z NMOS sinks at 1.2/80 um, the class-AB current fell to 0.64
of nominal at slow (``classab``, stage 1 to 4), against 1.04 at tt, even with
seven sink units instead of six. Under mismatch at slow (stage 2, eight
samples) five samples found their operating point only through ngspice's
transient fallback and read 0.07 to 0.12.

Cause
-----

The sink gates hang on the coupling node, whose DC bias comes through the
NMOS at Vgs = 0. Sixteen times the gate area leaks enough at slow and 0 C to
pull that node down through the bias device. The same device, with the much
larger gate capacitance, also leaves the node settling for longer than the
transient fallback and the bench's 2 ms allow.

Fix
---

The sinks have seven units, which puts the class-AB ratio at 1.04 at tt,
0.64 at slow and 1.30 at fast (stage 1 to 4). The fallback runs under
mismatch at slow are still open.

A bias device of 4/2 um instead of 1/2 um (a quarter of the resistance) with
six sink units gave 1.02 at tt, 0.89 at slow and 1.14 at fast (stage 1), and
at slow under mismatch (stage 2) five of eight samples reached their
operating point directly and read 0.79 to 0.96, while three still needed the
fallback and read 0.19 to 0.24. It was not kept, because the ``startup``
bench at slow then did not settle within its 12 ms record, where the kept
circuit settles in 8.77 ms.

