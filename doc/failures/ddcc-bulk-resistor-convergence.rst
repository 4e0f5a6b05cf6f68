DDCC bulk resistors with the gate on the bulk
=============================================

What failed
-----------

With each R_L replaced by a pair of cut-off PMOS, one with its gate on the
bulk node and one diode-connected to its input, and separate preset switches
from each bulk to vcm, the ``ac`` bench gave -104 dB at tt and -98 dB at slow.
Its operating point had vcm at 0.15 V and the two bulks of the first DDCC
130 mV apart. An operating point of the same filter at tt reported that gmin
stepping and source stepping failed, and the transient operating point
stopped in that state.

Cause
-----

The devices with their gate on the bulk have no gate node that is held by a
low impedance, so every bulk was defined only by devices that are all cut off
near the solution. The solver did not find the operating point, and the
state it settled in pulled vcm down through the devices on the vcm inputs.
A follower deck of one DDCC with ideal sources was correct at both corners,
so this is a convergence fault rather than a second stable state.

Fix
---

The device with its gate at vcm was kept (it also remains the preset switch,
with its gate at vss during preset), and only the diode-connected device was
added. The filter's operating point at tt then converged without gmin or
source stepping, and the ``ac`` bench gave -0.51 dB at tt and at slow.
Convergence stays the weak point of this circuit. One intermediate version
(x and z PMOS at 4/16 um with a mismatched CMFB mirror) failed the DC sweep of
the ``ac`` bench at slow in the same way, so check that sweep after any
change to the DDCC.
