Design review
=============

Before design work, the plan was read against the requirement alone to find faults that can be
shown with a concrete case. A second reading of the plan added four more cases, a review of the
revision after the first transistor run added the third table, and a reading of the revision on
the extracted DDCC added the fourth. Each case below gives the failing case, its severity, what
the design does about it and the run that covers it. Bench names are those of the sign-off
configuration (signoff/taifilt.toml), run with ``signoff sim signoff/taifilt.toml BENCH --corner
CORNER`` or as part of ``make test``.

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

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 32 28

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - Holding every bulk at vcm during preset opens the follower loop, so x saturates and C_B
       stores an offset that decays only with R_L C_B, seconds after release.
     - serious
     - Fixed at the cause in the DDCC: preset pulls the R_L gates low, so each bulk settles to
       the average of its own inputs with the loop closed. The startup bench now compares the
       output with the DC operating point of the same run. Without mismatch it settles in 1.9
       to 8.0 ms. Under mismatch three of four samples end 6.1 to 7.9 mV from their
       operating point at 12 ms on the extracted DDCC. The offset appears only while the bulks rest
       on R_L, and it does not follow the junction currents (failure note "Start-up offset
       under mismatch"), so the case is still open.
     - startup; the project's own row startup_mismatch (4 samples), listed as pending
   * - The cutoff runs end near code 10 and at the end stops, so a swapped trim bit or a replica
       that does not track the filter over the code goes unseen.
     - serious
     - The project's own row replica_tracking compares the filter's cutoff times (31 + code)
       at codes 1, 2, 4, 8 and 16 with code 10. It reads -82 to +4 % today, because the DDCC
       copies the capacitive x current to z, which acts like about 17 fixed units. A run with
       slow or fast transistors and typical passives is not built.
     - tracking at every corner, listed as pending
   * - No configuration checks the drawn DDCC or simulates its extracted netlist, so the cutoff
       row could be reported on the schematic as if it were extracted.
     - serious
     - The DDCC is drawn and has its configuration of kind analog (signoff/ddcc.toml), with
       DRC, LVS and its follower margin on the extracted netlist. The filter's configuration
       gives the DDCC its layout key, so every filter bench, the cutoff rows included, runs
       on the extracted DDCC.
     - signoff/ddcc.toml; every bench of signoff/taifilt.toml
   * - The search logic's supply is not defined, and its timing would be checked only in the
       kit's 1.2 V libraries.
     - serious
     - The logic runs from the IP's own vdd (Calibration logic, Operation). The gates bench runs
       the routed netlist as the kit's standard cells with the calibration path at each corner's
       own supply, but ngspice does not yet get past the release of rst_n, so the case is still
       open.
     - gates at every corner (project rows gates_cycles and gates_code), listed as pending

Revision after the first transistor run
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 32 28

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1 floats between xp and xn, so each side sees R1/2 and the integrator zero sits near
       860 Hz, not 430 Hz. The zero droops the passband (-1.47 dB at 0.75 fc), lifts the
       stopband (-58.9 dB at 10 fc), shortens the trim span to 1.65 and adds a cutoff error
       that the replica cannot see, about 5 % at the trim ends for a zero at 10 fc.
     - serious
     - A cancelling current into z (see DDCC, Zero cancel) puts the residual zero of every
       integrator above 70 kHz at tt on the extracted DDCC, and the banks' fixed units were
       lowered so that the trim spans 2.0 to 1 in the filter as in the replica.
     - zero bench; butterworth_shape, stopband_attenuation and replica_tracking at every
       corner
   * - The fb capacitor alone breaks the C_x target. The loop holds the fb bulk near 0.435 x,
       so C_B draws 0.565 C_B s x, 2.3 pF at 4 pF, before compensation and rhigh body
       capacitance. A lower R alone would need 12 Mohm and about 1,440 pF of cmim.
     - serious
     - The cancel capacitor is a multiple of the C_B unit, driven from a follower of the
       other half's x whose own current is not copied to z, so it adds no zero to the next
       integrator. The Miller capacitor's share is cancelled by the same device (cancel 1.46
       units, tuned with the zero bench for the 4.70 pF capacitor).
     - the same rows
   * - A class-AB quiescent current of 3 to 5 nA puts the output pole near 8.6 kHz at 70 C and
       breaks the follower margin.
     - serious
     - The quiescent current stays near its nominal (14.5 nA a branch at the 10 nA bias,
       20.3 nA since the bias is 14 nA), and output-stage noise is lowered through R, device
       area and gm/I instead.
     - phase_margin at every corner, stages 1 to 4, codes 0 and 31; classab rows
   * - The noise lines could not be met, and the output stage's share was overstated, so most
       of A1's 260 uV was flicker and input-pair noise.
     - serious
     - Shares held at the filter input (A1 90, B1 80, A2 55, B2 45 uV), with the closing table
       in DDCC, Noise. C_B 8 pF, input pair 800 um2 a device, longer loads. The total misses
       at 177 uV after three attempts (Attempts on missed rows).
     - noise, which prints each DDCC's share; the five largest contributors of A1 and B1 in
       DDCC, Noise
   * - With R1 = R2 in section A, z1 carries 1.85 times the input, 92 mV peak a side for
       200 mVpp, against vcm plus or minus 60 mV at 0.55 V.
     - minor
     - R2/R1 in section A is 0.42, the most that the z1 range allows at 0.55 V.
     - thd at 0.55 V at every corner
   * - At slow, several benches reached their operating point only through ngspice's transient
       fallback, and one of them read -131 dB at 0.5 Hz, a dead filter.
     - blocker
     - The configuration deselects the transient operating point, so such a run fails with a
       message. The power-up bench starts the filter from 0 V with no operating point and
       shows its gain at codes 0, 16 and 31. With the extracted DDCC most benches at slow
       found no operating point at reltol 1e-4. At reltol 1e-3 every sign-off run finds it
       by Newton, and the one deck that still does not (``ac`` with ss transistors at 0 C
       and 0.9 V) fails and stays listed.
     - powerup (project row powerup_gain); every bench, which fails when its operating point
       does not converge
   * - THD at fast was 1.17 % at 0.55 V and 1.18 % at 0.9 V with the first output stage.
     - serious
     - Longer bulk resistors with a diode partner, larger output devices.
     - thd at 0.55 V and 0.9 V at every corner
   * - The DDCC is drawn, and its wiring lowers the follower margin below 55 deg at tt.
     - serious
     - Miller capacitor 4.70 pF, high-impedance tracks kept apart: 57.30 deg at slow and
       73.85 deg at the best corner on the extracted cell.
     - signoff/ddcc.toml (DRC, LVS, follower margin on the extracted netlist, rule script);
       every filter bench on the extracted DDCC
   * - With the bias of each DDCC at 10 nA, the follower's unity-gain frequency falls to
       1.1 kHz at 70 C, so at fast the sections' Q rose by 15 % to 18 % over tt, the shape
       missed by 6.9 dB and the replica tracking by -2.24 % at code 1.
     - serious
     - Each DDCC's bias raised to 14 nA (40 % more current in every DDCC), the Miller
       capacitor to 4.70 pF for the margin at slow and the cancel to 1.46 units. The power at
       tt rises from 0.600 uW to 0.778 uW, inside the 1.0 uW limit and the 0.8 uW that the
       plan allowed for the noise table. The vsrc rail then carries about 0.5 uA, and sits
       79.6 mV above vcm at slow and 0.55 V (listed as bias_rail_offset).
     - replica_tracking, butterworth_shape and stopband_attenuation at every corner; power;
       the follower margin of signoff/ddcc.toml

