DDCC input pair current against the vsrc rail
=============================================

What failed
-----------

With the input pair raised from 7.5 nA to 15 nA a device (input sinks of
twelve stacked 0.6/40 um units), the ``ac`` bench at slow (0.55 V, 0 C) found
its operating point only through ngspice's transient fallback, in a state
with vcm at 0.12 V and the output common mode 0.11 V below it. The same
happened with ten stacked units (12.5 nA). Nine units (11.25 nA) give a
normal operating point with vcm at 0.275 V.

Cause
-----

The four DDCCs then draw 0.4 uA to 0.5 uA from vsrc, while the pass device
of the vsrc regulator is sized for 250 nA with 0.175 V across it at slow and
0.55 V. Most likely the rail cannot hold vcm + 0.1 V at that load, and the
pair sources starve.

Fix
---

The input sinks are nine stacked units (11.25 nA a device). A larger pair
current needs a larger pass device in the bias block first.

Later
-----

With the bias of each DDCC raised from 10 nA to 14 nA, the nine stacked units
carry 15.75 nA a device with the same pass device, and the ``ac`` bench at slow
(``signoff sim signoff/taifilt.toml ac --corner slow``, extracted DDCC, reltol
1e-3) finds vcm at 0.275 V and vsrc 79.6 mV above it. The cause above was a
reading, not a measurement, and this run does not confirm it; the failure of the
larger sinks may have come from their own bias instead.
