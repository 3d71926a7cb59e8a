Drawn integrator alone: loop gain in reset with the largest trim capacitance

* SUPPLIES AND BIAS
VDD VDD 0 {vdd}
VSS VSS 0 0
VHIGH HIGH 0 {vdd}
IREF 0 IREF 1u
* The reference branch is unused here, so IDIV is tied to VDD.
XMIRROR IREF IBIAS VDD VSS bias_mirror

* Step 1 puts OUT lowest, where the OTA's gain is least.
VTAP TAP 0 0.45
RTAP TAP VSTEP 10k

* DEVICE UNDER TEST
* Reset closed and trim code 15. The loop is broken between the cell's two ports, the OTA's
* inverting input and BUS.
XDUT BUS INN VSTEP OUT HIGH HIGH HIGH HIGH HIGH IBIAS VDD VSS integrator
VINJECT INN BUS dc 0 ac 0
IINJECT VSS INN dc 0 ac 0

* LOADS
* Condition 1's bus, the lightest: 70 fF of wire and the junctions of 16 off column switches, 76 fF
* in an .ac run, outside CI, of the stability bench's condition-1 array at tt. OUT carries the comparator's input with its clock high
* (sampling switches off, the lighter load) and 10 fF of wire.
CBUS BUS 0 76f
COUT OUT 0 12f

.control
set num_threads=1
save BUS INN vinject#branch

* INJECTION
* The input pair's gate capacitance is close to the bus load, so the loop is driven once by the
* series voltage source and once by a current into the same node (Middlebrook).
alter @vinject[acmag] = 1
ac dec 20 10 1g
set voltage_run = "$curplot"
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 10 1g

* LOOP GAIN
let tv = -{$voltage_run}.v(BUS)/{$voltage_run}.v(INN)
let ti = vinject#branch/(1 - vinject#branch)
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain = db(loop)
let phase = 180/pi*cph(loop)
meas ac crossover when gain=0 fall=1
meas ac crossover_phase find phase when gain=0 fall=1
meas ac low_gain find gain at=10
let pm_reset_deg = 180 + crossover_phase
let crossover_mhz = crossover/1e6
echo "pm_reset_deg = $&pm_reset_deg"
echo "crossover_mhz = $&crossover_mhz"
echo "dc_gain_db = $&low_gain"
.endc

.end
