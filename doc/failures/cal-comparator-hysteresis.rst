Comparator hysteresis from the set-reset latch
==============================================

What failed
  The slow-ramp test flipped at +0.6 mV going up and at -0.6 mV going down, so the
  comparator repeated its last decision for inputs inside 0.6 mV.

Cause
  The latch outputs drove the nand set-reset latch directly. The input capacitance
  of each nand gate depends on the other input, which is the stored state, so the
  StrongARM outputs were loaded unequally in favour of the previous decision.

Fix
  Both latch outputs now drive equal inverters, and a nor set-reset latch follows
  them. The hysteresis fell to 0.02 mV.

Run
  cal_comparator.sp at tt (before and after), with a two-input probe run in which
  each comparator was preset by a strong decision of either sign.
