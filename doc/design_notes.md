# Design notes

Each design failure met while building the macro, with its cause and its fix. Runs named here are
`signoff sim signoff/birch_sieve.toml BENCH --corner CORNER` unless a note says otherwise.

## Switched clamp chain leaked into the selected column

The first clamp was six series W 0.42 L 10 devices, all gated by CLAMPSEL. In a whole-circuit run at tt
(with first-cut stand-ins for the integrator and comparator, before those cells existed) the array
delivered 122 pA to BUS for a 100 pA detector, decaying over tens of microseconds. When a column was
selected, its clamp gates fell and their channel charge pushed the chain's inner nodes to -0.27 V. The
device next to the column line then had a positive gate-source voltage and leaked from the column line
until the inner nodes recovered.

We now clamp through one W 0.42 L 0.5 switch on the column side, followed by the six long devices with
their gates tied to VDD. The long devices never switch, so no channel charge moves, and the small switch
injects little. The selected column then delivers 100.0 pA at DC and in the transient.

## A late VDD on a long instance line became a parameter

With VDD added at the end of the switch-array ports, the always-on clamp devices had their gates at 0 V
and every clamped column sat at the floating-pixel level (0.17 V). ngspice 45 renamed the net `VDD` to
`{vdd}` on a subcircuit instance line of a few hundred nodes once the token sat far enough along the
line, because the deck also has a parameter named vdd. A 260-node test deck shows it at 200 nodes and
not at 100. The supplies now come first in the port lists of array_column and switch_array, where the
same test shows the net kept.

## A single L 20 clamp device failed at ss

An L 20 um nfet_01v8 gave a NaN operating point at ss, 0 C. The clamp length is split into six L 10 devices.

## Whole-circuit run time

The first whole-circuit deck took about 10 minutes of CPU for 350 us. ngspice lowers the transient
truncation tolerance to 1 whenever XSPICE devices are present, and the sparse solver was the default.
`option klu` and `option xtrtol=7` in the deck cut a 40 us trial from 66 s to 26 s. Every logic event
is still a breakpoint, so the digital timing is unchanged.

The whole-circuit deck now ends its transient with `rusage all`, so every run's log gives its own cost.
The run of the whole bench at tt made by `signoff sim signoff/birch_sieve.toml whole --corner tt` on
commit 1dda840, beside one or two other runs on the 8 cores, simulated 525 us in 949 s, 1.8 CPU seconds per
simulated microsecond. Per 1 MHz clock cycle it took 107 time points, 21% of them rejected, and 528
Newton iterations, and 74% of the time went into loading the matrix (device evaluation), 11% into
factoring it and 3% into solving it. The 6,414 equations carry 41,208 non-zeros with 441 of fill-in. In the
CI run of commit 848c9d6 the same deck took 1,339 s at tt, 1,684 s at ss and 1,539 s at ff beside the
rest of the sign-off, and the whole bench, with its block decks and model reads, 25.7, 28.1 and 22.3
minutes.

The agree bench read condition 4 at the same pixel, current, step and code as the whole bench, in a
whole-circuit run of its own at each corner. The whole bench now runs the model's block decks and reads
beside its whole-circuit deck and prints the model's count against the circuit's, which removes three
whole-circuit runs from the sign-off.

## The comparator decided wrongly in the whole-circuit run

With the real comparator in the whole-circuit deck at tt, the count for 100 pA came out at 102 against
about 180. Two faults met there. The comparator was clocked by CLK itself, so it evaluated on the same
rising edge on which the logic samples CMP, and CMP glitched for about 4 ns after that edge. And with the
trapezoidal rule and `xtrtol=7`, the simulator took a 7.5 ns step across the latch's regeneration at
124.5 us, where OUT was 0.82 V against a 0.95 V threshold, and the latch resolved the wrong way.

