Birch-sieve whole circuit: reference read, condition 4 at 100 pA and 250 mV, then condition 1 at the 64-cycle timeout
* Pixel 89 (row 5, column 9) carries 100 pA. REF is high from the start, so the first measurement is a
* reference read; at t_reference REF falls, which restarts the running measurement as condition 4. At
* change_at the tester disables both selects and lowers the timeout, which restarts it again; only the
* DONE after each change is judged. The reference read and condition 4 each get a window about 5% over
* their counts at the typical code (reference 163, 192 and 136, condition 4 200, 235 and 163 at tt, ss
* and ff); a read that overruns its window fails its rows.
* With reference=0 (the model's whole-circuit reads) condition 4 is read from the start, as before.

.include $ROOT/benches/detectors.spice
.include $ROOT/netlist/switch_array.spice
.include $ROOT/netlist/integrator_bus.spice
.include $ROOT/netlist/birch_sieve.spice
.include $ROOT/benches/instances.spice
.include $ROOT/benches/logic.spice

.param selected_pixel=89 detector_current=100p neighbour_current=100p
.param t_change=290u t_stop=380u edge=5n conditions=2
.param reference=1
.param step=5 trim=8
* windows by corner, told apart by the supply: 1.62 V at ss, 1.98 V at ff
.param t_reference={vdd < 1.7 ? 230u : (vdd > 1.9 ? 170u : 200u)}
.param t_condition4={reference * t_reference}
.param t_read4={reference == 1 ? (vdd < 1.7 ? 270u : (vdd > 1.9 ? 195u : 235u)) : t_change}
.param change_at={t_condition4 + t_read4}
.csparam half = {vdd / 2}
.csparam reference_read = {reference}
.csparam reference_time = {t_reference}
.csparam condition4_time = {t_condition4}
.csparam change_time = {change_at}
.csparam stop_time = {change_at + t_stop - t_change}
.csparam both_conditions = {conditions}
.csparam commanded = {0.40 + 0.05 * step}
.csparam detector_current = {detector_current}
.csparam cf_nominal = {50e-15 + 2.0e-15 * trim}
* The reference that a tester knows: IREF / 8192, with IREF the bench's 1 uA
.csparam reference_nominal = {1u / 8192}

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

* STARTING STATE
* The operating point sees the logic's outputs before reset, with no step tap on VCLAMP, and the sink's
* drain would sit near 0 V with it, from where the sink needs over a millisecond to settle. VCLAMP
* starts at the step's level instead, as the tester's earlier reads at the step leave it; the reset then
* selects step 0 for a few cycles until the pins are latched.
.ic v(xdut.VCLAMP)={0.40 + 0.05 * step}

* PINS through 1 kOhm with 5 ns edges
.include $ROOT/benches/whole_pins.spice

.control
set num_threads=1
save v(M_DONE) v(M_TIMED_OUT) v(M_COND1) v(M_COND0) v(M_REFERENCE) v(xdut.SINKBUS)
+ v(M_COUNT15) v(M_COUNT14) v(M_COUNT13) v(M_COUNT12) v(M_COUNT11) v(M_COUNT10) v(M_COUNT9) v(M_COUNT8)
+ v(M_COUNT7) v(M_COUNT6) v(M_COUNT5) v(M_COUNT4) v(M_COUNT3) v(M_COUNT2) v(M_COUNT1) v(M_COUNT0)
+ v(xdut.OUT) v(VTH) v(xdut.RST) v(xdut.BUS) v(xdut.VSTEP) i(vdd)
+ v(xdut.COL0) v(xdut.COL1) v(xdut.COL2) v(xdut.COL3) v(xdut.COL4) v(xdut.COL5) v(xdut.COL6) v(xdut.COL7)
+ v(xdut.COL8) v(xdut.COL9) v(xdut.COL10) v(xdut.COL11) v(xdut.COL12) v(xdut.COL13) v(xdut.COL14) v(xdut.COL15)
* Array currents for the reference, per device: the selected column's row, column and clamp switches,
* and every column switch on BUS, with their junctions; and the selected detector's diode.
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save @m.xdut.xarray.xcol{$column}.xmc.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xcol{$column}.xmc.msky130_fd_pr__nfet_01v8[ibd]
end
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save @m.xdut.xarray.xcol9.xmr{$row}.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xcol9.xmr{$row}.msky130_fd_pr__nfet_01v8[ibd]
end
save @m.xdut.xarray.xcol9.xmc.msky130_fd_pr__nfet_01v8[ibs] v(xdut.xarray.xcol9.CLAMP1)
save @m.xdut.xarray.xcol9.xmks.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xcol9.xmks.msky130_fd_pr__nfet_01v8[ibd]
save @d.xdetectors.d89[id] @d.xdetectors.d89[capcur]
* KLU and the analog truncation tolerance for the XSPICE bridges cut the run to a third;
* every logic edge is a breakpoint, so the digital timing is kept. Gear integration: with the
* trapezoidal rule and that tolerance, a 7.5 ns step across the latch regeneration decided it wrongly.
option klu
option xtrtol=7
option method=gear
tran 1u $&stop_time 0 1u
rusage all

* REFERENCE READ
* the first DONE after start-up, before REF falls
let count_reference = 0
let reference_valid = 0
if reference_read eq 1
  meas tran t_done_reference when v(M_DONE)=half rise=1
  let t_read_reference = t_done_reference + 0.5u
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level_reference_$bit find v(M_COUNT$bit) at=$&t_read_reference
    let count_reference = count_reference + weight * (level_reference_$bit gt half)
    let weight = weight * 2
  end
  meas tran cond_reference_high find v(M_COND1) at=$&t_read_reference
  meas tran cond_reference_low find v(M_COND0) at=$&t_read_reference
  meas tran tag_reference find v(M_REFERENCE) at=$&t_read_reference
  meas tran flag_reference find v(M_TIMED_OUT) at=$&t_read_reference
  let cond_reference = 2 * (cond_reference_high gt half) + (cond_reference_low gt half)
  let reference_valid = (t_done_reference lt reference_time) * (tag_reference gt half) * (cond_reference eq 0)
  let reference_valid = reference_valid * (flag_reference lt half)
  if reference_valid eq 0
    echo reference read not done before REF fell, or tagged wrongly
  end
end

* CONDITION 4
* the first reset release after the reference read, or after start-up without one, opens the
* condition-4 integration
meas tran t_open4 when v(xdut.RST)=half fall=1 td=$&condition4_time
meas tran t_cross4 when v(xdut.OUT)=v(VTH) rise=1 from=$&t_open4
meas tran t_done4 when v(M_DONE)=half rise=1 td=$&condition4_time
let t_read4 = t_done4 + 0.5u
let count4 = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran level4_$bit find v(M_COUNT$bit) at=$&t_read4
  let count4 = count4 + weight * (level4_$bit gt half)
  let weight = weight * 2
end
meas tran cond4_high find v(M_COND1) at=$&t_read4
meas tran cond4_low find v(M_COND0) at=$&t_read4
meas tran tag4 find v(M_REFERENCE) at=$&t_read4
let cond4 = 2 * (cond4_high gt half) + (cond4_low gt half)
if tag4 gt half
  let cond4 = -1
end

* CURRENT THE ARRAY DELIVERS TO BUS
* ngspice reports a BSIM4 drain current as |Ids| once the device runs reversed, and the selected
* column switch reverses twice a cycle as BUS moves by tens of microvolts at the clock edges, so its
* drain current averages high. The draw is summed instead from the selected detector (its source and
* the static part of its diode current) and every leakage path of the array. The off row switches run
* forward, from the column to floating pixels 0.16 V to 0.27 V below DETCOM, so their drain currents
* keep their sign. The clamp switch and the off column switches sit at almost no drop, so theirs take
* the sign of their terminal voltages. The channels of the selected path carry no term.
let ibus = detector_current - (@d.xdetectors.d89[id] - @d.xdetectors.d89[capcur])
foreach row 0 1 2 3 4 6 7 8 9 10 11 12 13 14 15
  let ibus = ibus + @m.xdut.xarray.xcol9.xmr{$row}.msky130_fd_pr__nfet_01v8[id]
end
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let ibus = ibus - @m.xdut.xarray.xcol9.xmr{$row}.msky130_fd_pr__nfet_01v8[ibd]
end
let ibus = ibus - @m.xdut.xarray.xcol9.xmc.msky130_fd_pr__nfet_01v8[ibs]
let clamp_drop = v(xdut.COL9) - v(xdut.xarray.xcol9.CLAMP1)
let clamp_direction = (clamp_drop gt 0) - (clamp_drop lt 0)
let ibus = ibus + clamp_direction * @m.xdut.xarray.xcol9.xmks.msky130_fd_pr__nfet_01v8[id]
let ibus = ibus - @m.xdut.xarray.xcol9.xmks.msky130_fd_pr__nfet_01v8[ibd]
foreach column 0 1 2 3 4 5 6 7 8 10 11 12 13 14 15
  let drop = v(xdut.BUS) - v(xdut.COL$column)
  let direction = (drop gt 0) - (drop lt 0)
  let ibus = ibus + direction * @m.xdut.xarray.xcol{$column}.xmc.msky130_fd_pr__nfet_01v8[id]
end
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let ibus = ibus - @m.xdut.xarray.xcol{$column}.xmc.msky130_fd_pr__nfet_01v8[ibd]
end
meas tran array_current avg ibus from=$&t_open4 to=$&t_cross4
* The referenced read converts with I = (I_ref + I1) count_reference / count4, with I_ref the nominal
* IREF / 8192 and I1 taken as zero, because condition 1 times out at 64 cycles. The nominal-Cf read is
* printed beside it so that the MIM spread stays in view.
let read_current_nominal = cf_nominal * 0.3 / (count4 * 1u)
let read_error_nominal_pct = abs(read_current_nominal / array_current - 1) * 100
let read_current = read_current_nominal
let read_error_pct = read_error_nominal_pct
if reference_read eq 1
  let read_current = reference_nominal * count_reference / count4
  let read_error_pct = abs(read_current / array_current - 1) * 100
  if reference_valid eq 0
    let read_error_pct = 100
  end
end
if cond4 ne 3
  echo condition 4 result carries COND $&cond4 or the reference tag
  let read_error_pct = 100
  let read_error_nominal_pct = 100
end

* supply current over the condition-4 integration
let supply = -i(vdd)
meas tran supply_mean avg supply from=$&t_open4 to=$&t_cross4

* CONDITION 1 and the column lines, skipped when only condition 4 is read (trim search)
if both_conditions eq 2
  meas tran t_done1 when v(M_DONE)=half rise=1 td=$&change_time
  let t_read1 = t_done1 + 0.5u
  let count1 = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level1_$bit find v(M_COUNT$bit) at=$&t_read1
    let count1 = count1 + weight * (level1_$bit gt half)
    let weight = weight * 2
  end
  meas tran cond1_high find v(M_COND1) at=$&t_read1
  meas tran cond1_low find v(M_COND0) at=$&t_read1
  meas tran flag1 find v(M_TIMED_OUT) at=$&t_read1
  meas tran tag1 find v(M_REFERENCE) at=$&t_read1
  let cond1 = 2 * (cond1_high gt half) + (cond1_low gt half)
  let timeout_flag = (flag1 gt half) * (cond1 eq 0) * (count1 eq 64) * (tag1 lt half)

  * COLUMN LINES at the end of each reset
  * the first reset is the reference read's, or condition 4's again without one
  meas tran t_open0 when v(xdut.RST)=half fall=1
  meas tran t_open1 when v(xdut.RST)=half fall=1 td=$&change_time
  let float_worst = 0
  foreach reset 0 4 1
    let t_end = t_open$reset - 50n
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran line_$reset$column find v(xdut.COL$column) at=$&t_end
      let deviation = abs(line_$reset$column - commanded) * 1000
      if deviation gt float_worst
        let float_worst = deviation
      end
    end
  end
end

if reference_read eq 1
  echo count_reference = $&count_reference
  echo reference_valid = $&reference_valid
end
echo count4 = $&count4
echo cond4 = $&cond4
let array_current_pa = array_current * 1e12
let read_current_pa = read_current * 1e12
let read_current_nominal_pa = read_current_nominal * 1e12
let supply_ua = supply_mean * 1e6
echo array_current_pa = $&array_current_pa
echo read_current_pa = $&read_current_pa
echo read_current_nominal_pa = $&read_current_nominal_pa
echo read_error_nominal_pct = $&read_error_nominal_pct
echo read_error_pct = $&read_error_pct
echo supply_ua = $&supply_ua
if both_conditions eq 2
  echo count1 = $&count1
  echo cond1 = $&cond1
  echo timeout_flag = $&timeout_flag
  echo column_float_mv = $&float_worst
end
.endc
.end
