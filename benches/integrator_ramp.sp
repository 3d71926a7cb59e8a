Integrator ramp at 100 pA, trim code 8

.include $ROOT/netlist/integrator_bus.spice

* SUPPLIES AND REFERENCES
VDD VDD 0 {vdd}
VSS VSS 0 0
VTAP TAP 0 0.65
RTAP TAP VSTEP 10k
VDETCOM DETCOM 0 0.40
IREF 0 IREF 1u
* The reference branch is unused here, so IDIV is tied to VDD.
XMIRROR IREF IBIAS VDD VSS bias_mirror

* CONTROLS
* Reset is held from the operating point and released at 16 us with a 0.5 ns edge.
VRESET RESET_DRIVE 0 pwl(0 {vdd} 16u {vdd} 16.0005u 0)
RRESET RESET_DRIVE RST 2k
VTRIM_HIGH TRIM_HIGH 0 {vdd}
VTRIM_LOW TRIM_LOW 0 0
VCLOCK CLOCK_DRIVE 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
RCLOCK CLOCK_DRIVE CLOCK 2k
VTHRESHOLD THRESHOLD 0 0.95

* DEVICE UNDER TEST
XDUT BUS VSTEP OUT RST TRIM_HIGH TRIM_LOW TRIM_LOW TRIM_LOW IBIAS VDD VSS integrator_bus

* LOADS
* One selected column (0.35 pF) with its detector stands in for the switch array on the bus.
CCOLUMN BUS 0 0.35p
VSENSE BUS PIXEL 0
DDETECTOR DETCOM PIXEL detector
IDARK PIXEL DETCOM 100p
.model detector d is=10f xti=0 eg=0 cjo=0.2p
XCOMPARATOR OUT THRESHOLD CLOCK DECISION VDD VSS comparator

* CHARGE COUNT
* The detector current less 100 pA is integrated on 1 pF. The simulator's own integration keeps the
* comparator's kicks on BUS exact, where an average of the sensed current does not.
BCHARGE 0 CHARGE i = i(VSENSE) - 100p
CCHARGE CHARGE 0 1p
RCHARGE CHARGE 0 1T

.control
set num_threads=1
save OUT VSTEP CHARGE
option method=gear
tran 10n 46u 0 20n

* RAMP
* The loop takes about 3 us to settle after the release, so the ramp is read from 20 us, both ends
* at the same clock phase.
meas tran out_start find v(OUT) at=20.25u
meas tran out_end find v(OUT) at=45.25u
meas tran charge_start find v(CHARGE) at=20.25u
meas tran charge_end find v(CHARGE) at=45.25u
meas tran step_reset find v(VSTEP) at=15.9u
meas tran out_reset find v(OUT) at=15.9u

let slope = (out_end - out_start)/25u
let slope_mv_per_us = slope*1e3/1e6
let detector_current = 100p + (charge_end - charge_start)*1p/25u
let detector_current_pa = detector_current*1e12
let cf_effective_ff = detector_current/slope*1e15

* RESET PEDESTAL
* The ramp is extrapolated back to the release edge, so the pedestal holds only the switch charge
* and the offset.
let out_release = out_start - slope*(20.25u - 16u)
let pedestal_mv = (out_release - step_reset)*1e3
let offset_mv = (out_reset - step_reset)*1e3

echo "slope_mv_per_us = $&slope_mv_per_us"
echo "detector_current_pa = $&detector_current_pa"
echo "cf_effective_ff = $&cf_effective_ff"
echo "pedestal_mv = $&pedestal_mv"
echo "offset_in_reset_mv = $&offset_mv"
.endc

.end