The comparator now runs from CLK through a kit clock inverter, so it evaluates on the falling edge and
its decision has settled for half a cycle when the logic samples it. The whole-circuit deck integrates
with Gear's method, which follows the regeneration. The run then counts 181 at tt, close to the 180
expected for 62 fF, 0.3 V and 100 pA. The 350 us deck takes about 7 minutes of CPU with Gear's
method, against 6 with the trapezoidal rule.

## The column switches' drain currents could not be averaged

The read error is taken against the current that the array delivers to BUS. Averaged over the
integration, the drain currents of the column switches gave 157 pA with Gear's method and 348 pA with
the trapezoidal rule, for a detector of 100 pA, while the ramp on OUT showed about 100 pA. At the clock
edges BUS moves by some tens of microvolts, so the selected column switch, which carries 100 pA across
about 1.4 uV, runs reversed for part of each cycle. ngspice then reports its BSIM4 drain current as
|Ids|, never negative, and the average is rectified. With the sign restored from the terminal voltages
and backward-Euler steps the same average is 100.0 pA, but with Gear's steps it is still off by 20%.

The whole-circuit deck now sums the draw from parts that carry no edge currents: the selected
detector's source, the static part of its diode current (`id` less `capcur`), and every leakage path
of the array, each with its direction taken from its terminal voltages. That gives 100.06 pA at tt.

## The column bench integrated from an open reset

The short integration in the column bench started with the reset already open, so the column line sat
at the floating-pixel level and the bench reported a 488 mV error. The reset now opens 2 us into the
transient, and every operating point is taken with it closed.

## Column bench run time

One column run took 26 s of CPU against the 20 s allowed. About 12 s went to reading the netlist. The
56 kit buffers that drive the gate lines add 336 transistors, each with its own mismatch model, and the
reading time grows faster than the device count. The drivers only hold rails in this bench, so it now
instantiates the analog core with static gate levels behind 1 kOhm, and steps by altering sources
rather than re-reading the netlist. A run takes 6.9 s of CPU at tt.

## The trim range ran out at ff

The first array (two 24.7 fF plates and bits of 6.4 fF and 3.2 fF plates) reached only about 60 fF at
code 15 at ff, under the 61.9 fF that gives a count of 180 at 100 pA, so production trim at ff would
have stopped at code 15 with a residual gain of its own. The kit's MIM is C = Ca (w + dw)(l + dw), and
at the low cap corner both Ca and dw fall, which takes a small plate down by 23% and a large one by 14%.

The fixed part is now one plate and every bit is built from equal 1.21 um unit plates on a common
centroid, and the range was widened. On the schematic the trim-range bench gives 64.1 fF at code 15 at
ff and 57.9 fF at code 0 at ss (`signoff sim signoff/birch_sieve.toml trim_range --corner CORNER`).

## The extracted array is 5% larger than its schematic

The first extraction of the drawn integrator gave 68.4 fF at code 8 at tt, against 64.8 fF on the
schematic. Magic adds about 4.3% of every plate as capacitance from the capm edge to the bottom plate,
on top of the kit's own device, and the wiring between BUS and the plate nets adds a little more. The
bits grew by about 8% and the fixed plate by about 5%.

We shrank the fixed plate from 4.85 um to 4.735 um, so the drawn cell gives 50.0 fF at code 0, and took
the extracted bits as the datasheet's LSB of 2.0 fF. The test software and the whole bench convert counts
with Cf = 50 fF + 2.0 fF x TRIM. On the extraction the trim-range bench gives 50.0 fF and 80.0 fF at codes
0 and 15 at tt, 66.6 fF at code 15 at ff and 57.6 fF at code 0 at ss. The plate became 4.755 um once
the reset pedestal was removed (next notes), so that the untrimmed reads at ss and ff err as evenly as
the 67 fF limit on Cf at code 8 allows. It then gives 50.6 fF at code 0 and 66.7 fF at code 8 at tt.

The series node of bit 0 carries about 1.4 fF to VSS and the plate nets, so bit 0 is 6% to 9% light
against the other bits (bit weights 1.06 to 1.09 LSB per LSB). This is within the 10% of the bit-weight
row and is left as it is, because a larger bit-0 unit would break the common centroid of equal plates.

