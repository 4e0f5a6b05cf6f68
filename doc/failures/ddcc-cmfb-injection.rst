DDCC CMFB injection point
=========================

What failed
-----------

With the CMFB source and sink joined at the cascode sources of the z stage,
the z common mode settled 20 mV to 30 mV below vcm at every corner. The run
was an operating point of the DDCC with a z load and Rq sensing at tt.

Cause
-----

The z cascodes then carried more current than the x cascodes, so the drain
voltage of the z copy differed from the x stage by about 10 mV. The copy
error that followed was larger than the CMFB amplifier could correct with its
2.5 nA output.

Fix
---

The CMFB source and sink drive the z nodes directly, with long devices. The
x and z cascodes carry the same current. This lowers the z resistance to
about 0.7 Gohm, which is listed as an open item in the design note.
