DDCC follower bench at slow with the zero cancel
================================================

What failed
-----------

The follower bench of ``signoff/ddcc.toml`` found no operating point at slow,
on the extracted DDCC and on the schematic alike (``signoff run
signoff/ddcc.toml`` and ``signoff sim signoff/ddcc.toml follower --corner slow
--schematic``). Gmin stepping and source stepping both failed, so the row has
no figure at slow. At tt and fast the same bench converges.

Cause
-----

The bench converged at slow before the zero cancel was added to the DDCC. Hand
runs of the generated slow deck, each with the configuration's solver options,
narrowed it down:

================================================ ===========================
change to the slow deck                          operating point
================================================ ===========================
none                                             fails
cancel group (xk devices) removed                found
integrator reset (xz devices) removed            fails
thick-oxide switch xkb removed                   fails
cancel diode xkd removed                         fails
follower xkf removed                             found
follower current source xks removed              found
rshunt 1e13 in place of 1e15                     fails
gmin 1e-15, or abstol 1e-15                      fails
pivtol 1e-20 and pivrel 1e-6 (the filter's)      fails
nodesets on the cancel gates (0.04 V) and
follower outputs (0.3, 0.4 or 0.44 V)            fails
ss at 0.55 V and 27 C                            fails
================================================ ===========================

The follower and its current source together stop Newton at 0.55 V with ss
devices. Its gate node is held by less than 1e-12 S, and at 0.55 V the current
source has about 0.11 V of headroom. This is a property of the circuit and of
the solver, not of the drawing, because the schematic fails in the same way.

Fix
---

None yet. The row stays open at slow and is listed in ``signoff/pending``.

Once the filter's configuration took the extracted DDCC, the same failure
spread to the whole filter at slow (``ac``, ``thd``, ``loop``, ``classab``,
``rail``, ``startup``, ``tracking`` and the cutoff bench's AC run) and to a few
tt runs (the power bench, the class-AB runs of stages 2 and 4). A hand run of
the slow ``ac`` deck with a 100 Gohm test resistor from each cancel gate to vss
still failed, so a DC path on the gate alone does not cure it. The power-up
bench, which needs no operating point, shows the filter working at slow.

The next thing to try is a follower current source that keeps more headroom at
0.55 V, for example a lower-threshold device or a source that the follower's own
level biases.