## A comparator glitch was read as a decision

The first read-chain deck took the count from the first rising crossing of the comparator output and
gave 172 at code 8 at tt, where the ramp crossed VTH at 189 cycles. The SR latch output glitched for a
few nanoseconds at a falling-edge evaluation that decided low, 25 mV short of the threshold. The
sequencer samples the decision only on rising edges, half a cycle later, so the macro never sees it.
The deck now samples the decision 20 ns before each rising edge, as the logic does, and finds the first
high sample by bisection. It then counts 189, as the whole circuit does.

## The co-simulation reversed time once

A whole-circuit read at code 5 and 250 mV stopped at 212.5 us with "time reversal in Icarus Shim VPI",
after "XSPICE time is behind vtime". ngspice rejected a time step after the Icarus side had already
advanced past it, and the d_cosim shim can't step back. The same deck at codes 6 and 7 and every CI
deck ran through. No change was made. A run that stops this way fails its rows, so CI would show it.

It is not rare. Once the command benches read every whole-circuit log for error lines, the trim bench's
two reads at code 5 (250 mV and 50 mV) both showed a time reversal at 222.50 us in the CI run of
commit 0b0fea9, at the reset release of the measurement that follows the counted one, about 20 us after
the count that the bench reads. ngspice stops the transient there and still exits 0, and the counts
(182 at both steps) and array currents were complete. A run that stops before a figure that it needs
leaves that figure's measure failed, and the benches now fail on any failed measure, so the reversal
itself is only reported in the bench's log.

## The reset pedestal moved the untrimmed read by up to 5%

With a lone W 0.42 reset switch the integrator's output jumped 9.6 mV at tt, 5.6 mV at ss and 15.5 mV
at ff when the reset opened, so the swing to threshold was short by 2% to 5% and the typical-code read
at ff was high by that much more. About half of the charge came from the series-node switch of bit 0
(MMID), so a dummy on the main switch alone left up to 2.6 mV.

Both switches now have a dummy of their own kind on BUS, with drain and source joined and driven by the
inverted reset, and the main switch is W 1.0 so that two minimum-width dummies balance the pair. The
pedestal on the extracted integrator is 0.08 mV at tt, 0.05 mV at ss and 0.75 mV at ff. The dummies add
junction area on BUS, so the integrator's own leakage from BUS at ff rose to 1.0 pA on the extraction,
which reads as 1% of a 100 pA detector. The three steps are recorded in doc/attempts/.

## The whole bench judged a restarted measurement at ss

With a larger Cf, the typical-code count at ss reached 238 and ran past the bench's change to condition
1 at 260 us, so the judged DONE was condition 1's and the read error came out as 100%. The change now
comes at 290 us, which leaves room for a count of 260.

## The trim-range read started before BUS had settled

The first trim-range deck read the ramp from 3 us after the reset release, while BUS was still
recovering with a time constant of about 1 us, and Cf at code 0 read 2.4% low. The reset now opens at
2 us and the ramp is read from 8.25 us to 14.25 us.

## Drawing the integrator

- `magic::gencell` in batch Magic needs a box after `load`, and it places the device's guard-ring
  contact box at the cursor rather than its bounding box. The scripts generate a device, delete the
  instance and place it again from its measured box.
- Magic's cap_mim_m3_1 generator stops at 2 um, while the unit plate is 1.21 um and rule capm.1 allows
  1 um. The unit plates are painted by the script, and LVS checks every plate's size.
- Magic keeps unrelated metal3 1.34 um from a MIM (capm.11), which sets the 3.2 um plate pitch together
  with the via tab under each plate.
- A metal4 riser from TOP left a 0.07 um notch to a plate's metal4 on the same net (met4.2). The riser
  was widened to join it.
- Metal3 needs 0.24 um2, so the via stack from BUS to metal4 uses 0.6 um pads of its own.
- A guard-ringed pfet brings its own n-well, which came 1.245 um from the OTA's n-well (nwell.2a asks
  1.27 um). The inverter of the reset switch was moved 0.1 um.
