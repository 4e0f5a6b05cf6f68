DDCC input rail split between the halves
========================================

What failed
-----------

The first LVS run found 71 nets in the layout against 70 in the schematic.
The four input devices of one half sat on a vsrc net of their own.

Cause
-----

Each half takes a shared net from the shared block through its own vertical
lane. vsrc is used only by the input rows, so no row of the shared block
joined the two lanes, and only one of them carried the vsrc label.

Fix
---

The script now bridges the two lanes of every shared net that no shared row
reaches, with a Metal2 wire between the shared block and the halves.
