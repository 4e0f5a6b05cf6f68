DDCC bulk resistor gate
=======================

What failed
-----------

With the R_L gates at vsrc and their n-wells at vsrc, the bulks sat 31 mV
above their inputs at tt and 52 mV above at mos_ss, 0.55 V, 0 C, and x was
41 mV off vcm at that corner. The run was an operating point of the DDCC with
the ``ddcc_dc`` loads at those corners.

Cause
-----

A PMOS with its gate 0.1 V above both terminals passes a few femtoamperes at
30 mV, so R_L was in the teraohm range at 27 C and colder. The reverse current
of its own junctions (well at vsrc) and the source junctions of the input
devices then set the bulk level, and R_L only conducted once the bulk had
climbed close to its gate. In that regime the input side of R_L barely moves
the bulk, so the DC feedback through fb was weak and the pair's small offset
became a large x offset.

Fix
---

The R_L devices were moved into the n-well of the input devices they feed
(well tied to the bulk node), and their gate was set to vcm. R_L is then
about 100 Gohm at tt and a few Gohm at 70 C. The bulks now sit 8 mV to 27 mV
above vcm and x is within 2.5 mV of vcm at every case of the ``ddcc_dc``
deck.
