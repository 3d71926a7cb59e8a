Birch-sieve leakage floor: every switch off, current into BUS
* BUS is held at the step-5 level by a bench source that stands for the integrator's virtual ground.

.include $ROOT/benches/detectors.spice
.include $ROOT/netlist/switch_array.spice
.include $ROOT/benches/array_instance.spice
.include $ROOT/netlist/integrator_bus.spice

.param selected_pixel=89 detector_current=100p neighbour_current=100p

vdetcom DETCOM 0 0.40
vbus BUS 0 0.65
vclamp VCLAMP 0 0.65
vselect_off SELECT_OFF 0 0
vselect_on SELECT_ON 0 {vdd}

* INTEGRATOR ON ITS OWN BUS
* The integrator's own paths into BUS (reset switch, trim array and OTA input) are not in the array
* current that the whole bench reads against. OUT is held at the threshold of step 5, the reset is
* open and the trim code is 8.
vbus_integrator BUS_INTEGRATOR 0 0.65
vstep_integrator STEP_INTEGRATOR 0 0.65
vout_integrator OUT_INTEGRATOR 0 0.95
iref_integrator 0 IREF_INTEGRATOR 1u
xmirror_integrator IREF_INTEGRATOR BIAS_INTEGRATOR IDIV_INTEGRATOR 0 bias_mirror
xintegrator BUS_INTEGRATOR STEP_INTEGRATOR OUT_INTEGRATOR SELECT_OFF SELECT_ON SELECT_OFF SELECT_OFF SELECT_OFF
+ BIAS_INTEGRATOR SELECT_ON 0 integrator_bus

* REFERENCE SINK
* Steered to VCLAMP, as in every read but a reference read, so its BUS switch's drain junction is in the
* floor. The integrator's mirror feeds it, as in the macro.
xreference IDIV_INTEGRATOR BUS VCLAMP SELECT_OFF SELECT_ON SELECT_ON 0 reference_sink

.control
set num_threads=1
op
let floor = -i(vbus) * 1e12
echo leakage_floor_pa = $&floor
let integrator_leakage = -i(vbus_integrator) * 1e12
echo integrator_leakage_pa = $&integrator_leakage
option gmin=1e-12
op
let default_gmin = -i(vbus) * 1e12
echo leakage_default_gmin_pa = $&default_gmin
.endc
.end
