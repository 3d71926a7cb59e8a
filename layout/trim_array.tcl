# Cell trim_array, bounding box (-7.4, -9.2) to (19.2, 14.15) um. Port labels (um):
#   TOP    metal4  -7.25  11.485    BOT    metal2  -7.25   4.25
#   VDD    metal1  -7.25  -3.2      VSS    metal1  -7.25  -8.95
#   TRIM3  metal2  -5.8   -9.05     TRIM2  metal2  -1.0   -9.05
#   TRIM1  metal2   3.8   -9.05     TRIM0  metal2   8.6   -9.05
#   VREFB  metal2   1.9   -9.05     RST    metal2  16.4   -9.05

# PLATE SIZES
set trim_unit_plate 1.21   ;# side of every binary and dummy unit, um
set trim_fixed_plate 4.755 ;# side of C0, um
set trim_plate_pitch 3.2   ;# unit plate pitch, um
# The unit plates are painted because Magic's cap_mim_m3_1 generator stops at 2 um. The via tab
# below each plate is 0.59 um deep so that C0A's bottom-plate via3 clears its own top metal4, and
# Magic keeps unrelated metal3 1.34 um from a MIM (capm.11). Together they set the pitch.

proc trim_array_draw {} {
    global trim_unit_plate trim_fixed_plate trim_plate_pitch
    set u $trim_unit_plate
    set f $trim_fixed_plate
    set p $trim_plate_pitch

    load trim_array
    units internal                    ;# 5 nm steps, so um x 200
    box values 0 0 0 0

    # DRAWING HELPERS
    set rect {{layer x1 y1 x2 y2} {paint_rect $layer $x1 $y1 $x2 $y2}}
    set via {{type x y} {
        paint_via [dict get {
            via1 {metal1 0.32 metal2 0.32 via1 0.26}
            via2 {metal2 0.37 metal3 0.33 via2 0.28}
            via3 {metal3 0.38 metal4 0.33 via3 0.32}} $type] $x $y
    }}
    # The generators shift the diffusion off the cell origin by a one-sided gate contact,
    # so every device is placed by the center of its diffusion.
    set device {{name type x y topc botc} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type $name w 0.42 l 0.15 nf 1 guard 0 topc $topc botc $botc
        set shift [expr {[string match nfet* $type] ? 0.155 : 0.18}]
        set celldef [instance list celldef $name]
        select cell $name
        delete
        getcell $celldef child 0 0 parent [expr {round($x * 200)}] \
            [expr {round(($y - $shift * ($botc - $topc)) * 200)}]
        identify $name
        select clear
    }}

    # FLOORPLAN
    set x_left -7.4
    set x_right 19.2
    set y_p -4.4                      ;# pfet row, diffusion center
    set y_n [expr {$y_p - 3.2}]       ;# nfet row
    set y_bottom [expr {$y_n - 1.6}]
    # Slices start here so that no PLATE drop lines up with an array lane.
    set slice_origin -6.6
    set track_y {3 -1.35 2 -1.9 1 -2.45 0 -2.45}
    set x_reset 16.4                  ;# MMID, beside the array between the MIDDLE and TOP exits
    set y_reset [expr {$p + 3.5}]

    # DUMMY RING BOTTOM PLATES
    # The sixteen dummies share one metal3 frame, which a via2 ties to VSS below.
    set span [expr {4 * $p + $u}]
    foreach {x1 y1 x2 y2} [list 0 0 $span $u \
            0 [expr {4 * $p}] $span [expr {4 * $p + $u}] \
            0 0 $u [expr {4 * $p + $u}] \
            [expr {4 * $p}] 0 $span [expr {4 * $p + $u}]] {
        apply $rect metal3 [expr {$x1 - 0.14}] [expr {$y1 - 0.59}] [expr {$x2 + 0.14}] [expr {$y2 + 0.14}]
    }

    # UNIT PLATES
    set roles {1,1 3 2,1 2 3,1 3 1,2 middle 2,2 1 3,2 0 1,3 3 2,3 2 3,3 3}
    set lanes {1,1 {0 right} 1,3 {0 right} 2,1 {1 right} 2,3 {1 right}
               2,2 {2 left} 3,2 {2 right} 3,1 {3 left} 3,3 {3 left}}
    set lane_nets {}
    for {set c 0} {$c < 5} {incr c} {
        for {set r 0} {$r < 5} {incr r} {
            set x [expr {$c * $p}]
            set y [expr {$r * $p}]
            set xc [expr {$x + $u / 2.0}]
            set role [expr {[dict exists $roles $c,$r] ? [dict get $roles $c,$r] : "dummy"}]

            apply $rect metal3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + $u + 0.14}] [expr {$y + $u + 0.14}]
            apply $rect metal3 [expr {$xc - 0.3}] [expr {$y - 0.59}] [expr {$xc + 0.3}] [expr {$y - 0.14}]
            apply $rect mimcap $x $y [expr {$x + $u}] [expr {$y + $u}]
            apply $rect mimcc [expr {$x + 0.08}] [expr {$y + 0.08}] [expr {$x + $u - 0.08}] [expr {$y + $u - 0.08}]
            set patch_bottom [expr {$role eq "dummy" ? $y - 0.555 : $y + 0.075}]
            apply $rect metal4 [expr {$x + 0.075}] $patch_bottom [expr {$x + $u - 0.075}] [expr {$y + $u - 0.075}]

            # Dummies and C0A take their bottom plate up to metal4, the rest down to metal2
            if {$role in {dummy middle}} {
                apply $via via3 $xc [expr {$y - 0.39}]
                continue
            }
            apply $via via2 $xc [expr {$y - 0.39}]
            lassign [dict get $lanes $c,$r] gap side
            set lane [expr {$side eq "left" ? $gap * $p + $u + 0.54 : ($gap + 1) * $p - 0.54}]
            apply $rect metal2 [expr {min($lane - 0.15, $xc - 0.185)}] [expr {$y - 0.575}] \
                [expr {max($lane + 0.15, $xc + 0.185)}] [expr {$y - 0.205}]
            set top [expr {$y - 0.205}]
            if {[dict exists $lane_nets $lane]} {
                set top [expr {max($top, [lindex [dict get $lane_nets $lane] 1])}]
            }
            dict set lane_nets $lane [list $role $top]
        }
    }

    # FIXED PLATE C0
    set fixed_x [expr {-1.5 - $f}]
    set fixed_y [expr {round((2 * $p + $u / 2.0 - $f / 2.0) * 200) / 200.0}]
    set bot_x -2.3
    apply $rect metal3 [expr {$fixed_x - 0.14}] [expr {$fixed_y - 0.14}] -1.36 [expr {$fixed_y + $f + 0.14}]
    apply $rect metal3 [expr {$bot_x - 0.3}] [expr {$fixed_y - 0.59}] [expr {$bot_x + 0.3}] [expr {$fixed_y - 0.14}]
    apply $rect mimcap $fixed_x $fixed_y -1.5 [expr {$fixed_y + $f}]
    apply $rect mimcc [expr {$fixed_x + 0.08}] [expr {$fixed_y + 0.08}] -1.58 [expr {$fixed_y + $f - 0.08}]
    apply $rect metal4 [expr {$fixed_x + 0.075}] [expr {$fixed_y + 0.075}] -1.575 [expr {$fixed_y + $f - 0.075}]
    apply $via via2 $bot_x [expr {$fixed_y - 0.39}]

    # TOP ON METAL4
    foreach r {1 3} {
        set y [expr {$r * $p + $u / 2.0}]
        apply $rect metal4 [expr {$p + $u - 0.1}] [expr {$y - 0.15}] [expr {3 * $p + 0.1}] [expr {$y + 0.15}]
    }
    set exit_top [expr {3 * $p + 1.585}]
    apply $rect metal4 [expr {$p - 0.16}] [expr {$p + 0.075}] [expr {$p + 0.14}] [expr {$exit_top + 0.6}]
    apply $rect metal4 [expr {2 * $p + $u - 0.275}] [expr {2 * $p + 0.075}] [expr {2 * $p + $u + 0.025}] [expr {3 * $p + $u - 0.075}]
    apply $rect metal4 $x_left $exit_top [expr {$p + 0.14}] [expr {$exit_top + 0.6}]
    apply $rect metal4 -2.275 [expr {$fixed_y + $f - 0.1}] -1.675 [expr {$exit_top + 0.1}]
    set exit_reset [expr {2 * $p + 1.585}]
    apply $rect metal4 [expr {3 * $p - 0.295}] $exit_reset [expr {3 * $p + 0.1}] [expr {3 * $p + $u / 2.0 + 0.15}]
    apply $rect metal4 [expr {3 * $p - 0.295}] $exit_reset [expr {$x_reset + 0.8}] [expr {$exit_reset + 0.6}]

    # MIDDLE ON METAL4
    set middle_y [expr {$p + 1.685}]
    apply $rect metal4 [expr {$p + $u / 2.0 - 0.165}] $middle_y [expr {$p + $u / 2.0 + 0.165}] [expr {2 * $p - 0.225}]
    apply $rect metal4 [expr {$p + $u / 2.0 - 0.165}] $middle_y [expr {$x_reset - 0.2}] [expr {$middle_y + 0.4}]
    apply $rect metal4 [expr {3 * $p + $u - 0.275}] $middle_y [expr {3 * $p + $u + 0.025}] [expr {2 * $p + $u - 0.075}]

    # BIT SLICES
    # nfet row: inverter, gate to BOT, park switch; pfet row above: inverter, gate to BOT
    for {set k 3} {$k >= 0} {incr k -1} {
        set a [expr {$slice_origin + 4.8 * (3 - $k)}]
        set b [expr {$a + 1.6}]
        set c [expr {$a + 3.2}]
        dict set slices $k [list $a $b $c]
        apply $device MI${k}N nfet_01v8 $a $y_n 0 1
        apply $device MS${k}N nfet_01v8 $b $y_n 0 1
        apply $device MR$k nfet_01v8 $c $y_n 1 0
        apply $device MI${k}P pfet_01v8 $a $y_p 0 0
        apply $device MS${k}P pfet_01v8 $b $y_p 0 1
        foreach {x y} [list $a $y_n $b $y_n $c $y_n $a $y_p $b $y_p] {
            apply $rect metal1 [expr {$x - 0.6}] [expr {$y - 0.21}] [expr {$x - 0.105}] [expr {$y + 0.21}]
            apply $rect metal1 [expr {$x + 0.105}] [expr {$y - 0.21}] [expr {$x + 0.6}] [expr {$y + 0.21}]
        }
        # Inverter gates share one poly line
        apply $rect poly [expr {$a - 0.075}] [expr {$y_n + 0.3}] [expr {$a + 0.075}] [expr {$y_p - 0.3}]

        # Straps
        apply $rect metal1 [expr {$a - 0.6}] [expr {$y_n - 1.35}] [expr {$a - 0.4}] $y_n
        apply $rect metal1 [expr {$a - 0.6}] $y_p [expr {$a - 0.4}] [expr {$y_p + 1.2}]
        foreach x [list [expr {$a + 0.5}] [expr {$b - 0.5}] [expr {$b + 0.5}]] {
            apply $rect metal1 [expr {$x - 0.1}] $y_n [expr {$x + 0.1}] $y_p
        }
        apply $rect metal1 [expr {$c - 0.6}] $y_n [expr {$c - 0.4}] [expr {$y_n + 1.1}]
        apply $rect metal1 [expr {$b + 0.4}] [expr {$y_n + 0.8}] [expr {$c - 0.4}] [expr {$y_n + 1.1}]
        apply $rect metal1 [expr {$c + 0.4}] $y_n [expr {$c + 0.6}] [expr {$y_n + 2.06}]

        # TRIMk to the inverter and the NMOS gate
        apply $rect metal1 [expr {$a - 0.145}] [expr {$y_n - 0.69}] [expr {$b + 0.145}] [expr {$y_n - 0.37}]
        apply $via via1 [expr {$a + 0.8}] [expr {$y_n - 0.53}]
        apply $rect metal2 [expr {$a + 0.65}] $y_bottom [expr {$a + 0.95}] [expr {$y_n - 0.53}]
        dict set ports TRIM$k [list metal2 [expr {$a + 0.65}] $y_bottom [expr {$a + 0.95}] [expr {$y_bottom + 0.3}]]

        # TRIMk_N to the PMOS gate and the park switch
        apply $via via1 [expr {$a + 0.5}] [expr {$y_n + 0.53}]
        apply $rect metal1 [expr {$c - 0.145}] [expr {$y_n + 0.37}] [expr {$c + 0.145}] [expr {$y_n + 0.69}]
        apply $via via1 $c [expr {$y_n + 0.53}]
        apply $rect metal2 [expr {$a + 0.34}] [expr {$y_n + 0.37}] [expr {$c + 0.16}] [expr {$y_n + 0.69}]
        apply $rect metal1 [expr {$b - 0.145}] [expr {$y_p - 0.735}] [expr {$b + 0.145}] [expr {$y_p - 0.415}]
        apply $via via1 $b [expr {$y_p - 0.575}]
        apply $rect metal2 [expr {$b - 0.16}] [expr {$y_n + 0.37}] [expr {$b + 0.16}] [expr {$y_p - 0.415}]

        # BOT, VREFB and PLATEk
        apply $via via1 [expr {$b - 0.5}] [expr {$y_n + 1.2}]
        apply $via via2 [expr {$b - 0.5}] [expr {$y_n + 1.2}]
        apply $via via1 [expr {$c + 0.5}] [expr {$y_n + 1.9}]
        apply $via via2 [expr {$c + 0.5}] [expr {$y_n + 1.9}]
        apply $via via1 [expr {$b + 0.5}] [expr {$y_n + 1.2}]
        set drop [expr {$b + 0.5}]
        set track [dict get $track_y $k]
        apply $rect metal2 [expr {$drop - 0.15}] [expr {$y_n + 1.2}] [expr {$drop + 0.15}] $track
        apply $via via1 $drop $track
        set ends [list $drop]
        dict for {lane net} $lane_nets {
            if {[lindex $net 0] == $k} {
                lappend ends $lane
                apply $rect metal2 [expr {$lane - 0.15}] $track [expr {$lane + 0.15}] [lindex $net 1]
                apply $via via1 $lane $track
            }
        }
        apply $rect metal1 [expr {[tcl::mathfunc::min {*}$ends] - 0.16}] [expr {$track - 0.16}] \
            [expr {[tcl::mathfunc::max {*}$ends] + 0.16}] [expr {$track + 0.16}]
    }
    lassign [dict get $slices 3] a3 b3 c3
    lassign [dict get $slices 2] a2 b2 c2
    lassign [dict get $slices 0] a0 b0 c0
    apply $rect metal3 [expr {$b3 - 0.685}] [expr {$y_n + 1.0}] [expr {$b0 - 0.315}] [expr {$y_n + 1.4}]
    apply $rect metal3 [expr {$c3 + 0.315}] [expr {$y_n + 1.7}] [expr {$c0 + 0.685}] [expr {$y_n + 2.1}]

    # BOT from C0 to the switch bus, and the VREFB drop
    apply $via via2 $bot_x [expr {$y_n + 1.2}]
    apply $rect metal2 [expr {$bot_x - 0.15}] [expr {$y_n + 1.2}] [expr {$bot_x + 0.15}] [expr {$fixed_y - 0.39}]
    apply $rect metal2 $x_left [expr {$fixed_y - 0.575}] $bot_x [expr {$fixed_y - 0.205}]
    apply $rect metal2 [expr {$c2 + 0.35}] $y_bottom [expr {$c2 + 0.65}] [expr {$y_n + 1.9}]

    # RESET SWITCH MMID AND ITS DUMMY
    # MMIDD sits on the TOP side of MMID, and one metal1 bar runs over its gate from MMID's TOP
    # contact to its own far contact, so the dummy's drain and source are both on TOP.
    set x_dummy [expr {$x_reset + 1.1}]
    apply $device MMID nfet_01v8 $x_reset $y_reset 0 1
    apply $device MMIDD nfet_01v8 $x_dummy $y_reset 0 1
    set middle_stack [list [expr {$x_reset - 0.5}] [expr {$middle_y + 0.2}]]
    set top_stack [list [expr {$x_reset + 0.5}] [expr {$exit_reset + 0.3}]]
    apply $rect metal1 [expr {$x_reset - 0.6}] [expr {$y_reset - 0.21}] [expr {$x_reset - 0.105}] [expr {$y_reset + 0.21}]
    apply $rect metal1 [expr {$x_reset + 0.105}] [expr {$y_reset - 0.21}] [expr {$x_dummy + 0.6}] [expr {$y_reset + 0.21}]
    apply $rect metal1 [expr {$x_reset - 0.6}] [lindex $middle_stack 1] [expr {$x_reset - 0.4}] $y_reset
    apply $rect metal1 [expr {$x_reset + 0.4}] $y_reset [expr {$x_reset + 0.6}] [lindex $top_stack 1]
    foreach stack [list $middle_stack $top_stack] {
        lassign $stack x y
        apply $rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        apply $rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        foreach type {via1 via2 via3} {
            apply $via $type $x $y
        }
    }

    # RST and RST_N down to the inverter row
    foreach {x low} [list $x_reset $y_bottom $x_dummy [expr {$y_n + 0.53}]] {
        apply $rect metal1 [expr {$x - 0.145}] [expr {$y_reset - 0.69}] [expr {$x + 0.145}] [expr {$y_reset - 0.37}]
        apply $via via1 $x [expr {$y_reset - 0.53}]
        apply $rect metal2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [expr {$y_reset - 0.53}]
    }

    # Own substrate tap, tied down to the VSS rail
    set tap_x [expr {$x_dummy + 1.3}]
    apply $rect psubstratepdiff [expr {$tap_x - 0.25}] [expr {$y_reset - 0.25}] [expr {$tap_x + 0.25}] [expr {$y_reset + 0.25}]
    apply $rect locali [expr {$tap_x - 0.165}] [expr {$y_reset - 0.165}] [expr {$tap_x + 0.165}] [expr {$y_reset + 0.165}]
    apply $rect psc [expr {$tap_x - 0.085}] [expr {$y_reset - 0.085}] [expr {$tap_x + 0.085}] [expr {$y_reset + 0.085}]
    apply $rect mcon [expr {$tap_x - 0.085}] [expr {$y_reset - 0.085}] [expr {$tap_x + 0.085}] [expr {$y_reset + 0.085}]
    apply $via via1 $tap_x $y_reset
    apply $rect metal2 [expr {$tap_x - 0.15}] [expr {$y_n - 1.35}] [expr {$tap_x + 0.15}] $y_reset
    apply $via via1 $tap_x [expr {$y_n - 1.35}]

    # RST INVERTER
    # One device pitch right of slice 0, in the slice rows, drawn as the slice inverters are
    set x_inverter [expr {$c0 + 1.6}]
    apply $device MIRN nfet_01v8 $x_inverter $y_n 0 1
    apply $device MIRP pfet_01v8 $x_inverter $y_p 0 0
    foreach y [list $y_n $y_p] {
        apply $rect metal1 [expr {$x_inverter - 0.6}] [expr {$y - 0.21}] [expr {$x_inverter - 0.105}] [expr {$y + 0.21}]
        apply $rect metal1 [expr {$x_inverter + 0.105}] [expr {$y - 0.21}] [expr {$x_inverter + 0.6}] [expr {$y + 0.21}]
    }
    apply $rect poly [expr {$x_inverter - 0.075}] [expr {$y_n + 0.3}] [expr {$x_inverter + 0.075}] [expr {$y_p - 0.3}]
    apply $rect metal1 [expr {$x_inverter - 0.6}] [expr {$y_n - 1.35}] [expr {$x_inverter - 0.4}] $y_n
    apply $rect metal1 [expr {$x_inverter - 0.6}] $y_p [expr {$x_inverter - 0.4}] [expr {$y_p + 1.2}]
    apply $rect metal1 [expr {$x_inverter + 0.4}] $y_n [expr {$x_inverter + 0.6}] $y_p
    apply $rect metal1 [expr {$x_inverter - 0.145}] [expr {$y_n - 0.69}] [expr {$x_reset + 0.16}] [expr {$y_n - 0.37}]
    apply $via via1 $x_reset [expr {$y_n - 0.53}]
    apply $rect metal1 [expr {$x_inverter + 0.4}] [expr {$y_n + 0.37}] [expr {$x_dummy + 0.16}] [expr {$y_n + 0.69}]
    apply $via via1 $x_dummy [expr {$y_n + 0.53}]

    # VSS RAIL, SUBSTRATE TAPS AND RING TIE
    set rail [expr {$y_n - 1.35}]
    apply $rect metal1 $x_left $y_bottom $x_right [expr {$y_n - 1.1}]
    apply $rect psubstratepdiff [expr {$x_left + 0.2}] [expr {$rail - 0.2}] [expr {$x_right - 0.2}] [expr {$rail + 0.2}]
    apply $rect locali [expr {$x_left + 0.3}] [expr {$rail - 0.165}] [expr {$x_right - 0.3}] [expr {$rail + 0.165}]
    apply $rect psc [expr {$x_left + 0.4}] [expr {$rail - 0.085}] [expr {$x_right - 0.4}] [expr {$rail + 0.085}]
    apply $rect mcon [expr {$x_left + 0.4}] [expr {$rail - 0.085}] [expr {$x_right - 0.4}] [expr {$rail + 0.085}]
    set ring_tie 7.5                  ;# clear of the lanes and the slice wiring
    apply $via via2 $ring_tie -0.39
    apply $rect metal2 [expr {$ring_tie - 0.15}] $rail [expr {$ring_tie + 0.15}] -0.39
    apply $via via1 $ring_tie $rail

    # VDD RAIL, N-WELL AND ITS TAPS
    set well_right [expr {$x_inverter + 0.9}]
    set rail [expr {$y_p + 1.2}]
    apply $rect nwell $x_left [expr {$y_p - 1.0}] $well_right [expr {$y_p + 1.6}]
    apply $rect metal1 $x_left [expr {$rail - 0.25}] $well_right [expr {$rail + 0.25}]
    apply $rect nsubstratendiff [expr {$x_left + 0.2}] [expr {$rail - 0.2}] [expr {$well_right - 0.2}] [expr {$rail + 0.2}]
    apply $rect locali [expr {$x_left + 0.3}] [expr {$rail - 0.165}] [expr {$well_right - 0.3}] [expr {$rail + 0.165}]
    apply $rect nsc [expr {$x_left + 0.4}] [expr {$rail - 0.085}] [expr {$well_right - 0.4}] [expr {$rail + 0.085}]
    apply $rect mcon [expr {$x_left + 0.4}] [expr {$rail - 0.085}] [expr {$well_right - 0.4}] [expr {$rail + 0.085}]

    # PORTS
    dict set ports TOP [list metal4 $x_left $exit_top [expr {$x_left + 0.3}] [expr {$exit_top + 0.6}]]
    dict set ports BOT [list metal2 $x_left [expr {$fixed_y - 0.575}] [expr {$x_left + 0.3}] [expr {$fixed_y - 0.205}]]
    dict set ports RST [list metal2 [expr {$x_reset - 0.15}] $y_bottom [expr {$x_reset + 0.15}] [expr {$y_bottom + 0.3}]]
    dict set ports VREFB [list metal2 [expr {$c2 + 0.35}] $y_bottom [expr {$c2 + 0.65}] [expr {$y_bottom + 0.3}]]
    dict set ports VDD [list metal1 $x_left [expr {$y_p + 0.95}] [expr {$x_left + 0.3}] [expr {$y_p + 1.45}]]
    dict set ports VSS [list metal1 $x_left $y_bottom [expr {$x_left + 0.3}] [expr {$y_n - 1.1}]]
    set ordered {}
    foreach name {TOP BOT RST TRIM3 TRIM2 TRIM1 TRIM0 VREFB VDD VSS} {
        lappend ordered $name {*}[dict get $ports $name]
    }
    label_ports trim_array $ordered
}
