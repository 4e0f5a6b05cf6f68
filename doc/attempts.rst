Attempts on missed rows
=======================

Every figure here comes from the schematic with estimated wire loads, in ``signoff run
signoff/taifilt.toml`` (the whole configuration) unless a single bench is named. A row leaves the
pending list only when it is met, or when this analysis and three recorded attempts show it out
of reach.

Cutoff at every corner and under mismatch
-----------------------------------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was changed
     - Result
   * - 1
     - First-cut DDCC, filter resistors at the plan's values (square root of R1 R2 = 50 Mohm).
     - ``make centre`` read 130.5, 108.7, 92.9 and 80.3 Hz at codes 0, 10, 20 and 31, so the
       calibrated cutoff at typical was 108 Hz. The response follows K/(31 + code + 17.6): the
       DDCC copies the capacitive x current (fb capacitor, compensation, rhigh body) to z.
   * - 2
     - Filter resistors scaled by 0.72 (``filter_scale`` in the filter netlist).
     - Typical 153.2 Hz at code 10 (met). Fast read 7.8 Hz and the mismatch samples 129 to
       250.7 Hz.
   * - 3
     - Second DDCC (cascoded gain node and copies, larger loads, 10 um fingers) and
       ``filter_scale`` 0.742, from ``make centre`` (180.5, 149.4, 127.7 and 109.6 Hz at codes
       0, 10, 20 and 31).
     - Typical 150.24 Hz at code 10 (met). Fast reads 5.3 Hz, slow misses at code 0, and the
       mismatch samples read 129.0 to 255.1 Hz, 5 of 8 outside.

The fast figure is the -3 dB point against the gain at 1 Hz. At ff and 70 C the gain below
about 3 Hz rises to +5.8 dB, because there the cut-off bulk resistors, not the input capacitors,
set the input weights of the first DDCC, and their conductances move with their terminal
voltages. The filter's own cutoff lies near 190 Hz at code 31 there. The slow and fast corners
also end at the end codes, because the trim's range is now 1.64 to 1 against the kit's RC spread
of 2.39 to 1 (see Design review, first review). The cutoff row is therefore not yet out of reach
by analysis: the low-frequency shelf and the copied x current are design faults that can be
mended.

DC gain, THD and noise
----------------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was changed
     - Result
   * - 1
     - First-cut DDCC.
     - DC gain +6.09 dB at fast, THD 4.25 % at fast with 0.9 V, noise 555.6 uV at typical.
   * - 2
     - Second DDCC, as above.
     - DC gain +5.42 dB at fast, THD 2.48 % at fast with 0.9 V, noise 541.2 uV at typical.

The noise bench prints each DDCC's share. At typical the first DDCC of section A gives 430 uV
and that of section B 274 uV, and the resistors only 21 uV. Inside the first DDCC the x and z
output devices dominate (about 180 uV each for the PMOS pair). Their noise current flows into
the integrator and is referred to the input through R1, so the DDCC's own input noise (126 uV
in its block deck) is not the figure that matters. Lower output-stage currents and
degenerated or longer output devices are the next step.
