Comparator output pulse at 0.9 V
================================

What failed
  At ff, 70 C and 0.9 V the comparator output rose for about 0.5 ns at strobe edges
  whose decision was low. The slow-ramp test read these pulses as flips (-0.16 mV
  going up, a hysteresis of -0.20 mV, with wcs passives), and at the fast corner the
  run stopped on a timestep too small at a strobe edge (schematic,
  ``cal_comparator.sp`` through ``corner.tcl``, reltol 1e-5). The deck had not been
  run at 0.9 V before.

Cause
  Both latch outputs fall together, to about 0.44 V, before they part. The latch
  output buffers tripped at 0.47 V, so set and reset rose together for a moment and
  the nor latch drove both of its outputs low, which the output inverter turned into
  a pulse.

Fix
  The two buffers are skewed (nmos 2.4 um, pmos 0.3 um) and trip at 0.35 V of 0.9 V
  at ff 70 C, below the dip, while staying equal on both sides. The hysteresis stays
  at 0.02 mV, and the decision at the slow corner takes 73 ns to 76 ns. The deck
  also ignores the first strobe now, which only resolves the set-reset latch from
  the balanced state that the operating point leaves it in.

Run
  ``cal_comparator.sp`` at ff, wcs, 70 C, 0.9 V and at the fast corner (before and
  after), then at tt, slow and the crossings listed in Verification, Runs outside CI.
