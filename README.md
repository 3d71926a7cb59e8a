# Birch-sieve

Birch-sieve is a SKY130 hard macro that measures the dark current of any detector of a 16 x 16 infrared
array, from 5 pA to 100 pA at reverse biases of 50 mV to 250 mV, before bump bonding. An addressed path
of nfet_01v8 switches connects the chosen pixel to a capacitive transimpedance integrator, which holds
the pixel at the commanded bias and integrates its current on a common-centroid MIM array of 50 fF plus
2.0 fF per trim code. A clocked comparator stops a counter once the integrator has risen 0.3 V, so
100 pA takes about 180 cycles of 1 MHz at the trimmed code. Four reads with the row and column selects
disabled in turn give the switches' off-state leakage, and the test software removes it by
four-condition cancellation. The integrator (OTA, reset switch and trim array) is drawn in Magic, and
every bench simulates its extraction.

```
VREF 1.0 V ── res_high_po string, 20 x 2 kOhm ──┬── tap 8 ──────────────── DETCOM 0.40 V
                                                 └── tap 8+STEP ─┬─ mux ── OTA (+)
                                                                 └─ mux ── VCLAMP (every column off the bus)

PIX[r][c] ── row switch ── column c ── column switch ── BUS ──┬── OTA (-) ──┬── OUT ── StrongARM + SR latch ── CMP
                              └── clamp switch ── VCLAMP      │ Cf 50 + 2.0 x TRIM fF │      VTH ┘          │
                                                              └ reset switch and dummy ┘ (drawn integrator)  │
IREF 1 uA ── cascode mirror ── OTA bias                                                                     │
                                                                                                            │
CLK, RST_N, ROW, COL, ROW_DIS, COL_DIS, STEP, TRIM, TIMEOUT ── sequencer and decoders ◄──────────────────────┘
      (SystemVerilog; every output drives its gate line through a kit standard cell)
                                      └── COUNT[15:0], COND[1:0], TIMED_OUT, DONE
```

The datasheet is [doc/datasheet.md](doc/datasheet.md). Design failures met on the way and their fixes are
in [doc/design_notes.md](doc/design_notes.md), the review of the plan in
[doc/design_review.rst](doc/design_review.rst), the three attempts on the typical-code read in
[doc/attempts/](doc/attempts), and the runs at the crossings of the ranges in
[doc/crossings.md](doc/crossings.md).

## Results

Two runs of the same design. The schematic column is from `signoff sim signoff/birch_sieve.toml BENCH
--schematic --corner CORNER` on commit 9d58bb9 (2026-12-24), with every block on its schematic. The
extracted column is from the CI run of commit 3878e82 on a clean clone (`bash .ci/run`, 2026-12-24,
13 minutes on 8 cores, SIGNOFF OPEN for signoff/birch_sieve.toml and SIGNOFF PASS for
signoff/integrator.toml), taken from its build/signoff/NAME/spec/table.md files. The CI runs of commits 8688015 and 59ee67a, which
changed only documents, the layout scripts' shared helpers (the same GDS) and the trim search's checks
on its decks, gave the same figures. There the integrator is
simulated from its Magic extraction and every other block from its schematic. Corners are tt (1.8 V,
27 C), ss (1.62 V, 0 C, cap high) and ff (1.98 V, 70 C, cap low). Each figure is the worst corner, named
beside it.

| Row | Limit | Schematic | Extracted integrator | Status |
|---|---|---|---|---|
| Condition-4 current for 100 pA at 50 mV after production trim, error | at most 4% | 0.51% (code 6) | 0.05% (code 5) | met |
| Condition-4 current for 100 pA at 250 mV, typical trim code, error, typical corner | at most 12% | 4.15% | 1.06% | met |
| Condition-4 current for 100 pA at 250 mV, typical trim code, error | at most 12% | 25.6% ff (12.0% ss) | 17.9% ff (15.8% ss) | missed, pending (out of reach) |
| Condition 1 at the shortest timeout raises the timeout flag | at least 1 | 1 | 1 | met |
| Every column line from its commanded level at the end of each reset | at most 8 mV | 0.47 mV ss | 0.47 mV ss | met |
| Supply current while reading 100 pA | at most 60 uA | 6.42 uA | 6.42 uA | met |
| Column node from the ideal tap at 100 pA, worst of 20 mismatch samples | at most 8 mV | 5.21 mV ff | 4.52 mV ff | met |
| Selected detector bias from the commanded step, worst of 20 mismatch samples | at most 8 mV | 5.19 mV ss | 5.86 mV ff | met |
| Integrator phase margin in reset, trim code 15 | at least 55 deg | 67.5 deg ff | 66.9 deg ff | met |
| Integrator phase margin while integrating, trim code 15 | at least 55 deg | 82.3 deg ss | 82.0 deg ss | met |
| Drawn integrator alone, phase margin in reset, code 15, condition 1's bus | at least 55 deg | | 67.2 deg ff | met |
| Model rows (I_D at 70 C, trim invariance, agreement with transistors) | | | | not built, pending |
| Self-checking sequencer bench; logic through the OpenROAD flow | | | | not built, pending |
| Reset test in Icarus, outputs unknown after reset | at most 0 | | 0 | met |

