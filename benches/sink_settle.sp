Birch-sieve reference sink settling: from power-up, from a drain at 0 V, and after a step change
* Three copies of bias mirror and sink, each with its own sources. Copy A powers up with its VDD ramping in
* 10 us, the sink on VCLAMP as the macro holds it from reset. Copy B starts with its drain at 0 V, as at
* the macro's operating point before the logic selects a step tap; VCLAMP then goes to 0.40 V and 8 us
* later to 0.65 V, and the sink moves to BUS at 10 us. Copy C sits settled at 0.40 V and moves to BUS
* at 0.65 V at 10 us, a change from step 0 to step 5. Copy D sits settled at 0.65 V, dips to 0.40 V from
* 1 us to 6 us as the whole bench's reset does, and moves to BUS at 10 us.

* SUPPLIES AND REFERENCES
vdd VDD 0 {vdd}
vdd_ramp VDD_RAMP 0 pwl(0 0 10u {vdd})
iref_a 0 IREF_A 1u
iref_b 0 IREF_B 1u
iref_c 0 IREF_C 1u
iref_d 0 IREF_D 1u

* COPY A: POWER-UP
vclamp_a CLAMP_A_SOURCE 0 0.45
rclamp_a CLAMP_A_SOURCE VCLAMP_A 10k
vbus_a BUS_A_SOURCE 0 0.45
rbus_a BUS_A_SOURCE BUS_A 1k
vibias_a IBIAS_A 0 {vdd}
xmirror_a IREF_A IBIAS_A IDIV_A 0 bias_mirror
xsink_a IDIV_A BUS_A VCLAMP_A 0 VDD_RAMP VDD_RAMP 0 reference_sink

* COPY B: DRAIN FROM 0 V
vclamp_b CLAMP_B_SOURCE 0 pwl(0 0 1u 0 1.1u 0.40 8u 0.40 8.1u 0.65)
rclamp_b CLAMP_B_SOURCE VCLAMP_B 10k
vbus_b BUS_B_SOURCE 0 pwl(0 0 1u 0 1.1u 0.40 8u 0.40 8.1u 0.65)
rbus_b BUS_B_SOURCE BUS_B 1k
vsteer_b STEER_B 0 pwl(0 0 10u 0 10.1u {vdd})
vsteer_b_clamp STEER_B_CLAMP 0 pwl(0 {vdd} 10u {vdd} 10.1u 0)
vibias_b IBIAS_B 0 {vdd}
xmirror_b IREF_B IBIAS_B IDIV_B 0 bias_mirror
xsink_b IDIV_B BUS_B VCLAMP_B STEER_B STEER_B_CLAMP VDD 0 reference_sink

* COPY C: STEP 0 TO STEP 5
vclamp_c CLAMP_C_SOURCE 0 pwl(0 0.40 5u 0.40 6u 0.65)
rclamp_c CLAMP_C_SOURCE VCLAMP_C 10k
vbus_c BUS_C_SOURCE 0 pwl(0 0.40 5u 0.40 6u 0.65)
rbus_c BUS_C_SOURCE BUS_C 1k
vibias_c IBIAS_C 0 {vdd}
xmirror_c IREF_C IBIAS_C IDIV_C 0 bias_mirror
xsink_c IDIV_C BUS_C VCLAMP_C STEER_B STEER_B_CLAMP VDD 0 reference_sink

* COPY D: A DIP TO STEP 0
vclamp_d CLAMP_D_SOURCE 0 pwl(0 0.65 1u 0.65 1.1u 0.40 6u 0.40 6.1u 0.65)
rclamp_d CLAMP_D_SOURCE VCLAMP_D 10k
vbus_d BUS_D_SOURCE 0 pwl(0 0.65 1u 0.65 1.1u 0.40 6u 0.40 6.1u 0.65)
rbus_d BUS_D_SOURCE BUS_D 1k
vibias_d IBIAS_D 0 {vdd}
xmirror_d IREF_D IBIAS_D IDIV_D 0 bias_mirror
xsink_d IDIV_D BUS_D VCLAMP_D STEER_B STEER_B_CLAMP VDD 0 reference_sink

.control
set num_threads=1
* The trapezoidal rule at the default tolerance let the current creep for milliseconds at a 2 us step
* and not at 20 us; Gear at reltol 1e-4 gives the same curve at 1 us and 5 us.
option method=gear reltol=1e-4
tran 2u 3m 0 2u
let sink_a = -i(vclamp_a)
let sink_b = -i(vbus_b)
let sink_c = -i(vbus_c)
let sink_d = -i(vbus_d)

* settled currents, last half millisecond
meas tran settled_a avg sink_a from=2.5m to=3m
meas tran settled_b avg sink_b from=2.5m to=3m
meas tran settled_c avg sink_c from=2.5m to=3m
meas tran settled_d avg sink_d from=2.5m to=3m

* last time outside 1% of the settled current
foreach copy a b c
  let final = settled_{$copy}
  let outside = (sink_{$copy} lt final * 0.99) | (sink_{$copy} gt final * 1.01)
  let last = 0
  let index = 0
  while index lt length(outside)
    if outside[index]
      let last = time[index]
    end
    let index = index + 1
  end
  let settle_{$copy}_us = last * 1e6
end

* currents after the drain moves to BUS
foreach copy b c d
  foreach after 20u 50u 100u 200u 600u
    meas tran sample find sink_{$copy} at=$after
    let percent = (sample / settled_{$copy} - 1) * 100
    echo copy $copy at $after sink error $&percent %
  end
end

let settled_pa = settled_a * 1e12
echo settled_pa = $&settled_pa
echo powerup_settle_us = $&settle_a_us
echo collapsed_settle_us = $&settle_b_us
echo step_settle_us = $&settle_c_us
meas tran step_100u find sink_c at=110u
let step_error_100us_pct = (step_100u / settled_c - 1) * 100
echo step_error_100us_pct = $&step_error_100us_pct
.endc
.end
