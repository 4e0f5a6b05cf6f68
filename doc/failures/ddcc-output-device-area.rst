DDCC output devices enlarged for flicker noise
==============================================

What failed
-----------

Three ways of enlarging the output devices for flicker noise broke other rows:

- The x and z PMOS at 2/32 um (six each, W/L cut to a quarter) gave a
  class-AB ratio of 0.37 at slow in the ``classab`` bench (stage 1).
- The x and z NMOS sinks as stacks of two 0.3/20 um units (twelve a side)
  gave 13.3 nA instead of 20 nA from vddxp at slow in the ``ddcc_dc`` deck.
- The CMFB source xmcp at 1/16 um against its 0.5/8 um diode moved the
  output common mode to -17 mV and the DC gain to -1.66 dB at fast (``ac``).
- The x and z NMOS sinks at 0.6/40 um (six each) lowered the filter noise
  from 349 uV to 312 uV, but the class-AB ratio at slow spread to 0.40 to 1.01
  over the eight mismatch samples (``classab``, stage 1).

Cause
-----

A quarter of the W/L raised the PMOS source-gate voltage by about 50 mV,
which the gain node could not reach at 0.55 V and 0 C. A stack of two units
does not give half the current of one unit at low gate voltage, because the
lower device sits at a small drain voltage. A mirror between devices of
different length is off by its length effects, and the CMFB offset moves the
output level that the bulk resistors see. Larger sinks most likely put more gate leakage
on the coupling node, whose bias device is far above 100 Gohm at 0 C (see the
failure note "DDCC sink coupling node").

Fix
---

Every enlarged device keeps the W/L and the unit of its reference. The x and
z PMOS are 4/16 um (six each), and xmcp, its diode xmbpd and the vbnc source
xmbn are 1/16 um. The x and z NMOS sinks stay at six 0.3/20 um units. The
``classab`` ratio at slow is then 0.71 (0.60 to 0.77 over the mismatch
samples) and the DC gain at fast -0.55 dB.
