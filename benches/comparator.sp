Comparator offset, decision delay, supply current and kickback

* Gear with a tight trtol is needed here. Trapezoidal steps ring on the INN node, and
* longer steps let the NOR latch flip numerically while SB and RB fall together.
.option method=gear trtol=0.3
.param common_mode=0.8

* SUPPLIES AND CLOCK
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclock clock_source clk 2k

* THRESHOLD
* VTH is raised by 30 mV on odd cycles to force a zero decision before every test decision.
vthreshold threshold_source 0 pulse({common_mode+30m} {common_mode} 0.75u 5n 5n 990n 2u)
rthreshold threshold_source inn 10k

* INTEGRATOR OUTPUT
* 60 fF is the feedback capacitor alone, which overstates the kickback of the real output.
vinput input_source 0 {common_mode}
rinput input_source inp 1meg
cinput inp 0 60f

* COMPARATOR AND LOGIC LOAD
xcomparator inp inn clk q vdd 0 comparator
xload q 0 0 vdd_logic vdd_logic q_load sky130_fd_sc_hd__buf_1

.csparam vhalf={vdd/2}
.csparam common={common_mode}

.control
set num_threads=1
save v(inp) v(inn) v(clk) v(q) i(vsupply)

* OFFSET BY BISECTION
set low = -0.02
set high = 0.02
repeat 13
  let middle = ($low + $high)/2
  let level = common + middle
  set trial = "$&middle"
  alter vinput = $&level
  tran 5n 2.2u
  let decision = v(q)[length(v(q)) - 1]
  if decision > vhalf
    set high = $trial
  else
    set low = $trial
  end
end

* DELAY, SUPPLY AND KICKBACK AT 1 MV OVERDRIVE
let level = common + $high + 1m
alter vinput = $&level
tran 5n 4.2u
meas tran q_rise when v(q)=vhalf rise=1 td=1.2u
meas tran clock_rise when v(clk)=vhalf rise=2
meas tran supply_mean avg i(vsupply) from=1u to=4u
meas tran input_before find v(inp) at=1.49u
meas tran input_low min v(inp) from=1.49u to=2.49u
meas tran input_high max v(inp) from=1.49u to=2.49u

* FIGURES
let offset_mv = 1000*($low + $high)/2
let delay_ns = 1e9*(q_rise - clock_rise)
let supply_ua = -1e6*supply_mean
let kickback_mv = 1000*max(input_before - input_low, input_high - input_before)
print offset_mv delay_ns supply_ua kickback_mv
.endc

.end
