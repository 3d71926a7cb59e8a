#!/usr/bin/env tclsh
# Types out the integrator cells with their symbols: ota, trim_array, reset_switch and integrator.
# Run from the project root: tclsh cells/integrator.tcl

source [file join [file dirname [info script]] schematic.tcl]

# MOS with fingers (W is the total width) and an optional note beside it
proc mos {model name x y d g s b w l {nf 1} {note ""}} {
    set attrs "name=$name L=$l W=$w nf=$nf mult=1\
ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\
as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 model=$model spiceprefix=X"
    set out "C {sky130_fd_pr/$model.sym} $x $y 0 0 {$attrs}\n"
    if {[string match n* $model]} {
        set pins [list 20 -30 $d 20 30 $s]
    } else {
        set pins [list 20 30 $d 20 -30 $s]
    }
    foreach {dx dy net} [concat $pins [list -20 0 $g 20 0 $b]] {
        append out [sch_label [expr {$x + $dx}] [expr {$y + $dy}] $net]
    }
    if {$note ne ""} {append out [sch_note [expr {$x + 90}] [expr {$y + 40}] $note]}
    return $out
}

proc mim {name x y top bottom side {note ""}} {
    set out [sch_mim $name $x $y $top $bottom $side $side]
    if {$note ne ""} {append out [sch_note [expr {$x + 90}] [expr {$y + 40}] $note]}
    return $out
}

# Box symbol. Pins are {name dir side} with side left, right, top or bottom, in port order; pins on a
# side sit 40 apart from its first corner. Returns the pin ends as a dict name -> {x y}.
proc symbol {path width height pins} {
    set w [expr {$width / 2}]
    set h [expr {$height / 2}]
    set text "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
    append text "L 4 -$w -$h $w -$h {}\nL 4 -$w $h $w $h {}\nL 4 -$w -$h -$w $h {}\nL 4 $w -$h $w $h {}\n"
    array set count {left 0 right 0 top 0 bottom 0}
    set ends {}
    foreach pin $pins {
        lassign $pin name dir side
        set k [incr count($side)]
        switch $side {
            left   {set x [expr {-$w - 20}]; set y [expr {-$h + 40 * $k}]; set ex -$w; set ey $y
                    set label "T {$name} [expr {-$w + 5}] [expr {$y - 6}] 0 0 0.15 0.15 {}"}
            right  {set x [expr {$w + 20}]; set y [expr {-$h + 40 * $k}]; set ex $w; set ey $y
                    set label "T {$name} [expr {$w - 5}] [expr {$y - 6}] 0 1 0.15 0.15 {}"}
            top    {set x [expr {-$w + 40 * $k}]; set y [expr {-$h - 20}]; set ex $x; set ey -$h
                    set label "T {$name} [expr {$x - 4}] [expr {-$h + 5}] 0 0 0.15 0.15 {}"}
            bottom {set x [expr {-$w + 40 * $k}]; set y [expr {$h + 20}]; set ex $x; set ey $h
                    set label "T {$name} [expr {$x - 4}] [expr {$h - 15}] 0 0 0.15 0.15 {}"}
        }
        append text "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$name dir=$dir}\n"
        append text "L 4 $x $y $ex $ey {}\n$label\n"
        dict set ends $name [list $x $y]
    }
    append text "T {@symname} -40 -8 0 0 0.2 0.2 {}\nT {@name} -40 10 0 0 0.2 0.2 {}\n"
    sch_write $path $text
    return $ends
}

# Instance of a symbol with a label on every pin
proc instance {symbol name x y ends nets} {
    set out "C {$symbol} $x $y 0 0 {name=$name}\n"
    dict for {pin end} $ends {
        lassign $end dx dy
        append out [sch_label [expr {$x + $dx}] [expr {$y + $dy}] [dict get $nets $pin]]
    }
    return $out
}

# OTA
set ota_pins [symbol cells/ota.sym 160 120 {
    {INP in left} {INN in left} {OUT out right} {IBIAS inout bottom} {VDD inout top} {VSS inout bottom}}]

set p pfet_01v8_lvt
set n nfet_01v8
set sch [sch_header]
append sch [sch_ports [list ipin {INP INN} opin OUT iopin {IBIAS VDD VSS}]]

# BIAS FROM IBIAS
append sch [sch_note -400 -620 "BIAS FROM IBIAS"]
append sch [mos $p MB1 -400 -500 IBIAS IBIAS VDD VDD 8 8 1 "1 uA reference diode, Vov near 0.2 V keeps the tail out of triode at ss"]
append sch [mos $p MB2 -400 -300 VCN IBIAS VDD VDD 8 8 1 "1 uA into the cascode bias diode"]
append sch [mos $n MB3 -400 -100 VCN VCN VSS VSS 0.6 8 1 "weak diode puts the folding nodes near 0.25 V"]
append sch [mos $n MB4 -400 100 VCP VCN VSS VSS 0.6 8 1 "copy of MB3, sinks the VCP stack"]
append sch [mos $p MB5 -400 300 VCP VCP CASCODE_REF VDD 4 2 1 "replica of M6 at equal current density"]
append sch [mos $p MB6 -400 500 CASCODE_REF VCP VDD VDD 0.5 5 1 "triode device, holds about 0.4 V across M5"]

