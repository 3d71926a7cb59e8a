# Birch-sieve datasheet

Birch-sieve reads the dark current of one detector of a 16 x 16 infrared array at a time, from 5 pA to
100 pA, with the detector held at a reverse bias of 50 mV to 250 mV in 50 mV steps. It is a SKY130
macro on a single 1.62 V to 1.98 V supply, for 0 C to 70 C. A read is a count of 1 MHz cycles for the
integrator to rise 0.3 V, and four reads with the selects disabled in turn let the test software remove
the leakage of the switch array.

Figures below are from the CI run of commit 3878e82 on a clean clone (2026-12-24), the run named in the
README's results table, with the kit's models. The integrator is simulated from its Magic extraction and
every other block from its schematic. The count, trim code and residual gain are from that run's whole
and trim logs. The README's table gives the same rows on the schematic alone.

## Operation

A measurement starts whenever the sequencer is idle or a pin changes. At that clock edge every pin is
latched (address, disables, STEP, TRIM and TIMEOUT). One cycle follows with every select off, then 16
cycles of integrator reset with the new selects applied, and then the count runs from the reset release
until the comparator reports OUT above VTH or the count reaches the timeout. DONE is a one-cycle strobe
with COUNT, COND and TIMED_OUT valid. A pin change at any time before DONE restarts the measurement, so
a result always belongs to the pins that COND reports.

| Condition | ROW_DIS | COL_DIS | COND | Current into BUS |
|---|---|---|---|---|
| 1 | 1 | 1 | 0 | n L_c |
| 2 | 1 | 0 | 1 | (n-1) L_c + (n-1) L_r + L_r,sel + J |
| 3 | 0 | 1 | 2 | n L_c |
| 4 | 0 | 0 | 3 | (n-1) L_c + (n-1) L_r + J + I_D |

L_c is the leakage of one off column switch, L_r that of one off row switch, J that of the selected
column line, and n = 16. The test software forms I_D = I4 - k I3 - k I2 + k^2 I1 with k = 15/16, which
leaves I_D plus J/16 and a small row-leakage difference, and removes leakage common to every condition
to 1/256 of itself.

A count converts to a current as I = Cf x 0.3 V / (COUNT x 1 us) x G, with Cf = 50 fF + 2.0 fF x TRIM
and G the residual gain that production trim records (the applied 100 pA over the trimmed read). A condition that times out is an upper bound,
never a current. It enters I_D as zero and flags the result, with the bound that it allows. Below about
60 C conditions 1 and 3 carry only femtoamps and time out at every timeout code, so conditions 1 to 3
run at the 32768-cycle timeout and a read takes at least 98 ms a detector and step.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V | one supply for analog and logic |
| VREF | in | 1.0 V | top of the bias string |
| IREF | in | 1 uA into the pin | bias reference |
| VTH | in | VSTEP + 0.300 V | comparator threshold, from the bench |
| CLK | in | 1 MHz | sequencer clock; the comparator evaluates on its falling edge |
| RST_N | in | logic | asynchronous reset, released synchronously |
| ROW[3:0], COL[3:0] | in | logic | detector address, PIX index = 16 ROW + COL |
| ROW_DIS, COL_DIS | in | logic | select disables that give the four conditions |
| STEP[2:0] | in, static | logic | reverse bias 50 mV x STEP, 1 to 5 specified |
| TRIM[3:0] | in, static | logic | Cf = 50 fF + 2.0 fF x TRIM, typical code 8 |
| TIMEOUT[1:0] | in, static | logic | 64, 1024, 8192 or 32768 cycles |
| PIX[255:0] | analog | 0 V to 1 V | detector pads, row-major |
| DETCOM | analog out | 0.40 V | detector common |
| COUNT[15:0] | out | logic | cycles from reset release to the comparator decision |
| COND[1:0] | out | logic | the condition of the result, as latched |
| TIMED_OUT | out | logic | the count reached the timeout, and COUNT holds the timeout |
| DONE | out | logic | one-cycle strobe when the outputs are valid |

## Characteristics