- A VSS via pad on a 0.23 um guard-ring strip left a 5 nm metal1 slot beside a source strap (met1.2).
  The strap now runs to the pad's far edge.

## The drawn integrator's loop row waited for an undrawn mirror

The first configuration of the drawn integrator listed the bias mirror as a second cell, so that its loop
bench could bias the OTA as the macro does. The mirror has no layout, and the row pm_reset_drawn was
judged "bias_mirror has no layout yet". The mirror's schematic now comes in as a [spice] include of that
configuration, and the integrator is its only cell.

## The model's column current read 5% high from the transient

The first integrator block deck took the current from BUS into the column as the average of its sense
source over the ramp, and at tt it read 104.9 pA for a 100 pA detector whose array adds femtoamps. The
operating point gives 100.04 pA, and the ramp's slope agrees with 100 pA on the extracted 66.6 fF. The
average carries the clock-edge spikes of BUS into the column line, so the deck now takes the DC current
from an operating point before the transient, where BUS sits at the same level as in integration.

## The OTA's gain read low over a wide sweep

The OTA deck first took the open-loop gain over 0.2 mV either side of the offset, where OUT swings by
more than 1 V and the cascodes leave saturation, and read 2690 at tt. Over 10 uV either side it reads
7600 (77.6 dB) at OUT near the reset level. The stability bench's 68.8 dB DC gain is the reset loop's,
with the reset switch and the bus in the loop.

## Row-switch leakage is not the sense current into the pixel

