#!/usr/bin/env tclsh
# Production trim on the whole circuit: a binary search over TRIM for the count nearest 180 at 100 pA and
# 250 mV that also tries the other bracketing code and keeps the nearer, then a 50 mV read with that code
# and its residual gain applied. Runs from the project root under signoff, which sets SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_DIR.
# A whole-circuit read takes minutes, so the codes that the search's next two steps could ask for are
# read in parallel, one ngspice each. The search itself, and so its result, is the sequential one.

set root [pwd]
lappend auto_path [file join $root software]
package require birch_sieve

set target_count 180
set swing 0.3
set period 1e-6

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "trim: $name is not set"
        exit 1
    }
}
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set run_dir $env(SIGNOFF_DIR)

# The whole-circuit deck, read for condition 4 only
set file [open [file join $root benches whole.sp]]
set whole [read $file]
close $file

# The deck's own includes are typed in, with $ROOT set, as signoff does for a plain deck
proc expand {text} {
    global root
    set out {}
    foreach line [split [string map [list {$ROOT} $root] $text] \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            set file [open $path]
            lappend out [expand [read $file]]
            close $file
        } else {
            lappend out $line
        }
    }
    return [join $out \n]
}

# CONDITION-4 READS
proc deck_name {code step} {
    return "trim_code${code}_step$step"
}

proc write_deck {code step} {
    global header netlist run_dir whole
    set name [deck_name $code $step]
    set body [expand [join [lrange [split $whole \n] 1 end] \n]]
    set body [regsub {\.param step=5 trim=8} $body ".param step=$step trim=$code"]
    set body [regsub {t_stop=380u} $body {t_stop=260u}]
    set body [regsub {conditions=2} $body {conditions=1}]
    set file [open [file join $run_dir $name.sp] w]
    puts $file "Birch-sieve trim read, code $code, step $step\n.include $header\n.include $netlist\n$body"
    close $file
    return $name
}

# Reads a log into a dict of the deck's figures
proc figures {name} {
    global run_dir
    set log [file join $run_dir $name.log]
    set file [open [file join $run_dir $name.status]]
    set status [string trim [read $file]]
    close $file
    if {$status ne "0"} {
        puts stderr "trim: ngspice exited with $status on $name, see $log"
        exit 1
    }
    set file [open $log]
    set text [read $file]
    close $file
    set result {}
    foreach key {count4 cond4 array_current_pa} {
        if {![regexp -line "^$key = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            puts stderr "trim: $name gave no $key, see $log"
            exit 1
        }
        dict set result $key $value
    }
    if {[dict get $result cond4] != 3} {
        puts stderr "trim: $name reported condition [dict get $result cond4] where 4 was set"
        exit 1
    }
    return $result
}

# Runs every read of the list at once and waits for all of them
proc read_all {reads} {
    global run_dir
    set script ""
    set names {}
    foreach {code step} $reads {
        set name [write_deck $code $step]
        lappend names $name
        append script "(ngspice -b $name.sp > $name.log 2>&1; echo \$? > $name.status) &\n"
    }
    if {$names eq ""} {return {}}
    append script "wait\n"
    exec sh -c "cd '$run_dir' || exit 1\n$script"
    set results {}
    foreach {code step} $reads name $names {
        set result [figures $name]
        puts "code $code step $step: count [dict get $result count4], array current [dict get $result array_current_pa] pA"
        dict set results "$code $step" $result
    }
    return $results
}

# BINARY SEARCH
# The count grows with the code, so the search ends at the lowest code whose count reaches the target.
set counts [dict create]
proc read_codes {codes} {
    global counts
    set reads {}
    foreach code [lsort -integer -unique $codes] {
        if {![dict exists $counts $code]} {lappend reads $code 5}
    }
    foreach {key result} [read_all $reads] {
        dict set counts [lindex $key 0] $result
    }
}
proc count_at {code} {
    global counts
    return [dict get $counts $code count4]
}

# The codes that the next two steps from low and high could read
proc next_two {low high} {
    set middle [expr {($low + $high) / 2}]
    set codes [list $middle]
    foreach {from to} [list $low $middle [expr {$middle + 1}] $high] {
        if {$from < $to} {lappend codes [expr {($from + $to) / 2}]}
    }
    return $codes
}

set low 0
set high 15
while {$low < $high} {
    read_codes [next_two $low $high]
    foreach pass {1 2} {
        if {$low >= $high} break
        set middle [expr {($low + $high) / 2}]
        if {[count_at $middle] < $target_count} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
}

# Both bracketing codes, the nearer kept
set code $low
set candidates [list $code]
if {$code > 0} {lappend candidates [expr {$code - 1}]}
read_codes $candidates
foreach candidate $candidates {
    set distance [expr {abs([count_at $candidate] - $target_count)}]
    if {![info exists best] || $distance < $best_distance} {
        set best $candidate
        set best_distance $distance
    }
}

# Residual gain: what makes the trim read return the current that the array delivered
set trim [dict get $counts $best]
set residual [expr {[dict get $trim array_current_pa] / [birch_sieve::count_to_current [dict get $trim count4] $best]}]

# READ AT 50 mV
set read [dict get [read_all [list $best 1]] "$best 1"]
set current [birch_sieve::count_to_current [dict get $read count4] $best $residual]
set error [expr {abs($current / [dict get $read array_current_pa] - 1) * 100}]

puts "trim_code = $best"
puts "trim_count = [dict get $trim count4]"
puts "residual_gain = [format %.5f $residual]"
puts "count_50mV = [dict get $read count4]"
puts "read_pa = [format %.4f $current]"
puts "read_error_pct = [format %.4f $error]"
