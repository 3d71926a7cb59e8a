set layout_dir [file dirname [file normalize [info script]]]
set gds_file [file join [file dirname $layout_dir] build layout integrator.gds]

# A .mag left in the run folder would be loaded in place of the cell drawn here, and the
# generated device cells it names exist only in the session that made them.
foreach stale [glob -nocomplain *.mag] {
    file delete $stale
}

drc off
source [file join $layout_dir ota.tcl]
source [file join $layout_dir trim_array.tcl]

# RESET SWITCH
# Drawn with its gate contact below the channel and turned clockwise, so the source faces up to
# BUS, the drain faces down to OUT, the gate faces left and the ring's metal1 side faces right.
# It is placed by ring centre. The points returned for the wiring are offsets that hold for this
# W and L only.
proc reset_switch_draw {name x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt $name w 0.42 l 0.15 nf 1 \
        guard 1 topc 0 botc 1 viagt 100
    select cell $name
    clockwise 90
    lassign [box values] x0 y0 x1 y1
    move to [expr {$x - ($x1 - $x0) / 400.0}]um [expr {$y - ($y1 - $y0) / 400.0}]um
    select clear
    dict create \
        source [list [expr {$x + 0.155}] [expr {$y + 0.22}]] \
        drain [list [expr {$x + 0.155}] [expr {$y - 0.22}]] \
        gate [list [expr {$x - 0.33}] $y] \
        ring [list [expr {$x + 0.84}] $y]
}

