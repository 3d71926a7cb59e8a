# Birch-sieve

Birch-sieve is a SKY130 hard macro that measures the dark current of any detector of a 16 x 16 infrared
array, from 5 pA to 100 pA at reverse biases of 50 mV to 250 mV, before bump bonding. An addressed path
of nfet_01v8 switches connects the chosen pixel to a capacitive transimpedance integrator, which holds
the pixel at the commanded bias and integrates its current on a common-centroid MIM array of 50 fF plus
2.0 fF per trim code. A clocked comparator stops a counter once the integrator has risen 0.3 V, so
100 pA takes about 180 cycles of 1 MHz at the trimmed code. Four reads with the row and column selects
disabled in turn give the switches' off-state leakage, and the test software removes it by
four-condition cancellation. A reference read counts a sink of IREF/8192 from the bias mirror, so the
test software can convert every read against the one current a tester knows, whatever the absolute Cf.
The integrator (OTA, reset switch and trim array) is drawn in Magic, and
every bench simulates its extraction. A real-number SystemVerilog model around the macro's own RTL, with
its parameters from block decks at each corner, carries production trim and the hot cancellation
records.

```
VREF 1.0 V ── res_high_po string, 20 x 2 kOhm ──┬── tap 8 ──────────────── DETCOM 0.40 V
                                                 └── tap 8+STEP ─┬─ mux ── OTA (+)
                                                                 └─ mux ── VCLAMP (every column off the bus)

PIX[r][c] ── row switch ── column c ── column switch ── BUS ──┬── OTA (-) ──┬── OUT ── StrongARM + SR latch ── CMP
                              └── clamp switch ── VCLAMP      │ Cf 50 + 2.0 x TRIM fF │      VTH ┘          │
                                                              └ reset switch and dummy ┘ (drawn integrator)  │
IREF 1 uA ── cascode mirror ──┬── OTA bias                                                                   │
                              └── 2 uA ── PMOS and NMOS unit dividers ── IREF/8192 ──┬── BUS (reference read)│
                                                                                     └── VCLAMP (otherwise)  │
CLK, RST_N, ROW, COL, ROW_DIS, COL_DIS, REF, STEP, TRIM, TIMEOUT ── sequencer and decoders ◄─────────────────┘
      (SystemVerilog; every output drives its gate line through a kit standard cell)
                                      └── COUNT[15:0], COND[1:0], REFERENCE, TIMED_OUT, DONE
```

The datasheet is [doc/datasheet.md](doc/datasheet.md). Design failures met on the way and their fixes are
in [doc/design_notes.md](doc/design_notes.md), the review of the plan in
[doc/design_review.rst](doc/design_review.rst), the three attempts on the typical-code read in
[doc/attempts/](doc/attempts), and the runs at the crossings of the ranges in
[doc/crossings.md](doc/crossings.md).

## Results

Every row of the specification, from the CI run of commit 848c9d6 on a clean clone (`bash .ci/run` with
an empty HOME, 2026-12-25, 30.7 minutes on 8 cores): SIGNOFF PASS for signoff/birch_sieve.toml and for
signoff/integrator.toml. Figures are from that run's build/signoff/NAME/spec/table.md and its logs,
and the commits after it change only documents. The integrator is simulated from its Magic extraction and every other analog block from its schematic.
Corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, cap high) and ff (1.98 V, 70 C, cap low), and each
figure is the worst corner, named beside it. The untrimmed reads are converted against the reference
read (I = I_ref x COUNT_ref / COUNT, with the nominal IREF/8192 and I1 taken as zero); the trimmed read
is converted with the nominal Cf and the residual gain of production trim.

