Bias block
==========

The bias block (``circuits/bias.sp``, subcircuit ``bias``) turns the 10 nA
reference from the bench into the four DDCC bias currents of 14 nA each, makes the
mid-supply voltage ``vcm``, and regulates the DDCC input-stage rail ``vsrc``
at about 0.1 V above ``vcm``. Nothing in it is self-biased, so it starts with
the supply and the reference and has no state that can hold it at zero.

Ports
-----

======================= ====== =============================================
Port                    Dir    Function
======================= ====== =============================================
``vdd``                 supply 0.55 V to 0.9 V
``vss``                 supply ground
``iref``                in     10 nA into the pin, about 0.2 V at typical
``ib1`` to ``ib4``      out    14 nA each, sourced into a DDCC ``ibias``
                               diode
``vcm``                 out    half the supply, no DC load allowed
``vsrc``                out    input-stage rail, ``vcm`` + 0.1 V, 0 to
                               0.5 uA
``vsrc_sense``          in     rail feedback input, tied to ``vsrc`` by the
                               level above
======================= ====== =============================================

``vsrc_sense`` is the gate of the error amplifier's sense device. The biquad
or the top level must connect it to ``vsrc``. A bench opens the rail loop by
driving it instead (see `Rail loop`_).

Reference and mirrors
---------------------

The reference current flows into an NMOS diode and is copied by NMOS mirrors
into a PMOS diode, the error amplifier tail and a floor load on ``vsrc``. The
PMOS diode drives the four PMOS outputs from ``vdd``. Every NMOS is a stack of
a narrow long device (0.5/20 um) under a device with ten times its W/L, both
on the same gate. The stack fixes the drain of the lower device at the same
voltage in the diode and in each output, so the mirrors hold their ratio
when their output voltage moves with the supply. The PMOS diode is 8/20 um,
wide enough to leave the NMOS output saturated at 0.55 V on the slow corner,
and each PMOS output is 11.2/20 um, so that it gives 1.4 times the reference.
The outputs were 8/20 um (10 nA) until the followers' bandwidth at 70 C called
for more current in every DDCC (DDCC design note, Design).

Mid-supply divider
------------------

Two equal rhigh resistors (0.5 um wide, 8 Mohm each) divide the supply, and a
3.8 pF cap_cmim holds ``vcm`` against kickback and resistor noise. The divider
draws 37.5 nA at 0.6 V. Any DC load on ``vcm`` moves it by about 4 mV per nA.

Rail regulator
--------------

A PMOS pass device (40/1 um in four fingers) feeds ``vsrc`` from ``vdd``. The
error amplifier is an NMOS pair with a PMOS mirror load and an NMOS tail of
about 5 nA. Its sense device is one unit wide and its ``vcm`` device twenty
units, so the pair balances when ``vsrc_sense`` is n Ut ln 20 above ``vcm``.
The offset therefore follows temperature (it is proportional to absolute
temperature) but not the supply, and it needs no reference resistor. A
5.4 pF Miller capacitor from the pass gate to ``vsrc`` sets the dominant pole,
and a 5.4 pF capacitor holds ``vsrc`` to ground. A 20 nA floor sink keeps
the pass device conducting when the DDCCs draw nothing, so the rail pole stays
above the loop's unity-gain frequency.

Current budget
--------------

The block's own current is the supply current less the four bias outputs and
the rail load:

========================== =========
Branch                     Current
========================== =========
PMOS diode                 10 nA
error amplifier tail       5 nA
rail floor                 20 nA
``vcm`` divider at 0.6 V   37.5 nA
========================== =========

Results
-------

Every figure below comes from the schematic, with the estimated wire loads.
The supply sweep (``benches/blocks/bias_dc.sp``) loads each output with an
sg13_lv_nmos 2/20 um diode and the rail with a resistor that draws 0.5 uA at
0.6 V, the load of four DDCCs at 14 nA, and sweeps the supply from 0.55 V to
0.9 V. The loop run (``benches/blocks/bias_loop.sp``) uses resistive rail loads
of 0.5 uA and 20 nA, and a third run with no external load. The start-up run
(``benches/blocks/bias_startup.sp``) ramps the supply from 0 V in 100 us and
reports when ``vcm``, the rail offset and ``ib1`` are within 5 mV, 5 mV and
1 % of their final values.

