Birch-sieve model parameters: the OTA's offset and open-loop gain at one step level
* The reset is open and BUS is swept by a source around VSTEP, so OUT follows the open-loop gain.

.include $ROOT/netlist/integrator_bus.spice

.param step_level=0.65 trim=8
.csparam sweep_start = {step_level - 0.2m}
.csparam sweep_stop = {step_level + 0.2m}
.csparam step_value = {step_level}

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
vss VSS 0 0
vstep VSTEP 0 {step_level}
iref 0 IREF 1u
* The reference branch is unused here, so IDIV is tied to VDD.
xmirror IREF IBIAS VDD VSS bias_mirror

* BUS AND CONTROLS
vbus BUS 0 {step_level}
vreset RST 0 0
vtrim0 TRIM0 0 {floor(trim / 1) - 2 * floor(trim / 2) > 0.5 ? vdd : 0}
vtrim1 TRIM1 0 {floor(trim / 2) - 2 * floor(trim / 4) > 0.5 ? vdd : 0}
vtrim2 TRIM2 0 {floor(trim / 4) - 2 * floor(trim / 8) > 0.5 ? vdd : 0}
vtrim3 TRIM3 0 {floor(trim / 8) - 2 * floor(trim / 16) > 0.5 ? vdd : 0}

xintegrator BUS VSTEP OUT RST TRIM3 TRIM2 TRIM1 TRIM0 IBIAS VDD VSS integrator_bus
cout OUT VSS 20f

.control
set num_threads=1
dc vbus $&sweep_start $&sweep_stop 0.5u

* Offset: the input at which OUT equals BUS, as in reset; gain over 10 uV either side of it
meas dc crossing when v(OUT)=v(BUS)
let below = crossing - 10u
let above = crossing + 10u
meas dc out_below find v(OUT) at=$&below
meas dc out_above find v(OUT) at=$&above
let ota_offset = crossing - step_value
let ota_gain = (out_below - out_above) / 20u
echo ota_offset = $&ota_offset
echo ota_gain = $&ota_gain
.endc
.end