| Row | Limit | Figure | From | Status |
|---|---|---|---|---|
| Condition-4 current for 100 pA at 50 mV after production trim, error, tt (nominal Cf, residual gain) | at most 4% | 0.05% (code 5) | transistors | met |
| Condition-4 current for 100 pA at 250 mV, typical trim code, tt (referenced) | at most 12% | 0.57% | transistors | met |
| Condition-4 current for 100 pA at 250 mV, typical trim code, every corner (referenced) | at most 12% | 1.18% ff (0.30% ss) | transistors | met |
| Condition 1 at the shortest timeout raises the timeout flag | at least 1 | 1 | transistors | met |
| Every column line from its commanded level at the end of each reset | at most 8 mV | 0.48 mV ss | transistors | met |
| Supply current while reading 100 pA, tt | at most 60 uA | 8.45 uA | transistors | met |
| Column node from the ideal tap at 100 pA, worst of 20 mismatch samples | at most 8 mV | 5.40 mV ss | transistors | met |
| Selected detector bias from the step, worst of 20 mismatch samples | at most 8 mV | 5.07 mV ss | transistors | met |
| Integrator phase margin in reset, trim code 15 | at least 55 deg | 66.9 deg ff | transistors | met |
| Integrator phase margin while integrating, trim code 15 | at least 55 deg | 82.0 deg ss | transistors | met |
| Drawn integrator alone, phase margin in reset, code 15, condition 1's bus | at least 55 deg | 67.2 deg ff | extracted cell | met |
| I_D from 5 pA to 100 pA at ff after trim, share of 1 pA + 5% (nominal Cf, trimmed on I_D) | at most 1 | 0.16 | model | met |
| Change of the gain-corrected I_D between trim codes 0 and 15, share of 1 pA + 5% | at most 1 | 0.090 | model | met |
| Model against transistors, condition-4 count at 100 pA and 250 mV | at most 3% | 0.5% tt (0% ss, ff) | model and transistors | met |
| A 1 pA detector read by four-condition cancellation, tt (stretch) | at most 0.5 pA | 0.076 pA | model | met |
| Self-checking sequencer bench around the model, failed checks | 0 | 0 | RTL and model | met |
| Reset test in Icarus, outputs unknown after reset | 0 | 0 | RTL | met |
| Logic after the OpenROAD flow, worst setup slack, slow and fast, 5% derate | at least 0 | 8.47 ns | flow | met |
| Logic after the OpenROAD flow, worst hold slack, slow and fast, 5% derate | at least 0 | 0.085 ns | flow | met |
| Logic after the OpenROAD flow, router violations | 0 | 0 | flow | met |
| Test read, no detector bonded: condition-4 counts at two addresses, TESTK one forward drop below the step-7 bus (project row test_read_count) | 12 to 60 | not run | transistors | pending: test diode not placed |
| Test read: ratio of the two counts (test_read_ratio) | 0.7 to 1.4 | not run | transistors | pending: test diode not placed |
| Test read: conditions 2 and 3 time out at 64 cycles (test_read_disables) | at least 2 | not run | transistors | pending: test diode not placed |

Converted with the nominal Cf, the untrimmed read would be 15.8% off at ss and 17.9% at ff, because the
kit's MIM corners move Cf at code 8 by +18% and -16%; three attempts on that conversion are recorded in
doc/attempts. The reference read counts on the same Cf, so the ratio of counts leaves it out. The drawn
integrator passes DRC (the kit's KLayout deck and Magic's full rules) and LVS with no error, and its area
is 3528 um2. The logic places and routes on an 18,594 um2 die (7,286 um2 of cells).

The project's own rows are met as well: the reference sink within 2.27% of IREF/8192 at ss, worst of 20
mismatch samples at every corner, the steered-away sink's channel leakage into BUS 1.6e-7 pA at ff, the
array sweep's I_D against the per-detector I_D 0.00000 pA at ff, effective Cf 58.3 fF at code 0 at ss
and 66.6 fF at code 15 at ff around the 61.9 fF trim target, every trim bit within 8.5% of its binary
weight, leakage into BUS with every switch off 0.022 pA, comparator offset -1.62 mV worst of 20
samples, comparator decision 17.7 ns at ss, comparator supply 0.32 uA, reset loop DC gain 68.8 dB at
ff, effective Cf 66.7 fF at code 8 at tt, and a neighbour shorted to DETCOM moves the selected bias by
1.85 mV at most. Five planted faults are caught in that run: trim bits 1 and 2 swapped at the wrapper
(bit-weight row, 117%), a bit-3 plate left out of the centroid (LVS), the row switches placed from the
low-threshold reset switch (model_id_hot, 1.13), TIMEOUT left out of the pin compare that restarts a
measurement (logic bench, 540 failed checks), and both sink steering switches on one gate line
(ref_off_leakage, 288,686 pA at ff). The datasheet is [doc/datasheet.md](doc/datasheet.md).

