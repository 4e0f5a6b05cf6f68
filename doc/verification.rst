Verification
============

The sign-off configuration (signoff/taifilt.toml) runs every bench at the typical, slow and fast
corners of the specification and holds each figure to its row. Every block is simulated from
its schematic, with estimated wire loads, because the DDCC is not drawn yet. You run it with
``make test``. Only a last line of SIGNOFF PASS is a sign-off.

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
       from the release of rst_n to done, then an AC run of the filter at the code found. Prints
       fc_hz, code, cycles, and the ideal and expected codes from the corner's own R_rep and
       unit capacitor.
   * - ac
     - deck
     - DC gain from a differential DC sweep, the rail offset, the output common mode and the
       DC level of each DDCC bulk against vcm, at code 10.
   * - thd
     - deck and post
     - 200 mVpp differential at 10 Hz, THD over the last two of three periods.
   * - noise
     - deck and post
     - Input-referred noise from 1 Hz to 150 Hz, estimated from .noise, with each DDCC's share.
   * - loop
     - deck and post
     - Follower and common-mode loop margins of DDCC 1 to 4 in the loaded filter, at codes 0
       and 31, opened through the fbp, fbn and cms ports only.
   * - rail
     - deck and post
     - Loop margin of the vsrc regulator with the filter as its load.
   * - classab
     - deck
     - Quiescent current of each class-AB stage through vddxp and vddxn, over its 28 nA nominal.
   * - power
     - deck
     - Supply power at 0.6 V from a transient with the logic's outputs at their idle levels.
   * - startup
     - deck and post
     - Supply ramped from 0 V in 100 us, preset released 1 ms later, settling of the output
       against the DC operating point of the same run.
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
       code.

A deck feeds its inputs through 10 kohm a side, holds the code through 1 kohm a bit, takes a
10 nA reference with 50 Gohm output resistance, and loads the output with 1 pF a side. The
measurements (cutoff, phase margin, THD, settling, noise shares and tracking) are in
``benches/measure.tcl`` and ``benches/post.tcl``, and ``tests/measure_test.tcl`` tests them on
signals with known answers.

Every run uses ``rshunt=1e15``. Without it, mismatch samples of the whole circuit stopped at
the first clock edge with a timestep too small on the internal nodes of the rhigh strings. A
1e15 ohm shunt is four orders above the bulk resistors and changes no figure.

The flow's libraries are characterised at 1.08 V to 1.32 V, not at the IP's 0.55 V to 0.9 V,
so its slack says nothing about the logic at the IP's supply. The gates bench is there to show
the logic at the IP's supply. It does not finish yet: ngspice stops on a timestep too small at
the release of rst_n inside the standard cells, at typical and at slow, and this is listed as
pending.

Runs outside CI
---------------

The corners of the specification do not cross 70 C with 0.55 V. These runs were made by hand
with ``signoff sim`` (schematic):

.. list-table::
   :header-rows: 1

   * - Run
     - DC gain (dB)
     - Bulk of DDCC A1 above vcm (mV)
     - THD (%)
   * - ``ac``/``thd --corner tt --at temp=70 --at vdd=0.55,0.9``, 0.55 V
     - -1.11
     - 29.6
     - 0.272
   * - same, 0.9 V
     - -0.71
     - 19.4
     - 0.310
   * - ``ac``/``thd --corner fast --at vdd=0.55``
     - -1.38
     - 24.7
     - 1.171
   * - fast corner in the sign-off run (0.9 V)
     - -0.55
     - 18.3
     - 1.180

The bulks stay within 30 mV of vcm, so the rail keeps the input junctions near 0.1 V of forward
bias as intended. THD misses with ff devices at 70 C at both supplies, and is listed as pending.

Centring
--------

``make centre`` sweeps the filter's cutoff over the code at typical. The filter's resistors are
scaled by ``filter_scale`` so that the code that the replica finds at typical (10) gives 150 Hz.
At 0.742 the sweep gives 180.9, 149.6, 127.9 and 109.7 Hz at codes 0, 10, 20 and 31 with the
present DDCC, and the threshold stays at 0.597 of vdd.
