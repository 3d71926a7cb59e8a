# Birch-sieve datasheet

Birch-sieve reads the dark current of one detector of a 16 x 16 infrared array at a time, from 5 pA to
100 pA, with the detector held at a reverse bias of 50 mV to 250 mV in 50 mV steps. It is a SKY130
macro on a single 1.62 V to 1.98 V supply, for 0 C to 70 C. A read is a count of 1 MHz cycles for the
integrator to rise 0.3 V, and four reads with the selects disabled in turn let the test software remove
the leakage of the switch array. A reference read counts a known current, IREF/8192 from an on-chip
sink, so that the test software can convert every read against it without knowing the absolute Cf.

Figures below are from the CI run of commit 1d87b53 on a clean clone (`bash .ci/run`, 2026-12-25), with
the kit's models, unless a figure names another run. The CI run of commit 848c9d6, in which the whole
bench also runs the model and the agree bench is gone, gave the same figure for every row and the same
counts, errors and supply current in the whole bench at every corner. In that run the integrator is simulated from its
Magic extraction and every other analog block from its schematic. Each figure says whether it comes
from transistors (with the extracted integrator), from the real-number model, or from the logic's RTL
and flow.

## Operation

A measurement starts whenever the sequencer is idle or a pin changes. At that clock edge every pin is
latched (address, disables, REF, STEP, TRIM and TIMEOUT). One cycle follows with every select off, then 16
cycles of integrator reset with the new selects applied, and then the count runs from the reset release
until the comparator reports OUT above VTH or the count reaches the timeout. DONE is a one-cycle strobe
with COUNT, COND, REFERENCE and TIMED_OUT valid. A pin change at any time before DONE restarts the measurement, so
a result always belongs to the pins that COND reports.

| Condition | ROW_DIS | COL_DIS | COND | Current into BUS |
|---|---|---|---|---|
| 1 | 1 | 1 | 0 | n L_c |
| 2 | 1 | 0 | 1 | (n-1) L_c + (n-1) L_r + L_r,sel + J |
| 3 | 0 | 1 | 2 | n L_c |
| 4 | 0 | 0 | 3 | (n-1) L_c + (n-1) L_r + J + P + I_D |