# INPUT PAIR
append sch [sch_note 400 -620 "INPUT PAIR"]
append sch [mos $p MT 400 -500 TAIL IBIAS VDD VDD 16 8 2 "2 uA tail"]
append sch [mos $p M1 300 -300 FOLD_A INP TAIL TAIL 40 2.5 8 "lvt for input headroom, W L 100 um2 for offset, well on the tail"]
append sch [mos $p M2 700 -300 FOLD_B INN TAIL TAIL 40 2.5 8 "matches M1"]

# FOLDED CASCODE
append sch [sch_note 1200 -620 "FOLDED CASCODE"]
append sch [mos $p M5A 1100 -500 TOP_A IBIAS VDD VDD 6 12 1 "0.5 uA, long device keeps its offset share small"]
append sch [mos $p M5B 1500 -500 TOP_B IBIAS VDD VDD 6 12 1 "matches M5A"]
append sch [mos $p M6A 1100 -300 MIRROR VCP TOP_A VDD 2 2 1 "cascode, same density as MB5"]
append sch [mos $p M6B 1500 -300 OUT VCP TOP_B VDD 2 2 1 "matches M6A"]
append sch [mos $n M4A 1100 -50 MIRROR VCN FOLD_A VSS 2 1.5 1 "L 1.5 um trades cascode gain against the folding pole"]
append sch [mos $n M4B 1500 -50 OUT VCN FOLD_B VSS 2 1.5 1 "matches M4A"]
append sch [mos $n M3A 1100 200 FOLD_A MIRROR VSS VSS 2.8 7 1 "mirror, area traded between offset and the mirror pole"]
append sch [mos $n M3B 1500 200 FOLD_B MIRROR VSS VSS 2.8 7 1 "matches M3A"]

# COMPENSATION
append sch [sch_note 1900 -160 "COMPENSATION"]
append sch [mim CC 1900 0 OUT VSS 13.99 "400 fF keeps reset crossover near 4 MHz with the light condition-1 bus"]

sch_write cells/ota.sch $sch

# TRIM ARRAY
# Plates are square and sized at nominal from C = 2.00 fF/um2 (w + 0.15)(l + 0.15).
# The test software converts counts with Cf = 50 fF + 2.0 fF x TRIM. The drawn cell gives about 1% more
# at tt: its extraction adds about 4% of every plate (the capm edge to the bottom plate) and the wiring
# between BUS and the plate nets, and the fixed plate is sized so that the untrimmed reads at ss and ff
# err as evenly as the 67 fF ceiling at code 8 allows.
set trim_pins [symbol cells/trim_array.sym 400 120 {
    {TOP inout left} {BOT inout left} {RST in bottom} {TRIM3 in bottom} {TRIM2 in bottom} {TRIM1 in bottom}
    {TRIM0 in bottom} {VREFB inout bottom} {VDD inout top} {VSS inout bottom}}]

set sch [sch_header]
append sch [sch_ports [list iopin {TOP BOT} ipin {RST TRIM3 TRIM2 TRIM1 TRIM0} iopin {VREFB VDD VSS}]]

# FIXED PART
append sch [sch_note -200 -420 "FIXED PART"]
append sch [mim C0 -200 -300 TOP BOT 4.755 "one 48.1 fF plate, the least perimeter, so the least spread over the cap corners; Cf 50.6 fF at code 0 once extracted"]

# BINARY BITS
# Every bit is built from equal 3.7 fF unit plates, so bit weights hold at every cap corner. The layout
# places the nine units on a common centroid (bit 3 at the corners, bit 2 above and below, bit 0 left
# and right, bit 1 in the middle) inside a ring of dummy plates.
append sch [sch_note 400 -420 "BINARY BITS"]
set units {3 {C3A C3B C3C C3D} 2 {C2A C2B} 1 {C1A}}
set x 500
foreach {bit names} $units {
    foreach name $names {
        set note [expr {$name eq "C3A" ? "unit plate, 3.7 fF, sized for code 15 to reach the trim target at ff" : ""}]
        append sch [mim $name $x -300 TOP PLATE$bit 1.21 $note]
        incr x 400
    }
}
append sch [mim C0A $x -300 TOP MIDDLE 1.21 "bit 0, two units in series"]
append sch [mim C0B $x -150 MIDDLE PLATE0 1.21]
append sch [mos $n MMID [expr {$x + 600}] -200 MIDDLE RST TOP VSS 0.42 0.15 1 "resets the series node with TOP, minimum size for least charge"]

