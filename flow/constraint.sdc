source /opt/signoff/sdc.tcl

# CLOCK
set period 1000
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT GROUPS
set tester_inputs  [get_ports {ROW[*] COL[*] ROW_DIS COL_DIS STEP[*] TRIM[*] TIMEOUT[*] REF}]
set switch_outputs [get_ports {ROW_SEL[*] COL_SEL[*] CLAMP_SEL[*] STEP_SEL[*] TRIM_Q[*] REF_BUS_SEL
                               RST_INT}]
set tester_outputs [get_ports {COUNT[*] COND[*] TIMED_OUT REFERENCE DONE}]

# DRIVERS AND LOADS
# Inside the macro CLK arrives through a clkbuf_2 and CMP through a buf_1.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports CMP]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $tester_inputs [get_ports RST_N]]

# Every switch output feeds one buf_2 gate driver (1.7 fF) at the edge of the
# logic, and 10 fF also covers the wire to it. The tester outputs run to the
# pad ring, taken as 50 fF of wire.
set_load 0.010 $switch_outputs
set_load 0.050 $tester_outputs

set outside [at_mean_arrival CLK]

# COMPARATOR
# The SR latch decides on the falling edge and has settled 100 ns later, so
# CMP moves between half a period and 600 ns after the rising edge.
set_input_delay {*}$outside -max 600 [get_ports CMP]
set_input_delay {*}$outside -min [expr {$period / 2}] [get_ports CMP]

# ASYNCHRONOUS INPUTS
# The tester pins and RST_N have no relation to CLK. The delays only give the
# ports a clock; the bound below replaces the setup check.
set asynchronous_inputs [concat $tester_inputs [get_ports RST_N]]
set_input_delay {*}$outside 0 $asynchronous_inputs

# Bound each asynchronous input to 1% of the period, so that a bus which
# changes at once is seen by the pin register on the same edge nearly always.
set_max_delay -ignore_clock_latency 10 -from $asynchronous_inputs

# These inputs can change at any time, so no hold or removal check applies.
set_false_path -hold -from $asynchronous_inputs

# SWITCH OUTPUTS
# The switches must have settled before the comparator decides on the falling
# edge. The logic gets the first 100 ns, which leaves 400 ns to the gate
# drivers and the switches.
set_output_delay {*}$outside -max [expr {$period - 100}] $switch_outputs
set_output_delay {*}$outside -min 0 $switch_outputs

# TESTER OUTPUTS
# Half the period is left to the pad, the board and the tester's strobe.
set_output_delay {*}$outside -max [expr {$period / 2}] $tester_outputs
set_output_delay {*}$outside -min 0 $tester_outputs
