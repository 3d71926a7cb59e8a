#!/usr/bin/env tclsh
# Types out cells/bias_dac.sch: the 20-segment res_high_po string, the VSTEP and VCLAMP muxes and the
# output decoupling. Run from the project root: tclsh cells/bias_dac.tcl

source [file join [file dirname [info script]] schematic.tcl]

set segments 20
set detcom_tap 8
set steps 8

set select_names {}
for {set i 0} {$i < $steps} {incr i} {lappend select_names SEL$i}
set sch [sch_header]
append sch [sch_ports [list iopin VREF ipin $select_names opin {VSTEP VCLAMP DETCOM} iopin {VDD VSS}]]

# STRING
append sch [sch_note 0 -300 "String: 20 res_high_po segments W 1.41 L 7.5, 2.0 kOhm each at tt (0.23 kOhm/um plus 0.28 kOhm of heads), 25 uA from VREF. Each tap's source stays under 10 kOhm, so a pixel shorted to DETCOM moves a tap by under 2.5 mV."]
proc tap {k} {
    global segments detcom_tap
    if {$k == 0} {return VSS}
    if {$k == $segments} {return VREF}
    if {$k == $detcom_tap} {return DETCOM}
    return TAP$k
}
for {set k 1} {$k <= $segments} {incr k} {
    set top [tap $k]
    set bottom [tap [expr {$k - 1}]]
    append sch [sch_res_high_po RS$k [expr {$k * 100}] -200 $top $bottom VSS 1.41 7.5]
}

append sch [sch_note 0 -100 "DETCOM is tap 8 (0.40 V), taken straight from the string."]

# MUXES
append sch [sch_note 0 0 "Muxes: one transmission gate a step and output, W 0.42 L 0.5 both ways. VSTEP drives only the OTA gate. VCLAMP has its own gates from the same tap, so clamp current never flows in the VSTEP path. L 0.5 keeps the off gates' leakage out of the taps at ff 70 C."]
for {set i 0} {$i < $steps} {incr i} {
    set tap [tap [expr {$detcom_tap + $i}]]
    set x [expr {$i * 600}]
    append sch [sch_mos nfet_01v8 MIN$i $x 200 SEL_N$i SEL$i VSS VSS 0.42 0.15]
    append sch [sch_mos pfet_01v8 MIP$i $x 100 SEL_N$i SEL$i VDD VDD 0.42 0.15]
    foreach {output prefix y} {VSTEP S 400 VCLAMP C 600} {
        append sch [sch_mos nfet_01v8 M${prefix}N$i [expr {$x + 200}] $y $tap SEL$i $output VSS 0.42 0.5]
        append sch [sch_mos pfet_01v8 M${prefix}P$i [expr {$x + 400}] $y $tap SEL_N$i $output VDD 0.42 0.5]
    }
}

# DECOUPLING
append sch [sch_note 0 800 "Decoupling MIM plates of 20 x 20 um (about 0.85 pF) on DETCOM, VSTEP and VCLAMP hold them through select edges and the integrator's reset kicks."]
set x 0
foreach {name net} {CD DETCOM CS VSTEP CC VCLAMP} {
    append sch [sch_mim $name $x 900 $net VSS 20 20]
    incr x 200
}

sch_write cells/bias_dac.sch $sch
