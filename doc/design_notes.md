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
