# Crossings of the ranges

The sign-off corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, resistors and MIM high) and ff (1.98 V,
70 C, resistors and MIM low). We ran each block's shortest bench once more at the crossings that those
three corners leave out, on the extracted integrator with every other block on its schematic. The
corners are in crossings/crossings.toml and the runs are made by `make crossings`, outside CI. Every run
is nominal, with no mismatch sample (`--samples 0`).

The figures below come from `make crossings` on commit 9d58bb9 (each corner's logs in
build/crossings/CORNER). The reference sink came later, and its two rows come from its own deck run
alone at each crossing (`signoff sim crossings/crossings.toml reference --corner CORNER --samples 0`) with
the deck, mirror and sink of commit 1dda840, which are those of 87ae400 unchanged.

| Crossing | Process | Supply | Temperature | Resistors and MIM |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | 0 C | high |
| ss_hot | ss | 1.62 V | 70 C | high |
| ff_hot_low_supply | ff | 1.62 V | 70 C | low |
| ff_cold | ff | 1.98 V | 0 C | low |
| ss_passives_low | ss | 1.62 V | 0 C | low |
| ff_passives_high | ff | 1.98 V | 70 C | high |

Slow and cold at 1.62 V is the ss sign-off corner itself, so the slow, cold crossing is taken at the
high supply.

## Figures

| Figure | Limit | ss_cold_high_supply | ss_hot | ff_hot_low_supply | ff_cold | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|
| Phase margin in reset, code 15 (deg) | at least 55 | 70.1 | 69.7 | 66.8 | 67.1 | 67.4 | 69.6 |
| Phase margin integrating, code 15 (deg) | at least 55 | 82.0 | 82.1 | 82.4 | 82.2 | 82.3 | 82.0 |
| OTA DC gain (dB) | at least 66 | 74.0 | 68.3 | 68.8 | 72.5 | 73.9 | 68.8 |
| Cf at code 15 (fF) | at least 61.9 | 95.8 | 94.8 | 66.6 | 67.3 | 67.3 | 94.9 |
| Cf at code 0 (fF) | at most 61.9 | 58.3 | 57.7 | 43.3 | 43.7 | 43.7 | 57.7 |
| Worst trim bit from its weight (%) | at most 10 | 6.5 | 5.9 | 8.9 | 8.4 | 9.5 | 6.7 |
| Cf at code 8, from the ramp (fF) | | 78.4 | 77.6 | 55.8 | 56.4 | 56.3 | 77.6 |
| Reset pedestal (mV) | | 0.55 | -0.06 | -0.71 | 0.92 | -0.12 | 0.41 |
| Column node from the tap, nominal (mV) | at most 8 | 0.19 | 0.19 | 0.25 | 0.24 | 0.24 | 0.19 |
| Detector bias from the step, nominal (mV) | at most 8 | 0.11 | 0.12 | 0.14 | 0.13 | 0.13 | 0.12 |
| Bias with a row neighbour shorted (mV) | at most 8 | 2.28 | 1.10 | 1.16 | 2.34 | 1.00 | 2.41 |
| Comparator decision at 1 mV (ns) | at most 100 | 13.8 | 18.0 | 12.9 | 9.7 | 18.2 | 9.8 |
| Comparator offset, nominal (mV) | | -0.23 | -0.08 | -0.02 | -0.26 | -0.12 | -0.19 |
| Comparator supply (uA) | | 0.34 | 0.31 | 0.34 | 0.36 | 0.28 | 0.47 |
| Array leakage into BUS, all off (pA) | | 0.011 | 1.15 | 1.15 | 0.011 | 0.011 | 1.15 |
| Integrator's own leakage from BUS (pA) | | 0.014 | 0.98 | 1.04 | 0.014 | 0.014 | 1.04 |
| Reference sink from IREF/8192, nominal (%) | within 3 | 0.83 | -1.05 | -0.79 | 1.29 | -0.25 | -0.23 |
| Steered-away sink's channel leakage into BUS (pA) | within 0.05 | 0 | 0 | 1.6e-7 | 0 | 0 | 1.6e-7 |

Every block works at every crossing, and every row that holds at all three sign-off corners holds here.
The nominal sink stays within -1.05% (ss_hot) and +1.29% (ff_cold) of IREF/8192. The 3% row itself
judges 20 mismatch samples at the sign-off corners, and was not run with samples at the crossings.
The closest is the bit-weight row at ss_passives_low (9.5% against 10%), where the transistors are slow
and the MIM plates small, so the bit-0 series node's fixed wiring weighs most.

The rows that the specification sets at the typical corner alone are printed by the same benches but do
not apply here. The leakage floor (at most 0.05 pA) reads 1.15 pA at 70 C, as the hot leakage that the
reads at ff already carry. The effective Cf at code 8 (55 fF to 67 fF) moves with the MIM corner, as it
does at ss and ff, and production trim removes it.