L_c is the leakage of one off column switch, L_r that of one off row switch into a pixel floating at
the 100 pA level, L_r,sel that of the selected pixel's switch at its own level, J that of the selected
column line, P that of the selected pixel's node once its switch is on, and n = 16. The test software
forms I_D = I4 - k I3 - k I2 + k^2 I1 with k = 15/16, which leaves I_D + P + J/16 + (n-1)/n (L_r -
L_r,sel) and removes leakage common to every condition (the integrator's own) to 1/256 of itself.
At ff and 70 C the block decks give L_c 0.072 pA, L_r 0.041 pA, J 1.36 pA and P 0.072 pA at 250 mV, so
the residue at a 5 pA detector is about 0.2 pA.

A count converts to a current as I = Cf x 0.3 V / (COUNT x 1 us) x G, with Cf = 50 fF + 2.0 fF x TRIM
and G the residual gain that production trim records (the applied 100 pA over the trimmed read). A condition that times out is an upper bound,
never a current. It enters I_D as zero and flags the result, and the software returns the interval
that the timed-out conditions allow (error_low to error_high, each condition lying between zero and its
bound). Below about 60 C conditions 1 and 3 carry only femtoamps and time out at every timeout code, so
conditions 1 to 3 run at the 32768-cycle timeout.

### Reference read

With REF high a measurement is a reference read. Every row and column select is off and every column
line clamped, as in condition 1, and the reference sink is switched onto BUS. The sink takes a second
branch of the bias mirror (2 uA) through a PMOS and an NMOS divider built of equal units to IREF/8192,
122.07 pA at IREF 1 uA, and runs into VCLAMP whenever it is not on BUS, so it never starves and its
node never floats. The result carries REFERENCE high and COND 0. Because the reference and every other
read integrate on the same Cf at the same trim code and step, a current follows from the ratio of counts:

    I = (I_ref + I1) x COUNT_ref / COUNT

I_ref is IREF/8192 at the IREF that the tester applies, COUNT_ref the reference read's count and I1
condition 1's current at the same code and step, which the reference read carries as well. When condition
1 times out at 32768 cycles it enters as zero, and its bound, I_ref x COUNT_ref / (32768 - COUNT_ref),
about 0.5 pA, widens the interval. A condition 1 timed out at a shorter code says nothing about I1, so
the test software refuses it. One reference read serves every read at its code and step.

The sink carries picoamps into stacks of long devices, so it settles slowly. It comes within 1% of its
final current 2.1 ms to 2.2 ms after the supply ramps up, and after a change from step 0 to step 5 it
reads 2.4% to 2.8% high after 20 us, 1.0% to 1.2% after 100 us, 0.6% after 200 us and 0.1% after 600 us
at tt, ss and ff (`signoff sim signoff/birch_sieve.toml sink_settle --corner CORNER`, the deck
benches/sink_settle.sp, outside CI). A reference read should therefore follow power-up by 3 ms and a
step change by 0.6 ms, or be taken after the step's other reads.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V | one supply for analog and logic |
| VREF | in | 1.0 V, 25 uA | top of the bias string (20 x 2.0 kOhm), not in the supply current |
| IREF | in | 1 uA into the pin | bias reference, not in the supply current |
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
| REF | in | logic | reference read: the sink on BUS, selects as in condition 1 |
| COUNT[15:0] | out | logic | cycles from reset release to the comparator decision |
| COND[1:0] | out | logic | the condition of the result, as latched |
| REFERENCE | out | logic | the result is a reference read, as latched |
| TIMED_OUT | out | logic | the count reached the timeout, and COUNT holds the timeout |
| DONE | out | logic | one-cycle strobe when the outputs are valid |

## Timing

| Step | Cycles | Note |
|---|---|---|
| Pin latch | 1 | any pin change restarts from here |
| Every select off | 1 | column switch and clamp never on together |
| Integrator reset | 16 | the new selects are applied |
| Count | COUNT | 182 at 100 pA after trim, up to the timeout |
| Result | 2 | DONE one edge after the decision |

A read at 100 pA therefore takes about 200 us, and a reference read at the typical code 0.19 ms at tt
and 0.22 ms at ss (DONE 24 cycles after the count of 163 or 192). It is needed once for each trim code
and step. The tester sets the pins of the next read as soon as it
sees DONE, and takes the next DONE, checking that COND and REFERENCE report what it set. That DONE
belongs to the new pins: the measurement that follows a DONE needs at least 18 cycles, and the pin
change restarts it. Only a DONE at the first clock edge after a change can still carry the old pins,
because the pins pass a one-cycle register, so a tester that changes pins at other times skips a DONE
that rises within one cycle of the change. Nothing else is dropped, so a four-condition measurement at
tt, with conditions 1 to 3 timed out at 32768 cycles, takes 3 x 32.8 ms plus the condition-4 read, about
99 ms a detector and step. At ff conditions 1 and 3 count (about 15,000 cycles), so a measurement is
shorter there.

## Characteristics

Corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, MIM high) and ff (1.98 V, 70 C, MIM low). Source T is
transistors with the extracted integrator, M the real-number model, L the logic (RTL in Icarus, or the
OpenROAD flow).

