set layout_dir [file dirname [file normalize [info script]]]
set gds_file [file join [file dirname $layout_dir] build layout integrator.gds]

# A .mag left in the run folder would be loaded in place of the cell drawn here, and the
# generated device cells it names exist only in the session that made them.
foreach stale [glob -nocomplain *.mag] {
    file delete $stale
}

drc off
source [file join $layout_dir draw.tcl]
source [file join $layout_dir ota.tcl]
source [file join $layout_dir trim_array.tcl]

# RESET SWITCH
# M1 and its dummy MD are drawn with their gate contacts below the channel and turned clockwise,
# so the sources face up, the gates face left and the rings' metal1 sides face right. MD sits
# above M1 on the same diffusion column, on the BUS side, and the inverter stands upright above
# MD with its ring's metal1 on top. Placed by M1's ring centre. The points returned for the wiring
# are offsets that hold for these sizes only.
proc reset_switch_draw {x y} {
    set dummy_y [expr {$y + 2.09}]
    set inverter_y [expr {$dummy_y + 2.4}]
    set pfet_x [expr {$x - 1.2}]          ;# n-well 1.27 um clear of the OTA's
    set nfet_x [expr {$x + 1.0}]
    set devices [list \
        xreset_M1  nfet_01v8_lvt 1.0  1 $x $y \
        xreset_MD  nfet_01v8_lvt 0.42 1 $x $dummy_y \
        xreset_MIP pfet_01v8     0.42 0 $pfet_x $inverter_y \
        xreset_MIN nfet_01v8     0.42 0 $nfet_x $inverter_y]
    foreach {name model w turned cx cy} $devices {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l 0.15 nf 1 \
            guard 1 topc 0 botc 1 viagt 100
        select cell $name
        if {$turned} {clockwise 90}
        lassign [box values] x0 y0 x1 y1
        move to [expr {$cx - ($x1 - $x0) / 400.0}]um [expr {$cy - ($y1 - $y0) / 400.0}]um
        select clear
    }
    dict create \
        source [list [expr {$x + 0.155}] [expr {$y + 0.22}]] \
        drain [list [expr {$x + 0.155}] [expr {$y - 0.22}]] \
        gate [list [expr {$x - 0.62}] $y] \
        ring [list [expr {$x + 1.13}] $y] \
        dummy_top [list [expr {$x + 0.155}] [expr {$dummy_y + 0.22}]] \
        dummy_gate [list [expr {$x - 0.33}] $dummy_y] \
        dummy_ring [list [expr {$x + 0.84}] $dummy_y] \
        pfet_source [list [expr {$pfet_x - 0.22}] [expr {$inverter_y + 0.18}]] \
        pfet_drain [list [expr {$pfet_x + 0.22}] [expr {$inverter_y + 0.18}]] \
        pfet_gate [list $pfet_x [expr {$inverter_y - 0.35}]] \
        pfet_ring [list $pfet_x [expr {$inverter_y + 0.865}]] \
        nfet_drain [list [expr {$nfet_x - 0.22}] [expr {$inverter_y + 0.155}]] \
        nfet_source [list [expr {$nfet_x + 0.22}] [expr {$inverter_y + 0.155}]] \
        nfet_gate [list $nfet_x [expr {$inverter_y - 0.33}]] \
        nfet_ring [list $nfet_x [expr {$inverter_y + 0.84}]]
}

