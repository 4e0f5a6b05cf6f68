Comparator kickback on the threshold
====================================

What failed
  With the input pair on the inputs directly and 5.4 pF on vth, vth fell by 7 mV
  before the latch resolved and by 18 mV in all, while the ramp with its 42 pF fell
  by only 1.3 mV. The differential kick was larger than one code step.

Cause
  Between strobes the common source of the input pair floats up to about 0.45 V,
  above the gates. When the tail turns on, the 70 um2 devices go from off into
  inversion and draw some 100 fC from each gate node. Equal charges on unequal
  capacitances give a differential error.

Attempts
  Dummy input devices driven by an opposite clock cancelled most of the charge, but
  their channel was inverted between strobes and their gate tunnelling current
  pulled vth down by 5 mV. Cmim neutralisation capacitors from the tail gate
  cancelled the final charge but moved the inputs by up to 15 mV during the decision
  and flipped it.

Fix
  Each gate is fed through 1 Mohm of rhigh onto its own cmim unit. During the
  decision the kick lands equally on the two local nodes. vth moves by 0.32 mV or
  less at the output edge at typical, and the decisions at codes 9, 10 and 11 follow
  the sign of the margin. The unit on inp is counted in the replica capacitor.

Run
  cal_replica.sp at tt, code 10, with the input pair on the inputs and then with the
  isolation.
