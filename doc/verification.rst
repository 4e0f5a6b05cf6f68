Verification
============

The sign-off configuration (signoff/taifilt.toml) runs every bench at the typical, slow and fast
corners of the specification and holds each figure to its row. The DDCC is drawn, and every
filter bench runs on its extracted netlist. The bias block, trim banks, replica, threshold
divider and comparator are simulated from their schematics with estimated wire loads. The
sign-off table marks such a mixed netlist as schematic. You run it with ``make test``. Only a
last line of SIGNOFF PASS is a sign-off.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - What it does
   * - cutoff
     - Tcl command
     - The whole circuit on transistors with the search logic co-simulated through Verilator,
       from the release of rst_n to done, then an AC run of the filter at the code found, from
       0.5 Hz to 20 kHz. Prints fc_hz, shape_db (the largest deviation from 0.5 Hz to 4 fc
       from a fourth-order Butterworth at fc, normalised at 10 Hz, with its sign and
       frequency), stopband_db (the gain at 10 Hz over the gain at 10 fc), code, cycles, and
       the ideal and expected codes from the corner's own R_rep and unit capacitor. When the
       AC operating point falls back to a transient one, the AC run alone is repeated with
       other pivot settings, and the bench fails if none converges.
   * - ac
     - deck and post
     - DC gain from a differential DC sweep, the rail offset, the output common mode and the
       DC level of each DDCC bulk against vcm, at code 10. Also each section's Q and natural
       frequency (q_a, f0_hz_a, q_b, f0_hz_b), read where the section's phase reaches
       -90 deg.
   * - zero
     - deck and post
     - The residual zero of each integrator in the loaded filter at code 31 (zero_khz_a1 to
       zero_khz_b2). Each DDCC's z current is sensed on 1 ohm, and the zero is that of the
       single-zero admittance with the measured phase of z current over x voltage at 600 Hz.
       A negative figure is a lag. The post fails on a run whose operating point fell back
       to a transient one.
   * - thd
     - deck and post
     - 200 mVpp differential at 10 Hz, THD over the last two of three periods, at code 10 at
       every corner. At fast the search ends at code 31, where the deck has not been run.
   * - noise
     - deck and post
     - Input-referred noise from 1 Hz to 150 Hz, estimated from .noise, with each DDCC's share.
   * - loop
     - deck and post
     - Follower and CMFB loop margins of DDCC 1 to 4 in the loaded filter, at codes 0, 10 and
       31, opened through the fbp, fbn and cms ports only. The follower is read by Tian's
       method from a voltage and a current probe at fbp. Because the halves mirror each
       other, the n side's response to a probe at fbp is the p side's response to the same
       probe at fbn, so the difference and the sum of the two sides give the antiphase drive
       (``pm_deg``) and the in-phase drive (``pm_common_deg``) from two AC runs. A run with
       both probes driven in each mode gave the same margins to 0.01 deg (stage 1, slow,
       code 0, before and after the nulling resistor). The CMFB loop (``cmfb_pm_deg``) is
       opened at the sense input cms.
   * - rail
     - deck and post
     - Loop margin of the vsrc regulator with the filter as its load.
   * - classab
     - deck
     - Quiescent current of each class-AB stage through vddxp and vddxn, over its 39.2 nA nominal.
   * - power
     - deck
     - Supply power at 0.6 V from a transient with the logic's outputs at their idle levels.
       The logic's cells are not in this deck. Their current comes from the gates bench.
   * - startup
     - deck and post
     - Supply ramped from 0 V in 100 us, preset released 1 ms later, settling of the output
       against the DC operating point of the same run, timed from the start of the ramp
       (settle_ms), and the largest common or differential error over the last 2 ms of the
       12 ms record (residual_mv). A run that has not settled within 5 mV by the end of its
       record prints the record's length, 12 ms, which fails the row.
   * - tracking
     - deck and post
     - Filter cutoff times (31 + code) at codes 1, 2, 4, 8 and 16 against code 10.
   * - logic
     - Tcl command
     - The Icarus self-checking testbench and the reset test of the search logic.
   * - flow
     - Tcl command
     - The search logic through the kit's stock OpenROAD flow (``flow/config.mk``), then
       OpenSTA on the routed netlist with its parasitics at the kit's slow (1.08 V, 125 C) and
       fast (1.32 V, -40 C) libraries with a 5 % derate, and the route and antenna counts.
   * - gates
     - Tcl command
     - The routed logic turned into a netlist of the kit's standard cells
       (``flow/netlist.tcl``), run as transistors with the replica, threshold and comparator at
       the corner's own supply and temperature. Prints the code, the cycles and the expected
       code, and the logic's own supply current in reset, after done and between two clock
       edges after done.
   * - calibration
     - Tcl command
     - The replica, threshold divider and comparator simulated alone at the corner for the
       parameters of their Verilog-A models, and the DDCC model fitted to the extracted DDCC,
       then the search logic co-simulated through Verilator against the models, with the
       filter model on the trim, and an AC run of the filter model at the code found (fc_hz). Prints the parameters, the code, the cycles, the expected
       code and code_error (Calibration path, Calibration on the model). Its planted fault
       taps the divider one segment high.
   * - model
     - Tcl command
     - The extracted DDCC alone in a block deck, the Verilog-A model's parameters read from it
       at the filter's cutoff, then the model's filter and the transistor filter at code 10 with
       the ac bench's fixture. Prints fc_error_pct, both cutoffs and every parameter (see the
       DDCC model note).

