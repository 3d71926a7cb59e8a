# Typical-code read at 250 mV, attempt c: corner-dependent terms removed

## Design

Attempt b left three terms besides the MIM spread that change from corner to corner: the reset
pedestal, the comparator's offset and delay, and leakage into BUS at 70 C. Each was measured at every
corner with its block bench, and the pedestal, the only large one, was removed.

- The reset switch M1 (nfet_01v8_lvt, L 0.15) is now W 1.0 um, with a dummy (W 0.42) whose drain and
  source are both on BUS. An inverter in the cell turns the dummy on as M1 turns off, so the dummy takes
  back the channel charge that M1 leaves on BUS.
- The trim array's series-node switch MMID gets a dummy of its own kind and size on TOP, turned on by
  an inverter of RST in the trim array.
- With the pedestal gone, the fixed plate is sized again by the rule of attempt b, now 4.905 um
  (51.1 fF at tt), so that the ss and ff reads are centred.

The reset_switch cell gains a VDD pin. The integrator's own ports are unchanged.

## Sizing the dummies

Exploratory runs of the ramp bench, with ideal switches put in for one or both reset devices, showed
that MMID makes about half of the pedestal, so a dummy on M1 alone could not remove it. A dummy takes
its full channel charge from BUS, while a switch leaves about half of its own there (MMID about two
thirds, part of it through the series node), and no dummy can be smaller than the kit's least width.
M1's width was therefore set so that the two minimum dummies balance M1 and MMID together. Pedestal at
code 8 with the 4.85 um plate of attempt a:

| Reset devices | tt | ss | ff |
|---|---|---|---|
| M1 W 0.42 and MMID, no dummies (attempt a) | 9.66 mV | 5.59 mV | 15.53 mV |
| Both ideal switches (floor of the method) | -1.03 mV | -0.81 mV | -1.40 mV |
| M1 ideal, MMID real | 3.21 mV | | |
| M1 real, MMID ideal | 4.53 mV | | |
| M1 W 0.42 with its dummy, MMID without | 1.18 mV | 0.30 mV | 2.58 mV |
| M1 W 0.42, both dummies | -7.12 mV | -4.77 mV | -10.14 mV |
| M1 W 0.84, both dummies | -2.46 mV | -1.69 mV | -3.27 mV |
| M1 W 1.0, both dummies (chosen) | -0.68 mV | -0.52 mV | -0.62 mV |
| M1 W 1.26, both dummies | 2.37 mV | 1.43 mV | 4.09 mV |

The floor comes from extrapolating the ramp back to the release edge while BUS is still settling, and
no switch charge is in it.

## Terms before and after

Before is the design of attempt b and after is this attempt, both at code 8. A share is of the 0.3 V
swing or of the 100 pA read, with the sign that it gives the read.

| Term | Bench and figure | tt | ss | ff |
|---|---|---|---|---|
| Reset pedestal, before | integrator_ramp, pedestal_mv | 9.21 mV (+3.1%) | 5.35 mV (+1.8%) | 14.76 mV (+4.9%) |
| Reset pedestal, after | integrator_ramp, pedestal_mv | -0.67 mV (-0.22%) | -0.52 mV (-0.17%) | -0.57 mV (-0.19%) |
| OTA offset in reset, before and after | integrator_ramp, offset_in_reset_mv | 0.003 mV | 0.005 mV | -0.001 mV |
| Comparator offset, no mismatch | comparator, offset_mv | -0.15 mV (+0.05%) | -0.11 mV (+0.04%) | -0.21 mV (+0.07%) |
| Comparator decision at 1 mV | comparator, delay_ns | 12.9 ns | 17.7 ns | 10.1 ns |
| Integrator's own leakage from BUS, before | leakage, integrator_leakage_pa | 0.003 pA | 0.001 pA | 0.21 pA (+0.21%) |
| Integrator's own leakage from BUS, after | leakage, integrator_leakage_pa | 0.009 pA | 0.004 pA | 0.57 pA (+0.55%) |
| Array leakage into BUS, all switches off | leakage, leakage_floor_pa | 0.021 pA | 0.011 pA | 1.15 pA |

- The comparator cell is not changed by this attempt, and its figures are the same in the runs before
  and after. Its decision on the falling clock edge is sampled by the logic half a cycle later, so a
  delay under 500 ns never reaches the count.
- The array's leakage is part of the current that the whole bench reads against, so it makes no error.
  The integrator's own paths into BUS are not, and they read as extra detector current. The two
  dummies and the wider M1 add junction area on BUS, which raises this term at ff from 0.21 pA to
  0.57 pA. It is the largest corner-dependent term left after the MIM spread.

