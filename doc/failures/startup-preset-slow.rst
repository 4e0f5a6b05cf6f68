Preset without effect at the slow corner
========================================

What failed
-----------

With ngspice's transient operating point deselected, the tracking bench at the slow corner
stopped at codes 2 and 16 with "The operating point could not be simulated successfully".
A power-up from 0 V with 20 mV across the input (``powerup``, slow, code 2) then read a gain
of -25 dB at 12 ms. At 12 ms the bulks of the first DDCC of section A sat 66 mV above vcm
and its x nodes 95 mV below it. The same power-up at 12 ms with a step after settling read
a normal response at tt.

Cause
-----

The filter had no second stable state. It was released from preset before any node had
reached its operating point, and the bulks then held that state for seconds. Three things
were slow at ss, 0 C and 0.55 V:

- vcm came from a 65 Mohm divider loaded by about 40 pF of C_B, so it had reached only
  0.145 V when preset fell 1 ms after the supply ramp.
- The R_L devices, with their gates pulled to vss during preset, see only vdd/2 of gate
  drive. They settle a bulk in tens of ms, so each bulk kept the level it was coupled to at
  power-up instead of the average of its inputs.
- The CMFB moves a z node by at most 2.5 nA, which lifts the doubled integrating
  capacitance from 0 V to vcm in about 7 ms.

Fix
---

- The vcm divider is 8 Mohm a side (37 nA at 0.6 V), which settles its load in 0.2 ms.
- An NMOS switch (1/0.5 um) from each bulk input to its bulk conducts during preset, about
  3 Mohm at the slow corner. A PMOS switch in the bulk's well was tried first. Its gate sits
  at vdd when off, and its gate tunnelling current moved the bulks 45 mV at 0 C and the DC
  gain to +0.09 dB (``ac``, slow). An NMOS gate sits at its body when off.
- Each z node is pulled to mid-supply through two 5 Mohm rhigh resistors during preset. The
  switches sit on the z side, so that when off their gates are half a supply beyond their
  sources. Switches on the rail side, with Vgs = 0 when off, leaked 2.6 nA at ff and 70 C and
  pulled the output common mode 80 mV low (``powerup``, fast).

The start-up time fell from 8.0 ms to 0.8 ms at the slow corner. The ``powerup`` bench is kept
with its own row, powerup_gain, at codes 0, 16 and 31 at every corner.