| Parameter | Condition | tt | ss | ff | Unit |
|---|---|---|---|---|---|
| Count for 100 pA | 250 mV, TRIM 8 | 200 | 235 | 163 | cycles |
| Read error at 100 pA | 250 mV, TRIM 8, against the current delivered to BUS | -1.06 | -15.8 | +17.9 | % |
| Production trim code | 100 pA, 250 mV, count nearest 180 | 5 (182 cycles, residual gain 1.011) | | | |
| Read error after trim | 50 mV, trimmed code and residual gain | 0.05 | | | % |
| Column node from the ideal tap | 100 pA, worst of 20 mismatch samples | 4.49 | 4.46 | 4.52 | mV |
| Detector bias from the step | 100 pA, worst of 20 mismatch samples | 5.83 | 5.81 | 5.86 | mV |
| Column lines from their level | end of each reset, worst line | 0.33 | 0.47 | 0.32 | mV |
| Leakage into BUS, every switch off | | 0.021 | | | pA |
| Integrator phase margin, reset | TRIM 15, worse of conditions 1 and 4 | 68.6 | 70.1 | 66.9 | deg |
| Integrator phase margin, integrating | TRIM 15, worse of conditions 1 and 4 | 82.2 | 82.0 | 82.4 | deg |
| Drawn integrator alone, reset | TRIM 15, 76 fF bus of condition 1 | 68.9 | 70.3 | 67.2 | deg |
| OTA DC gain | | 72.1 | 73.9 | 68.8 | dB |
| Effective Cf | TRIM 0 | 50.6 | 58.3 | 43.3 | fF |
| Effective Cf | TRIM 8 | 66.7 | 78.4 | 55.8 | fF |
| Effective Cf | TRIM 15 | 80.5 | 95.9 | 66.6 | fF |
| Worst trim bit from its binary weight | | 7.9 | 7.7 | 8.6 | % |
| Reset pedestal | TRIM 8 | 0.08 | 0.05 | 0.75 | mV |
| Comparator offset | worst of 20 mismatch samples | -1.62 | | | mV |
| Comparator decision | 1 mV overdrive | 12.9 | 17.7 | 10.1 | ns |
| Supply current | reading 100 pA | 6.4 | | | uA |

The reset pedestal at ss and ff is from `signoff sim signoff/birch_sieve.toml integrator_ramp --corner
CORNER` on the same design (commit b2f3d0e), since the sign-off runs that bench at tt alone. The drawn
cell's own figures come from signoff/integrator.toml in the same CI run.

The read error at the typical code is large at ss and ff because the kit's MIM capacitance moves by
about +18% and -16% at its corners, which only trim removes. The fixed plate is sized so that the two
corners err as evenly as the 67 fF limit on Cf at code 8 allows. The specification's 12% at every corner
is not met. Three attempts are recorded in doc/attempts, and the row stands on the pending list as out
of reach.

The integrator noise has not been estimated yet. ngspice has no periodic noise analysis, so the
estimate will come from .noise on the integrator in each phase.

## Layout

The integrator is one Magic cell of 74.9 um x 47.1 um (3528 um2), drawn by layout/integrator.tcl. The OTA
is on the left, with its input pair interdigitated over two rows and dummies at both ends. The trim
array is on the right: nine equal unit plates on a common centroid inside a ring of 16 dummy plates,
the fixed plate beside them, and the bottom-plate switches below. The reset switch and its dummy sit in
the channel between the two, beside BUS. The rest of the macro is not drawn yet, so its area is not
known.

![Drawn integrator](plots/integrator_layout.png)

## Curves

![Whole-circuit read](plots/whole_read.png)

The whole circuit at tt reading 100 pA at 250 mV with TRIM 8. OUT rises from the step level after the
reset release until it crosses VTH, DONE follows within two cycles, and the next measurement starts.

![Loop gain](plots/loop_gain.png)

Loop gain of the integrator at TRIM 15 and tt, in reset and while integrating, with the array in
condition 1 (lightest bus) and condition 4.

Both plots were made by `python3 doc/plots/plots.py` from the tt decks of `signoff run` on commit
400aa0d, on the first cut's schematic, before the array and the reset switch changed. The layout
picture is made by `$PYTHON_EXE doc/plots/layout.py` from build/layout/integrator.gds.

## Test software

software/birch_sieve.tcl (package birch_sieve) converts counts to currents and forms I_D from the four
records of a detector. Each record holds the COND, COUNT and TIMED_OUT that the macro returned. It
rejects a garbled or missing count, a COND other than the one requested, and a timed-out condition
handed in as a current, each with its own error code.
