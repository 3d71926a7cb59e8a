Birch-sieve model parameters: reset level, pedestal and ramp of the read chain
* Condition 4 at row 5 of one column, with the selects at static levels and the reset opened on a clock
* edge as the sequencer opens it. The model's bench reads the reset level, the pedestal, the effective Cf and
* the column's current into BUS from it, one run for each code, step and detector current.

.include $ROOT/benches/detectors.spice
.include $ROOT/netlist/integrator_bus.spice

.param step=5 trim=8 detector_current=100p neighbour_current=100p
.csparam half = {vdd / 2}

* SUPPLIES AND REFERENCES
vdd VDD 0 {vdd}
vss VSS 0 0
vref VREF_SOURCE 0 1.0
rref VREF_SOURCE VREF 10
iref 0 IREF 1u
vth VTH_SOURCE 0 {0.70 + 0.05 * step}
rth VTH_SOURCE VTH 1k

* CLOCK: 1 MHz, 2 ns edges, from a 50 Ohm source
vclk CLK_SOURCE 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk CLK_SOURCE CLK 50

* RESET: opens 1 ns after the rising clock edge at 4.5 us, as the sequencer's register and buffer give it
vrst RST_SOURCE 0 pwl(0 {vdd} 4.501u {vdd} 4.506u 0)
rrst RST_SOURCE RST_L 1k

* READ CHAIN
xcolumn VDD VSS ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ PIX0 PIX1 PIX2 PIX3 PIX4 PIX5 PIX6 PIX7 PIX8 PIX9 PIX10 PIX11 PIX12 PIX13 PIX14 PIX15 COLSEL CLAMPSEL COL COLUMN_BUS
+ VCLAMP array_column
* current from BUS into the column
vsense BUS COLUMN_BUS 0
xdac VREF STEPSEL0 STEPSEL1 STEPSEL2 STEPSEL3 STEPSEL4 STEPSEL5 STEPSEL6 STEPSEL7 VSTEP VCLAMP DETCOM VDD VSS bias_dac
* The reference branch is unused here, so IDIV is tied to VDD.
xmirror IREF IBIAS VDD VSS bias_mirror
xintegrator BUS VSTEP OUT RST TRIM3 TRIM2 TRIM1 TRIM0 IBIAS VDD VSS integrator_bus
xcomparator OUT VTH CLK_CMP DECISION VDD VSS comparator
xdrive_rst RST_L VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_2
xclock_cmp CLK VSS VSS VDD VDD CLK_CMP sky130_fd_sc_hd__clkinv_2
xdecision DECISION VSS VSS VDD VDD CMP sky130_fd_sc_hd__buf_1

* DETECTORS: row 5 carries detector_current, its 15 neighbours neighbour_current
d0 DETCOM PIX0 bench_detector
i0 PIX0 DETCOM {neighbour_current}
d1 DETCOM PIX1 bench_detector
i1 PIX1 DETCOM {neighbour_current}
d2 DETCOM PIX2 bench_detector
i2 PIX2 DETCOM {neighbour_current}
d3 DETCOM PIX3 bench_detector
i3 PIX3 DETCOM {neighbour_current}
d4 DETCOM PIX4 bench_detector
i4 PIX4 DETCOM {neighbour_current}
d5 DETCOM PIX5 bench_detector
i5 PIX5 DETCOM {detector_current}
d6 DETCOM PIX6 bench_detector
i6 PIX6 DETCOM {neighbour_current}
d7 DETCOM PIX7 bench_detector
i7 PIX7 DETCOM {neighbour_current}
d8 DETCOM PIX8 bench_detector
i8 PIX8 DETCOM {neighbour_current}
d9 DETCOM PIX9 bench_detector
i9 PIX9 DETCOM {neighbour_current}
d10 DETCOM PIX10 bench_detector
i10 PIX10 DETCOM {neighbour_current}
d11 DETCOM PIX11 bench_detector
i11 PIX11 DETCOM {neighbour_current}
d12 DETCOM PIX12 bench_detector
i12 PIX12 DETCOM {neighbour_current}
d13 DETCOM PIX13 bench_detector
i13 PIX13 DETCOM {neighbour_current}
d14 DETCOM PIX14 bench_detector
i14 PIX14 DETCOM {neighbour_current}
d15 DETCOM PIX15 bench_detector
i15 PIX15 DETCOM {neighbour_current}

* WIRE LOADS
* BUS as in the switch array (700 um of met3); the other 15 columns' off switches add under 10 fF.
cwbus BUS VSS 70f
cdecision_load CMP VSS 5f
.include $ROOT/benches/short_nets.spice