A deck feeds its inputs through 10 kohm a side, holds the code through 1 kohm a bit, takes a
10 nA reference with 50 Gohm output resistance, and loads the output with 1 pF a side. The
measurements (cutoff, phase margin, THD, settling, noise shares, tracking and the comparator's trip) are in
``benches/measure.tcl`` and ``benches/post.tcl``, and ``tests/measure_test.tcl`` tests them on
signals with known answers.

Every run uses ``reltol=1e-3 rshunt=1e15 itl1=1000 pivtol=1e-20 pivrel=1e-6``. The pivot
settings and itl1 kept the schematic's operating point convergent at slow once the zero cancel
was in the DDCC (see the failure note "Operating point at slow with the zero cancel"), and
reltol 1e-3, the SPICE default in place of 1e-4, does so on the extracted DDCC (see the failure
note "DDCC operating point at slow"). The transient fallback is deselected, so a run whose
Newton, gmin and source stepping fail stops with an error.

Without the shunt, mismatch samples of the whole circuit stopped at the first clock edge with a timestep too small on the internal nodes of the rhigh strings. A
1e15 ohm shunt is four orders above the bulk resistors and changes no figure.

The flow's libraries are characterised at 1.08 V to 1.32 V, not at the IP's 0.55 V to 0.9 V,
so its slack says nothing about the logic at the IP's supply. The gates bench is there to show
the logic at the IP's supply. It does not finish yet. ngspice stops on a timestep too small 30
to 70 ns into a clock or reset edge inside the standard cells, at typical, slow and fast, and
this is listed as pending. Seven changes to its deck were tried (Calibration logic, Routed logic on
transistors).

The power row leaves out the logic. With the logic in reset and the clock running, the routed
logic on transistors draws 16.1 nA at tt, 9.7 nW at 0.6 V, from the gates bench's deck of run
a7 stopped before release (6.7 nA of it between clock edges). Added to the 0.778 uW of the
power bench in the results table, it gives 0.788 uW against the 1.0 uW limit. The figure after done (``logic_idle_na``) is printed once the gates bench completes.

The drawn DDCC
--------------

The DDCC has a configuration of its own (``signoff/ddcc.toml``, kind analog), which
``make test`` runs too. It requires zero errors in the kit's DRC deck and an LVS match, and
simulates the extracted netlist in two benches:

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - What it does
   * - follower
     - deck and post
     - Follower loop margin of one DDCC under the first integrator load of section A, at codes
       0 and 31, by Tian's method at fbp and fbn, with both probes driven in antiphase
       (``pm_deg``) and in phase (``pm_common_deg``).
   * - rules
     - KLayout command, no corners
     - ``layout/rules.py``: pieces of N+ active beyond 20 um of every substrate tie (LU.b),
       and places closer than the wide-metal space to a wide line on Metal1 to Metal5 and
       TopMetal2, each held at 0 by a row of the project's own.

``tests/rules_test.py`` tests the rule script on small layouts that it draws, on both sides
of every distance, width and run, and on a missing file, cell, layer, layer table or netlist.
``make unit`` runs it with the measurement tests. The planted layout fault packs the
capacitor rows too tight and must fail the wide-metal row. The layout and its results are
described in DDCC, Layout.

Time budget
-----------

The table gives each bench's runs in the clean-clone CI run of revision e053784 on 8 cores
(``.ci/run``, 3744 s in all), from the times of the files in each run folder. Every run shares
the machine with seven others, so the times are under full load.

============ ====== ======================== ==============
bench        runs   seconds a run            seconds in all
============ ====== ======================== ==============
cutoff       14     450 to 722               8771
loop         12     308 to 425               4280
classab      44     44 to 67                 2476
powerup      9      160 to 208               1703
startup      7      151 to 243               1390
thd          6      141 to 168               929
tracking     3      209 to 279               749
gates        3      176 to 204, stops early  579
calibration  3      128 to 169               449
rail         9      35 to 73                 411
ac           3      90 to 113                303
model        3      61 to 70                 192
power        1      117                      117
flow         1      113                      113
noise        1      53                       53
============ ====== ======================== ==============

The benches take 22515 s of run time, which the spec group of ``signoff run`` finished in
2884 s on 8 cores. The four planted faults took 587 s after it, and ``signoff/ddcc.toml``
(extraction, DRC, LVS, follower bench and its fault) about 5 minutes before it. The cutoff
bench holds 39 % of the run time, in 14 runs of up to 722 s. The loop bench runs nine AC
analyses a run (three codes, two for the follower in both modes and one for the CMFB loop),
where it ran four before the in-phase row, and each analysis spends most of its time in the
operating point, so it takes about 19 % of the run time. The calibration and model benches
on the model add 641 s of run time, and their two faults rerun those benches among the
587 s of the faults.

The machine of this run was faster than that of the earlier run of revision ec95d7c, which
took 31387 s of run time with the loop bench at 3103 s. The whole run is over the
specification's aim of 30 minutes. On a machine with 4 cores the same run time would need
about 94 minutes for the spec group alone, which with the faults and the DDCC's
configuration comes close to the 120-minute limit of CI, so the next change to the benches must shorten the cutoff runs
before any row is added.

Runs outside CI
---------------

The corners of the specification do not cross 70 C with 0.55 V. These runs were made by hand
with ``signoff sim`` (schematic):

.. list-table::
   :header-rows: 1

   * - Run
     - DC gain (dB)
     - Bulk of DDCC A1 above vcm (mV)
   * - ``ac --corner tt --at temp=70 --at vdd=0.55,0.9``, 0.55 V
     - -1.11
     - 29.6
   * - same, 0.9 V
     - -0.71
     - 19.4
   * - ``ac --corner fast --at vdd=0.55``
     - -1.38
     - 24.7
   * - ``ac --corner fast``, 0.9 V
     - -0.55
     - 18.3

The bulks stay within 30 mV of vcm, so the rail keeps the input junctions near 0.1 V of forward
bias as intended.

Bias and calibration path at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The corners pair ss transistors with wcs passives at 0 C and 0.55 V, and ff transistors with
bcs passives at 70 C and 0.9 V. The bias block, the trim bank, the replica, the threshold
divider and the comparator were each run once more at these crossings (schematic):

1. ss, wcs, 0 C, 0.9 V (slow and cold at the high supply).
2. ff, bcs, 70 C, 0.55 V (fast and hot at the low supply).
3. ss with bcs passives at 0 C, and ff with wcs passives at 70 C, each at 0.55 V and 0.9 V.

In crossing 3 the ss runs are cold because the switches, the threshold header and the mirrors
then have the least overdrive and the comparator is slowest. The ff runs are hot because the
off switches leak most and the rail offset, which follows absolute temperature, is highest.
The bias and trim-bank decks take a second, so they were also run at the other temperature.
For the rail loop that other temperature is the worse one (ff with wcs at 0 C).

signoff can set the passives apart from the transistors only through a ``[[corner]]`` entry,
and every row would then run at that corner in CI. ``signoff sim ... --at res=bcs`` is
refused, because no deck uses ``{res}``. The block decks were therefore run by hand with
``tclsh benches/blocks/corner.tcl DECK PROCESS RES CAP TEMP VDD [CODES]``, which swaps the
deck's ``.lib``, ``.temp`` and ``vdd`` lines (and the codes of ``cal_replica``) and leaves the
run in ``build/blocks``. The rail loop, whose load is the filter, was run with ``signoff sim
signoff/taifilt.toml rail`` at ``--corner slow --at vdd=0.9`` and ``--corner fast --at
vdd=0.55``. It is kept as the project's row ``rail_phase_margin_supply``, which runs the rail
bench at both supply ends of every corner.

A block passes a crossing when it does what the calibration needs there:

.. list-table::
   :header-rows: 1

   * - Block
     - Deck
     - Holds at every crossing
   * - bias
     - ``bias_dc``, ``bias_loop``, ``bias_startup``, rail bench
     - ``ib1`` within 5 % of 14 nA, ``vsrc`` 80 mV to 120 mV above ``vcm``, rail phase margin
       at least 55 deg (the specification's rail row), start-up settled
   * - trim_bank
     - ``cal_trim_bank``
     - ratio within 0.5 % of (31 + code)/31, loss resistance at least 5 Gohm, so that leakage
       moves the replica's RC by less than 0.35 %
   * - replica
     - ``cal_replica``
     - ramp under 0.1 mV after the discharge, the RC that the ramp shows within 0.5 % of the
       tt run at the same codes, every decision on the side of its margin outside 2 mV
   * - threshold
     - ``cal_replica``
     - ``vth`` within 0.001 of 0.597 of vdd
   * - comparator
     - ``cal_comparator``
     - offset within 2 mV, decision well within the 30.5 us strobe

Bias block, ``corner.tcl`` with ``bias_dc`` (``ib1`` over the 0.55 V to 0.9 V sweep),
``bias_loop`` (rail offset and lowest phase margin over loads of 0.5 uA, 20 nA and none) and
``bias_startup``, on this revision (14 nA outputs, 0.5 uA rail load):

.. list-table::
   :header-rows: 1

   * - Run (process, res, cap, temp, vdd)
     - ``ib1`` (nA)
     - ``vsrc`` - ``vcm`` (mV)
     - Lowest PM (deg)
     - Start-up (us)
   * - tt typ typ 27 0.6
     - 13.74 to 13.90
     - 91.3 to 94.8
     - 70.7
     - 230
   * - slow: ss wcs wcs 0 0.55
     - 13.71 to 13.85
     - 79.4 to 86.7
     - 75.5
     - 376
   * - fast: ff bcs bcs 70 0.9
     - 14.10 to 14.32
     - 104.5 to 109.8
     - 68.0
     - 259
   * - 1: ss wcs wcs 0 0.9
     - 13.71 to 13.85
     - 83.5 to 85.4
     - 74.9
     - 177
   * - 2: ff bcs bcs 70 0.55
     - 14.10 to 14.32
     - 102.2 to 111.5
     - 69.2
     - 123
   * - 3: ss bcs bcs 0 0.55
     - 13.71 to 13.85
     - 79.4 to 86.7
     - 75.2
     - 294
   * - 3: ss bcs bcs 0 0.9
     - 13.71 to 13.85
     - 83.5 to 85.4
     - 74.5
     - 221
   * - 3: ff wcs wcs 70 0.55
     - 14.10 to 14.32
     - 102.2 to 111.5
     - 69.6
     - 211
   * - 3: ff wcs wcs 70 0.9
     - 14.10 to 14.32
     - 104.5 to 109.8
     - 68.4
     - 277
   * - ss bcs bcs 70 0.55
     - 13.82 to 13.96
     - 91.9 to 110.4
     - 75.2
     - 256
   * - ss bcs bcs 70 0.9
     - 13.82 to 13.96
     - 104.0 to 107.0
     - 73.4
     - 303
   * - ff wcs wcs 0 0.55
     - 13.65 to 13.86
     - 84.1 to 86.6
     - 66.6
     - 240
   * - ff wcs wcs 0 0.9
     - 13.65 to 13.86
     - 83.9 to 85.7
     - 66.1
     - 197

Every run holds but the two with ss transistors at 0 C and 0.55 V, where the rail sits 79.4 mV
above ``vcm`` at the full 0.5 uA load, 0.6 mV under the 80 mV bound; that is listed as
``bias_rail_offset``. With the 160 nA load of the 10 nA bias the same runs gave 83.5 mV. The
lowest margin is 66.1 deg (ff, wcs, 0 C, 0.9 V), the offset stays between 79.4 mV and 111.5 mV
and ``ib1`` between 13.65 nA and 14.32 nA.

The rail bench, with the filter as the load, gives 63.83 deg at crossing 2. With the row in
place, ``signoff sim signoff/taifilt.toml rail -j 2`` gives 65.87 deg and 64.82 deg at tt with
0.55 V and 0.9 V, and 62.66 deg to 70.62 deg at the three corners. At crossing 1 it finds no
operating point. The same happens at the slow corner with 0.8 V, and with 0.9 V at 27 C
(``--at temp=27``), while the bias block alone converges there (74.9 deg above), so the
failure lies in the filter's operating point with ss devices at a high supply. The row is
listed as pending.

Trim bank, ``corner.tcl`` with ``cal_trim_bank`` (AC at 150 Hz, top at vdd/2). A loss above
20000 Gohm is the run's numerical floor.

.. list-table::
   :header-rows: 1

   * - Run (process, res, cap, temp, vdd)
     - Ratio error, codes 1, 16, 31 (%)
     - Loss at code 0 (Gohm)
     - Loss at code 31 (Gohm)
   * - tt typ typ 27 0.6
     - -0.012, -0.081, -0.132
     - 308
     - 858
   * - slow: ss wcs wcs 0 0.55
     - -0.011, -0.075, -0.121
     - > 20000
     - 248
   * - fast: ff bcs bcs 70 0.9
     - -0.013, -0.089, -0.146
     - 24.5
     - > 20000
   * - 1: ss wcs wcs 0 0.9
     - -0.011, -0.075, -0.121
     - > 20000
     - > 20000
   * - 2: ff bcs bcs 70 0.55
     - -0.014, -0.090, -0.146
     - 26.4
     - 2513
   * - 3: ss bcs bcs 0 0.55
     - -0.014, -0.091, -0.148
     - > 20000
     - 369
   * - 3: ss bcs bcs 0 0.9
     - -0.014, -0.091, -0.148
     - > 20000
     - > 20000
   * - 3: ff wcs wcs 70 0.55
     - -0.011, -0.073, -0.120
     - 26.4
     - 858
   * - 3: ff wcs wcs 70 0.9
     - -0.011, -0.073, -0.120
     - 24.5
     - > 20000
   * - ss bcs bcs 70 0.55
     - -0.014, -0.091, -0.148
     - 319
     - 640
   * - ss bcs bcs 70 0.9
     - -0.014, -0.091, -0.148
     - 311
     - > 20000
   * - ff wcs wcs 0 0.55
     - -0.011, -0.073, -0.120
     - 101
     - 838
   * - ff wcs wcs 0 0.9
     - -0.011, -0.073, -0.120
     - 94.6
     - > 20000

Every run holds. The ratio error stays within -0.148 % and the loss at or above 24.5 Gohm,
which moves the replica's RC by about 0.07 %.

Replica, threshold and comparator over one search step, ``corner.tcl`` with ``cal_replica``
at three codes around the code that the crossing asks for. The RC error is the RC that the
ramp shows at the strobe against ten R_rep segments and 31 + code units measured alone in the
same run, and its shift is taken against tt at the same codes (tt gives 1.57 % at code 0,
1.24 % at code 10 and 0.89 % at code 31, because the fixed parasitics weigh less as the
capacitor grows). The decision time is that of the codes kept.

.. list-table::
   :header-rows: 1

   * - Run (process, res, cap, temp, vdd)
     - Codes
     - Last kept
     - ``vth`` / vdd
     - RC error shift (%)
     - Ramp after discharge (mV)
     - Decision (ns)
   * - tt typ typ 27 0.6
     - 9, 10, 11
     - 10
     - 0.5970
     - 0
     - 0.0005
     - 19 to 25
   * - slow: ss wcs wcs 0 0.55
     - 0, 1, 2
     - none
     - 0.5970
     - +0.02 to +0.03
     - < 0.001
     - none kept
   * - fast: ff bcs bcs 70 0.9
     - 29, 30, 31
     - 31
     - 0.5971
     - -0.14
     - 0.008
     - 4.0
   * - 1: ss wcs wcs 0 0.9
     - 0, 1, 2
     - none
     - 0.5971
     - -0.03 to -0.04
     - < 0.001
     - none kept
   * - 2: ff bcs bcs 70 0.55
     - 29, 30, 31
     - 31
     - 0.5971
     - -0.18 to -0.19
     - 0.023
     - 12.7 to 12.9
   * - 3: ss bcs bcs 0 0.55
     - 25, 26, 27
     - 26
     - 0.5969
     - +0.09
     - < 0.001
     - 64 to 74
   * - 3: ss bcs bcs 0 0.9
     - 25, 26, 27
     - 26
     - 0.5970
     - +0.01
     - < 0.001
     - 8.4 to 9.0
   * - 3: ff wcs wcs 70 0.55
     - 1, 2, 3
     - 1
     - 0.5971 to 0.5972
     - -0.36 to -0.37
     - 0.022
     - 13.6
   * - 3: ff wcs wcs 70 0.9
     - 1, 2, 3
     - 1
     - 0.5971
     - -0.25 to -0.26
     - 0.008
     - 4.3

Every run holds, and every decision follows its margin. With ff and wcs at 70 C, code 2 ends 0.20 mV (0.55 V) and
0.02 mV (0.9 V) above the threshold and is dropped, which is inside the comparator's 2 mV.
With calibration idle the three blocks draw 0.48 nA to 0.64 nA at tt, and 22 nA to 38 nA with
ff devices at 70 C.

Comparator, ``corner.tcl`` with ``cal_comparator`` (a ramp of 0.05 mV a strobe up and back
down, then 1 mV steps):

.. list-table::
   :header-rows: 1

   * - Run (process, res, cap, temp, vdd)
     - Offset (mV)
     - Hysteresis (mV)
     - Decision (ns)
   * - tt typ typ 27 0.6
     - 0.039
     - 0.019
     - 21
   * - slow: ss wcs wcs 0 0.55
     - 0.001
     - 0.017
     - 73 to 76
   * - fast: ff bcs bcs 70 0.9
     - 0.090
     - 0.016
     - 4.8 to 4.9
   * - 1: ss wcs wcs 0 0.9
     - 0.040
     - 0.017
     - 9.2 to 9.3
   * - 2: ff bcs bcs 70 0.55
     - 0.071
     - 0.018
     - 14.9 to 15.3
   * - 3: ss bcs bcs 0 0.55
     - 0.001
     - 0.017
     - 73 to 77
   * - 3: ss bcs bcs 0 0.9
     - 0.075
     - 0.018
     - 9.2 to 9.4
   * - 3: ff wcs wcs 70 0.55
     - 0.038
     - 0.017
     - 14.9 to 15.3
   * - 3: ff wcs wcs 70 0.9
     - 0.048
     - 0.016
     - 4.8 to 4.9

Every run holds, with at most 0.090 mV of offset and 77 ns of decision time.

Every block holds at every crossing with two changes, each with a failure note. The
comparator's latch output buffers were skewed, because at 0.9 V with ff devices both buffers
tripped before the latch had decided and out pulsed (the fast corner stopped on a timestep too
small). The comparator and replica decks run at reltol 1e-5, because at 1e-4 and 0.9 V the
set-reset latch jumped state for one step. The comparator and replica figures above are from
the changed circuit and decks. The whole-circuit benches (cutoff, gates) were not rerun with
the changed comparator, and the rail at crossing 1 stays open.

DDCC and filter at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DDCC's block deck ``ddcc_dc`` (schematic, its own solver options, 14 nA at ibias) was run
at the six crossings above with ``tclsh benches/blocks/corner.tcl ddcc_dc PROCESS RES CAP TEMP
VDD`` on this revision.
The deck had lost its thick-oxide model since the cancel switch ``xkb`` was added and stopped
on an unknown subcircuit, so every block deck now loads the hv models beside the lv ones and
``corner.tcl`` swaps both:

.. list-table::
   :header-rows: 1

   * - Run (process, res, cap, temp, vdd)
     - Class-AB Iq (nA)
     - Follower gain
     - z/x current gain
     - R_z (Gohm)
     - x offset (mV)
   * - 1: ss wcs wcs 0 0.9
     - 22.8
     - 0.969
     - 1.0019
     - 6.74
     - -0.12
   * - 2: ff bcs bcs 70 0.55
     - 47.1
     - 0.947
     - 1.0070
     - 0.85
     - -2.68
   * - 3: ss bcs bcs 0 0.55
     - 22.8
     - 0.967
     - 1.0014
     - 5.84
     - -0.09
   * - 3: ss bcs bcs 0 0.9
     - 22.8
     - 0.968
     - 1.0012
     - 6.62
     - -0.11
   * - 3: ff wcs wcs 70 0.55
     - 47.1
     - 0.953
     - 1.0116
     - 0.86
     - -2.68
   * - 3: ff wcs wcs 70 0.9
     - 47.3
     - 0.960
     - 1.0083
     - 1.49
     - -3.21

The DDCC works at every crossing. With ff devices at 70 C the class-AB current is about twice
the ss figure and R_z falls to 0.85 Gohm to 1.5 Gohm.

The whole filter, with the extracted DDCC, was run once at each crossing with the ``ac`` deck
that ``signoff sim signoff/taifilt.toml ac`` writes for tt, its ``.lib`` (lv and hv transistors,
resistors, capacitors, diodes), ``.temp`` and both ``vdd`` lines swapped by hand, at code 10.
This is the revision with the 14 nA bias, the 4.70 pF Miller capacitor, the cancel at 1.46 and
reltol 1e-3. The deck's post
(``tclsh benches/post.tcl ac``) gives the sections' Q and f0, and the project's
``measure::cutoff_hz``, ``measure::butterworth_deviation`` and ``measure::stopband_db`` give
fc, the shape and the attenuation at 10 fc from the same ``response.dat``:

.. list-table::
   :header-rows: 1

   * - Crossing
     - DC gain
     - fc at code 10
     - Q of A and B
     - Shape, 10 fc
   * - 1: ss, wcs, 0 C, 0.9 V
     - no operating point
     -
     -
     -
   * - 3: ss, bcs, 0 C, 0.9 V
     - no operating point
     -
     -
     -
   * - 3: ss, bcs, 0 C, 0.55 V
     - -0.55 dB
     - 220.7 Hz
     - 0.598, 1.413
     - 2.40 dB, 74.1 dB
   * - 2: ff, bcs, 70 C, 0.55 V
     - -1.35 dB
     - 281.3 Hz
     - 0.757, 1.682
     - 10.72 dB, 80.1 dB
   * - 3: ff, wcs, 70 C, 0.55 V
     - -1.63 dB
     - 129.6 Hz
     - 0.643, 1.312
     - 2.19 dB, 77.7 dB
   * - 3: ff, wcs, 70 C, 0.9 V
     - -0.86 dB
     - 123.9 Hz
     - 0.589, 1.300
     - 0.87 dB, 77.6 dB

The ideal Q are 0.541 and 1.307. With ss transistors at 0.9 V ngspice finds no operating point
of the extracted filter, on this revision as on the one with the 10 nA bias, and there at reltol
1e-3 as at 1e-4, with either passive corner. On the 10 nA revision reltol 2e-3
found one at ss, wcs, 0 C and 0.9 V (fc 96.8 Hz, shape 3.02 dB), but 0.7 V and 0.8 V did not, so
that tolerance was not taken. The follower bench alone converges at ss, 0 C and 0.9 V on the
schematic and at 27 C on the extracted DDCC, but not at 0 C on the extracted DDCC. These are the
same failures as the thd row at slow with 0.9 V and ``rail_phase_margin_supply``, and are
listed under ``crossing_ss_high_supply``.

The filter does have an operating point there. ``signoff sim signoff/taifilt.toml ac --corner
slow --at vdd=0.9`` (ss, wcs, 0 C, 0.9 V, extracted DDCC) fails in its DC sweep and again in
its operating point: direct Newton, dynamic and true gmin stepping fail, and source stepping
stalls at 10.4 % of every source (vdd at 0.093 V), where the cancel follower and cancel gate
nodes of the DDCCs (``kfollowp``, ``kfollown``, ``kgatep``, ``kgaten``) move most between
iterations. A hand-edited copy
of that deck, with the input common mode and the code bits taken from the supply through
controlled sources, sweeps the supply from 0.55 V to 0.9 V in 10 mV steps (``dc vsupply 0.55
0.9 0.01``) and converges at every step. An ``op`` right after the sweep then converges from
that solution, through the dynamic gmin stepping that fails from a dead circuit: vcm 0.4500 V,
vsrc 83.5 mV above it (as in the bias block's own run at crossing 1) and both outputs at
0.4534 V. The same deck with bcs passives (crossing 3) gives the same figures. So what stops the bench is the search from a dead
circuit, not a missing state. The same sweep placed ahead of the unchanged bench's own DC
sweep of the input does not help, because that sweep starts its search again and fails
(ngspice then reports too many iterations). Nor does taking the DC gain from two operating
points after the sweep: with the input moved to -20 mV (``alter vd dc=-0.02``) the ``op``
fails again through gmin and source stepping. A mend outside the DDCC would have to hand a
swept solution at each input level to the bench's own analyses as node sets, for example in a
command bench, and that was not built. The case stays listed under
``crossing_ss_high_supply``.

The trial revision with the class-AB control and the filter's resistors at 0.45 of their former
scale (Attempts on missed rows, noise attempts 4 to 6) reached both operating points from a dead
circuit, through dynamic gmin stepping. ``signoff sim signoff/taifilt.toml ac --corner slow --at vdd=0.9`` (crossing 1,
code 10, extracted DDCC) gives a DC gain of -0.70 dB, Q of 0.503 and 1.183 and fc 95.1 Hz. A
copy of that deck with the resistor, capacitor and bipolar ``.lib`` lines set to ``bcs``
(crossing 3), run with ngspice in its own folder, gives -0.69 dB, Q of 0.589 and 1.389 and fc
221.0 Hz. The shape at code 10 reads 5.98 dB and 0.54 dB, with 74.9 dB and 81.5 dB at 10 fc
(``measure::butterworth_deviation`` and ``measure::stopband_db`` on each ``response.dat``). The
trial was taken back for the replica tracking at fast, so the case stays listed under
``crossing_ss_high_supply`` for the design as it is.

Wherever transistors are ff at 70 C, or the RC is small so that fc at code 10 is high, both
sections' Q rise, by up to 40 % and 29 % at crossing 2 (57 % and 51 % with the 10 nA bias).
The follower's unity-gain frequency of 1.1 kHz to 1.9 kHz is too close to the sections' f0, and
the ratio grows as the bias's fixed 14 nA meets the higher thermal voltage and as f0 rises. At
code 10 the shape misses at every crossing that converges except ff, wcs, 70 C and 0.9 V
(0.87 dB), and at the code the search would find (31 at crossing 2) the miss is smaller but not
measured. This is the cause of the ``butterworth_shape`` miss at fast, and is listed under
``crossing_shape``. The crossing runs of this table were made once by hand on this revision,
with the DC gain read from each run's log and the rest as above.

The replica tracking row with slow or fast transistors and typical passives was run by hand
from the ``tracking`` decks of the full sign-off run of the earlier revision (4.06 pF Miller
capacitor, 10 nA bias, reltol 1e-3), with only the resistor and capacitor ``.lib`` lines
set to ``typ`` and the deck's own post (``tclsh benches/post.tcl tracking``):

.. list-table::
   :header-rows: 1

   * - Run
     - Error at codes 1, 2, 4, 8 and 16 against code 10
   * - ss, typ passives, 0 C, 0.55 V
     - -0.87 % to +0.64 %
   * - ff, typ passives, 70 C, 0.9 V
     - -0.70 % to +0.13 %

Both hold within 1.5 %. With the corners' own passives the same run gave -0.72 % to +0.71 % at
tt and slow and -2.24 % at fast (code 1), so the miss at fast came with the bcs passives, where
fc at code 1 is highest against the follower's bandwidth. On this revision, with the 14 nA bias,
the row is met with each corner's own passives (-0.84 % to +0.22 %, ``signoff run
signoff/taifilt.toml``); the typical-passive runs were not repeated on it.

Follower margins at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the nulling resistor in the DDCC, the loop bench and the follower bench of the drawn DDCC
were run once by hand at the two crossings where the follower had the least margin before it:
ss transistors with wcs passives at 0 C and 0.9 V (``signoff sim signoff/taifilt.toml loop
--corner slow --at vdd=0.9``), and tt at 0 C and 0.55 V (``--corner tt --at vdd=0.55 --at
temp=0``), each at stages 1 to 4 and codes 0, 10 and 31, with the follower bench
(``signoff sim signoff/ddcc.toml follower``) at the same settings. The search ends at code 0 at
the first crossing and at code 8 at the second, so code 8 was added at the second with
hand-edited copies of the four loop decks, both probes driven in each mode. Figures are the
lowest of the codes, on the extracted DDCC:

.. list-table::
   :header-rows: 1

   * - Run
     - Antiphase (deg)
     - In phase (deg)
   * - loop, ss, wcs, 0 C, 0.9 V, stages 1, 2, 4
     - 75.12, 80.77, 78.17
     - 71.44, 69.70, 68.01
   * - same, stage 3
     - no operating point at codes 0 and 31; 76.60 at code 10
     - 71.57 at code 10
   * - same, stage 3, codes 0 and 31 with node sets
     - 76.24, 77.03
     - 71.03, 71.70
   * - loop, tt, 0 C, 0.55 V, stages 1 to 4
     - 72.98, 78.85, 74.17, 76.06
     - 68.42, 66.99, 67.92, 65.37
   * - same, code 8
     - 73.22, 78.92, 74.49, 76.10
     - 68.66, 68.92, 68.68, 67.99
   * - follower, ss, wcs, 0 C, 0.9 V
     - no operating point
     -
   * - same, with node sets
     - 76.67, 80.90 (codes 0, 31)
     - 66.52, 77.43
   * - follower, tt, 0 C, 0.55 V
     - 74.54
     - 63.57

At ss, 0 C and 0.9 V the loop deck of stage 3 and the follower deck stop where ngspice finds
no operating point from a dead circuit, the failure listed under ``crossing_ss_high_supply``,
and the sign-off voids both runs. The node sets came from a converged solution of the same
circuit (stage 3 at code 10, and the follower deck at 27 C), written with ``wrnodev`` and
turned into ``.nodeset`` lines, in hand-edited copies of the decks. With them every follower
holds at least 63.6 deg in both modes at both crossings. The CMFB margin of stage 3 at codes 0
and 31 of the first crossing was not measured.

Class-AB current under mismatch at slow and fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The specification's class-AB mismatch rows run at tt in CI. ``make classab-mismatch`` runs the
same bench with eight mismatch samples at slow and at fast, at every stage, on the extracted
DDCC (``signoff sim signoff/taifilt.toml classab --corner slow,fast --samples 8 -j 2``, 72 runs,
42 minutes on two cores). It prints the current over the bench's 39.2 nA nominal, the design
value of the revision with the quasi-floating sinks, which the bench keeps, so that the ratio's
lower bound stays where it was.

On the trial revision with the class-AB control and the filter's resistors at 0.45 of their
former scale (Attempts on missed rows, noise attempts 4 to 6), which was taken back, it gave:

.. list-table::
   :header-rows: 1

   * - Corner, stage
     - No mismatch, positive and negative half
     - 8 samples, positive half
     - 8 samples, negative half
   * - slow, 1
     - 0.711, 0.711
     - 0.673 to 0.789
     - 0.671 to 0.796
   * - slow, 2
     - 0.710, 0.711
     - 0.599 to 0.860
     - 0.612 to 0.885
   * - slow, 3
     - 0.711, 0.711
     - 0.694 to 0.771
     - 0.689 to 0.774
   * - slow, 4
     - 0.711, 0.711
     - 0.636 to 0.784
     - 0.680 to 0.807
   * - fast, 1
     - 0.755, 0.755
     - 0.719 to 0.823
     - 0.716 to 0.828
   * - fast, 2
     - 0.740, 0.769
     - 0.449 to 1.635
     - 0.459 to 1.681
   * - fast, 3
     - 0.755, 0.755
     - 0.732 to 0.806
     - 0.727 to 0.808
   * - fast, 4
     - 0.744, 0.765
     - 0.547 to 1.037
     - 0.603 to 1.001

Every run found its operating point by Newton, and every slow run now lies at 0.599 or more.
Three values at fast miss the specification's 0.5 to 2, all in stage 2: the positive half of
sample 5 (0.449) and sample 8 (0.497) and the negative half of sample 7 (0.459). In those
samples the two halves move apart (0.449 against 1.681 in sample 5), which points to a DC
current carried through the stage's resistor under mismatch rather than a lower quiescent
current, since an offset across resistors at 0.41 of their former value draws 2.4 times the
current. That reading comes from these figures alone, and the stage's nodes were not probed.
Every slow value of the trial lay at 0.599 or more, against 0.492 in the design as it is.

On the design as it is, with the quasi-floating sinks and the filter's resistors at their
former scale, the target gave:

.. list-table::
   :header-rows: 1

   * - Corner, stage
     - No mismatch
     - 8 samples, positive half
     - 8 samples, negative half
   * - slow, 1
     - 0.573
     - 0.544 to 0.592
     - 0.561 to 0.612
   * - slow, 2
     - 0.573
     - 0.492 to 0.618
     - 0.557 to 0.626
   * - slow, 3
     - 0.573
     - 0.554 to 0.592
     - 0.545 to 0.591
   * - slow, 4
     - 0.573
     - 0.535 to 0.598
     - 0.512 to 0.613
   * - fast, 1
     - 1.233
     - 1.213 to 1.264
     - 1.200 to 1.266
   * - fast, 2
     - 1.233
     - 1.017 to 1.425
     - 1.101 to 1.468
   * - fast, 3
     - 1.233
     - 1.208 to 1.268
     - 1.200 to 1.274
   * - fast, 4
     - 1.233
     - 1.115 to 1.342
     - 1.087 to 1.294

Every run found its operating point by Newton. One value misses the specification's 0.5 to 2:
the positive half of stage 2 at slow in sample 8 reads 0.492, and the lowest elsewhere at slow
is 0.512 (stage 4, sample 8, negative half). The target exits with an error while a value is
outside, and prints every run's figure from ``spec/values.csv``. Stages 2 and 4, the second
DDCC of each section, spread further than stages 1 and 3.

The DDCC note (Open items) records a hand run in which five of eight stage-2 runs at slow
reached their operating point only through ngspice's transient fallback and read 0.07 to 0.12.
Whether the stage has a second state was decided on the lowest sample of this run (slow, stage
2, sample 8) with two hand-edited copies of its generated deck:

.. list-table::
   :header-rows: 1

   * - Run
     - Positive half
     - Negative half
   * - the bench, operating point by Newton, 1 ms to 2 ms
     - 0.492
     - 0.584
   * - power-up, supply ramped from 0 V in 100 us, preset released 1 ms later (as in the
       ``powerup`` bench), at 10 ms
     - 0.942
     - 1.002
   * - same, at 100 ms, 300 ms, 1 s and 3 s
     - 0.525, 0.522, 0.521, 0.520
     - 0.560, 0.555, 0.556, 0.557
   * - operating point forced through the transient fallback (``optran 0 0 0 100n 10u 0``,
       supply and preset at their DC values), 1 ms to 2 ms, 9 ms to 10 ms, 19 ms to 20 ms
     - 0.261, 0.218, 0.335
     - 0.291, 0.246, 0.362

The power-up settles within about 100 ms and then creeps toward the Newton operating point,
and the forced fallback starts from a state with x at 0.145 V instead of vcm and is still
moving at 20 ms. So this sample has no second state, and the low readings come from the
fallback's unsettled start, which the configuration deselects. Note that right after preset the
stage runs near its nominal current and loses half of it within 100 ms. The likely node is the
class-AB coupling node, which the preset shorts to the sink bias and which then settles
through its pseudo-resistor to a lower DC level; its voltage was not probed. The slow ratio of
about 0.57 is set there.

Centring
--------

``make centre`` sweeps the filter's cutoff over the code at typical. The filter's resistors are
scaled by ``filter_scale`` so that the code that the replica finds at typical (10) gives 150 Hz.
At 0.4702 the sweep gives 199.7, 149.9, 120.3 and 99.4 Hz at codes 0, 10, 20 and 31
(schematic), and the threshold stays at 0.597 of vdd.

Rq of each section is Q times the square root of R1 R2 (with R2 taken at its y1 weight),
times a damping factor from the loaded filter (``damping_a``, ``damping_b``), and section B's
resistors carry ``match_b`` so that its natural frequency meets section A's at code 10. All
three survive a change of ``filter_scale``. The damping factors are set so that the shape
deviation of the ``ac`` bench centres over the code at tt, where the sections read
q_a = 0.545 and q_b = 1.327 at code 10, about 1.5 % above 0.541 and 1.307. The phase
crossing reads Q low when the followers add excess phase, and Q falls by 4 % from code 0 to
code 31 for the same reason.
