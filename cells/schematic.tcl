# Procedures that type out xschem schematics: kit devices with a label on every pin, ports and notes.
# Sourced by the generator scripts beside each generated schematic.

set schematic_labels 0

proc sch_header {} {
    return "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
}

proc sch_label {x y net} {
    global schematic_labels
    incr schematic_labels
    return "C {devices/lab_pin.sym} $x $y 0 0 {name=l$schematic_labels lab=$net}\n"
}

proc sch_note {x y text} {
    return "T {$text} $x $y 0 0 0.2 0.2 {}\n"
}

# ports in the order given, one symbol each (ipin, opin or iopin)
proc sch_ports {kind_names} {
    set out ""
    set y 0
    foreach {kind names} $kind_names {
        foreach name $names {
            append out "C {devices/$kind.sym} -400 $y 0 0 {name=p[expr {$y / 20}] lab=$name}\n"
            incr y 20
        }
    }
    return $out
}

# MOS with junction areas from W, as the kit symbols compute them
proc sch_mos {model name x y d g s b w l} {
    set attrs "name=$name L=$l W=$w nf=1 mult=1\
ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\
as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 model=$model spiceprefix=X"
    set out "C {sky130_fd_pr/$model.sym} $x $y 0 0 {$attrs}\n"
    # nfet: D above, S below; pfet: S above, D below
    if {[string match n* $model]} {
        set pins [list 20 -30 $d 20 30 $s]
    } else {
        set pins [list 20 30 $d 20 -30 $s]
    }
    foreach {dx dy net} [concat $pins [list -20 0 $g 20 0 $b]] {
        append out [sch_label [expr {$x + $dx}] [expr {$y + $dy}] $net]
    }
    return $out
}

proc sch_res_high_po {name x y p m b w l} {
    set out "C {sky130_fd_pr/res_high_po.sym} $x $y 0 0 {name=$name W=$w L=$l model=res_high_po spiceprefix=X mult=1}\n"
    foreach {dx dy net} [list 0 -30 $p 0 30 $m -20 0 $b] {
        append out [sch_label [expr {$x + $dx}] [expr {$y + $dy}] $net]
    }
    return $out
}

proc sch_mim {name x y top bottom w l} {
    set out "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$w L=$l MF=1 spiceprefix=X}\n"
    append out [sch_label $x [expr {$y - 30}] $top]
    append out [sch_label $x [expr {$y + 30}] $bottom]
    return $out
}

# estimated wire load, a plain capacitor as an extraction would give it
proc sch_wire {name x y net ground value} {
    set out "C {devices/capa.sym} $x $y 0 0 {name=$name value=$value m=1}\n"
    append out [sch_label $x [expr {$y - 30}] $net]
    append out [sch_label $x [expr {$y + 30}] $ground]
    return $out
}

proc sch_write {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}
