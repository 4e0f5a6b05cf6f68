DDCC dummy transistors on the bulk nodes
========================================

What failed
-----------

The follower bench on the extracted DDCC found no DC operating point. ngspice
fell back to its transient operating point, which left x at 0.22 V and z near
0 V at tt and gave a loop gain that never reached 20 dB. The schematic of the
same bench converged.

Cause
-----

The input rows ended in dummy transistors with gate, source and drain on the
bulk node of their well, the only dummy that LVS drops. Every terminal of the
kit's PSP device then sits on one node that reaches the rest of the circuit
only through about 100 Gohm, and Newton stalls. Moving the dummies' terminals
to vcm converged at tt but not at the slow corner.

Fix
---

A dummy is now the gate alone: the same poly as an input finger, over field
oxide, contacted and tied to its own well. It keeps the poly pitch at the ends
of the row, adds no device to the netlist and loads no node. The extracted DDCC
then converges at tt, but still only by chance at slow and fast, so
``signoff/ddcc.toml`` sets ``itl1=1000`` and deselects ngspice's transient operating
point, so that a run whose operating point does not converge stops with an error.
