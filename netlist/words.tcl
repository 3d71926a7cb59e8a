# Word helpers shared by the scripts that type out netlists and bench files

# PREFIX0 .. PREFIX(count-1)
proc names {prefix count} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {lappend out $prefix$i}
    return $out
}

# SPICE continuation lines of about 100 characters
proc wrap {words} {
    set text ""
    set line "+"
    foreach word $words {
        if {[string length $line] > 100} {append text "$line\n"; set line "+"}
        append line " $word"
    }
    return "$text$line\n"
}
