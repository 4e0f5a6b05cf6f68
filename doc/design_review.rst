Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the
requirement and the plan alone. A second reading of the plan added four more cases. Each case
below gives the failing case, its severity, what the design does about it and the run that
covers it. Bench names are those of the sign-off configuration (signoff/taifilt.toml), run with
``signoff sim signoff/taifilt.toml BENCH --corner CORNER`` or as part of ``make test``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 32 28

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - The input pair's sources at vdd forward-bias the bulk junction by vdd/2. At ff, 70 C and
       0.9 V a 10/10 um device then injects about 3.4 nA into a bulk held by some 17 Gohm, so
       the input weights stop being set by the capacitors.
     - blocker
     - The input pair and its loads run from vsrc, vcm plus about 0.1 V, made by a regulator in
       the bias block, so the junction sees about 0.1 V at every supply.
     - ac (prints the rail offset and the output common mode beside the gain), thd at 0.55 V and
       0.9 V, rail; hand runs at 70 C recorded in the DDCC design note
   * - At power-up the bulks start near 0 V and settle through the cut-off resistors with a time
       constant of seconds, far beyond the 10 ms start-up limit.
     - blocker
     - preset from the logic holds the bulks at their operating point while rst_n is low.
     - startup at every corner, supply ramped from 0 V, preset released 1 ms after the ramp
   * - Once drawn, the DDCC's devices are renumbered and its follower loop closes inside the
       cell, so the loop margin and the class-AB current cannot be read.
     - blocker
     - The feedback bulk inputs (fbp, fbn) and the class-AB supplies (vddxp, vddxn) are ports,
       tied at the biquad level.
     - loop and classab reach the DDCC through those ports alone
   * - At 180 nA the bulk-driven pair's flicker noise is 220 times larger in power than a gate
       input, so a 100 um2 input gives 73 uV for one DDCC against a 60 uV share.
     - blocker
     - Noise shares set by noise gain (75, 45, 45 and 35 uV), inputs near 600 um2, the DDCC
       current allowed up to 250 nA.
     - noise (prints the input-referred total), power
   * - The search keeps a bit while the ramp is above the threshold, so it truncates, and the
       quantisation is 0 to +1 LSB instead of half an LSB either way.
     - serious
     - The threshold sits half an LSB low (0.597 of vdd) and the expected code is rounded.
     - cutoff (prints the code found, the ideal code and the expected code)
   * - The replica does not see the filter's own losses (z resistance, current gain, Rx, input
       capacitance, follower phase), which moved the cutoff outside 141 to 159 Hz at typical.
     - serious
     - C0 and the threshold are centred on a loaded transistor run of the filter against the
       replica at typical; only the spread of those effects is budgeted.
     - cutoff at typical; the centring run in the calibration note
   * - rhigh puts about 1.5 pF at each end of a 90 Mohm resistor, which moves the cutoff by
       -3.7 % at a fixed code and which a model of plain R and C values misses.
     - serious
     - Every resistor is drawn as four rhigh segments in the schematic, and the model's filter is
       to use the kit's rhigh and cap_cmim instances.
     - cutoff; the model agreement row (the model is not built yet)
   * - With floating fixed capacitors only the trim units load a z node in common mode, so the
       common-mode pole moves 60 times with the code and the margin falls to about 6 deg at
       code 0.
     - serious
     - Half of the fixed capacitance is grounded (16 units a side against 7.5 floating), so the
       common-mode load changes by 2.9 to 1 over the code.
     - loop prints cmfb_pm_deg at codes 0 and 31 at every corner
   * - Input-referred noise weights of the four DDCCs add to 4.6, not 4, once their noise gains
       are counted.
     - serious
     - Per-DDCC shares of the first case; section B keeps R2 = R1.
     - noise
   * - The trim spans 2.0 times while the kit's RC spreads 2.39 times between the slow corner at
       0 C and the fast corner at 70 C, so the search saturates at code 0 and 31 there.
     - blocker for the cutoff row at slow and fast
     - None within the specification, whose trim range is fixed. The centring balances the two
       misses, and the row stays pending.
     - cutoff at slow and fast (prints the code)
