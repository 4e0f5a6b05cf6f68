# taifilt

taifilt is a self-calibrating fourth-order Butterworth low-pass filter with a 150 Hz cutoff for
the ECG front end of a wearable patch chip in IHP SG13G2. It runs from 0.55 V to 0.9 V and from
0 C to 70 C, and draws about 0.8 uW at 0.6 V. Two fully differential biquads of two bulk-driven
DDCCs each carry the signal. At start-up a replica RC, a StrongARM comparator and a
successive-approximation search in SystemVerilog set one 5-bit capacitor trim, which the replica
and all four integrators share.

```
            +---------- section A (Q 0.541) ----------+   +---------- section B (Q 1.307) ----------+
 inp/inn -->| DDCC A1 -> C1 (trim) -> DDCC A2 -> C2||Rq |-->| DDCC B1 -> C1 (trim) -> DDCC B2 -> C2||Rq |--> outp/outn
            +-----------------------------------------+   +-----------------------------------------+
 iref (10 nA) --> bias: ib1..ib4 (14 nA each), vcm = vdd/2, vsrc = vcm + 0.1 V
 clk, rst_n --> search logic --> trim[4:0], charge, discharge, strobe, threshold_enable, preset, done
                     ^--- comparator <--- replica RC (32 clock cycles) against 0.597 vdd
```

## Results

The figures below come from `signoff run signoff/taifilt.toml` and `signoff run signoff/ddcc.toml`
in the clean-clone CI run (`.ci/run`, which calls `make test`) of revision e053784 on 8 cores,
which ended with SIGNOFF PASS for the DDCC and SIGNOFF OPEN for the filter in 3744 s. The DDCC is
drawn, and every filter bench runs on its extracted netlist (source "extracted"). The bias
block, trim banks, replica, threshold divider and comparator are simulated from their
schematics with estimated wire loads. The model rows (source "model") fit the Verilog-A model of
the DDCC to the extracted DDCC at each corner, and take the parameters of the replica, threshold
divider and comparator models from their schematic blocks at the same corner. The datasheet
(`doc/datasheet.rst`) gives the figures as minimum, typical and maximum from the clean-clone CI
run of revision 2fe4b1c, whose values table is the same as this run's, line for line.
Corners: tt (0.6 V, 27 C), slow (ss, wcs passives, 0.55 V, 0 C) and fast (ff, bcs passives,
0.9 V, 70 C). Rows that are missed or not measured stand in `signoff/pending`, which CI prints,
with the reason.

| row | limit | figure | where | source | state |
|---|---|---|---|---|---|
| cutoff_typical | 141 to 159 Hz | 149.8 Hz, code 10 | tt | extracted | met |
| cutoff | 141 to 159 Hz | 149.8 (tt, code 10), 130.1 (slow, code 0), 177.1 Hz (fast, code 31); with tt transistors at 0.55 V and 70 C, not a corner of the run, the followers raise the cutoff above 159 Hz although the search ends inside the trim's span | all | extracted | pending, out of reach (seven records in doc/attempts) |
| cutoff_mismatch | 141 to 159 Hz | 148.5 to 150.5 Hz, 8 samples | tt | extracted | met |
| cutoff_low_supply (stretch) | 141 to 159 Hz at 0.45 V | 151.8 (tt), 63.7 (slow), 190.5 Hz (fast) | all | extracted | printed |
| dc_gain | -3 to 0 dB | -0.55 (tt), -0.57 (slow), -0.72 dB (fast) | all | extracted | met |
| thd | 1 % | 0.051 and 0.022 % (tt), 0.034 and 0.010 % (slow), 0.36 and 0.52 % (fast); at fast the search ends at code 31, where the thd deck has not been run | all, 0.55 and 0.9 V, code 10 | extracted | met |
| noise | 150 uV | 175.2 uV (A1 107, A2 47, B1 116, B2 58); a trial that was taken back for the replica tracking read 145.5 uV | tt | extracted (.noise estimate) | pending |
| phase_margin | 55 deg | 75.5 (tt) to 84.3 deg (fast), halves in antiphase | all, stages 1 to 4, codes 0, 10 and 31 | extracted | met |
| phase_margin_common | 55 deg | 70.8 (tt) to 75.7 deg (fast), halves in phase | same | extracted | met |
| cmfb_phase_margin | 55 deg | 81.9 to 90.1 deg | same | extracted | met |
| rail_phase_margin | 55 deg | 67.3 (tt), 73.6 (slow), 62.2 deg (fast) | all | extracted load | met |
| classab_iq_p, classab_iq_n | 0.5 to 2, nominal 39.2 nA | 0.97 (tt), 0.57 (slow), 1.23 (fast) | all, stages 1 to 4 | extracted | met |
| classab mismatch rows | 0.5 to 2 | 0.87 to 1.12 | tt, 8 samples | extracted | met |
| power | 1.0 uW | 0.778 uW | tt | extracted | met |
| startup | 10 ms | 1.36 (tt), 1.02 (slow), 6.06 ms (fast) | all | extracted | met |
| powerup_gain (own row) | -3 to 0 dB | -0.16 to -0.79 dB at codes 0, 16, 31 | all | extracted | met |
| butterworth_shape (own row) | 1 dB | 1.81 (tt), 2.05 (slow), 3.08 dB (fast) | all | extracted | pending |
| stopband_attenuation (own row) | 70 dB | 76.0 (tt), 74.0 (slow), 84.2 dB (fast) | all | extracted | met |
| replica_tracking (own row) | +/-1.5 % | -0.57 to +0.15 % (tt), -0.21 to +0.14 % (slow), -1.09 to -0.04 % (fast) | all | extracted | met |
| startup_mismatch (own row) | 10 ms | 1.37 and 3.27 ms (samples 2 and 3); samples 1 and 4 not settled, 12 ms with 7.5 and 9.9 mV left | tt, 4 samples | extracted | pending |
| rail_phase_margin_supply (own row) | 55 deg | 62.2 (fast, 0.9 V) to 73.6 deg (slow, 0.55 V) | all, 0.55 and 0.9 V | extracted load | met |
| cal_cycles, cal_code | 224 cycles, +/-1 code | 178 cycles, code error 0 at tt (code 10), slow (0) and fast (31); the filter model at the code found reads 151.5, 130.5 and 180.6 Hz | all | model, search co-simulated | met |
| model_agreement | -3 to +3 % | +1.04 (tt), +0.65 (slow), +0.30 % (fast), code 10 | all | model against extracted | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknowns | tt | RTL in Icarus | met |
| setup and hold slack, slow and fast | 0 ns | setup 18310 ns, hold 0.322 (slow) and 0.078 ns (fast) | kit libraries | routed logic | met |
| route_drc, route_antenna | 0 | 0, 0 | - | routed logic | met |
| gates_cycles, gates_code (own rows) | 224 cycles, +/-1 code | not measured: ngspice stops 30 to 70 ns into a clock or reset edge in the standard cells, after ten recorded solver changes | all | routed logic on transistors | pending |
| ddcc_phase_margin (ddcc) | 55 deg | 77.03 (tt) to 80.71 deg (fast), halves in antiphase | tt, slow, fast | extracted | met |
| ddcc_phase_margin_common (ddcc, own row) | 55 deg | 66.35 (tt) to 72.00 deg (fast), halves in phase | tt, slow, fast | extracted | met |
| DRC, LVS, own rule rows (ddcc) | 0 errors, match, 0 | 0, match, 0 and 0 | - | layout | met |

