# Typical-code read at 250 mV, attempt b: fixed plate sized to centre ss and ff

## Design

The fixed plate grows from 4.85 um to 5.02 um square (50.0 fF to 53.5 fF at tt), and the bits are
unchanged. The test software still takes Cf as 50 fF + 1.85 fF x TRIM, so the drawn array now sits
3.5 fF above the value that the counts are converted with.

## Why

In attempt a the read at code 8 was -14.0% at ss and +25.7% at ff. The MIM spread makes the read scale
as the inverse of Cf, and the reset pedestal adds most at ff, so the two corners are not symmetric
about zero. A gain common to all corners can only move both reads together, and the smallest worst
corner comes when the ss read is as far below the current as the ff read is above it.

The typical code cannot do this, because the test software's nominal Cf follows the code. From the
trim-range figures of attempt a and the pedestals, codes 0, 8 and 15 read as follows:

| Code | tt | ss | ff |
|---|---|---|---|
| 0 | +4.5% | -11.4% | +25.0% |
| 8 | +3.3% | -14.0% | +25.7% |
| 15 | +2.9% | -15.3% | +26.4% |

The fixed plate can. Each corner's read was scaled by the swing capacitance of attempt a (Cf at code 8
less the pedestal charge over 0.3 V) over the same with the plate grown by the kit's expression,
C = Ca (w + dw)(l + dw) with Ca 2.00, 2.23 and 1.78 fF/um^2 and dw 0.150, 0.245 and 0.055 um at tt,
ss and ff.

| Plate | tt | ss | ff | Code 0 at ss |
|---|---|---|---|---|
| 4.85 um | +3.3% | -14.0% | +25.7% | 57.9 fF |
| 5.00 um | -1.4% | -17.8% | +19.6% | 61.4 fF |
| 5.02 um | -2.0% | -18.3% | +18.8% | 61.8 fF |
| 5.03 um (centred) | -2.4% | -18.5% | +18.4% | 62.1 fF |

We chose 5.02 um. The exact centre, 5.03 um, would put code 0 at ss above the 61.9 fF trim target,
and the two differ in the worst read by 0.3 points.

## Results

Condition 4 at 100 pA and 250 mV, trim code 8, on the schematic. The signed error is the read current
over the array current, less one.

| Corner | count4 | Array current | Read current | read_error_pct | Signed | Predicted |
|---|---|---|---|---|---|---|
| tt | 199 | 100.06 pA | 97.69 pA | 2.37 | -2.37% | -2.0% |
| ss | 238 | 100.03 pA | 81.68 pA | 18.35 | -18.35% | -18.3% |
| ff | 159 | 103.06 pA | 122.26 pA | 18.63 | +18.63% | +18.8% |

The worst corner is ff at 18.63%, 6.6 points over the specification's 12% and 7.1 points better than
attempt a. Every other row of the whole bench holds: timeout_flag 1 at every corner, column_float_mv
0.33, 0.47 and 0.32 mV (tt, ss, ff), and supply_ua 6.42 uA at tt.

The first ss run (whole_b_ss) read 100% with COND 0. Its condition-4 count of 238 runs to 260.2 us,
past the bench's change to condition 1 at 260 us, so the measurement restarted and the judged DONE was
condition 1's. The bench now changes at 290 us and stops at 380 us (commit 7158db4), and ss was run
again as whole_b2_ss. The tt and ff runs were made with the earlier timing, under which condition 4
had finished long before the change, so their condition-4 figures are those of the present bench.

Block figures of this design:

| Corner | cf_code0_ff | cf_code8_ff | cf_code15_ff | bit_weight_error_pct | Cf, integrator_ramp | Pedestal |
|---|---|---|---|---|---|---|
| tt | 53.48 | 68.34 | 81.19 | 5.40 | 68.28 fF | 9.21 mV |
| ss | 61.85 | 80.76 | 97.21 | 3.79 | 80.74 fF | 5.35 mV |
| ff | 45.71 | 57.19 | 67.12 | 5.27 | 57.11 fF | 14.76 mV |

The trim-range rows hold, trim_range_low at ss by only 0.05 fF. The project row integrator_cf_typical
(Cf at code 8 at tt, 55 fF to 67 fF) is missed by 1.28 fF at 68.28 fF.

## Commands

    signoff sim signoff/birch_sieve.toml whole --corner tt -j 1 --out build/runs/whole_b_tt
    signoff sim signoff/birch_sieve.toml whole --corner ss -j 1 --out build/runs/whole_b_ss
    signoff sim signoff/birch_sieve.toml whole --corner ff -j 1 --out build/runs/whole_b_ff
    signoff sim signoff/birch_sieve.toml whole --corner ss -j 1 --out build/runs/whole_b2_ss
    signoff sim signoff/birch_sieve.toml trim_range --corner CORNER -j 1 --out build/runs/trim_range_b_CORNER
    signoff sim signoff/birch_sieve.toml integrator_ramp --corner CORNER -j 1 --out build/runs/integrator_ramp_b_CORNER

The first three were started together, and CORNER is tt, ss and ff in turn.
