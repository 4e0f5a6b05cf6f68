# taifilt

taifilt is a self-calibrating fourth-order Butterworth low-pass filter with a 150 Hz cutoff for
the ECG front end of a wearable patch chip in IHP SG13G2. It runs from 0.55 V to 0.9 V and from
0 C to 70 C, and draws about 0.5 uW at 0.6 V. Two fully differential biquads of two bulk-driven
DDCCs each carry the signal. At start-up a replica RC, a StrongARM comparator and a
successive-approximation search in SystemVerilog set one 5-bit capacitor trim, which the replica
and all four integrators share.

```
            +---------- section A (Q 0.541) ----------+   +---------- section B (Q 1.307) ----------+
 inp/inn -->| DDCC A1 -> C1 (trim) -> DDCC A2 -> C2||Rq |-->| DDCC B1 -> C1 (trim) -> DDCC B2 -> C2||Rq |--> outp/outn
            +-----------------------------------------+   +-----------------------------------------+
 iref (10 nA) --> bias: ib1..ib4, vcm = vdd/2, vsrc = vcm + 0.1 V
 clk, rst_n --> search logic --> trim[4:0], charge, discharge, strobe, threshold_enable, preset, done
                     ^--- comparator <--- replica RC (32 clock cycles) against 0.597 vdd
```

## Results

The figures below come from `signoff run signoff/taifilt.toml` on this revision (`make test`),
with every block simulated from its schematic and estimated wire loads. No block is drawn yet,
so no figure comes from an extracted layout, and the Verilog-A model is not built, so none comes
from the model. Corners: tt (0.6 V, 27 C), slow (ss, wcs passives, 0.55 V, 0 C) and fast (ff,
bcs passives, 0.9 V, 70 C). Rows that are missed or not built stand in `signoff/pending`, which
CI prints.

| row | limit | figure | where | source | state |
|---|---|---|---|---|---|
| cutoff_typical | 141 to 159 Hz | 150.5 Hz, code 10 | tt | schematic | met |
| cutoff | 141 to 159 Hz | 121.1 (slow, code 0) to 188.6 Hz (fast, code 31) | all | schematic | pending |
| cutoff_mismatch | 141 to 159 Hz | 148.2 to 153.7 Hz, 8 samples | tt | schematic | met |
| cutoff_low_supply (stretch) | 141 to 159 Hz at 0.45 V | 152.0 Hz at tt, 76.0 at slow, 204.5 at fast | all | schematic | printed |
| dc_gain | -3 to 0 dB | -0.55 to -0.51 dB | all | schematic | met |
| thd | 1 % | 0.005 to 1.18 %, worst at fast | all, 0.55 and 0.9 V | schematic | pending |
| noise | 150 uV | 348.6 uV | tt | schematic (.noise estimate) | pending |
| phase_margin | 55 deg | 62.4 to 83.7 deg, slow stage 4 not measured | all, stages 1 to 4, codes 0 and 31 | schematic | pending |
| cmfb_phase_margin | 55 deg | 69.9 to 90.0 deg, slow stage 4 not measured | all, stages 1 to 4, codes 0 and 31 | schematic | pending |
| rail_phase_margin | 55 deg | 62.2 to 70.3 deg | all | schematic | met |
| classab_iq_p, classab_iq_n | 0.5 to 2 | 0.71 to 1.24 | all, stages 1 to 4 | schematic | met |
| classab_iq_p_mismatch, classab_iq_n_mismatch | 0.5 to 2 | 0.70 to 1.29 | tt, 8 samples | schematic | met |
| power | 1.0 uW | 0.482 uW | tt | schematic | met |
| startup | 10 ms | 1.9 to 8.0 ms | all | schematic | met |
| cal_cycles, cal_code, model_agreement | 224 cycles, +/-1 code, +/-3 % | not built | all | model | pending |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknowns | tt | RTL in Icarus | met |
| setup and hold slack, slow and fast | 0 ns | setup 18310 ns, hold 0.322 (slow) and 0.078 ns (fast) | kit libraries | routed logic | met |
| route_drc, route_antenna | 0 | 0, 0 | - | routed logic | met |
| replica_tracking (own row) | +/-1.5 % | -82.3 to +3.7 % | all | schematic | pending |
| startup_mismatch (own row) | 10 ms | not settled in 12 ms | tt, 4 samples | schematic | pending |
| gates_cycles, gates_code (own rows) | 224 cycles, +/-1 code | not measured, ngspice stops | all | routed logic on transistors | pending |

The logic's slack comes from the kit's own 1.08 V and 1.32 V libraries, not from the IP's
supply. The calibration on the model and the model's agreement are not built yet. The DDCC is
drawn and checked in `signoff/ddcc.toml` (DRC clean, LVS match, the project's rule script at
0), where its follower margin on the extracted layout is 59.2 deg at tt and 73.7 deg at fast
against 55 deg. At slow the follower bench finds no operating point, on the schematic too, so
the row is pending. The filter's configuration does not take the
drawn DDCC yet. Figures per corner are in `build/signoff/taifilt/spec/table.md` after a run,
and the reasons for each miss in Attempts on missed rows.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It
runs every bench at every corner and judges each figure against the specification's limits,
which `signoff/taifilt.limits.toml` holds. Only a last line of SIGNOFF PASS is signed off. A last
line of SIGNOFF OPEN means that all that failed stands in `signoff/pending`, and SIGNOFF FAIL
that something failed that is not listed there. The other tools are ngspice with the IHP kit
under `$PDK_ROOT`, Verilator (through ngspice's vlnggen for the co-simulated logic), Icarus
Verilog, tclsh, gnuplot, and KLayout, Magic and netgen for the drawn DDCC.

## Commands

`make` builds the logic for co-simulation, runs the whole circuit at typical (calibration, then
the filter at the code found), prints the code and the cutoff, and writes a Bode plot to
`build/plots/response_tt.png`.

`make test` runs the measurement, rule-script and logic tests and then `signoff run` on each configuration in
`signoff/`, and prints the pending list. It is what CI runs (`.ci/run`).

`make layout` draws the DDCC into `build/layout/ddcc.gds` with KLayout, and `make
layout-picture` renders it into `doc/plots/ddcc_layout.png`.

`make centre` sweeps the filter's cutoff over the code at typical, `make blocks` runs the block
decks under `benches/blocks`, and `make clean` removes `build/`. `tclsh benches/blocks/corner.tcl
DECK PROCESS RES CAP TEMP VDD` runs one block deck at another corner, passives included.

## Documents

The design notes are in `doc/`: DDCC, Bias, Calibration path, Calibration logic, Verification,
Design review, Attempts on missed rows, the Datasheet, and a short note in `doc/failures` for
each design failure met on the way.
