Integrator trim range and bit weights at 100 pA, codes 0, 1, 2, 4, 8 and 15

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
* Reset is held from the operating point and released at 2 us with a 0.5 ns edge.
VRESET RESET_DRIVE 0 pwl(0 {vdd} 2u {vdd} 2.0005u 0)
RRESET RESET_DRIVE RST 2k
VCLOCK CLOCK_DRIVE 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
RCLOCK CLOCK_DRIVE CLOCK 2k
VTHRESHOLD THRESHOLD 0 0.95

* TRIM GATES
VTRIM3 TRIM3_DRIVE 0 0
VTRIM2 TRIM2_DRIVE 0 0
VTRIM1 TRIM1_DRIVE 0 0
VTRIM0 TRIM0_DRIVE 0 0
RTRIM3 TRIM3_DRIVE TRIM3 2k
RTRIM2 TRIM2_DRIVE TRIM2 2k
RTRIM1 TRIM1_DRIVE TRIM1 2k
RTRIM0 TRIM0_DRIVE TRIM0 2k

* DEVICE UNDER TEST
XDUT BUS VSTEP OUT RST TRIM3 TRIM2 TRIM1 TRIM0 IBIAS VDD VSS integrator_bus

* LOADS
* One selected column (0.35 pF) with its detector stands in for the switch array on the bus.
CCOLUMN BUS 0 0.35p
VSENSE BUS PIXEL 0
DDETECTOR DETCOM PIXEL detector
IDARK PIXEL DETCOM 100p
.model detector d is=10f xti=0 eg=0 cjo=0.2p
XCOMPARATOR OUT THRESHOLD CLOCK DECISION VDD VSS comparator

* CHARGE COUNT
* The detector current less 100 pA is integrated on 1 pF, as in the ramp bench.
BCHARGE 0 CHARGE i = i(VSENSE) - 100p
CCHARGE CHARGE 0 1p
RCHARGE CHARGE 0 1T

.csparam supply = {vdd}

.control
set num_threads=1
save OUT CHARGE
option method=gear

* CODES
* Each code gets its own measure names, because a failed measure would keep the value of the
* code before it.
foreach code 0 1 2 4 8 15
  let level = $code
  let bit3 = floor(level/8)
  let bit2 = floor(level/4) - 2*floor(level/8)
  let bit1 = floor(level/2) - 2*floor(level/4)
  let bit0 = level - 2*floor(level/2)
  let drive3 = bit3*supply
  let drive2 = bit2*supply
  let drive1 = bit1*supply
  let drive0 = bit0*supply
  alter vtrim3 dc = $&drive3
  alter vtrim2 dc = $&drive2
  alter vtrim1 dc = $&drive1
  alter vtrim0 dc = $&drive0
  tran 10n 15u 0 20n

  * The ramp is read from 8.25 us to 14.25 us, both ends at the same clock phase. BUS recovers
  * from the release with a time constant near 1 us, and while it moves the bus capacitance
  * takes its own share of the current, so a read that starts 3 us after the release puts
  * Cf 2% low at code 0.
  meas tran out_start_$code find v(OUT) at=8.25u
  meas tran out_end_$code find v(OUT) at=14.25u
  meas tran charge_start_$code find v(CHARGE) at=8.25u
  meas tran charge_end_$code find v(CHARGE) at=14.25u
  let slope = (out_end_$code - out_start_$code)/6u
  let current = 100p + (charge_end_$code - charge_start_$code)*1p/6u
  let cf = current/slope*1e15
  let current_pa = current*1e12
  echo "code $code detector_current_pa = $&current_pa"
  set cf_$code = "$&cf"
end

* BIT WEIGHTS
* Each run leaves its own plot, so the capacitances are carried over in variables.
* The LSB is the step from code 0 to code 1, and bit k's step is Cf(2^k) - Cf(0).
let cf_0 = $cf_0
let cf_1 = $cf_1
let cf_2 = $cf_2
let cf_4 = $cf_4
let cf_8 = $cf_8
let cf_15 = $cf_15
let lsb = cf_1 - cf_0
let bit0_weight = (cf_1 - cf_0)/lsb
let bit1_weight = (cf_2 - cf_0)/(2*lsb)
let bit2_weight = (cf_4 - cf_0)/(4*lsb)
let bit3_weight = (cf_8 - cf_0)/(8*lsb)
let worst = abs(bit0_weight - 1)
if abs(bit1_weight - 1) gt worst
  let worst = abs(bit1_weight - 1)
end
if abs(bit2_weight - 1) gt worst
  let worst = abs(bit2_weight - 1)
end
if abs(bit3_weight - 1) gt worst
  let worst = abs(bit3_weight - 1)
end
let bit_weight_error_pct = worst*100

echo "cf_code0_ff = $&cf_0"
echo "cf_code1_ff = $&cf_1"
echo "cf_code2_ff = $&cf_2"
echo "cf_code4_ff = $&cf_4"
echo "cf_code8_ff = $&cf_8"
echo "cf_code15_ff = $&cf_15"
echo "lsb_ff = $&lsb"
echo "bit0_weight = $&bit0_weight"
echo "bit1_weight = $&bit1_weight"
echo "bit2_weight = $&bit2_weight"
echo "bit3_weight = $&bit3_weight"
echo "bit_weight_error_pct = $&bit_weight_error_pct"
.endc

.end
