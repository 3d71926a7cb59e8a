Birch-sieve column node and detector bias at 100 pA, steps 1 to 5
* Operating points at each step with the integrator in reset, then a short integration at step 5.
* The logic is held static here, so its outputs are bench sources at the drivers' inputs.

.include $ROOT/benches/detectors.spice
.include $ROOT/netlist/switch_array.spice
.include $ROOT/netlist/birch_sieve.spice
.include $ROOT/benches/instances.spice

.param selected_pixel=89 detector_current=100p neighbour_current=100p
.param step=5 reset=1 short=0

* SUPPLIES AND REFERENCES
vdd VDD 0 {vdd}
vss VSS 0 0
vref VREF_SOURCE 0 1.0
rref VREF_SOURCE VREF 10
iref 0 IREF 1u
vth VTH_SOURCE 0 {0.70 + 0.05 * step}
rth VTH_SOURCE VTH 1k
vclk CLK 0 0

* SELECTS: row 5, column 9
.include $ROOT/benches/column_selects.spice
* The reset opens at 2 us only when reset = 0, so every operating point is taken in reset.
vrst RST_L 0 pwl(0 {vdd} 2u {vdd} {2u + 5n} {reset * vdd})

* Neighbour on the selected row (row 5, column 10) shorted to DETCOM when short = 1.
rshort PIX90 DETCOM {short ? 1 : 1e15}

.control
set num_threads=1
option noinit
let worst_node = 0
let worst_bias = 0
let short_bias = 0
foreach s 1 2 3 4 5
  alterparam step = $s
  reset
  op
  let node = abs(v(xdut.COL9) - (0.40 + 0.05 * $s)) * 1000
  let bias = abs(v(PIX89) - v(DETCOM) - 0.05 * $s) * 1000
  echo step $s column_mv $&node bias_mv $&bias
  if node > worst_node
    let worst_node = node
  end
  if bias > worst_bias
    let worst_bias = bias
  end
end

* neighbour short at step 5
alterparam step = 5
alterparam short = 1
reset
op
let short_bias = abs(v(PIX89) - v(DETCOM) - 0.25) * 1000
alterparam short = 0

* short integration at step 5, from a reset that opens at 2 us
alterparam reset = 0
reset
tran 0.1u 20u
meas tran column_end find v(xdut.COL9) at=19.9u
meas tran pixel_end find v(PIX89) at=19.9u
meas tran detcom_end find v(DETCOM) at=19.9u
let node = abs(column_end - 0.65) * 1000
let bias = abs(pixel_end - detcom_end - 0.25) * 1000
echo integrating column_mv $&node bias_mv $&bias
if node > worst_node
  let worst_node = node
end
if bias > worst_bias
  let worst_bias = bias
end

echo error_mv = $&worst_node
echo bias_error_mv = $&worst_bias
echo short_bias_error_mv = $&short_bias
.endc
.end
