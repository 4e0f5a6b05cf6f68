THD deck without an operating point at slow and 0.9 V
=====================================================

What failed
-----------

Once the nulling resistor was in the DDCC, the thd row had no figure at slow and 0.9 V in the
clean-clone CI run of revision f44cd86: the transient's operating point failed through direct
Newton, both gmin steppings and source stepping, and the sign-off voided the run. The same deck
had converged there before the resistor (0.010 %).

Cause
-----

The resistor adds no DC current, only a node, and that node changes the order in which ngspice
pivots, so the search from a dead circuit takes another path. At ss, 0 C and 0.9 V that path
fails, and an ``op`` of the same deck by hand stopped at vcm 0.29 V with both outputs at
0.05 V, where the circuit is not meant to be. This is the same weakness as the ``ac`` deck at
that crossing (``crossing_ss_high_supply`` in the pending list).

Fix
---

The thd deck now starts Newton near mid-supply, with node sets on vcm, vsrc and the outputs of
both sections, as the follower bench already did. A hand copy of the failing deck with these
node sets reached vcm 0.4500 V and outputs at 0.4534 V through dynamic gmin stepping, the state
of the revision before the resistor. ``signoff sim signoff/taifilt.toml thd --corner
tt,slow,fast`` then gives 0.0101 % at slow and 0.9 V, and at the other five points the
figures of the CI run within 0.0005 %.

The state that the ``op`` found is not where the circuit powers up. The powerup bench at the
same crossing (``signoff sim signoff/taifilt.toml powerup --corner slow --at vdd=0.9``), a
ramp from 0 V with no operating point, settles with a DC gain of -0.60, -0.77 and -0.55 dB
at codes 0, 16 and 31 and the output common mode 4 to 20 mV from vcm.