The per-cell test diode is not in the macro yet, and TESTK is not a pin (signoff/pending, row
test_diode). The kit's low-Vt P+/N-well diode at 0.45 x 0.45 um, the planned device, leaks 55.3 fA at
ff and 70 C against its 0.1 pA budget, and its forward drop at 1 nA is 0.550 V, 0.644 V and 0.396 V at
tt, ss and ff (`signoff sim signoff/birch_sieve.toml test_diode --corner CORNER` on commit 1dda840). But the kit's combined model library, which the sign-off loads, gives
that diode a series resistance of 3 nOhm, and no floating pixel carrying it solves in ngspice, while
the kit's ngspice library (2.96 kOhm) solves the same pixel (tests/test_diode_pixel.test, run in CI).
The test software already judges a test read of every address against the median count
(`judge_test_reads`). The test-read bench and its rows wait with the diode; the design notes give the
details.

## Setting up and running

The machine needs ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow), tclsh with tcllib, the SKY130 kit
under `PDK_ROOT` (default /opt/pdk) and `signoff`, the project's sign-off command. Only a
run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

The whole-circuit read at the typical corner (the reference read, condition 4 at 100 pA, then
condition 1 at the 64-cycle timeout, with the model's count beside it), with the netlists, the layout
and the logic built first:

    make whole

The tests and the full sign-off, as CI runs them:

    make check

`make check` types every generated netlist out again and compares it with the committed copy, runs the
tcltest suite under tests/, and then runs `signoff run` on every configuration in signoff/, one make
target each (`make signoff-birch_sieve`, `make signoff-integrator`), side by side under `make -j`. The
macro's configuration, with the whole-circuit decks, starts first on six cores, and the drawn
integrator's (DRC, LVS, extraction and its loop bench) runs beside it on two, so a drawn block never
waits for the macro. The whole bench runs the whole-circuit deck and, beside it, the model's block decks
and reads, so the model's agreement takes the whole circuit's own count. The model's other benches
(trim, cancel, lowlight) each run their own block decks, write the model's parameters into their run
folder and run the model in Icarus, and the logic bench and the OpenROAD flow run as benches too
(`make flow` runs the flow alone). CI (`.ci/run`) calls `make check` after checking the tools.

The whole CI run took 30.7 minutes (1841 s) on 8 cores on a clean clone of commit 848c9d6 with an
empty HOME. Its longest bench was the whole bench at ss, 28.1 minutes against its time-out of 70;
every bench ran in under two thirds of its time-out. Two more runs, on commits 9f599c6 and 307f509, whose changes
after 848c9d6 are only documents and comments, took 28.0 minutes (1682 s) and 28.6 minutes (1717 s)
with the same verdicts, their longest bench again the whole bench at ss, 25.8 and 26.5 minutes. The configurations, once run one after another,
now overlap, and the agree bench's three whole-circuit runs are gone, but every whole-circuit run still
costs about 1.8 CPU seconds per simulated microsecond alone and more beside the rest (design notes,
"Whole-circuit run time").

`make layout` draws the integrator into build/layout/integrator.gds, and `make crossings` runs each
block's shortest bench at the crossings of the ranges (outside CI). The datasheet's plots are made by
one script after `make check`, in a virtual environment with numpy, matplotlib and klayout from PyPI:

    python3 -m venv build/venv && build/venv/bin/pip install numpy matplotlib klayout
    build/venv/bin/python doc/plots/plots.py

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells: array_column, bias_dac, integrator (ota, trim_array, reset_switch), comparator, bias_mirror, reference_sink |
| layout/ | the Magic script that draws the integrator (integrator.tcl, with ota.tcl, trim_array.tcl and draw.tcl) |
| netlist/ | SPICE above the leaves: switch_array and the macro top, typed out by the Tcl script beside each, and the hand-written integrator_bus wrapper |
| rtl/ | the sequencer and decoders in SystemVerilog, and the d_cosim wrapper |
| model/ | the real-number SystemVerilog model: array, integrator and comparator around the RTL |
| flow/ | the OpenROAD flow script of the logic, with its config.mk and SDC |
| benches/ | ngspice decks, the model's block decks, the model's command benches (Tcl) and their tester in SystemVerilog |
| software/ | Tcl test software: counts to currents, referenced conversion, four-condition cancellation and the judging of test reads |
| signoff/ | the sign-off configurations, the copies of the locked limits, and the pending list |
| crossings/ | the configuration of the crossing corners, run by `make crossings` |
| tests/ | tcltest cases (the test software, and the floating pixel with its test diode on the kit's ngspice library), the reset test and the logic bench (tests/rtl), the planted faults (tests/faults), the model's design-value parameters for the logic bench (tests/cases) and cited fixtures |
| doc/ | datasheet, design notes, review table, attempt records, crossings and plots |
