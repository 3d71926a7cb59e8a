Birch-sieve column node and detector bias at 100 pA, steps 1 to 5
* Operating points at each step with the integrator in reset, then a short integration at step 5.
* The logic and its drivers only hold static levels here, so each gate line is a bench level.

.include $ROOT/benches/detectors.spice
.include $ROOT/netlist/switch_array.spice
.include $ROOT/netlist/integrator_bus.spice

.param selected_pixel=89 detector_current=100p neighbour_current=100p
.param step=5

* SUPPLIES AND REFERENCES
vdd VDD 0 {vdd}
vss VSS 0 0
vref VREF_SOURCE 0 1.0
rref VREF_SOURCE VREF 10
iref 0 IREF 1u
vth VTH_SOURCE 0 {0.70 + 0.05 * step}
rth VTH_SOURCE VTH 1k

* CORE AND SELECTS: row 5, column 9
.include $ROOT/benches/column_selects.spice
* The reset opens at 2 us; an operating point takes the sources at time 0, so every op is in reset.
vrst RST_SOURCE 0 pwl(0 {vdd} 2u {vdd} {2u + 5n} 0)
rrst RST_SOURCE RST 1k

* Neighbour on the selected row (row 5, column 10), shorted to DETCOM only for the short case.
rshort PIX90 DETCOM 1e15

.csparam supply = {vdd}

.control
set num_threads=1
option noinit
* Steps and the short are set by altering sources, so the circuit is parsed once and every
* analysis sees the same mismatch sample.
let worst_node = 0
let worst_bias = 0
let short_bias = 0
foreach s 1 2 3 4 5
  foreach k 1 2 3 4 5
    alter vstepsel$k dc = 0
  end
  alter vstepsel$s dc = $&supply
  alter vth dc = 0.70 + 0.05 * $s
  op
  let node = abs(v(COL9) - (0.40 + 0.05 * $s)) * 1000
  let bias = abs(v(PIX89) - v(DETCOM) - 0.05 * $s) * 1000
  echo step $s column_mv $&node bias_mv $&bias
  if node gt worst_node
    let worst_node = node
  end
  if bias gt worst_bias
    let worst_bias = bias
  end
end

* neighbour short at step 5
alter rshort = 1
op
let short_bias = abs(v(PIX89) - v(DETCOM) - 0.25) * 1000
alter rshort = 1e15

* short integration at step 5, from the reset that opens at 2 us
tran 0.1u 12u
meas tran column_end find v(COL9) at=11.9u
meas tran pixel_end find v(PIX89) at=11.9u
meas tran detcom_end find v(DETCOM) at=11.9u
let node = abs(column_end - 0.65) * 1000
let bias = abs(pixel_end - detcom_end - 0.25) * 1000
echo integrating column_mv $&node bias_mv $&bias
if node gt worst_node
  let worst_node = node
end
if bias gt worst_bias
  let worst_bias = bias
end

echo error_mv = $&worst_node
echo bias_error_mv = $&worst_bias
echo short_bias_error_mv = $&short_bias
.endc
.end
