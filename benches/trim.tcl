#!/usr/bin/env tclsh
# Production trim on the whole circuit: a binary search over TRIM for the count nearest 180 at 100 pA and
# 250 mV that also tries the other bracketing code and keeps the nearer, then a 50 mV read with that code
# and its residual gain applied. Runs from the project root under signoff, which sets SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_DIR.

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

# One condition-4 read; returns a dict of the deck's figures
proc read_condition4 {code step} {
    global header netlist run_dir whole
    set name "trim_code${code}_step$step"
    set body [expand [join [lrange [split $whole \n] 1 end] \n]]
    set body [regsub {\.param step=5 trim=8} $body ".param step=$step trim=$code"]
    set body [regsub {t_stop=350u} $body {t_stop=260u}]
    set body [regsub {conditions=2} $body {conditions=1}]
    set deck [file join $run_dir $name.sp]
    set file [open $deck w]
    puts $file "Birch-sieve trim read, code $code, step $step\n.include $header\n.include $netlist\n$body"
    close $file

    set log [file join $run_dir $name.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        puts stderr "trim: ngspice failed on $name: $message"
        exit 1
    }
    set file [open $log]
    set text [read $file]
    close $file
    set figures {}
    foreach key {count4 cond4 array_current_pa} {
        if {![regexp -line "^$key = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            puts stderr "trim: $name gave no $key, see $log"
            exit 1
        }
        dict set figures $key $value
    }
    if {[dict get $figures cond4] != 3} {
        puts stderr "trim: $name reported condition [dict get $figures cond4] where 4 was set"
        exit 1
    }
    puts "code $code step $step: count [dict get $figures count4], array current [dict get $figures array_current_pa] pA"
    return $figures
}

# BINARY SEARCH
# The count grows with the code, so the search ends at the lowest code whose count reaches the target.
set counts [dict create]
proc count_at {code} {
    global counts
    if {![dict exists $counts $code]} {
        dict set counts $code [read_condition4 $code 5]
    }
    return [dict get $counts $code count4]
}
set low 0
set high 15
while {$low < $high} {
    set middle [expr {($low + $high) / 2}]
    if {[count_at $middle] < $target_count} {
        set low [expr {$middle + 1}]
    } else {
        set high $middle
    }
}

# Both bracketing codes, the nearer kept
set code $low
set candidates [list $code]
if {$code > 0} {lappend candidates [expr {$code - 1}]}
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
set read [read_condition4 $best 1]
set current [birch_sieve::count_to_current [dict get $read count4] $best $residual]
set error [expr {abs($current / [dict get $read array_current_pa] - 1) * 100}]

puts "trim_code = $best"
puts "trim_count = [dict get $trim count4]"
puts "residual_gain = [format %.5f $residual]"
puts "count_50mV = [dict get $read count4]"
puts "read_pa = [format %.4f $current]"
puts "read_error_pct = [format %.4f $error]"