| Parameter | Condition | tt | ss | ff | Unit | Source |
|---|---|---|---|---|---|---|
| Count for 100 pA | 250 mV, TRIM 8 | 200 | 235 | 163 | cycles | T |
| Reference read count | REF, 250 mV, TRIM 8 | 163 | 192 | 136 | cycles | T |
| Read error at 100 pA, referenced | 250 mV, TRIM 8, nominal I_ref, I1 as zero, against the current delivered to BUS | 0.57 | 0.30 | 1.18 | % | T |
| Read error at 100 pA, nominal Cf | as above, converted with the nominal Cf | 1.06 | 15.8 | 17.9 | % | T |
| Reference sink from IREF/8192 | BUS at 0.45 V and 0.65 V, worst of 20 mismatch samples | 2.18 | -2.27 | -2.00 | % | T, block deck |
| Steered-away sink into BUS, channel | sink on VCLAMP, 5 mV either side of BUS | | | 1.6e-7 | pA | T, block deck |
| Production trim code | model search at 100 pA, 250 mV | 5 | | | | M |
| Residual gain | applied 100 pA over the whole-circuit read at the code | 1.011 | | | | T |
| Read error after trim | 100 pA at 50 mV, residual gain applied | 0.05 | | | % | T |
| Model count against the whole circuit | 100 pA, 250 mV, TRIM 8 | 0.5 | 0.0 | 0.0 | % | M, T |
| I_D error after trim on I_D | 5 pA to 100 pA, 50 mV to 250 mV, 100 pA neighbours, share of 1 pA + 5% | | | 0.16 | | M |
| I_D at 5 pA | 250 mV, as above | | | 5.20 | pA | M |
| I_D change between TRIM 0 and 15 | gain-corrected, share of 1 pA + 5% | | | 0.090 | | M |
| 1 pA detector read | four conditions, 250 mV, trimmed | 1.076 | | | pA | M |
| Column node from the ideal tap | 100 pA, worst of 20 mismatch samples | 5.35 | 5.40 | 5.34 | mV | T |
| Detector bias from the step | 100 pA, worst of 20 mismatch samples | 5.00 | 5.07 | 4.95 | mV | T |
| Detector bias, neighbour shorted to DETCOM | | 1.72 | 1.28 | 1.85 | mV | T |
| Column lines from their level | end of each reset, worst line | 0.33 | 0.47 | 0.32 | mV | T |
| Leakage into BUS, every switch off | | 0.021 | | | pA | T |
| Integrator phase margin, reset | TRIM 15, worse of conditions 1 and 4 | 68.6 | 70.1 | 66.9 | deg | T |
| Integrator phase margin, integrating | TRIM 15, worse of conditions 1 and 4 | 82.2 | 82.0 | 82.4 | deg | T |
| Drawn integrator alone, reset | TRIM 15, 76 fF bus of condition 1 | 68.9 | 70.3 | 67.2 | deg | T |
| Reset loop DC gain | | 72.1 | 73.9 | 68.8 | dB | T |
| OTA open-loop gain | OUT at the reset level | 7600 | 8590 | 6330 | V/V | T, block deck |
| Effective Cf | TRIM 0 | 50.6 | 58.3 | 43.3 | fF | T |
| Effective Cf | TRIM 8 | 66.7 | 78.4 | 55.8 | fF | T |
| Effective Cf | TRIM 15 | 80.5 | 95.9 | 66.6 | fF | T |
| Worst trim bit from its binary weight | | 7.9 | 7.7 | 8.5 | % | T |
| Reset pedestal charge | step 5, TRIM 8 | -0.060 | -0.011 | -0.082 | fC | T, block deck |
| Integrator's own leakage from BUS | | 0.016 | 0.013 | 1.01 | pA | T, block deck |
| Comparator offset | worst of 20 mismatch samples | -1.62 | | | mV | T |
| Comparator decision | 1 mV overdrive | 12.9 | 17.7 | 10.1 | ns | T |
| Supply current | reading 100 pA, VREF and IREF apart | 8.45 | 8.34 | 8.69 | uA | T |
| Reference sink from IREF/8192, nominal | worse of the two BUS levels, no mismatch | 0.16 | -0.25 | -0.23 | % | T, block deck, `--samples 0` |
| Supply current of mirror and sink | IBIAS apart, no mismatch | 2.02 | 2.01 | 2.03 | uA | T, block deck, `--samples 0` |
| Logic timing, setup | worst of slow and fast Liberty, 5% derate | 8.47 | | | ns | L |
| Logic timing, hold | worst of slow and fast Liberty, 5% derate | 0.085 | | | ns | L |
| Router violations | | 0 | | | | L |