Revision after the extracted DDCC
---------------------------------

The revision that ran every filter bench on the extracted DDCC was read again, with the noise,
the follower's bandwidth, the cutoff bounds, the start-up under mismatch and the CI time as the
cases. Figures below are from the extracted DDCC unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 10 32 28

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - The follower's unity-gain frequency cannot be raised by current. At slow the DDCC alone
       gave 60.0, 57.3 and 53.4 deg at 1.68, 1.88 and 2.18 kHz, which one second pole near
       2.9 kHz fits, and 14 nA instead of 10 nA moved that pole by only 1.22 times, so about
       four times the DDCC current (some 1.6 uW) would be needed for the 5 kHz that the shape
       asks for at fast.
     - serious
     - The poles above f_u are written down (DDCC, Follower poles). The output pole and its
       Miller zero take about 24 of the 30 deg lost at slow, and the n1 and n2 nodes sit near
       27 kHz, not 9 kHz. A trial output stage for noise and THD lowered f_u at fast to about
       1.1 kHz and was taken back. No element that tracks f_u corrects the sections' Q yet,
       so the shape row stays pending with its records.
     - follower of signoff/ddcc.toml at every corner; loop at every corner; power;
       butterworth_shape at every corner
   * - The noise levers were weighed wrongly. The output stage and CMFB reach the input through
       R1/2, so their share falls in proportion to R1, while the pair's junction shot noise is
       only about 27 uV of A1 and of B1, and a larger C_B gains at most 2/2.4 and loads x.
     - serious
     - Budgets of 0.95 uW at 0.6 V and tt and 1.8 mm2 of cmim for the IP. A trial with every
       filter resistor at 0.45 and every integrator and trim unit at its inverse met the row
       at 145.5 uV, with a noise table that gives THD, power, the follower margin at slow and
       the cmim area of each step (Attempts on missed rows, noise attempts 4 to 6). It moved
       the replica tracking at fast to -3.43 % and was taken back, so the row stays pending
       at 175.1 uV.
     - noise, which prints each DDCC's share; loop and follower at slow on the same revision
   * - The cutoff bounds and the follower line were loose. With code 10 at 149.9 Hz the trim's
       bounds are 135.6 Hz at slow and 162.3 Hz at fast, so the filter's own error of
       plus or minus 1.5 % against the replica allows 133.6 to 164.7 Hz there.
     - serious
     - The cutoff row stays out of reach in the specification's limits with one record an
       attempt (doc/attempts). The ``ac`` bench reads each section's f0 and Q at the clamped
       codes, which splits the filter's own error into its RC part and its Q part (Attempts on
       missed rows, Cutoff).
     - cutoff and butterworth_shape at slow and fast; ac at the clamped codes by hand
   * - The start-up wording would have eased the locked row, by timing it from the preset's
       release instead of the supply ramp, and a record long enough for a drift of 1.9 s
       would take hours a sample.
     - serious
     - The figure stays timed from the ramp. A sample that has not settled by the end of its
       12 ms record prints the record's length and the error left over its last 2 ms, which
       fails the row. The offset did not follow the rail or the junction area in seven
       attempts (failure note "Start-up offset under mismatch"), so the row stays pending.
     - startup and startup_mismatch, every sample with a value
   * - A class-AB mismatch row at slow and fast would add 64 runs and put CI near an hour,
       and at the slow ratio of 0.57 a sample lands near 0.49 against 0.5.
     - serious
     - ``make classab-mismatch`` runs the eight samples at slow and fast outside CI, and its
       results are recorded in the verification note, where one value at slow reads 0.492
       and stays listed. The trial class-AB control held every slow value at 0.599 or more,
       but was taken back with the trial.
     - the make target's record; classab at every corner
   * - The noise lever breaks THD. With every resistor at 0.57 and every cmim at 1.75 times,
       the noise fell to 136.2 uV but THD at fast read 16.8 % at 0.9 V, because the sinks of
       the class-AB stage held their quiescent current at 10 Hz (class A in the band).
     - serious
     - A trial split each sink into a part steered by a copy of the other half's PMOS
       current, which follows the signal down to DC, and a part set by a minimum selector of
       both halves. THD stayed under 0.6 % at fast with the resistors at 0.45 of their former
       scale. The trial was taken back for the replica tracking at fast, and the design keeps
       its resistors and sinks.
     - thd at every corner at 0.55 V and 0.9 V, on the same revision as noise
   * - With both halves driven in phase, each follower kept only 38.6 deg at slow, because x
       then carries no load from R1 or R2.
     - serious
     - A 4.45 Mohm rhigh nulling resistor before each Miller capacitor.
     - loop and follower (pm_common_deg) at every corner
