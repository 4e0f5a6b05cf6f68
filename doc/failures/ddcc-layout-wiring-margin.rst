DDCC follower margin lost to wiring
===================================

What failed
-----------

The follower bench on the extracted DDCC gave 50.8 deg at tt and 50.1 deg at
slow against 55 deg. The schematic without wire loads gave 56.1 deg and
55.3 deg (``signoff sim signoff/ddcc.toml follower --schematic``).

Cause
-----

The first drawing placed both input wells side by side, 280 um wide, with
the load rows at the bottom, so n1 and n2 ran their full width and down most
of the cell on neighbouring tracks. Their extracted capacitance was 140 fF
each, with 45 fF between them, against the 3 fF that the schematic once
estimated. Removing the capacitors of n1 and n2 from the extracted netlist
alone gave back 3.7 deg, and those of the gain, quasi and x nodes 1.3 deg.
Note that 103 fF of the gain node's 215 fF lie between it and vddxp, about
0.13 fF for each square micrometre of the x and z PMOS gates, and the input
gates show the same ratio to their wells. That part follows the gate area
and not the wire length, so it appears to come from Magic's extraction of
the gates, and no floorplan removes it.

Fix
---

The wells of bulk A and bulk B are now stacked, the load and sink rows sit
right below them, quiet lanes and tracks separate the high-impedance ones, and
the track and lane pitches grew to 1.0 um and 1.2 um. n1 and n2 came down to
100 fF with 25 fF between them, and the margin rose to 52.0 deg at tt and 51.2
deg at slow. Moving the Miller and coupling capacitors next to the output
rows, to shorten the gain, quasi and x wires, lowered the margin by 0.35 deg,
so they stay above the input wells. The row stays missed and listed as pending
until the compensation or the floorplan closes the rest.