The rows marked `--samples 0` are from `signoff sim signoff/birch_sieve.toml reference --corner CORNER
--samples 0` on the same commit, since the sign-off run prints the reference deck's mismatch samples
only. The block-deck figures are the parameters that the model's benches measure at each corner (trim,
whole and lowlight at their corners, cancel at ff), printed in their logs. The effective Cf that the model
uses is the DC current into BUS over the slope of OUT, so its finite-gain share is in it.

Converted with the nominal Cf, the read at the typical code is 15.8% and 17.9% off at ss and ff,
because the kit's MIM capacitance moves by about +18% and -16% at its corners. Three attempts on the
nominal conversion are recorded in doc/attempts. Converted against the reference read, which counts on
the same Cf, the read is within 1.2% at every corner, and the specification's 12% is met. The referenced
error is mostly the quantization of two counts of 136 to 235, about 0.5% each. After trim the model reads within 1.4% from 5 pA to 100 pA at tt and ss. At ff the four-condition I_D
is within 0.48 pA of the detector from 5 pA to 100 pA at every step (0.20 pA at 5 pA), a sixth of the
1 pA + 5% that the specification allows.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise below is
an estimate from .noise at TRIM 8 and step 5, made by `signoff sim signoff/birch_sieve.toml noise
--corner CORNER` on commit e97d709 (benches/noise.sp, on the extracted integrator). The sign-off run
does not run that bench, because no row judges it.

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| OUT noise in reset, 1 kHz to 1 GHz | 173 | 165 | 188 | uV rms |
| Noise gain 1 + C_BUS/Cf | 11.6 | 9.9 | 13.8 | |
| Reset sample at OUT after the release | 1.79 | 1.43 | 2.33 | mV rms |
| OUT noise while integrating, 1/T to 1 GHz | 0.80 | 0.68 | 0.99 | mV rms |
| Total over one 100 pA read | 1.96 | 1.59 | 2.54 | mV rms |
| Input-referred over one 100 pA read | 653 | 529 | 845 | fA rms |
| Share of 100 pA | 0.65 | 0.53 | 0.85 | % |

Most of the noise is the charge left on the 0.7 pF bus when the reset opens, multiplied by the noise
gain. The reset sample assumes that charge is conserved at the release, and the noise gain depends on
which device makes the noise, so that term is good to about 15%. The shot noise of a 100 pA detector
over the same read is 0.28% and is not included.

## Area

| Block | Area | Source |
|---|---|---|
| Integrator (OTA, reset switch, trim array) | 3,528 um2 | drawn in Magic, 74.9 um x 47.1 um |
| Logic (sequencer, decoders, pin register) | 7,286 um2 of cells on an 18,594 um2 die | OpenROAD flow on sky130hd |
| Switch array (256 row, 16 column and 16 clamp paths) | about 4,000 um2 | estimate, not drawn |
| Bias DAC (string, muxes, three 20 x 20 um MIM decouplers) | about 2,900 um2 | estimate, not drawn |
| Comparator | about 400 um2 | estimate, not drawn |
| Bias mirror and reference sink (171 devices, 5,176 um2 of gate) | about 13,000 um2 | estimate, not drawn |
| Total | about 41,000 um2 | estimate, without the bump pads |

The estimates count each undrawn device with its contacts and spacing and add half again for wiring.
The integrator's OTA is on the left of its cell, with its input pair interdigitated over two rows and
dummies at both ends. The trim array is on the right: nine equal unit plates on a common centroid
inside a ring of 16 dummy plates, the fixed plate beside them, and the bottom-plate switches below.
The reset switch and its dummy sit in the channel between the two, beside BUS.

