# Birch-sieve

Birch-sieve is a SKY130 hard macro that measures the dark current of any detector of a 16 x 16 infrared
array, from 5 pA to 100 pA at reverse biases of 50 mV to 250 mV, before bump bonding. An addressed path
of nfet_01v8 switches connects the chosen pixel to a capacitive transimpedance integrator, which holds
the pixel at the commanded bias and integrates its current on a 48 fF to 72 fF MIM array. A clocked
comparator stops a counter once the integrator has risen 0.3 V, so 100 pA takes about 180 cycles of
1 MHz. Four reads with the row and column selects disabled in turn give the switches' off-state leakage,
and the test software removes it by four-condition cancellation.

```
VREF 1.0 V ── res_high_po string, 20 x 2 kOhm ──┬── tap 8 ──────────────── DETCOM 0.40 V
                                                 └── tap 8+STEP ─┬─ mux ── OTA (+)
                                                                 └─ mux ── VCLAMP (every column off the bus)

PIX[r][c] ── row switch ── column c ── column switch ── BUS ── OTA (-) ──┬── OUT ── StrongARM + SR latch ── CMP
                              └── clamp switch ── VCLAMP    Cf 48 + 1.6 x TRIM fF │      VTH ┘          │
                                                            reset switch ─────────┘                     │
IREF 1 uA ── cascode mirror ── OTA bias                                                                 │
                                                                                                        │
CLK, RST_N, ROW, COL, ROW_DIS, COL_DIS, STEP, TRIM, TIMEOUT ── sequencer and decoders ◄──────────────────┘
      (SystemVerilog; every output drives its gate line through a kit standard cell)
                                      └── COUNT[15:0], COND[1:0], TIMED_OUT, DONE
```

The datasheet is [doc/datasheet.md](doc/datasheet.md). Design failures met on the way and their fixes are
in [doc/design_notes.md](doc/design_notes.md), and the review of the plan in
[doc/design_review.rst](doc/design_review.rst).

## Results

From the CI run of commit db8d4d5 on a clean clone (`bash .ci/run`, 2026-12-24, SIGNOFF OPEN in 19
minutes on 8 cores), taken from its build/signoff/birch_sieve/spec/table.md. Every figure comes from
the schematic (no layout is extracted yet). Corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C) and ff
(1.98 V, 70 C).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Condition-4 current for 100 pA at 50 mV after production trim, error | at most 4% | 0.56% | tt | met |
| Condition-4 current for 100 pA at 250 mV, typical trim code, error, typical corner | at most 12% | 0.71% | tt | met |
| Condition-4 current for 100 pA at 250 mV, typical trim code, error | at most 12% | 23.8% | ff (ss 16.4%) | missed, pending |
| Condition 1 at the shortest timeout raises the timeout flag | at least 1 | 1 | every corner | met |
| Every column line from its commanded level at the end of each reset | at most 8 mV | 0.47 mV | ss | met |
| Supply current while reading 100 pA | at most 60 uA | 6.4 uA | tt | met |
| Column node from the ideal tap at 100 pA, worst of 20 mismatch samples | at most 8 mV | 5.21 mV | ff | met |
| Selected detector bias from the commanded step, worst of 20 mismatch samples | at most 8 mV | 5.19 mV | ss | met |
| Integrator phase margin in reset, trim code 15 | at least 55 deg | 67.1 deg | ff | met |
| Integrator phase margin while integrating, trim code 15 | at least 55 deg | 82.4 deg | ss | met |
| Model rows (I_D at 70 C, trim invariance, agreement with transistors) | | | | not built, pending |
| Self-checking sequencer bench; logic through the OpenROAD flow | | | | not built, pending |
| Reset test in Icarus, outputs unknown after reset | at most 0 | 0 | | met |

The project's own rows are met as well: leakage into BUS with every switch off 0.021 pA (at most
0.05 pA), comparator offset -1.62 mV worst of 20 samples (within 5 mV), comparator decision 17.7 ns at ss
(at most 100 ns), comparator supply 0.32 uA, OTA DC gain 68.9 dB at ff (at least 66 dB), effective Cf
62.2 fF at code 8 (55 fF to 67 fF), and a neighbour shorted to DETCOM moves the selected bias by 1.85 mV
at most. What is not met or not built yet is listed, with its reason, in
[signoff/pending](signoff/pending), which CI prints.

## Setting up and running

The machine needs ngspice 45, xschem, Icarus Verilog, Yosys, tclsh with tcllib, the SKY130 kit under
`PDK_ROOT` (default /opt/pdk) and `signoff`, the project's sign-off command. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.

The whole-circuit read at the typical corner (condition 4 at 100 pA, then condition 1 at the 64-cycle
timeout), with the netlists and logic built first:

    make whole

The tests and the full sign-off, as CI runs them:

    make check

`make check` types every generated netlist out again and compares it with the committed copy, runs the
tcltest suite under tests/, and then runs `signoff run signoff/birch_sieve.toml`. CI (`.ci/run`) calls
it after checking the tools. The sign-off took 19 minutes on 8 cores in that run, most of it in the
whole-circuit runs and the trim search.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells: array_column, bias_dac, integrator (ota, trim_array, reset_switch), comparator, bias_mirror |
| netlist/ | SPICE above the leaves: switch_array and the macro top, typed out by the Tcl script beside each |
| rtl/ | the sequencer and decoders in SystemVerilog, and the d_cosim wrapper |
| benches/ | ngspice decks and the trim search (Tcl) |
| software/ | Tcl test software: counts to currents and four-condition cancellation |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| tests/ | tcltest cases, the reset test, and cited fixtures |
| doc/ | datasheet, design notes, review table and plots |