## Results

Condition 4 at 100 pA and 250 mV, trim code 8, on the schematic. The signed error is the read current
over the array current, less one.

| Corner | count4 | Array current | Read current | read_error_pct | Signed | Predicted |
|---|---|---|---|---|---|---|
| tt | 198 | 100.06 pA | 98.18 pA | 1.88 | -1.88% | -2.2% |
| ss | 235 | 100.03 pA | 82.72 pA | 17.30 | -17.30% | -17.2% |
| ff | 161 | 103.06 pA | 120.75 pA | 17.16 | +17.16% | +17.2% |

The worst corner is ss at 17.30%, 5.3 points over the specification's 12% and 1.3 points better than
attempt b. What is left is the kit's MIM spread: Cf at code 8 is 66.0, 78.1 and 55.0 fF at tt, ss and
ff, so a read that scales as 1/Cf spans -15.5% to +20.0% about tt, and centring leaves about 17% at
either end. Every other row of the whole bench holds: timeout_flag 1 at every corner,
column_float_mv 0.33, 0.47 and 0.32 mV (tt, ss, ff), and supply_ua 6.42 uA at tt.

Other figures of this design:

| Corner | cf_code0_ff | cf_code15_ff | bit_weight_error_pct | pm_reset_deg | pm_integrate_deg | dc_gain_db |
|---|---|---|---|---|---|---|
| tt | 51.20 | 78.88 | 5.48 | 69.4 | 82.2 | 72.1 |
| ss | 59.24 | 94.59 | 4.26 | 71.0 | 82.1 | 73.9 |
| ff | 43.68 | 64.87 | 5.47 | 67.5 | 82.3 | 68.8 |

The trim-range rows hold (code 15 at ff 3.0 fF above the 61.9 fF target, code 0 at ss 2.7 fF below
it), and so does integrator_cf_typical at 66.0 fF. The column bench was not run on this design.

## Commands

    signoff sim signoff/birch_sieve.toml whole --corner tt -j 1 --out build/runs/whole_c_tt
    signoff sim signoff/birch_sieve.toml whole --corner ss -j 1 --out build/runs/whole_c_ss
    signoff sim signoff/birch_sieve.toml whole --corner ff -j 1 --out build/runs/whole_c_ff
    signoff sim signoff/birch_sieve.toml trim_range --corner CORNER -j 1 --out build/runs/trim_range_c_CORNER
    signoff sim signoff/birch_sieve.toml integrator_ramp --corner CORNER -j 1 --out build/runs/integrator_ramp_c_CORNER
    signoff sim signoff/birch_sieve.toml leakage --corner CORNER -j 1 --out build/runs/leakage_c_CORNER
    signoff sim signoff/birch_sieve.toml comparator --corner CORNER -j 1 --out build/runs/comparator_c_CORNER
    signoff sim signoff/birch_sieve.toml stability --corner CORNER -j 1 --out build/runs/stability_c_CORNER

The before figures come from the same benches with --out build/runs/integrator_ramp_b_CORNER,
build/runs/leakage_b_CORNER and build/runs/comparator_a_CORNER. The three whole runs were started
together, and CORNER is tt, ss and ff in turn. The sizing runs were plain `ngspice -b` runs of the ramp
bench's decks from attempt a with the cell netlist edited, in build/runs/debug_pedestal, and are
not kept in the project.

## As landed, on the extracted integrator

The design of this attempt landed with the array resized for the drawn cell. The extraction adds about
5% to the array, so the test software's Cf became 50 fF + 2.0 fF x TRIM and the fixed plate 4.755 um,
the largest that keeps Cf at code 8 within the 67 fF of the project row integrator_cf_typical at tt.
The CI run of commit 3878e82 on a clean clone (`bash .ci/run`) gives, on the extracted integrator:

| Corner | count4 | Array current | Read current | read_error_pct | Signed |
|---|---|---|---|---|---|
| tt | 200 | 100.06 pA | 99.00 pA | 1.06 | -1.06% |
| ss | 235 | 100.03 pA | 84.26 pA | 15.77 | -15.77% |
| ff | 163 | 103.06 pA | 121.47 pA | 17.86 | +17.86% |

This is the best figure of the three attempts on the design as it stands, 17.9% at ff, and the row
stays pending. The pedestal on the extraction is 0.08, 0.05 and 0.75 mV at tt, ss and ff, and the
integrator's own leakage from BUS at ff is 1.0 pA, against 0.57 pA on the schematic.