![Drawn integrator](plots/integrator_layout.png)

## Curves

![Reads against current](plots/model_reads.png)

Condition-4 count at TRIM 8 against the detector current at each corner (model), with the whole
circuit's count at 100 pA, and the read error after production trim. At tt and ss conditions 1 to 3
time out, so the read is condition 4 with the model's trim and residual gain. At ff the read is the
four-condition I_D of the cancel bench at step 5, trimmed on I_D. The cross is the whole circuit's
trimmed read at 50 mV and tt.

![Loop gain](plots/loop_gain.png)

Loop gain of the extracted integrator at TRIM 15 and tt, in reset and while integrating, with the array
in condition 1 (lightest bus) and condition 4.

The plots are made by `build/venv/bin/python doc/plots/plots.py` from the runs of CI on commit 153f746
(the loop gain is its tt stability deck run again with a `write`), and the layout picture from
build/layout/integrator.gds.

## Model

The real-number SystemVerilog model (model/) runs the macro's own RTL for the sequencer and decoders.
Each clock edge OUT moves by the current into BUS over Cf(code), where the current is the detector's
plus L_c, L_r, L_r,sel, J and P as the selects set them, and each floating pixel sits at the level its
own current gives it. The comparator decides on the falling edge with its offset and delay. Every
parameter comes from block decks that each model bench runs at its own corner (benches/block_*.sp and
benches/comparator.sp), and the bench writes them as a package into its run folder.

## Test software

software/birch_sieve.tcl (package birch_sieve) converts counts to currents and forms I_D from the four
records of a detector. Each record holds the COND, COUNT and TIMED_OUT that the macro returned, and for
a referenced conversion also the trim code, the step and the REFERENCE flag. It rejects a garbled or
missing count, a count above 32768 (no count above the longest timeout can leave the macro), a COND
other than the one requested, a timed-out condition handed in as a current, and any current, bound,
coefficient or residual gain that is not a finite number in its range, each with its own error. Counts,
codes and currents with leading zeros are read as decimal.

| Procedure | Returns |
|---|---|
| `count_to_current count trim ?residual?` | current in pA from the nominal Cf |
| `read_detector records trim ?residual?` | I_D with its interval from four records, nominal Cf |
| `referenced_reading record reference condition1 ?-iref A?` | one record's current against a reference read |
| `read_referenced records reference ?-iref A?` | I_D with its interval from four records and a reference read |
| `read_sweep shared detectors trim ?residual?` | I_D of every detector from shared conditions 1 and 3 and each detector's conditions 2 and 4 |
| `judge_test_reads reads` | the median count of a test read of every address, and each address's verdict |

The referenced procedures take IREF as applied (0.5 uA to 2 uA, 1 uA by default). They refuse a
reference record that is garbled, timed out, not tagged REFERENCE, not tagged condition 1, or taken at
another trim code or step than the records, a record to convert that is itself a reference read, and a
condition 1 that timed out below 32768 cycles. A condition 1 timed out at 32768 cycles enters as zero and
widens the high side of each current's interval by the share of I1's bound.

Conditions 1 and 3 clamp every column line and carry n L_c whatever the address, so a screening tester
reads them once per step and trim code and conditions 2 and 4 for each detector. read_sweep forms every
detector's I_D with the shared I1 and I3 and returns, for each address, the result of read_detector or
the error that refused that detector alone (a garbled, missing or mistagged record, or records taken at
another step or code than the shared ones); a garbled shared record fails the whole sweep. At tt, with
conditions 1 to 3 timed out at 32768 cycles and 100 pA detectors counting 182 after trim, conditions 2
and 4 take 33.0 ms a detector and step, so a 16 x 16 array at five steps takes 1280 x 33.0 ms plus
10 x 32.8 ms for the shared reads, about 42.6 s against 126 s with four reads per detector (counts from
`signoff sim signoff/birch_sieve.toml cancel --corner tt`). The cancel bench at ff reads its trimmed
detectors both ways, with the shared conditions from another address, and the two I_D agree to the
printed 0.00000 pA (row sweep_agreement). The model's conditions 1 and 3 do not depend on the address
by its construction, so that row checks the software's path and not the array.

