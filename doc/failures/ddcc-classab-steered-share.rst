DDCC sinks steered by the other half alone
==========================================

What failed
-----------

The x and z sinks were first split into a part on nb and a part whose gate
follows a copy of the other half's PMOS current, with the filter's resistors
scaled by 0.5 (``thd``, fast, schematic):

============================================ ========== ==============
sink, steered share                          THD, 0.9 V class-AB ratio
============================================ ========== ==============
3 units on nb, 3 steered over a 2-unit diode 3.67 %     1.03 (tt)
fed by 2 xmp units, share 0.5
2 units on nb, 5 steered over 1, fed by one  0.53 %     1.88 tt, 1.76
xmp unit, share 0.83                                    slow, 2.16 fast
1 unit on nb, 5 steered over 1, share 0.83   0.54 %     1.00 tt, 0.92
                                                        slow, 1.25 fast
same, resistors scaled by 0.4                0.94 %
============================================ ========== ==============

In the first row the second DDCC of section A clipped. Its gain node swung from
0.685 V to 0.862 V, while its steered gate only moved from 8 mV to 135 mV.

Cause
-----

The x loads draw no common-mode current. The common mode of the x currents
therefore holds the sum of the two halves' PMOS currents at 2 Iq. A sink can
then reach at most (1 + share) Iq, which was 30 nA against about 37 nA of peak
current through R2 at fast. A larger share raises that bound, but the
quiescent current is the nb part over (1 - share), so it follows every error
of the share. With the resistors at 0.4 the peak current rose by 1.25 and the
last row reached the bound again.

Fix
---

The part on nb is replaced by a part common to both halves (xmn, xmnz on
vclass), which a minimum selector of the two halves' PMOS currents sets
(xmsa, xmsb, xmsd, xmsm, xmsr, xcs). It holds the smaller PMOS current near
its quiescent value, so the sink rises as far as the signal needs. With the
steered share at 0.5 and the resistors at 0.4, THD at fast reads 0.56 % at
0.9 V, and the class-AB ratio reads 1.04, 0.98 and 1.02 at tt, slow and fast
(stage 1).
