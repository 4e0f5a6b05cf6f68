Set-reset latch jump at reltol 1e-4
===================================

What failed
  With reltol 1e-4, the comparator deck at ss, wcs, 0 C and 0.9 V reported a flip at
  -1.84 mV and no decision on the 1 mV steps, and ``cal_replica.sp`` at 0.9 V gave
  decision times of -3.6 ns (schematic, both decks through ``corner.tcl``).

Cause
  The set-reset latch of the comparator jumped to the other state within one time step
  at a strobe edge, while set and reset were both low and no node of the StrongARM had
  moved yet. The jump is numerical. It is gone at reltol 1e-5 and moves with the time
  step limit at 1e-4.

Fix
  Both decks run at reltol 1e-5, at up to 1.4 times the run time. The configuration's
  own runs keep reltol 1e-4. There the decision undoes such a jump within nanoseconds,
  and the logic samples compare one clock cycle after the strobe rises, so the jump
  should not reach the code. The whole-circuit benches were not rerun to show it.

Run
  ``cal_comparator.sp`` at ss, wcs, 0 C, 0.9 V with reltol 1e-4 and 1e-5 and with time
  step limits of 1 us and 0.1 us, then both decks at every crossing.
