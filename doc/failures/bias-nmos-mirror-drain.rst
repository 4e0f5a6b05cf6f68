Bias outputs rose with the supply
=================================

What failed
  With plain NMOS mirrors (sg13_lv_nmos 2/20 um) copying the reference into
  the PMOS diode, ``ib1`` rose from 10.5 nA at 0.55 V to 12.1 nA at 0.9 V,
  21 % above nominal (schematic, ``benches/blocks/bias_dc.sp``, tt).

Cause
  The NMOS mirror output sits at the supply less the PMOS diode voltage, while
  the diode sits at 0.14 V. A single 2/20 um device passed 9.7 nA at 0.1 V and
  12.1 nA at 0.6 V on the same gate, and a 1/40 um device was barely better.
  At the fast corner the diode voltage is also near 3 Ut, so the diode itself
  is not fully saturated.

Fix
  Every NMOS in the reference path is a stack of a 0.5/20 um device under a
  5/10 um device on a shared gate. The stack keeps the lower drain at the same
  voltage in the diode and in the outputs, and its narrow lower device raises
  the diode voltage to about 0.2 V. ``ib1`` now stays within 9.94 nA to
  10.43 nA from 0.55 V to 0.9 V over tt, slow and fast (same deck).
