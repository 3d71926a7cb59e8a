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