proc integrator_draw {gds_file} {
    ota_draw
    trim_array_draw

    load integrator
    units internal

    # DRAWING HELPERS
    set rect {{layer x1 y1 x2 y2} {paint_rect $layer $x1 $y1 $x2 $y2}}
    # Metal3 and metal4 pads are 0.6 um square to meet their minimum area
    set via {{types x y} {
        foreach type $types {
            paint_via [dict get {
                via1 {metal1 0.32 metal2 0.32 via1 0.26}
                via2 {metal2 0.37 metal3 0.6 via2 0.28}
                via3 {metal3 0.6 metal4 0.6 via3 0.32}} $type] $x $y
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
    set switch [reset_switch_draw $switch_x [expr {$bus_y - 1.045}]]

    # BUS
    # One metal1 strip joins M1's source and both contacts of MD. The via stack sits on it halfway
    # between the rings, so M1's source and MD's near contact reach it over the same length.
    # Metal4 runs from there to the array's TOP, crossing no other net.
    lassign [dict get $switch source] x y
    lassign [dict get $switch dummy_top] - dummy_top
    apply $rect metal1 [expr {$x - 0.135}] [expr {$y - 0.115}] [expr {$x + 0.135}] [expr {$dummy_top + 0.115}]
    apply $via {via1 via2 via3} $x $bus_y
    apply $rect metal4 [expr {$x - 0.3}] [expr {$bus_y - 0.3}] $trim_pin [expr {$bus_y + 0.3}]

    # G_N
    # Inverter drains joined above MD, then straight down to MD's gate
    lassign [dict get $switch pfet_drain] x1
    lassign [dict get $switch nfet_drain] x2 y2
    apply $rect metal1 [expr {$x1 - 0.115}] [expr {$y2 - 0.125}] [expr {$x2 + 0.115}] [expr {$y2 + 0.175}]
    lassign [dict get $switch dummy_gate] x y
    apply $rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y2 + 0.175}]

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
    lassign [dict get $switch pfet_source] x y
    lassign [dict get $switch pfet_ring] ring_x ring_y
    apply $rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $ring_y
    apply $rect metal1 $vdd_x [expr {$ring_y - 0.115}] $ring_x [expr {$ring_y + 0.115}]
    apply $via via1 $vdd_x $ring_y

    # VSS
    # The switch rings are the only substrate ties drawn here, and they reach the rail in metal2.
    apply $rect metal1 $left $vss_low $trim_pin $vss_high
    apply $rect metal1 13.18 $vss_high 13.58 0.265
    lassign [dict get $switch ring] x y
    apply $rect metal1 [expr {$x - 0.1}] [expr {$y - 0.76}] [expr {$vss_x + 0.16}] [expr {$y - 0.44}]
    apply $via via1 $vss_x [expr {$y - 0.6}]
    lassign [dict get $switch dummy_ring] x y
    apply $rect metal1 [expr {$x - 0.1}] [expr {$y - 0.16}] [expr {$vss_x + 0.16}] [expr {$y + 0.16}]
    apply $via via1 $vss_x $y
    lassign [dict get $switch nfet_source] x y
    lassign [dict get $switch nfet_ring] - ring_y
    apply $rect metal1 [expr {$x - 0.115}] $y [expr {$vss_x + 0.16}] $ring_y
    apply $via via1 $vss_x $ring_y
    apply $rect metal2 [expr {$vss_x - 0.15}] [expr {($vss_low + $vss_high) / 2.0}] \
        [expr {$vss_x + 0.15}] $ring_y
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
    # Metal3 from the array's RST pin, under the array and up the channel to the switch gate,
    # then on up to the inverter and across it to both of its gates
    set rst_pin [expr {$trim_x + 16.4}]
    apply $via via2 $rst_pin $rst_y
    apply $rect metal3 [expr {$rst_x - 0.2}] [expr {$rst_y - 0.2}] $rst_pin [expr {$rst_y + 0.2}]
    lassign [dict get $switch gate] x y
    apply $via {via1 via2} $rst_x $y
    apply $rect metal1 $rst_x [expr {$y - 0.145}] $x [expr {$y + 0.145}]
    set gate_y [expr {[lindex [dict get $switch nfet_gate] 1] - 0.07}]
    apply $rect metal3 [expr {$rst_x - 0.2}] [expr {$rst_y - 0.2}] [expr {$rst_x + 0.2}] $gate_y
    lassign [dict get $switch nfet_gate] x
    apply $rect metal3 [expr {$rst_x - 0.2}] [expr {$gate_y - 0.2}] $x [expr {$gate_y + 0.2}]
    foreach name {pfet_gate nfet_gate} {
        lassign [dict get $switch $name] x
        apply $via {via1 via2} $x $gate_y
    }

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
    label_ports integrator $ports

    file mkdir [file dirname $gds_file]
    gds write $gds_file
}

integrator_draw $gds_file
quit -noprompt
