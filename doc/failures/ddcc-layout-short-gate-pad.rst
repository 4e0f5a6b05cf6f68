DDCC gate contact of the preset inverter
========================================

What failed
-----------

The first LVS run of the redrawn DDCC found both devices of the preset inverter
(xpresetp and xpresetn, 0.3/0.13 um) 0.355 um wide in the layout against 0.3 um
in the schematic. With the pad moved off the active, the kit's DRC deck reported
M1.b at both sides of the same two gates.

Cause
-----

The gate contact pad of every unit is 0.3 um wide and began 0.01 um inside the
active, which is harmless on a gate of 0.3 um or longer. On a 0.13 um gate it
widened the poly over the channel, and Magic counted the step as gate width.
The first fix put the contact 0.32 um above the active, but the Metal1 stub of
the gate reaches 0.15 um below the contact and came within 0.17 um of the
source and drain strips.

Fix
---

A gate shorter than the pad now gets its pad 0.1 um clear of the active and its
contact 0.35 um above it, so the stub stays 0.2 um from the source and drain.
Gates of 0.3 um and longer keep the old pad.
