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
RESULTS_TABLE

The search logic's testbench and reset test run in Icarus (logic_bench, logic_reset). The
calibration on the model, the model's agreement and the logic's OpenROAD flow are not built yet.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It
runs every bench at every corner and judges each figure against the specification's limits,
which `signoff/taifilt.limits.toml` holds. Only a last line of SIGNOFF PASS is signed off. A last
line of SIGNOFF OPEN means that all that failed stands in `signoff/pending`, and SIGNOFF FAIL
that something failed that is not listed there. The other tools are ngspice with the IHP kit
under `$PDK_ROOT`, Verilator (through ngspice's vlnggen for the co-simulated logic), Icarus
Verilog, tclsh and gnuplot.

## Commands

`make` builds the logic for co-simulation, runs the whole circuit at typical (calibration, then
the filter at the code found), prints the code and the cutoff, and writes a Bode plot to
`build/plots/response_tt.png`.

`make test` runs the measurement and logic tests and then `signoff run` on each configuration in
`signoff/`, and prints the pending list. It is what CI runs (`.ci/run`).

`make centre` sweeps the filter's cutoff over the code at typical, `make blocks` runs the block
decks under `benches/blocks`, and `make clean` removes `build/`.

## Documents

The design notes are in `doc/`: DDCC, Bias, Calibration path, Calibration logic, Verification,
Design review, Attempts on missed rows, the Datasheet, and a short note in `doc/failures` for
each design failure met on the way.