proc integrator_draw {gds_file} {
    ota_draw
    trim_array_draw

    load integrator
    units internal

    # DRAWING HELPERS
    set rect {{layer x1 y1 x2 y2} {
        box values {*}[lmap v [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
            [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {expr {round($v * 200)}}]
        paint $layer
    }}
    # Metal3 and metal4 pads are 0.6 um square to meet their minimum area
    set via {{types x y} {
        foreach type $types {
            set layers [dict get {
                via1 {metal1 0.32 metal2 0.32 via1 0.26}
                via2 {metal2 0.37 metal3 0.6 via2 0.28}
                via3 {metal3 0.6 metal4 0.6 via3 0.32}} $type]
            foreach {layer size} $layers {
                set half [expr {round($size * 100)}]
                set cx [expr {round($x * 200)}]
                set cy [expr {round($y * 200)}]
                box values [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
                paint $layer
            }
        }
    }}

    # FLOORPLAN
    set trim_x 54.1                   ;# array's left edge 8 um right of the OTA
    set trim_y 7.81                   ;# array's BOT level with the OTA's OUT
    set trim_left [expr {$trim_x - 7.4}]
    set trim_pin [expr {$trim_left + 0.3}]
    set trim_bottom [expr {$trim_y - 9.2}]
    set left -1.6
    set bottom -4.0
    set top 43.1
    set out_y 12.0
    set bus_y [expr {$trim_y + 11.485}]
    set vdd_y [expr {$trim_y - 3.2}]
    set vss_low $trim_bottom
    set vss_high [expr {$trim_y - 8.7}]
    set vstep_y -2.2
    set rst_y -3.2
    # Channel columns, left to right
    set vdd_x 39.6
    set rst_x 41.0
    set switch_x 42.3
    set vss_x 43.8
    set out_x 45.6

    # SUBCELLS
    box values 0 0 0 0
    getcell ota child 0 0 parent 0 0
    identify xota
    getcell trim_array child 0 0 parent [expr {round($trim_x * 200)}] [expr {round($trim_y * 200)}]
    identify xtrim
    select clear
    set switch [reset_switch_draw xreset $switch_x [expr {$bus_y - 1.4}]]

    # BUS
    # Metal4 from the array's TOP straight to the switch source, crossing no other net
    lassign [dict get $switch source] x y
    apply $rect metal1 [expr {$x - 0.135}] [expr {$y - 0.115}] [expr {$x + 0.135}] $bus_y
    apply $via {via1 via2 via3} $x $bus_y
    apply $rect metal4 [expr {$x - 0.3}] [expr {$bus_y - 0.3}] $trim_pin [expr {$bus_y + 0.3}]

    # OUT
    lassign [dict get $switch drain] x y
    apply $rect metal1 [expr {$x - 0.135}] [expr {$out_y - 0.13}] [expr {$x + 0.135}] [expr {$y + 0.115}]
    apply $rect metal1 38.5 [expr {$out_y - 0.13}] [expr {$out_x + 0.16}] [expr {$out_y + 0.13}]
    apply $via via1 $out_x $out_y
    apply $rect metal2 $out_x [expr {$out_y - 0.185}] $trim_pin [expr {$out_y + 0.185}]
    apply $rect metal2 [expr {$out_x - 0.15}] $bottom [expr {$out_x + 0.15}] $out_y

    # VDD
    apply $rect metal1 22.97 41.86 23.37 [expr {$top - 0.6}]
    apply $rect metal1 $left [expr {$top - 0.6}] [expr {$vdd_x + 0.3}] $top
    apply $via via1 $vdd_x [expr {$top - 0.3}]
    apply $rect metal2 [expr {$vdd_x - 0.3}] $vdd_y [expr {$vdd_x + 0.3}] [expr {$top - 0.3}]
    apply $via via1 $vdd_x $vdd_y
    apply $rect metal1 [expr {$vdd_x - 0.3}] [expr {$vdd_y - 0.25}] $trim_pin [expr {$vdd_y + 0.25}]

    # VSS
    # The switch ring is the only substrate tie drawn here, and it reaches the rail in metal2.
    apply $rect metal1 $left $vss_low $trim_pin $vss_high
    apply $rect metal1 13.18 $vss_high 13.58 0.265
    lassign [dict get $switch ring] x y
    apply $rect metal1 [expr {$x - 0.1}] [expr {$y - 0.76}] [expr {$vss_x + 0.16}] [expr {$y - 0.44}]
    apply $via via1 $vss_x [expr {$y - 0.6}]
    apply $rect metal2 [expr {$vss_x - 0.15}] [expr {($vss_low + $vss_high) / 2.0}] \
        [expr {$vss_x + 0.15}] [expr {$y - 0.6}]
    apply $via via1 $vss_x [expr {($vss_low + $vss_high) / 2.0}]

    # VSTEP
    # From the OTA's INP out past the left edge, down and along the bottom to the array's VREFB
    set vrefb_x [expr {$trim_x + 1.9}]
    apply $rect metal1 $left 13.47 0.4 13.73
    apply $via via1 -0.9 13.6
    apply $rect metal2 -1.05 $vstep_y -0.75 13.6
    apply $via via1 -0.9 $vstep_y
    apply $rect metal1 -0.9 [expr {$vstep_y - 0.15}] $vrefb_x [expr {$vstep_y + 0.15}]
    apply $via via1 $vrefb_x $vstep_y
    apply $rect metal2 [expr {$vrefb_x - 0.15}] $vstep_y [expr {$vrefb_x + 0.15}] [expr {$trim_bottom + 0.3}]

    # INN AND IBIAS
    # INN keeps a pin of its own, because BUS is joined to it only at the level above.
    apply $rect metal1 $left 12.97 0.4 13.23
    apply $rect metal1 $left 31.93 0.4 32.19

    # RST
    # Metal3 from the array's RST pin, under the array and up the channel to the switch gate
    set rst_pin [expr {$trim_x + 16.4}]
    apply $via via2 $rst_pin $rst_y
    apply $rect metal3 [expr {$rst_x - 0.2}] [expr {$rst_y - 0.2}] $rst_pin [expr {$rst_y + 0.2}]
    lassign [dict get $switch gate] x y
    apply $rect metal3 [expr {$rst_x - 0.2}] [expr {$rst_y - 0.2}] [expr {$rst_x + 0.2}] $y
    apply $via {via1 via2} $rst_x $y
    apply $rect metal1 $rst_x [expr {$y - 0.145}] $x [expr {$y + 0.145}]

    # BOTTOM PINS
    set bottom_pins {RST 16.4 TRIM3 -5.8 TRIM2 -1.0 TRIM1 3.8 TRIM0 8.6}
    dict for {name offset} $bottom_pins {
        set x [expr {$trim_x + $offset}]
        apply $rect metal2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$trim_bottom + 0.3}]
    }

    # PORTS
    set ports [list \
        BUS   metal4 [expr {$trim_left - 0.6}] [expr {$bus_y - 0.3}] $trim_left [expr {$bus_y + 0.3}] \
        INN   metal1 $left 12.97 [expr {$left + 0.3}] 13.23 \
        VSTEP metal1 $left 13.47 [expr {$left + 0.3}] 13.73 \
        OUT   metal2 [expr {$out_x - 0.15}] $bottom [expr {$out_x + 0.15}] [expr {$bottom + 0.3}]]
    dict for {name offset} $bottom_pins {
        set x [expr {$trim_x + $offset}]
        lappend ports $name metal2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.3}]
    }
    lappend ports \
        IBIAS metal1 $left 31.93 [expr {$left + 0.3}] 32.19 \
        VDD   metal1 $left [expr {$top - 0.6}] [expr {$left + 0.3}] $top \
        VSS   metal1 $left $vss_low [expr {$left + 0.3}] $vss_high
    set index 0
    foreach {name layer x1 y1 x2 y2} $ports {
        box values {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * 200)}}]
        label $name center $layer
        port make [incr index]
        lappend lines [format "port %-6s %-7s label at (%.3f, %.3f)" $name $layer \
            [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }

    select top cell
    set bbox [lmap v [box values] {expr {$v / 200.0}}]
    puts "integrator bounding box (um): $bbox"
    puts [join $lines \n]
    select clear

    file mkdir [file dirname $gds_file]
    gds write $gds_file
}

integrator_draw $gds_file
quit -noprompt
