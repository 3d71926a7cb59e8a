#!/usr/bin/env tclsh
# Types out cells/array_column.sch, one column of the switch array: 16 row switches, the column switch,
# the clamp chain and the estimated column-line load. Run from the project root: tclsh cells/array_column.tcl

source [file join [file dirname [info script]] schematic.tcl]

set rows 16
set clamp_devices 6

set row_names {}
set pixel_names {}
for {set r 0} {$r < $rows} {incr r} {
    lappend row_names ROW$r
    lappend pixel_names PIX$r
}
set sch [sch_header]
# Supplies come first: ngspice turns a late VDD on a long instance line into a parameter reference.
append sch [sch_ports [list iopin {VDD VSS} ipin $row_names iopin $pixel_names ipin {COLSEL CLAMPSEL} iopin {COL BUS VCLAMP}]]

# ROW SWITCHES
append sch [sch_note 0 -200 "Row switches W 0.42 L 0.5: minimum W keeps the drain junction, the main hot leakage, near 80 fA a switch at ff 70 C. L 0.5 cuts DIBL and gives about 10 kOhm on at ff and 35 kOhm at ss."]
for {set r 0} {$r < $rows} {incr r} {
    append sch [sch_mos nfet_01v8 MR$r [expr {$r * 200}] 0 COL ROW$r PIX$r VSS 0.42 0.5]
}

# COLUMN SWITCH
append sch [sch_note 0 200 "Column switch W 0.42 L 0.5: both sides sit at the step level, so when off it has almost no voltage across it."]
append sch [sch_mos nfet_01v8 MC 0 300 BUS COLSEL COL VSS 0.42 0.5]

# CLAMP
append sch [sch_note 400 200 "Clamp switch W 0.42 L 0.5 on the column side, so turning it off injects little charge and adds no chain capacitance to the column line."]
append sch [sch_mos nfet_01v8 MKS 400 300 COL CLAMPSEL CLAMP1 VSS 0.42 0.5]
append sch [sch_note 600 200 "Clamp resistance: six always-on W 0.42 L 10 devices in series, 180 kOhm each at ff, so the clamp path is over 1 MOhm and a pixel shorted to DETCOM draws under 0.25 uA. Their gates never switch. A switched chain kicked its inner nodes below ground at turn-off, which turned the off devices on and leaked into the selected column for tens of microseconds. One L 20 device fails to converge at ss, so the length is split."]
set from CLAMP1
for {set k 1} {$k <= $clamp_devices} {incr k} {
    set to [expr {$k == $clamp_devices ? "VCLAMP" : "CLAMP[expr {$k + 1}]"}]
    append sch [sch_mos nfet_01v8 MK$k [expr {600 + $k * 200}] 300 $from VDD $to VSS 0.42 10]
    set from $to
}

# WIRE LOAD
append sch [sch_note 0 500 "Estimated wire load: a column line of 16 rows at a 30 um pitch is 480 um of met2 at 0.1 fF/um."]
append sch [sch_wire CW 0 600 COL VSS 48f]

sch_write cells/array_column.sch $sch