================================= ============ ============ ============
Figure                            tt           slow         fast
================================= ============ ============ ============
``ib1``, 0.55 V to 0.9 V          13.74-13.90  13.71-13.85  14.10-14.32
                                  nA           nA           nA
``vcm`` at 0.6 V                  0.300 V      0.300 V      0.300 V
``vsrc`` - ``vcm``, sweep         89-92 mV     80-84 mV     103-105 mV
own current at 0.6 V              73.6 nA      62.7 nA      93.7 nA
own current, highest (0.9 V)      92.5 nA      76.9 nA      121.5 nA
loop phase margin, 0.5 uA         87.8 deg     88.9 deg     87.0 deg
loop phase margin, 20 nA          79.8 deg     82.3 deg     77.4 deg
loop phase margin, no load        70.7 deg     75.5 deg     68.0 deg
unity-gain frequency, 0.5 uA      2.7 kHz      2.1 kHz      3.3 kHz
``vsrc`` - ``vcm``, 0.5 uA, loop  91.3 mV      79.4 mV      104.5 mV
start-up settling                 0.23 ms      0.38 ms      0.26 ms
================================= ============ ============ ============

These are the runs of this revision (14 nA outputs, 0.5 uA rail load). At slow
and 0.55 V the rail sits 79.4 mV to 79.8 mV above ``vcm`` with the full load,
just under the 80 mV that Verification holds for this block, and that stays
listed in ``signoff/pending`` as ``bias_rail_offset``. The input pairs keep their
operating point there (the ``ac`` bench at slow gives vcm 0.275 V and the rail
79.6 mV above it). At 0.5 uA the loop's DC gain falls to 34 dB at slow, against
60 dB at 20 nA, so the rail droops by a few mV. A hand run of ``bias_loop`` at
slow with the pass device at 80/1 um in eight fingers gave 82.9 mV, a DC gain of
39.7 dB and 88.5 deg at 0.5 uA (75.4 deg with no load); that change is not yet
in the design, because every filter figure would then need a new sign-off run.

The corners are the project's tt, slow and fast, run with ``tclsh
benches/blocks/corner.tcl DECK PROCESS RES CAP TEMP VDD``. The runs at the
crossings of the corners (slow at 0.9 V, fast at 0.55 V, and each process
against the other passives) are in Verification, Runs outside CI.

With the 10 nA outputs and 160 nA rail load of an earlier revision (not rerun
at 14 nA), an output pin held at 0.3 V instead of the diode kept ``ib1`` within
9.92 nA to 10.41 nA over the three corners, and swept down to 0.45 V the offset
stayed between 79 mV and 107 mV and ``ib1`` fell to 9.44 nA on the slow corner.

Running the decks
-----------------

The decks carry the typical kit lines and include the block by a path
relative to ``benches/blocks``. ``make blocks`` runs them at typical. To run one
deck at another corner, give its process, resistor and capacitor corners,
temperature and supply to ``corner.tcl``, for example ``tclsh
benches/blocks/corner.tcl bias_loop ss wcs wcs 0 0.55`` for the slow corner.
The script swaps the deck's ``.lib``, ``.temp`` and ``vdd`` lines and leaves
the run in ``build/blocks``.

Rail loop
---------

``bias_loop.sp`` breaks the loop at ``vsrc_sense``. A 1 GH inductor from
``vsrc`` to ``vsrc_sense`` closes the loop for the operating point, and a 1 F
capacitor injects the AC signal into ``vsrc_sense``. The loop gain is
-v(vsrc)/v(vsrc_sense), and the phase margin is 180 degrees plus its phase
where its magnitude crosses 0 dB. A bench at a level above can open the same
loop in the same way, because ``vsrc_sense`` is a port of the block and the
DDCC rail stays on ``vsrc``.

Limits
------

The mismatch of the pair sets the spread of the rail offset. It was not run
here. Nor was a rail load that behaves like the DDCC input stages rather than
a resistor.
