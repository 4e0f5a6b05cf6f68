Rail pass device ran out of drive
=================================

What failed
  On the slow corner with a 200 nA rail load, a 20/2 um pass device left the
  rail offset at 75 mV, because the error amplifier output had fallen to
  within 26 mV of its tail. Replacing it with a single 40/1 um finger made it
  worse, with ``vsrc`` 6 mV below ``vcm`` (schematic,
  ``benches/blocks/bias_loop.sp``, slow).

Cause
  The kit's sg13_lv_pmos model loses current when one finger is wider than
  about 15 um. At tt with 0.35 V from source to gate, the current per micron
  of a 2/2 um device is 52 nA, of a 20/2 um device 35 nA, and of a 40/2 um
  device 1.7 nA. On the slow corner at the same bias, the 40/1 um single
  finger passed 3.5 nA where four 10 um fingers pass 460 nA.

Fix
  The pass device is 40/1 um in four fingers (``ng=4``), and every other PMOS
  finger in the block is 8 um or less. The offset with a 200 nA load on the
  slow corner is now 84 mV. Note that the lv NMOS shows the opposite trend,
  with more current per micron as the width grows, so mirrored NMOS devices
  must share one finger width.
