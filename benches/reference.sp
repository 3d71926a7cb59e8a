Birch-sieve reference sink: IREF/8192 into BUS, and its leakage into BUS when steered away
* BUS stands behind 1 kOhm for the integrator's virtual ground and VCLAMP behind 10 kOhm for the DAC mux.

* SUPPLIES AND REFERENCES
vdd VDD 0 {vdd}
iref 0 IREF 1u
vbus BUS_SOURCE 0 0.45
rbus BUS_SOURCE BUS 1k
vclamp CLAMP_SOURCE 0 0.45
rclamp CLAMP_SOURCE VCLAMP 10k

* STEERING
vsink_bus SINK_BUS 0 {vdd}
vsink_clamp SINK_CLAMP 0 0

* DEVICE UNDER TEST
* IBIAS feeds the OTA, which is not in this bench. Its own source holds it, so supply_ua counts only
* the reference branch and the sink.
vibias IBIAS 0 {vdd}
xmirror IREF IBIAS IDIV 0 bias_mirror
xsink IDIV BUS VCLAMP SINK_BUS SINK_CLAMP VDD 0 reference_sink

.csparam supply = {vdd}

.control
set num_threads=1
* Levels and steering are set by altering sources, so every analysis sees the same mismatch sample.
let ideal = 1u / 8192
let worst_error = 0
let worst_sink = 0
let worst_leak = 0
let supply_current = 0
let base = 0

* sink on BUS at steps 1 and 5
foreach level 0.45 0.65
  alter vbus dc = $level
  alter vclamp dc = $level
  op
  let sink = -i(vbus)
  let error = (sink / ideal - 1) * 100
  let sink_print = sink * 1e12
  echo bus $level V sink $&sink_print pA error $&error %
  if abs(error) gt abs(worst_error)
    let worst_error = error
    let worst_sink = sink_print
  end
  let supply_current = -i(vdd) * 1e6
end

* sink steered to VCLAMP, 5 mV either side of BUS, against VCLAMP at the BUS level
alter vsink_bus dc = 0
alter vsink_clamp dc = $&supply
foreach level 0.45 0.65
  alter vbus dc = $level
  alter vclamp dc = $level
  op
  let base = -i(vbus)
  foreach offset -5m 5m
    alter vclamp dc = $level + $offset
    op
    let leak = (-i(vbus) - base) * 1e12
    echo bus $level V clamp offset $offset leak $&leak pA
    if abs(leak) gt abs(worst_leak)
      let worst_leak = leak
    end
  end
end

echo error_pct = $&worst_error
echo sink_pa = $&worst_sink
echo supply_ua = $&supply_current
echo off_leakage_pa = $&worst_leak
.endc
.end