judge_test_reads serves the test mode of the per-cell test diode, which is not in the macro yet (see
below). It takes one condition-4 record for every address, all at one TRIM, STEP and TESTK, and judges
each against the median count of the reads that did not time out: one pixel at 0.7 to 1.4 of the
median, two pixels at 0.35 to below 0.7, none for a timed-out read, and out of range otherwise. It
refuses a missing address, a garbled record, a record tagged with another condition or as a reference
read, a count that the 64-cycle code cannot give, mixed settings, and an array in which every read
timed out.

## Test diode

The specification's later work adds a small P+/N-well diode to every pixel, its anode on the pixel and
its N-well on a pin TESTK, so that a tester can prove the address decoder before bump bonding by
forward-biasing the selected pixel's diode. The planned device is the kit's
sky130_fd_pr__diode_pd2nw_05v5_lvt at 0.45 x 0.45 um. It is not in the macro, and TESTK is not a pin,
because no pixel carrying it can be simulated on the models that the sign-off loads (design notes, "The
test diode does not solve on the sign-off's models"). The device alone gives the figures below
(`signoff sim signoff/birch_sieve.toml test_diode --corner CORNER` on commit 1dda840, each with gmin's
1 fA to 1.3 fA in it).

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| Reverse leakage into the pixel, anode at 0.65 V, N-well at VDD | 1.32 | 0.97 | 55.3 | fA |
| The plain pd2nw_05v5 of the same size, for comparison | 2.07 | 0.98 | 300 | fA |
| Forward drop at 1 nA | 0.550 | 0.644 | 0.396 | V |
| TESTK one forward drop below the step-7 bus (0.75 V) | 0.200 | 0.106 | 0.354 | V |

### Test mode

With the diode placed, a test read is an ordinary condition-4 read with no detector bonded. The
selected pixel's diode, forward biased from BUS, stands in for a detector, so a decoder that selects no
pixel or two pixels shows up as a timeout or a halved count. The forward drop at 1 nA moves by about
250 mV between ss at 0 C and ff at 70 C, while one pixel, two pixels and none stand apart by only a
factor of 5 in current (about 60 mV of TESTK), so no fixed TESTK serves every die. The tester:

- holds TESTK at VDD for every read of bonded detectors, which reverse-biases every test diode by about
  1.2 V;
- sets STEP 7 (bus at 0.75 V), TRIM 8, TIMEOUT code 0 (64 cycles), REF low and both disables low;
- at one address, moves TESTK until the count lies within 20 to 30, about 1 nA of forward current;
- reads every address at that TESTK and judges the records with judge_test_reads.

TESTK must never go below 0 V, where the N-well would forward-bias into the substrate. At STEP 7 one
forward drop below the bus leaves at least 100 mV at every corner (table above), while at STEP 5 it
leaves 6 mV at ss and 0 C (0.65 V less 0.644 V).

| Address | COUNT | TIMED_OUT | Verdict |
|---|---|---|---|
| one pixel selected | 0.7 to 1.4 of the median, about 20 to 30 | 0 | one |
| two pixels selected | 0.35 to below 0.7 of the median | 0 | two |
| no pixel selected, or an open path | 64 | 1 | none |
| anything else | | 0 | out of range |

A dead address times out because the bus and column junctions carry about 2.6 pA at 70 C, far under
the 260 pA that 64 cycles can see. At the 32768-cycle code the same junctions would count about 6,400
at ff and pass, so test reads use the 64-cycle code only. These two figures are hand estimates from the
junction leakage, not simulated. Conditions 2 and 3 at a test address time out
as well, because neither connects the selected pixel to BUS.