The array deck first took each row switch's leakage as the current through a sense source into its
pixel. At ff the pixel-side junction draws about 70 fA to the substrate, more than the channel carries,
so the figure came out negative and said nothing about BUS. The deck now reads only currents leaving
BUS: eight columns float all their pixels at one current each, a ninth holds its pixels at the bus level
(no channel current, so its current is the line's own J), a tenth has row 0 on with no source current
(the selected pixel's own junction, which no condition cancels), and the last is clamped off BUS.

## The first circuit fault was absorbed by the cancellation

Row switches drawn as nfet_01v8_lvt at the drawn W 0.42 um and L 0.5 um leak 0.11 pA each at the 100 pA
level at ff, against 0.04 pA, and moved the model's I_D ratio only from 0.16 to 0.21, because four-
condition cancellation removes most of it. At L 0.15 um they leak 0.76 pA. The planted fault places the
row switches from the reset switch (nfet_01v8_lvt, W 1.0 um, L 0.15 um), which leak 1.32 pA each and move
the ratio to 1.13, above the row's limit of 1.

## Icarus limits met by the model

Icarus 13 has no associative arrays and no unpacked array parameters, so the model's parameters are
a generated package of scalar localparams and functions with a case per step and table point. The
word `table` is reserved (UDP tables) and cannot name a function. The first model ran 31,000 cycles a
second because the array summed every leakage path on each half cycle as the bus level moved; the sum
now follows only the selects and the detectors, and the model runs about 100,000 cycles a second.

## The datasheet plots lost their Python

The plots script needs matplotlib, which neither the system Python nor $PYTHON_EXE has on this machine.
The script now runs from a virtual environment in build/venv with numpy, matplotlib and klayout from
PyPI, and makes the layout picture too.

## Read noise above the plan's budget

The plan gave noise 0.5% of a 100 pA read in the 50 mV budget. The .noise estimate on the extracted
integrator gives 0.65% at tt, 0.53% at ss and 0.85% at ff, mostly the charge left on the 0.7 pF bus at
the reset release times a noise gain of 10 to 14. The 50 mV read still has more than 3% of its 4% to
spare, so nothing was changed. A smaller bus (shorter column lines) or a larger Cf would lower it. The
noise bench has no row, so the sign-off run does not run it, and the datasheet names the `signoff sim`
runs that made its figures.

## The first model left out the selected pixel's own leakage

The array deck measured the column with row 0 on (the selected pixel's node at the bus level, whose
junction draws from BUS in condition 4 alone), but the first model summed only the line, the floating
neighbours and the detector for condition 4, so the term P of about 0.07 pA at ff was missing. Model and
circuit agreed to the count all the same, because 0.07 pA is 0.07% of a 100 pA read. The model now adds
P for every selected pixel on BUS. It is one of the terms that four-condition cancellation cannot remove,
and it raised the I_D ratio at ff from 0.10 to 0.16 and the planted row-switch fault from 1.02 to 1.13.

## A dark floating pixel gave NaN

A last read of the model found that a floating pixel with no detector current (a dark pixel, as the
logic bench's timeout cases use) took the logarithm of zero when its level was looked up, so the
current into BUS became NaN in condition 2. OUT never crossed VTH and the read timed out, which is the
expected result there, so no bench saw it. The lookup now holds currents outside the measured 1 pA to
200 pA at the nearest end of the table. The figures of every model row are unchanged, since their
detectors carry 1 pA or more.

## Reference sink ratios off by 13% to 35%

The first divider took its ratios from devices of different W and L, and the copies read 13% to 17% away
from their ratio, because the kit's models are binned by W and L and a copy at another size falls into
another bin. Units at nf=2 moved with the corners as well. Every ratio in bias_mirror and reference_sink
is now a count of equal nf=1 units, in parallel or in series. Series stacks of the kit's devices still
do not divide exactly: two nfet units in series carry 10% to 13% more than half a unit, four carry 15%
to 21% more than a quarter, and four pfet units at L 2 um carry 28% to 35% more. The diode counts were
set from the simulated stacks, which left the nominal within 1% at tt, ss and ff.

## A single long sink device followed its drain

One nfet at L 20 um as the sink's output moved its current by about 10% per volt of drain, so the
reference current changed between the BUS levels of steps 1 and 5. The output is a stack of eight units,
which gives 0.33% between the two levels.

## The reference deck's first figures were from the wrong sample

The deck first set its levels with `let` statements ahead of the first analysis, and ngspice ignores
vectors made before any plot exists. The deck also fed IBIAS from VDD through the mirror, so supply_ua
counted the OTA's bias. The levels and the steering are now set by altering sources between operating
points, so every analysis sees the same mismatch sample, and IBIAS has its own source.

## The reference read started from a collapsed sink

The first whole-circuit run at tt counted 80 cycles for the reference, a read error of 51%, because the
sink put 246 pA into BUS in place of 122 pA. Two causes were found in turn. First, the logic drove both
steering switches low at time zero, so the sink had nowhere to run. The logic's separate clamp select
for the sink is gone: the macro drives the VCLAMP steering switch from the inverse of the BUS steering
select with a kit inverter, so the sink runs into VCLAMP whenever it is not on BUS. The count stayed at
82 all the same. At the bench's operating point the co-simulated logic has not yet selected a step tap,
so VCLAMP sits near 0 V and the sink's output stack with it. Once a tap drives VCLAMP, the charge that
sets up the stack's inner nodes flows in from the drain. The sink_settle deck shows it
(`signoff sim signoff/birch_sieve.toml sink_settle --corner tt`): with the first-cut sink, from a drain at
0 V the current read 235% high after 20 us, 16% after 200 us and 0.2% after 600 us. The sink of the
mismatch repair below has three output stacks and a longer PMOS stack, and is slower: 404% after 20 us,
9.5% after 600 us and within 1% after 1.1 ms, and 2.2 ms from power-up. A tester waits that long after
power-up, and the datasheet gives the sink's settling after power-up and after a step change.

The bench's operating point is not a state the macro keeps, since the logic selects a tap within a cycle
of reset. The whole bench first rested its clock for 1.6 ms in the reference read's reset, which gave
read errors of 0.30% at ss and 1.18% at ff, but the runs grew to 2.2 ms of simulated time and met time
reversals in the co-simulation at tt, which fail the rows. The bench now starts VCLAMP at the step's
level with an initial condition, as the tester's earlier reads at the step leave it. The reset then
selects step 0 for about 5 us, and the sink_settle deck puts that dip at +0.17% to +0.22% after 20 us and
+0.04% after 100 us at tt, ss and ff.

## The reference sink missed ref_current at ss

The first sink gave a worst sample of -3.35% at ss against 3%, with a sigma of about 1.6%. The mirror
branch, the PMOS stage (an output stack of 128 um2) and the NMOS stage each added 0.5% to 1.2%. The
mirror now has eight reference units, eight for IBIAS (still 1 uA) and sixteen for the sink's 2 uA. The
PMOS stage is 22 diode units with one output stack of 16 in series, more output area for less total
area, and the NMOS stage is 31 diode units with three output stacks of eight in parallel. Sigma is about
1.0% at every corner (`signoff sim signoff/birch_sieve.toml reference --corner CORNER --samples 300`),
and the worst of the row's 20 samples is within 2.3%. The gate area
of mirror and sink went from about 2,700 um2 to 5,200 um2.

Three things came with it. One diode unit moves the current by 3% to 5%, so the nominal is centred by a
diode-connected stack of 12 units beside the NMOS diode, which adds about a tenth of a unit. The corners
moved the nominal by about 0.9% with one NMOS output stack, because the PMOS stack's excess over its
ratio is lower at tt than at ss and ff; three NMOS stacks at a third of the current each move the
other way, and the spread over corners and bus levels fell to about 0.4%. The three stacks put three
drains on the sink node, whose junctions with the two switches' take 0.86 pA at ff and 70 C (an
operating point of the reference deck at ff printing each device's junction current), 0.7% of the
reference current against the 0.5% that the plan gave the sink's junctions. The ref_current row includes that current,
and the nominal at ff is -0.23% with it, but at 70 C and 1.62 V the nominal reads -0.79% (`signoff sim signoff/birch_sieve.toml
reference --corner ff --at vdd=1.62 --samples 0`), a crossing that no row judges.

With the larger mirror the column-node row's worst sample moved from 4.52 mV to 5.40 mV and the
detector-bias row's from 5.86 mV to 5.07 mV, both against 8 mV. The OTA's bias now comes from a
different mirror, and each mismatch sample of the column bench draws over more devices, so the samples
are not the same draws as before; the rows were not looked at device by device.

## The test diode does not solve on the sign-off's models

The per-cell test diode was placed on every pixel as the kit's sky130_fd_pr__diode_pd2nw_05v5_lvt at
0.45 x 0.45 um, with area=0.2025 perim=1.8 on each of the 16 instances of array_column (read back in the
netlist that the sign-off simulated) and its N-well on TESTK at VDD through 1 kOhm. No bench with the
array solved. The leakage bench's operating point failed in gmin and source stepping and its floor read
-2,474.5 pA at tt and -614 pA at ff, the column bench's operating points failed, the stability bench
printed no phase margin, and the whole-circuit test read stopped with a time step too small at pixel 0.

The earlier attempt put that failure down to a series resistance of well under an ohm, and the plan then
put it down to the xschem symbol's default area of one square metre. With the area set on every instance
the failure is the same, and the earlier reading holds. The sign-off loads the kit's combined model
library, whose card for this diode sets rs = 600e-12, and ngspice divides that by the area in um2, so
about 3 nOhm (3.4e8 S) sits between the pixel and the junction. A forward sweep of one diode shows it:
350 uA at 1.0 V and 101 mA at 1.2 V. Against that conductance the picoamps of a floating pixel are below
the rounding of the current through it, about 60 nA a step, so Newton cannot settle the pixel. The
kit's other model library, libs.tech/ngspice (its sky130.lib.spice), takes the card from libs.ref with
rs = 600, 2.96 kOhm at this area. With that library the same one-pixel deck solves (the detector diode
carries 99.9986 pA of its 100 pA at tt and 99.9529 pA at ff, the pixel sits at 0.162 V and 0.128 V, and
the test diode leaks 1.8 fA and 55.8 fA into it).

Both cards are the kit's, and the plan allows no project copy of a kit card with another rs. The
sign-off's configuration can add model files, but the libs.ref card needs the corner parameters of the
kit's other library, and its wrapper would redefine a subcircuit that the combined library already
defines. So the diodes and TESTK left the macro again, and the failing case stays as the deck
benches/test_diode_pixel.sp, run by `signoff sim` on the sign-off's models (-1,204 pA for 100 pA at
tt). tests/test_diode_pixel.test runs the same deck on the kit's ngspice library at tt and ff in CI
and stands in until the library question is settled. The test-read bench, its rows and its planted
fault wait with the diode.

The test-read deck was written as planned (no detectors, STEP 7, TRIM 8, the 64-cycle code, condition 4
at two addresses and conditions 2 and 3 at the first) and run outside the project, with plain
ngspice on the netlist with the diodes and a scratch copy of the combined card whose rs was set to the
ngspice library's 600. Neither the deck nor that copy is kept, so its figures cannot be made again from
the project and stand here only as a sign that the test mode works once a pixel solves: counts of 21
and 21 at tt (addresses 0 and 255), 25 and 25 at ss (255 and 86) and 18 and 18 at ff (0 and 171),
ratio 1.0, and conditions 2 and 3 timed out at every corner, in about 13 CPU minutes a corner. The
deck met two failures of its own on the way. A 1 nA source forced into the replica diode's anode made
the matrix singular at the same internal node, so the replica draws its 1 nA from the N-well with the
anode at 0 V. And a TESTK that followed the replica from the start left the operating point without
convergence (the fallback put the array at -0.47 V), so the operating point takes each corner's drop
from the test_diode deck and TESTK moves onto the replica's own drop in the first microsecond, before
the reset is released.

The low-Vt diode alone solves on the combined library, because the test_diode deck drives its anode
from a source and reads every current on the N-well side. At ff, 70 C and 1.33 V of reverse bias it
leaks 55.3 fA (the plain pd2nw 300 fA), and its forward drop at 1 nA is 0.550 V at tt, 0.644 V at ss
and 0.396 V at ff, 55 mV to 69 mV above the plain diode's. Each figure includes gmin's 1 fA to 1.3 fA.
A first version of the deck drove the forward diode from a 1 nA source, and its operating point failed
on the same internal node, so the deck now sweeps the N-well instead.

Two weaknesses came out of the placement. The leakage floor row had only a maximum, so the unsolved
-2,474.5 pA read as met; the row now has a minimum of -0.05 pA too. And a test diode placed with anode
and cathode swapped, which forward-biases every pixel from TESTK, leaves the leakage floor unchanged at
0.022 pA, because every column is clamped in that deck and no pixel reaches BUS. The column bench sees
it (422 mV off at step 1 at tt), so the fault for that slip belongs on the column bench once the diode
is placed.

## The sweep's agreement row is weak by construction

The cancel bench reads the array sweep beside the per-detector procedure and prints their largest
difference in I_D (row sweep_agreement, 0.0 pA at ff in the CI run of 1d87b53). In the model, conditions
1 and 3 both sum the clamped column lines and do not depend on the address. At ff they also carry
nearly the same current. So the row holds whatever the shared address is, and it would not see I1 and
I3 swapped inside the sweep. The tcltest cases with unequal I1 and I3 catch that swap. The row checks
only that the sweep and read_detector take the same path through the software. An address dependence
of conditions 1 and 3 in the transistors would need a whole-circuit read at two addresses, which no
bench makes yet.

## The flow raced its own stages under make -j

With the configurations run side by side by `make -j`, the first CI run of the change (commit 0b0fea9)
lost the flow bench. The stock flow's make stopped at floorplanning with "No rule to make target
2_1_floorplan.sdc". GNU make hands its -j, its -k and its job server to every child through MAKEFLAGS,
so the flow's own Makefile, which the flow script starts, ran its stages in parallel, and they are not
written for that. The sign-off targets now start `signoff run` without MAKEFLAGS, MFLAGS and MAKELEVEL,
and the flow script drops them as well before it starts the flow.
