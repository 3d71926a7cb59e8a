# Typical-code read at 250 mV, attempt a: largest plates on a common centroid

## Design

The feedback array is one 50 fF plate (4.85 um square) and four binary bits built from equal 3.7 fF unit
plates (1.21 um square). Bit 3 is four units, bit 2 two, bit 1 one, and bit 0 two units in series, so the
nominal Cf is 50 fF + 1.85 fF x TRIM. The units sit on a common centroid inside a ring of dummy plates.
This is the array of commit ac3c502, and it was run as it stands.

The fixed part is a single plate because the kit's MIM model, C = Ca (w + dw)(l + dw), spreads a large
plate least. The bits are equal units so that their weights hold at every cap corner, and a unit is as
large as a nine-unit common centroid beside the 50 fF plate allows.

| Plate | tt | ss (cap high) | ff (cap low) |
|---|---|---|---|
| 4.85 um fixed plate | 50.0 fF | 57.9 fF (+15.8%) | 42.8 fF (-14.3%) |
| 1.21 um unit | 3.70 fF | 4.72 fF (+27.6%) | 2.85 fF (-23.0%) |

## Results

Condition 4 at 100 pA and 250 mV, trim code 8, on the schematic. The read error is signed here (read
current over the current the array delivers to BUS, less one), while the bench prints its magnitude.

| Corner | count4 | Array current | Read current | read_error_pct | Signed |
|---|---|---|---|---|---|
| tt | 188 | 100.06 pA | 103.40 pA | 3.34 | +3.34% |
| ss | 226 | 100.03 pA | 86.02 pA | 14.01 | -14.01% |
| ff | 150 | 103.06 pA | 129.60 pA | 25.75 | +25.75% |

The row misses at ss by 2.0 points and at ff by 13.7 points, and the worst corner is ff at 25.75%. Every
other row of the whole bench holds at every corner: timeout_flag 1, column_float_mv 0.33, 0.47 and
0.32 mV (tt, ss, ff), and supply_ua 6.42 uA at tt.

Block figures at code 8 that explain the reads:

| Corner | Cf, trim_range | Cf, integrator_ramp | Reset pedestal | Pedestal over the 0.3 V swing |
|---|---|---|---|---|
| tt | 64.88 fF | 64.81 fF | 9.63 mV | 3.2% |
| ss | 76.83 fF | 76.81 fF | 5.58 mV | 1.9% |
| ff | 54.16 fF | 54.07 fF | 15.47 mV | 5.2% |

The test software takes Cf as 64.8 fF at code 8, so the MIM spread alone reads -15.7% at ss and +19.6%
at ff. The reset pedestal shortens the swing to threshold and adds its own share, which is largest at
ff, where the read is already high.

## Commands

    signoff sim signoff/birch_sieve.toml whole --corner tt -j 1 --out build/runs/whole_a_tt
    signoff sim signoff/birch_sieve.toml whole --corner ss -j 1 --out build/runs/whole_a_ss
    signoff sim signoff/birch_sieve.toml whole --corner ff -j 1 --out build/runs/whole_a_ff
    signoff sim signoff/birch_sieve.toml trim_range --corner CORNER -j 1 --out build/runs/trim_range_CORNER
    signoff sim signoff/birch_sieve.toml integrator_ramp --corner CORNER -j 1 --out build/runs/integrator_ramp_a_CORNER

The three whole runs were started together, and CORNER is tt, ss and ff in turn.
