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
     - Typical 150.24 Hz at code 10 (met). Fast read 5.3 Hz, slow missed at code 0, and the
       mismatch samples read 129.0 to 255.1 Hz, 5 of 8 outside.
   * - 4
     - Third DDCC, whose bulk resistors keep their weights over the input level (see the next
       section). ``make centre`` gave 180.9, 149.6, 127.9 and 109.7 Hz.
     - Typical 150.49 Hz at code 10 and the 8 mismatch samples 148.2 to 153.7 Hz (both met).
       Slow reads 121.1 Hz at code 0 and fast 188.6 Hz at code 31. At 0.45 V (stretch row)
       typical reads 152.0 Hz.

The 5.3 Hz of attempt 3 was the -3 dB point taken against a gain shelf of +5.8 dB below 3 Hz,
which attempt 4 removed. What remains at slow and fast is the trim's reach. The search ends at
the end codes there, as the expected codes (0 and 31) from each corner's own replica units say.
The kit's RC spreads 2.39 to 1 between those corners, while the trim spans 2.0 to 1 by the
specification and 1.65 to 1 in this filter, because the DDCC copies capacitive x current to z,
which acts like about 17 fixed units. Even with the full 2.0 span and the best centring, slow
and fast would end 9 % out. The row therefore stays pending at slow and fast with these figures.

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
   * - 3
     - Third DDCC: a diode-connected PMOS beside every bulk resistor, whose conductance moves the
       other way with the input level, and x and z output devices of 16 times the area at the
       same W/L.
     - DC gain -0.51, -0.51 and -0.55 dB at tt, slow and fast (met). THD 1.17 and 1.18 % at
       fast with 0.55 V and 0.9 V, 0.36 % or less elsewhere. Noise 348.6 uV at typical, with
       260.1 uV from the first DDCC of section A and 202.3 uV from that of section B.

The shelf of attempts 1 and 2 came from the input level. At 0.9 V the filter input sits at
vdd/2 while vcm from the bias divider is 18.5 mV lower, and below the C_B and R_L corner each
bulk resistor (gate at vcm) conducts exponentially more as its input rises, so the y1 weight
was twice the y2 weight at 0.01 Hz (``benches/blocks/ddcc_levels.sp`` at ff, 70 C, 0.9 V). The
diode-connected PMOS beside each resistor cancels that slope (0.975 at 0.01 Hz against 0.971
at 100 Hz).

The noise bench prints each DDCC's share. Inside the first DDCC of each section the x and z
output devices and the CMFB source dominate. Their noise current flows into the integrator and
is referred to the input through R1, so the DDCC's own input noise (126 uV in its block deck)
is not the figure that matters. Longer sinks (0.6/40 um) gave 312 uV but let the class-AB
current fall to 0.40 of nominal under mismatch at slow, so they were not kept. Lower
output-stage currents with class-AB drive, or degenerated output devices, are the next step.
