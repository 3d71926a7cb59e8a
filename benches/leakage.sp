Birch-sieve leakage floor: every switch off, current into BUS
* BUS is held at the step-5 level by a bench source that stands for the integrator's virtual ground.

.include $ROOT/benches/detectors.spice
.include $ROOT/netlist/switch_array.spice
.include $ROOT/benches/array_instance.spice

.param selected_pixel=89 detector_current=100p neighbour_current=100p

vdetcom DETCOM 0 0.40
vbus BUS 0 0.65
vclamp VCLAMP 0 0.65
vselect_off SELECT_OFF 0 0
vselect_on SELECT_ON 0 {vdd}

.control
set num_threads=1
op
let floor = -i(vbus) * 1e12
echo leakage_floor_pa = $&floor
option gmin=1e-12
op
let default_gmin = -i(vbus) * 1e12
echo leakage_default_gmin_pa = $&default_gmin
.endc
.end