* GATE LEVELS behind 1 kOhm, where the kit buffers hold rails in the macro
vrow0 ROW0_SOURCE 0 {0}
rrow0 ROW0_SOURCE ROW0 1k
vrow1 ROW1_SOURCE 0 {0}
rrow1 ROW1_SOURCE ROW1 1k
vrow2 ROW2_SOURCE 0 {0}
rrow2 ROW2_SOURCE ROW2 1k
vrow3 ROW3_SOURCE 0 {0}
rrow3 ROW3_SOURCE ROW3 1k
vrow4 ROW4_SOURCE 0 {0}
rrow4 ROW4_SOURCE ROW4 1k
vrow5 ROW5_SOURCE 0 {vdd}
rrow5 ROW5_SOURCE ROW5 1k
vrow6 ROW6_SOURCE 0 {0}
rrow6 ROW6_SOURCE ROW6 1k
vrow7 ROW7_SOURCE 0 {0}
rrow7 ROW7_SOURCE ROW7 1k
vrow8 ROW8_SOURCE 0 {0}
rrow8 ROW8_SOURCE ROW8 1k
vrow9 ROW9_SOURCE 0 {0}
rrow9 ROW9_SOURCE ROW9 1k
vrow10 ROW10_SOURCE 0 {0}
rrow10 ROW10_SOURCE ROW10 1k
vrow11 ROW11_SOURCE 0 {0}
rrow11 ROW11_SOURCE ROW11 1k
vrow12 ROW12_SOURCE 0 {0}
rrow12 ROW12_SOURCE ROW12 1k
vrow13 ROW13_SOURCE 0 {0}
rrow13 ROW13_SOURCE ROW13 1k
vrow14 ROW14_SOURCE 0 {0}
rrow14 ROW14_SOURCE ROW14 1k
vrow15 ROW15_SOURCE 0 {0}
rrow15 ROW15_SOURCE ROW15 1k
vcolsel COLSEL_SOURCE 0 {vdd}
rcolsel COLSEL_SOURCE COLSEL 1k
vclampsel CLAMPSEL_SOURCE 0 0
rclampsel CLAMPSEL_SOURCE CLAMPSEL 1k
vstepsel0 STEPSEL0_SOURCE 0 {step == 0 ? vdd : 0}
rstepsel0 STEPSEL0_SOURCE STEPSEL0 1k
vstepsel1 STEPSEL1_SOURCE 0 {step == 1 ? vdd : 0}
rstepsel1 STEPSEL1_SOURCE STEPSEL1 1k
vstepsel2 STEPSEL2_SOURCE 0 {step == 2 ? vdd : 0}
rstepsel2 STEPSEL2_SOURCE STEPSEL2 1k
vstepsel3 STEPSEL3_SOURCE 0 {step == 3 ? vdd : 0}
rstepsel3 STEPSEL3_SOURCE STEPSEL3 1k
vstepsel4 STEPSEL4_SOURCE 0 {step == 4 ? vdd : 0}
rstepsel4 STEPSEL4_SOURCE STEPSEL4 1k
vstepsel5 STEPSEL5_SOURCE 0 {step == 5 ? vdd : 0}
rstepsel5 STEPSEL5_SOURCE STEPSEL5 1k
vstepsel6 STEPSEL6_SOURCE 0 {step == 6 ? vdd : 0}
rstepsel6 STEPSEL6_SOURCE STEPSEL6 1k
vstepsel7 STEPSEL7_SOURCE 0 {step == 7 ? vdd : 0}
rstepsel7 STEPSEL7_SOURCE STEPSEL7 1k
vtrim0 TRIM0_SOURCE 0 {floor(trim / 1) - 2 * floor(trim / 2) > 0.5 ? vdd : 0}
rtrim0 TRIM0_SOURCE TRIM0 1k
vtrim1 TRIM1_SOURCE 0 {floor(trim / 2) - 2 * floor(trim / 4) > 0.5 ? vdd : 0}
rtrim1 TRIM1_SOURCE TRIM1 1k
vtrim2 TRIM2_SOURCE 0 {floor(trim / 4) - 2 * floor(trim / 8) > 0.5 ? vdd : 0}
rtrim2 TRIM2_SOURCE TRIM2 1k
vtrim3 TRIM3_SOURCE 0 {floor(trim / 8) - 2 * floor(trim / 16) > 0.5 ? vdd : 0}
rtrim3 TRIM3_SOURCE TRIM3 1k

.control
set num_threads=1
save v(OUT) v(BUS) v(VSTEP) v(VCLAMP) v(DETCOM) i(vsense)
option method=gear

* DC CURRENT INTO THE COLUMN
* Taken from the operating point, where BUS sits where the OTA holds it in integration too. Averaged
* over the transient, i(vsense) reads about 5% high at tt, while the ramp agrees with the detector's
* source, so the transient's average is never used as the reference.
op
let column_dc = i(vsense)
set column_current = "$&column_dc"
tran 10n 16.6u 0 20n

* RESET LEVEL just before the release at 4.5 us
meas tran reset_level find v(OUT) at=4.4u
meas tran bus_reset find v(BUS) at=4.4u
meas tran step_level find v(VSTEP) at=4.4u
meas tran clamp_level find v(VCLAMP) at=4.4u
meas tran detcom_level find v(DETCOM) at=4.4u

* RAMP
* Read from 5.75 us after the release, once BUS has recovered from it, over 6 us between clock edges.
meas tran out_start find v(OUT) at=10.25u
meas tran out_end find v(OUT) at=16.25u
let out_slope = (out_end - out_start) / 6u

* Start level: the ramp drawn back to the release
let intercept = out_start - out_slope * 5.75u

echo reset_level = $&reset_level
echo bus_reset = $&bus_reset
echo step_level = $&step_level
echo clamp_level = $&clamp_level
echo detcom_level = $&detcom_level
echo out_slope = $&out_slope
echo column_current = $column_current
echo intercept = $&intercept
.endc
.end