The schematic reads the typical code 4% low at tt because the test software converts counts with the
drawn cell's Cf, and the extraction adds about 5% to the array. The untrimmed read at ss and ff is set
by the kit's MIM corners, which move Cf at code 8 by +18% and -16%, and is out of reach of 12% after
three recorded attempts. The drawn integrator passes DRC (the kit's KLayout deck and Magic's full rules)
and LVS with no error, and its area is 3528 um2.

The project's own rows are met on the extracted integrator as well: effective Cf 50.6 fF at code 0
and 80.5 fF at code 15 at tt, 66.6 fF at code 15 at ff and 58.3 fF at code 0 at ss (the trim target
is 61.9 fF), every trim bit within 8.6% of its binary weight, leakage into BUS with every switch off
0.021 pA (at most 0.05 pA), comparator offset -1.62 mV worst of 20 samples (within 5 mV), comparator
decision 17.7 ns at ss (at most 100 ns), comparator supply 0.32 uA, OTA DC gain 68.8 dB at ff (at least
66 dB), effective Cf 66.7 fF at code 8 at tt (55 fF to 67 fF), and a neighbour shorted to DETCOM moves
the selected bias by 1.85 mV at most. Two planted faults are caught: trim bits 1 and 2 swapped at the
wrapper (bit-weight row) and a bit-3 plate left out of the centroid (LVS). What is not met or not built
yet is listed, with its reason, in [signoff/pending](signoff/pending), which CI prints.

## Setting up and running

The machine needs ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, tclsh with tcllib,
the SKY130 kit under `PDK_ROOT` (default /opt/pdk) and `signoff`, the project's sign-off command. Only a
run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

The whole-circuit read at the typical corner (condition 4 at 100 pA, then condition 1 at the 64-cycle
timeout), with the netlists, the layout and the logic built first:

    make whole

The tests and the full sign-off, as CI runs them:

    make check

`make check` types every generated netlist out again and compares it with the committed copy, runs the
tcltest suite under tests/, and then runs `signoff run` on every configuration in signoff/: the macro
(signoff/birch_sieve.toml) and the drawn integrator (signoff/integrator.toml, with DRC, LVS, extraction
and its loop bench). CI (`.ci/run`) calls it after checking the tools. The whole CI run took 13 minutes
on 8 cores on a clean clone of commit 59ee67a (with an empty HOME), most of it in the whole-circuit runs
and the trim search.

`make layout` draws the integrator into build/layout/integrator.gds, and `make crossings` runs each
block's shortest bench at the crossings of the ranges (outside CI). The datasheet's plots are made by
`python3 doc/plots/plots.py` (curves) and `$PYTHON_EXE doc/plots/layout.py` (layout).

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells: array_column, bias_dac, integrator (ota, trim_array, reset_switch), comparator, bias_mirror |
| layout/ | the Magic script that draws the integrator (integrator.tcl, with ota.tcl, trim_array.tcl and draw.tcl) |
| netlist/ | SPICE above the leaves: switch_array and the macro top, typed out by the Tcl script beside each, and the hand-written integrator_bus wrapper |
| rtl/ | the sequencer and decoders in SystemVerilog, and the d_cosim wrapper |
| benches/ | ngspice decks, the read-chain deck and the trim search (Tcl) |
| software/ | Tcl test software: counts to currents and four-condition cancellation |
| signoff/ | the sign-off configurations, the copies of the locked limits, and the pending list |
| crossings/ | the configuration of the crossing corners, run by `make crossings` |
| tests/ | tcltest cases, the reset test, the planted faults (tests/faults) and cited fixtures |
| doc/ | datasheet, design notes, review table, attempt records, crossings and plots |