With reltol 1e-4 most slow runs on the extracted DDCC ended without a DC operating point;
both configurations now run at reltol 1e-3 and every sign-off run finds its operating point by
Newton, with the transient fallback still deselected (see the failure note "DDCC operating point
at slow"). The logic's slack comes from the kit's own 1.08 V and 1.32 V libraries, not
from the IP's supply. Figures per corner are in `build/signoff/taifilt/spec/table.md` after a
run, and the reasons for each miss in Attempts on missed rows.

The same run caught every planted fault: in `signoff/taifilt.toml` a logic slip
(`logic_short_charge`, logic_bench), a replica missing a segment (`replica_missing_segment`,
cutoff_typical), a threshold divider tapped one segment high, whose block run moves the
comparator model's threshold (`threshold_tap_high`, cal_code), and a DDCC model whose y inputs
draw no current (`model_no_y_capacitance`, model_agreement), and in `signoff/ddcc.toml` a layout
slip that packs the capacitors too close (`layout_packed_caps`, wide_metal_too_close).

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It
runs every bench at every corner and judges each figure against the specification's limits,
which `signoff/taifilt.limits.toml` holds. Only a last line of SIGNOFF PASS is signed off. A last
line of SIGNOFF OPEN means that all that failed stands in `signoff/pending`, and SIGNOFF FAIL
that something failed that is not listed there. The other tools are ngspice with the IHP kit
under `$PDK_ROOT`, Verilator (through ngspice's vlnggen for the co-simulated logic), Icarus
Verilog, OpenVAF for the Verilog-A models, tclsh, gnuplot, and KLayout, Magic and netgen for the drawn DDCC.

## Commands

`make` builds the logic for co-simulation, runs the whole circuit at typical (calibration, then
the filter at the code found), prints the code and the cutoff, and writes a Bode plot to
`build/plots/response_tt.png`. Its simulation is the cutoff bench's tt run, which took 699 s in
the CI run above with all 8 cores busy. It was not timed alone on this revision.

`make test` runs the measurement, rule-script and logic tests and then `signoff run` on each configuration in
`signoff/`, and prints the pending list. It is what CI runs (`.ci/run`).

`make layout` draws the DDCC into `build/layout/ddcc.gds` with KLayout, and `make
layout-picture` renders it into `doc/plots/ddcc_layout.png`.

`make centre` sweeps the filter's cutoff over the code at typical, `make blocks` runs the block
decks under `benches/blocks`, and `make clean` removes `build/`. `make classab-mismatch` runs the
class-AB bench with eight mismatch samples at slow and fast (about 42 minutes on two cores, outside
CI, recorded in Verification). `tclsh benches/blocks/corner.tcl
DECK PROCESS RES CAP TEMP VDD` runs one block deck at another corner, passives included.
`make datasheet` writes the datasheet's characteristics table (`doc/characteristics.rst`) and
its plots from the last `make test`. `make model-records` and `make model-temperature` run the long records on the DDCC model (THD,
noise, and the cutoff at the replica's code over temperature and supply), outside CI and recorded in
the DDCC model note.

## Documents

The design notes are in `doc/`: DDCC, DDCC model, Bias, Calibration path, Calibration logic, Verification,
Design review, Attempts on missed rows, the Datasheet, and a short note in `doc/failures` for
each design failure met on the way.