# SERIES NODE DUMMY
# MMID leaves about two thirds of its channel charge on BUS when the reset opens. The dummy, the same
# device with drain and source on TOP, is turned on by RST_N at that moment and takes it back.
append sch [mos pfet_01v8 MIRP [expr {$x + 1000}] -300 RST_N RST VDD VDD 0.42 0.15 1 "static inverter, minimum size"]
append sch [mos $n MIRN [expr {$x + 1000}] -100 RST_N RST VSS VSS 0.42 0.15 1 "as MIRP"]
append sch [mos $n MMIDD [expr {$x + 1400}] -200 TOP RST_N TOP VSS 0.42 0.15 1 "dummy of MMID"]

# BOTTOM PLATE SWITCHES
append sch [sch_note -200 20 "BOTTOM PLATE SWITCHES"]
for {set k 0} {$k < 4} {incr k} {
    set x [expr {-200 + 900 * (3 - $k)}]
    if {$k == 3} {
        set notes [list "static inverter, minimum size" "static inverter, minimum size" \
            "NMOS half of the gate to BOT, minimum size" "PMOS half, passes OUT above 0.9 V at ss" \
            "parks an unused bit on VREFB"]
    } else {
        set notes [list "as MI3P" "as MI3N" "as MS3N" "as MS3P" "as MR3"]
    }
    lassign $notes inverter_p inverter_n switch_n switch_p park
    append sch [mos pfet_01v8 MI${k}P $x 150 TRIM${k}_N TRIM$k VDD VDD 0.42 0.15 1 $inverter_p]
    append sch [mos $n MI${k}N $x 350 TRIM${k}_N TRIM$k VSS VSS 0.42 0.15 1 $inverter_n]
    append sch [mos $n MS${k}N [expr {$x + 400}] 150 PLATE$k TRIM$k BOT VSS 0.42 0.15 1 $switch_n]
    append sch [mos pfet_01v8 MS${k}P [expr {$x + 400}] 350 PLATE$k TRIM${k}_N BOT VDD 0.42 0.15 1 $switch_p]
    append sch [mos $n MR$k [expr {$x + 400}] 550 PLATE$k TRIM${k}_N VREFB VSS 0.42 0.15 1 $park]
}

sch_write cells/trim_array.sch $sch

# RESET SWITCH
# The dummy on the BUS side has drain and source on A and turns on through the inverter as M1 turns
# off, so it takes back from BUS the channel charge that M1 leaves there. M1 is sized with its dummy
# and with the trim array's series-node dummy so that the reset pedestal stays under 1 mV at every
# corner. A lone switch left 6 mV at ss and 16 mV at ff, which moved the read by up to 5%.
set reset_pins [symbol cells/reset_switch.sym 120 120 {{A inout left} {B inout right} {G in top} {VDD inout top} {VSS inout bottom}}]

set sch [sch_header]
append sch [sch_ports [list iopin {A B} ipin G iopin {VDD VSS}]]
append sch [mos nfet_01v8_lvt M1 0 0 B G A VSS 1.0 0.15 1 "lvt keeps R on low at ss with VSTEP 0.75 V"]
append sch [mos pfet_01v8 MIP -400 -100 G_N G VDD VDD 0.42 0.15 1 "static inverter, minimum size"]
append sch [mos nfet_01v8 MIN -400 100 G_N G VSS VSS 0.42 0.15 1 "as MIP"]
append sch [mos nfet_01v8_lvt MD 400 0 A G_N A VSS 0.42 0.15 1 "dummy of M1"]
sch_write cells/reset_switch.sch $sch

# INTEGRATOR
symbol cells/integrator.sym 200 360 {
    {BUS inout left} {INN inout left} {VSTEP in left} {OUT out right} {RST in left} {TRIM3 in left} {TRIM2 in left}
    {TRIM1 in left} {TRIM0 in left} {IBIAS inout bottom} {VDD inout top} {VSS inout bottom}}

set sch [sch_header]
append sch [sch_ports [list iopin {BUS INN} ipin VSTEP opin OUT ipin {RST TRIM3 TRIM2 TRIM1 TRIM0} iopin {IBIAS VDD VSS}]]
append sch [instance ota.sym xota 0 0 $ota_pins \
    {INP VSTEP INN INN OUT OUT IBIAS IBIAS VDD VDD VSS VSS}]
append sch [instance trim_array.sym xtrim 0 -400 $trim_pins \
    {TOP BUS BOT OUT RST RST TRIM3 TRIM3 TRIM2 TRIM2 TRIM1 TRIM1 TRIM0 TRIM0 VREFB VSTEP VDD VDD VSS VSS}]
append sch [instance reset_switch.sym xreset 0 -700 $reset_pins {A BUS B OUT G RST VDD VDD VSS VSS}]
sch_write cells/integrator.sch $sch
