# Generated device subcells live only in memory, so write the GDS in the session that calls ota_draw.

# PORTS
# Cell ota spans 0 0 to 38.700 42.125 um. Each label sits on metal1 at the cell edge (centre, um):
#   INP     0.200  13.600   left
#   INN     0.200  13.100   left
#   OUT    38.500  12.000   right
#   IBIAS   0.200  32.060   left
#   VDD    23.170  41.992   top
#   VSS    13.380   0.133   bottom

proc ota_draw {} {
    cellname create ota
    load ota

    # DRAWING PRIMITIVES
    set rect [list apply {{layer x0 y0 x1 y1} {
        set edges {}
        foreach value [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]] {
            lappend edges [format %.3fum [expr {round($value * 200.0) / 200.0}]]
        }
        box values {*}$edges
        paint $layer
    }}]
    # Via stack at one point, drawn by the kit's own via procedures
    set via [list apply {{levels x y} {
        foreach level $levels {
            set half [dict get {1 0.13 2 0.14 3 0.16} $level]
            set edges {}
            foreach value [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]] {
                lappend edges [format %.3fum [expr {round($value * 200.0) / 200.0}]]
            }
            box values {*}$edges
            sky130::via${level}_draw
        }
    }}]

    # DEVICES
    # Placed by ring centre x and the y of the ring side nearest the cell bottom. Gate contacts
    # are drawn on one side only (botc 0), so sources reach the ring on the other side in metal1.
    # name         model          w    l    nf  x       bottom  flip  viagt viagb
    set devices {
        MT           pfet_01v8_lvt  8    8    2   9.125   32.55   0     100   100
        MB1          pfet_01v8_lvt  8    8    1   23.17   32.55   0     100   100
        MB2          pfet_01v8_lvt  8    8    1   33.07   32.55   0     100   100
        M5A          pfet_01v8_lvt  6    12   1   6.98    23.8    0     100   100
        M5B          pfet_01v8_lvt  6    12   1   20.88   23.8    0     100   100
        MB5          pfet_01v8_lvt  4    2    1   29.78   23.8    1     100   100
        MB6          pfet_01v8_lvt  0.5  5    1   35.18   23.8    1     100   100
        PAIR_TOP     pfet_01v8_lvt  5    2.5  10  14.785  15.05   0     0     100
        PAIR_BOTTOM  pfet_01v8_lvt  5    2.5  10  14.785  6.8     0     0     100
        M6A          pfet_01v8_lvt  2    2    1   32.82   18.05   0     100   0
        M6B          pfet_01v8_lvt  2    2    1   36.72   18.05   0     100   0
        M4A          nfet_01v8      2    1.5  1   32.57   6.8     1     100   0
        M4B          nfet_01v8      2    1.5  1   36.97   6.8     1     100   0
        M3A          nfet_01v8      2.8  7    1   4.48    0.265   0     0     100
        M3B          nfet_01v8      2.8  7    1   13.38   0.265   0     0     100
        MB3          nfet_01v8      0.6  8    1   22.78   0.265   0     0     100
        MB4          nfet_01v8      0.6  8    1   32.68   0.265   0     100   100
    }
    foreach {name model w l nf x bottom flip top_vias bottom_vias} $devices {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 1 botc 0 \
            viagt $top_vias viagb $bottom_vias
        select cell $name
        if {$flip} {upsidedown}
        lassign [cellname list property [instance list celldef $name] FIXED_BBOX] - - ring_x ring_y
        set half_x [expr {$ring_x / 200.0}]
        set half_y [expr {$ring_y / 200.0}]
        set y [expr {$bottom + $half_y}]
        lassign [box values] x0 y0 x1 y1
        move to [expr {$x - ($x1 - $x0) / 400.0}]um [expr {$y - ($y1 - $y0) / 400.0}]um

        # Offsets of the generator's device centre and gate contact row
        if {[string match p* $model]} {
            lassign {-0.18 0.32} offset gate_space
        } else {
            lassign {-0.155 0.275} offset gate_space
        }
        set sign [expr {$flip ? -1 : 1}]
        array set geometry [list $name,x $x $name,nf $nf $name,l $l $name,half_x $half_x \
            $name,gate [expr {$y + $sign * ($offset + $w / 2.0 + $gate_space)}] \
            $name,source_end [expr {$y + $sign * ($offset - $w / 2.0)}] \
            $name,drain_end [expr {$y + $sign * ($offset + $w / 2.0)}] \
            $name,source_ring [expr {$y - $sign * $half_y}] \
            $name,low_ring [expr {$y - $half_y}] $name,high_ring [expr {$y + $half_y}]]
    }
    select clear

    # Contact column k and finger i of a device
    set contact [list apply {{name k} {
        upvar 1 geometry g
        expr {$g($name,x) + ($k - $g($name,nf) / 2.0) * ($g($name,l) + 0.29)}
    }}]
    set finger [list apply {{name i} {
        upvar 1 geometry g
        expr {$g($name,x) + ($i - ($g($name,nf) - 1) / 2.0) * ($g($name,l) + 0.29)}
    }}]
    # A point on a diffusion strip, 0.35 um in from the end that faces the stub
    set along [list apply {{name toward} {
        upvar 1 geometry g
        set low [expr {min($g($name,source_end), $g($name,drain_end))}]
        set high [expr {max($g($name,source_end), $g($name,drain_end))}]
        if {$high - $low < 1.0} {return [expr {($low + $high) / 2.0}]}
        expr {$toward eq "down" ? $low + 0.35 : $high - 0.35}
    }}]

    # SOURCES AND BODY TIES
    set ties {
        MT 1  MB1 1  MB2 1  M5A 0  M5B 0  MB6 1
        PAIR_TOP 0  PAIR_TOP 1  PAIR_TOP 3  PAIR_TOP 5  PAIR_TOP 7  PAIR_TOP 9  PAIR_TOP 10
        PAIR_BOTTOM 0  PAIR_BOTTOM 1  PAIR_BOTTOM 3  PAIR_BOTTOM 5  PAIR_BOTTOM 7  PAIR_BOTTOM 9
        PAIR_BOTTOM 10  M3A 0  M3B 0  MB3 0  MB4 1
    }
    foreach {name k} $ties {
        set x [{*}$contact $name $k]
        set ring $geometry($name,source_ring)
        set end $geometry($name,source_end)
        set inward [expr {$end > $ring ? 0.1 : -0.1}]
        {*}$rect metal1 [expr {$x - 0.115}] $ring [expr {$x + 0.115}] [expr {$end + $inward}]
    }

    # GATE STRAPS
    # Fingers of M1 (A) and M2 (B) read ABBA above BAAB, a common centroid. The end fingers are
    # dummies, tied to TAIL through their outer contact.
    foreach name {PAIR_TOP PAIR_BOTTOM MT} {
        set y $geometry($name,gate)
        set half_pad [expr {$geometry($name,l) / 2.0 - 0.02}]
        set groups [expr {$name eq "MT" ? {0 1} : {1 2 3 6 7 8}}]
        foreach {first last} $groups {
            {*}$rect metal1 [expr {[{*}$finger $name $first] - $half_pad}] [expr {$y - 0.115}] \
                [expr {[{*}$finger $name $last] + $half_pad}] [expr {$y + 0.115}]
        }
        if {$name eq "MT"} continue
        foreach {i k side} {0 0 -0.115 9 10 0.115} {
            {*}$rect metal1 [expr {[{*}$contact $name $k] + $side}] [expr {$geometry($name,drain_end) - 0.3}] \
                [{*}$finger $name $i] [expr {$y + 0.115}]
        }
    }

    # RING LINKS
    # Neighbouring rings on one net are joined in metal1 at a shared ring side
    foreach {left right side} {
        MT MB1 low  MB1 MB2 low  MT MB1 high  MB1 MB2 high
        M5A M5B low  M5B MB5 low  MB5 MB6 low  M6A M6B high  M4A M4B low
        M3A M3B low  M3B MB3 low  MB3 MB4 low
    } {
        set y $geometry($left,${side}_ring)
        {*}$rect metal1 [expr {$geometry($left,x) + $geometry($left,half_x) - 0.1}] [expr {$y - 0.115}] \
            [expr {$geometry($right,x) - $geometry($right,half_x) + 0.1}] [expr {$y + 0.115}]
    }

    # TRACKS
    # Metal1 runs along the channels between rows and metal2 drops to the devices. Bare x values
    # are free metal2 columns between neighbouring stubs.
    set tracks {
        IBIAS 32.06  TAIL 31.56
        CASCODE_REF 23.3  VCP_UPPER 22.8  TOP_A 22.3  TOP_B 21.8
        FOLD_A_UPPER 14.6  FOLD_B_UPPER 14.1  INP 13.6  INN 13.1
        FOLD_A 6.35  FOLD_B 5.85  MIRROR 5.35  VCN 4.85  VCP 4.35
    }
    set stubs [list \
        [{*}$finger MT 0] $geometry(MT,gate) IBIAS \
        [{*}$contact MT 2] [{*}$along MT down] TAIL \
        [{*}$contact MB1 0] [{*}$along MB1 down] IBIAS \
        $geometry(MB1,x) $geometry(MB1,gate) IBIAS \
        $geometry(MB2,x) $geometry(MB2,gate) IBIAS \
        $geometry(M5A,x) $geometry(M5A,gate) IBIAS \
        $geometry(M5B,x) $geometry(M5B,gate) IBIAS \
        [{*}$contact M5A 1] [{*}$along M5A down] TOP_A \
        [{*}$contact M5B 1] [{*}$along M5B down] TOP_B \
        [{*}$contact MB5 0] [{*}$along MB5 down] VCP_UPPER \
        $geometry(MB5,x) $geometry(MB5,gate) VCP_UPPER \
        [{*}$contact MB5 1] [{*}$along MB5 down] CASCODE_REF \
        [{*}$contact MB6 0] [{*}$along MB6 down] CASCODE_REF \
        34.8 $geometry(MB6,gate) VCP_UPPER \
        33.0 $geometry(M6A,gate) VCP_UPPER \
        36.54 $geometry(M6B,gate) VCP_UPPER \
        [{*}$contact M6A 1] [{*}$along M6A up] TOP_A \
        [{*}$contact M6B 0] [{*}$along M6B up] TOP_B \
        30.2 VCP VCP_UPPER \
        [{*}$finger PAIR_TOP 1] $geometry(PAIR_TOP,gate) INP \
        [{*}$finger PAIR_TOP 4] $geometry(PAIR_TOP,gate) INN \
        [{*}$finger PAIR_TOP 8] $geometry(PAIR_TOP,gate) INP \
        [{*}$finger PAIR_BOTTOM 2] $geometry(PAIR_BOTTOM,gate) INN \
        [{*}$finger PAIR_BOTTOM 5] $geometry(PAIR_BOTTOM,gate) INP \
        [{*}$finger PAIR_BOTTOM 7] $geometry(PAIR_BOTTOM,gate) INN \
        [{*}$contact PAIR_TOP 2] [{*}$along PAIR_TOP down] FOLD_A_UPPER \
        [{*}$contact PAIR_TOP 4] [{*}$along PAIR_TOP down] FOLD_B_UPPER \
        [{*}$contact PAIR_TOP 6] [{*}$along PAIR_TOP down] FOLD_B_UPPER \
        [{*}$contact PAIR_TOP 8] [{*}$along PAIR_TOP down] FOLD_A_UPPER \
        [{*}$finger PAIR_BOTTOM 3] FOLD_A_UPPER FOLD_A \
        [{*}$finger PAIR_BOTTOM 6] FOLD_B_UPPER FOLD_B \
        [{*}$contact PAIR_BOTTOM 2] [{*}$along PAIR_BOTTOM down] FOLD_B \
        [{*}$contact PAIR_BOTTOM 4] [{*}$along PAIR_BOTTOM down] FOLD_A \
        [{*}$contact PAIR_BOTTOM 6] [{*}$along PAIR_BOTTOM down] FOLD_A \
        [{*}$contact PAIR_BOTTOM 8] [{*}$along PAIR_BOTTOM down] FOLD_B \
        $geometry(M3A,x) $geometry(M3A,gate) MIRROR \
        $geometry(M3B,x) $geometry(M3B,gate) MIRROR \
        [{*}$contact M3A 1] [{*}$along M3A up] FOLD_A \
        [{*}$contact M3B 1] [{*}$along M3B up] FOLD_B \
        24.0 $geometry(MB3,gate) VCN \
        [{*}$contact MB3 1] [{*}$along MB3 up] VCN \
        35.0 $geometry(MB4,gate) VCN \
        [{*}$contact MB4 0] [{*}$along MB4 up] VCP \
        $geometry(M4A,x) $geometry(M4A,gate) VCN \
        $geometry(M4B,x) $geometry(M4B,gate) VCN \
        [{*}$contact M4A 1] [{*}$along M4A down] FOLD_A \
        [{*}$contact M4B 0] [{*}$along M4B down] FOLD_B \
        [{*}$contact M6A 0] [{*}$along M6A down] MIRROR \
    ]
    # A stub may also start on a track, to join two channels
    foreach {x y track} $stubs {
        if {[dict exists $tracks $y]} {
            lappend reach($y) $x
            set y [dict get $tracks $y]
        }
        set end [dict get $tracks $track]
        {*}$rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $end
        {*}$via 1 $x $y
        {*}$via 1 $x $end
        lappend reach($track) $x
    }
    {*}$via 1 [{*}$contact M4A 0] [{*}$along M4A up]

    # TAIL drops straight from MT to both pair rows, whose end contacts share its x
    set x [{*}$contact MT 0]
    {*}$rect metal2 [expr {$x - 0.13}] [{*}$along PAIR_BOTTOM up] [expr {$x + 0.13}] [{*}$along MT down]
    foreach y [list [{*}$along MT down] [dict get $tracks TAIL] [{*}$along PAIR_TOP up] [{*}$along PAIR_BOTTOM up]] {
        {*}$via 1 $x $y
    }
    lappend reach(TAIL) $x

    # Port tracks run out to the left edge
    foreach track {IBIAS INP INN} {lappend reach($track) 0.18}
    dict for {track y} $tracks {
        set xs [lsort -real $reach($track)]
        {*}$rect metal1 [expr {[lindex $xs 0] - 0.18}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.18}] [expr {$y + 0.13}]
    }

    # VCN FROM MB2
    # Metal3 carries it down, because the metal2 columns under MB2 are taken.
    set x [{*}$contact MB2 0]
    set y [{*}$along MB2 down]
    {*}$via 1 $x $y
    {*}$rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] 29.54 [expr {$y + 0.18}]
    {*}$via 2 29.4 $y
    {*}$rect metal3 29.25 [dict get $tracks VCN] 29.55 $y
    {*}$via {1 2} 29.4 [dict get $tracks VCN]

    # SUPPLY JUMPERS
    foreach {x upper lower} {
        2.5 MT M5A  25.5 MB1 M5B  38.2 MB6 M6B  31.2 M4A MB4
    } {
        set top $geometry($upper,low_ring)
        set bottom $geometry($lower,high_ring)
        {*}$rect metal2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
        {*}$via 1 $x $top
        {*}$via 1 $x $bottom
    }
    # One VDD well for the two current source rows
    {*}$rect nwell 0 31.2 27.86 32.5

    # OUTPUT
    set x [{*}$contact M6B 1]
    {*}$rect metal2 [expr {$x - 0.13}] [{*}$along M4B up] [expr {$x + 0.13}] [{*}$along M6B down]
    {*}$via 1 $x [{*}$along M6B down]
    {*}$via 1 $x [{*}$along M4B up]
    {*}$via 1 $x 12.0
    {*}$rect metal1 [expr {$x - 0.18}] 11.87 38.7 12.13

    # COMPENSATION CAPACITOR
    # Flipped so the bottom plate contact sits at the left, away from the top plate route
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CC w 13.99 l 13.99
    select cell CC
    sideways
    lassign [box values] x0 y0 x1 y1
    move to [expr {8.2 - ($x1 - $x0) / 400.0}]um [expr {33.0 - ($y1 - $y0) / 400.0}]um
    select clear
    {*}$rect metal4 15.3 26.4 38.3 27.4
    {*}$rect metal4 37.4 13.6 38.3 27.4
    {*}$rect metal3 [expr {$x - 0.3}] 13.7 [expr {$x + 0.3}] 14.3
    {*}$via {2 3} $x 14.0
    {*}$rect metal3 1.6 0.1 2.6 26.0
    {*}$via {1 2} 2.1 $geometry(M3A,low_ring)

    # PORTS
    {*}$rect metal1 22.97 $geometry(MB1,high_ring) 23.37 42.125
    {*}$rect metal1 13.18 0 13.58 $geometry(M3B,low_ring)
    set ports {
        INP    0.0 13.47 0.4 13.73
        INN    0.0 12.97 0.4 13.23
        OUT    38.3 11.87 38.7 12.13
        IBIAS  0.0 31.93 0.4 32.19
        VDD    22.97 41.86 23.37 42.125
        VSS    13.18 0.0 13.58 0.265
    }
    set index 0
    foreach {port x0 y0 x1 y1} $ports {
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        label $port c metal1
        port make [incr index]
    }

    select top cell
    lassign [box values] x0 y0 x1 y1
    puts [format "ota bounding box: %.3f %.3f %.3f %.3f um" \
        [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
    foreach {port x0 y0 x1 y1} $ports {
        puts [format "%-6s metal1 %.3f %.3f" $port [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
    }
    select clear
}
