#!/usr/bin/env tclsh
# Production trim: a binary search over TRIM for the count nearest 180 at 100 pA and 250 mV that also
# tries the other bracketing code and keeps the nearer, read on the short read-chain deck, then a
# whole-circuit read at 50 mV with that code and its residual gain applied. Runs from the project root
# under signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.
# The codes that the search's next two steps could ask for are read in parallel, one ngspice each. The
# search itself, and so its result, is the sequential one.

set root [pwd]
lappend auto_path [file join $root software]
package require birch_sieve

set target_count 180

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "trim: $name is not set"
        exit 1
    }
}
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set run_dir $env(SIGNOFF_DIR)

# The read-chain deck for the search, the whole-circuit deck for the 50 mV read
proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}
set chain [slurp [file join $root benches read_chain.sp]]
set whole [slurp [file join $root benches whole.sp]]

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

# DECKS
proc deck_name {kind code step} {
    return "${kind}_code${code}_step$step"
}

# A pattern that no longer matches the deck would leave every read at the deck's own settings, so
# each one must replace exactly one place.
proc replace_once {body pattern replacement} {
    if {[regsub -all $pattern $body $replacement body] != 1} {
        puts stderr "trim: the deck has not exactly one '$pattern'"
        exit 1
    }
    return $body
}

proc write_deck {kind code step} {
    global header netlist run_dir whole chain
    set name [deck_name $kind $code $step]
    if {$kind eq "chain"} {
        set body [expand [join [lrange [split $chain \n] 1 end] \n]]
        set body [replace_once $body {\.param step=5 trim=8} ".param step=$step trim=$code"]
        set title "Birch-sieve trim read on the read chain, code $code, step $step"
    } else {
        set body [expand [join [lrange [split $whole \n] 1 end] \n]]
        set body [replace_once $body {\.param step=5 trim=8} ".param step=$step trim=$code"]
        set body [replace_once $body {t_stop=380u} {t_stop=260u}]
        set body [replace_once $body {conditions=2} {conditions=1}]
        set title "Birch-sieve whole-circuit read, code $code, step $step"
    }
    set file [open [file join $run_dir $name.sp] w]
    puts $file "$title\n.include $header\n.include $netlist\n$body"
    close $file
    return $name
}

# Reads a log into a dict of the deck's figures
proc figures {name keys} {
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
    foreach key $keys {
        if {![regexp -line "^$key = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            puts stderr "trim: $name gave no $key, see $log"
            exit 1
        }
        dict set result $key $value
    }
    if {[dict exists $result cond4] && [dict get $result cond4] != 3} {
        puts stderr "trim: $name reported condition [dict get $result cond4] where 4 was set"
        exit 1
    }
    return $result
}

# Runs every read of the list at once and waits for all of them
proc read_all {kind reads} {
    global run_dir
    set script ""
    set names {}
    foreach {code step} $reads {
        set name [write_deck $kind $code $step]
        lappend names $name
        append script "(ngspice -b $name.sp > $name.log 2>&1; echo \$? > $name.status) &\n"
    }
    if {$names eq ""} {return {}}
    append script "wait\n"
    exec sh -c "cd '$run_dir' || exit 1\n$script"
    set keys [expr {$kind eq "chain" ? {count} : {count4 cond4 array_current_pa}}]
    set results {}
    foreach {code step} $reads name $names {
        set result [figures $name $keys]
        puts "$kind code $code step $step: $result"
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
    foreach {key result} [read_all chain $reads] {
        dict set counts [lindex $key 0] [dict get $result count]
    }
}
proc count_at {code} {
    global counts
    return [dict get $counts $code]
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

# Residual gain: the current the tester applies over what the trimmed read returns, never the
# simulated current into BUS, which no tester can know.
set applied_pa 100.0
set trim_count [count_at $best]
set residual [expr {$applied_pa / [birch_sieve::count_to_current $trim_count $best]}]

# READ AT 50 mV
# judged against the current that the array delivers to BUS in that run
set read [dict get [read_all whole [list $best 1]] "$best 1"]
set current [birch_sieve::count_to_current [dict get $read count4] $best $residual]
set error [expr {abs($current / [dict get $read array_current_pa] - 1) * 100}]

puts "trim_code = $best"
puts "trim_count = $trim_count"
puts "residual_gain = [format %.5f $residual]"
puts "count_50mV = [dict get $read count4]"
puts "array_current_50mV_pa = [format %.4f [dict get $read array_current_pa]]"
puts "read_pa = [format %.4f $current]"
puts "read_error_pct = [format %.4f $error]"
