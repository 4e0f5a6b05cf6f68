DDCC bulk resistors at different input levels
=============================================

What failed
-----------

The filter's DC gain at the fast corner (0.9 V, 70 C) was +5.4 dB, and its
response showed a shelf of about +6 dB below 3 Hz that fell to -0.7 dB above
30 Hz. The run was the ``ac`` bench at fast. The ``ddcc_levels`` deck (one
DDCC at the same corner, y1 at 0.45 V and y2 at 0.428 V as in the first DDCC
of section A) gave a y2 gain of 0.45 at 0.01 Hz against 0.99 at 100 Hz, while
the y1 gain stayed at 0.92, so the ratio of the two weights was 2.04.

Cause
-----

The input common mode of the filter is vdd/2, while vcm from the bias block
and the output common mode sit about 20 mV lower at 0.9 V. Below the corner of
C_B and R_L the input weights are set by the R_L conductances. A cut-off PMOS
with its gate at vcm and its well on the bulk has a conductance that grows as
exp(V/U_T) with the level V of its input, so at 70 C the 22 mV between the
input and the output level made the y1 weight about twice the y2 weight. The
DC gain of the section is the ratio of the two weights.

Fix
---

Each input now has a second cut-off PMOS to its bulk, diode-connected with its
gate on the input (0.8/20 um beside the 0.5/20 um device with its gate at
vcm). Its conductance grows as the input falls below the bulk, which cancels
the first device to first order. The ``ddcc_levels`` deck then gives y1 and
y2 gains of 0.966 and 0.992 at 0.01 Hz, a ratio of 0.975 against 0.971 at
100 Hz, and the ``ac`` bench gives -0.55 dB at fast, -0.51 dB at tt and
-0.51 dB at slow.
