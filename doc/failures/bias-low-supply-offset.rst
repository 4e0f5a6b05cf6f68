Rail offset rose at 0.45 V
==========================

What failed
  Swept down to 0.45 V, the rail offset rose to 133 mV at tt and 143 mV on the
  fast corner, against 88 mV to 112 mV at 0.55 V (schematic,
  ``benches/blocks/bias_dc.sp`` with the sweep started at 0.45 V).

Cause
  The error amplifier's PMOS mirror (2/10 um) took so much of the supply that
  the sense device, whose drain sits on the mirror diode, left saturation at
  0.45 V. The loop then raised its gate to balance the pair.

Fix
  The mirror devices are 8/10 um. At 0.45 V the offset is now 92 mV at tt,
  79 mV on the slow corner and 107 mV on the fast corner (same run).
