DDCC operating point at slow
============================

What failed
-----------

The follower bench of ``signoff/ddcc.toml`` found no operating point at slow,
on the extracted DDCC and on the schematic alike (``signoff run
signoff/ddcc.toml`` and ``signoff sim signoff/ddcc.toml follower --corner slow
--schematic``). Gmin stepping and source stepping both failed, so the row had
no figure at slow. Once the filter's configuration took the extracted DDCC, the
same failure spread to the whole filter at slow (``ac``, ``thd``, ``loop``,
``classab``, ``rail``, ``startup``, ``tracking`` and the cutoff bench's AC run)
and to a few tt runs (the power bench, the class-AB runs of stages 2 and 4). The
power-up bench, which needs no operating point, showed the filter working at slow.

First reading, which was wrong
------------------------------

On an earlier revision, hand runs of the
slow follower deck found an operating point with the cancel follower xkf or its
source xks removed, and with the whole cancel group removed, so the follower and
its source were taken for the cause. Nodesets on the cancel nodes, pivot
settings, gmin 1e-13 to 1e-15, rshunt 1e13 and 1e14, klu and a 100 Gohm resistor
from each cancel gate to vss did not help.

Cause
-----

Hand runs of the follower bench's slow deck, changed to an operating point only
and run with the configuration's options (reltol 1e-4), on the revision with the
3.75 pF Miller capacitor:

========================================================= ========== ==========
change to the slow deck                                   netlist    op
========================================================= ========== ==========
none                                                      both       fails
1 Mohm from each cancel gate to vss                       extracted  fails
ideal 7.5 nA sources in place of xks, or xks removed      extracted  fails
follower xkf 10 um wide, or removed                       extracted  fails
whole cancel group removed                                both       fails
integrator reset or preset switches removed               schematic  fails
gmin 1e-11 or 1e-10, rshunt 1e12, klu, itl1 10000         extracted  fails
vntol 1e-5 with abstol 1e-11                              extracted  fails
spice3 gmin or source stepping (optran 1 100 100, 1 0
1000, 1 20 1, 1 1 300), or the first Newton run kept      extracted  fails
ss at 0.6, 0.65, 0.7 or 0.9 V, or at 27 C                 schematic  fails
typical resistors, or tt hv transistors                   schematic  fails
tt, sf or fs lv transistors                               schematic  found
xmq, the R_L devices or xkd alone as 1 Gohm resistors     schematic  found
reltol 1e-3 in place of 1e-4                              extracted  found
========================================================= ========== ==========

A transient from a dead state to 6 ms (schematic, preset released at 1 ms)
reached a state in which every node of the DDCC sat where the circuit puts it,
and an operating point run after it still failed. So the failure needs both lv
flavours slow, at any supply and temperature, and goes away with any of several
unrelated small changes or with a looser tolerance. That is a Newton run that
cannot meet reltol 1e-4, not a missing or second state. The cut-off devices that
set the bulk, coupling and cancel gate nodes conduct least with ss transistors,
and replacing any one group of them by a resistor was enough.

Fix
---

Both configurations run with reltol 1e-3, the SPICE default, written beside the
options with its reason. The transient fallback stays deselected, so every
operating point is still Newton's. The THD bench at fast, the most sensitive of
the transient rows to the tolerance, gave 0.5183 % and 0.6324 % (``signoff sim
signoff/taifilt.toml thd --corner fast``) against 0.52 % and 0.63 % at reltol
1e-4 in the last full run, and the class-AB bench at tt 1.037 against 1.04. With
reltol 1e-3 the slow runs of ``ac``, ``loop``, ``startup`` and the follower bench
and the tt runs of ``classab`` and ``power`` found their operating points.

The follower then read 54.97 deg at slow, 0.03 deg short of its row. The Miller
capacitor went from 3.75 pF to 4.06 pF (52 by 52 um, inside the same cell
outline), which gave 56.87 deg at slow and 75.72 deg at the best corner
(``signoff run signoff/ddcc.toml``, DRC 0 and LVS match).

Newton at reltol 1e-3 is still close to its edge. A retune of the filter's passives
(damping_a 0.80, match_b 1.15, ``filter_scale`` 0.3916) changed the follower bench's load,
and in CI that bench then found no operating point at fast for one of its runs, while it
converges with the values kept (``signoff sim signoff/ddcc.toml follower``: 56.87 deg at
slow to 75.72 deg at fast). The retune was taken back (Attempts, Shape and stopband,
attempt 6). The ``ac`` deck at ss, 0 C and 0.9 V still finds no operating point at
reltol 1e-3 (Verification, DDCC and filter at the crossings).
