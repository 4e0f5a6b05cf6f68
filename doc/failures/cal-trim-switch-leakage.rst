Trim switch leakage
===================

What failed
  A plain nmos switch to vss, sized for its on-resistance at the slow corner, leaks
  0.4 nA a micron at ff and 70 C with its gate at vss (10 pA at tt). A clear group
  then drifts to vss through the switch, so it is partly connected in the filter
  and draws charge from the ramp in the replica.

Cause
  The lv nmos threshold is low. Long devices are worse, because the minimum-length
  device has the halo that raises its threshold.

Fix
  Minimum-length switches, 0.3 um a unit, with the source driven to vdd when the bit
  is clear. The bottom plate of a clear group rests high and the gate sits below
  both terminals. The discharge switch of the replica uses the same scheme. The loss
  of a bank with every bit clear is 24 Gohm at the fast corner.

Run
  Single-device sweeps at ss 0 C, tt 27 C and ff 70 C, then cal_trim_bank.sp at the
  three corners.
