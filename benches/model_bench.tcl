# Shared procedures of the model's command benches (cancel, agree, lowlight, trim). Each bench runs its
# own block decks through SIGNOFF_HEADER and SIGNOFF_NETLIST, writes the model's parameters into
# SIGNOFF_DIR and runs the model there in Icarus. Nothing is shared between benches or kept between runs.

package require Tcl 8.6

set root [pwd]
lappend auto_path [file join $root software]
package require birch_sieve

namespace eval model {
    variable bench [file rootname [file tail $::argv0]]
    variable jobs 4                    ;# ngspice or vvp processes at once, one thread each
    variable selected_pixel 89         ;# row 5, column 9, as in the whole-circuit bench
    variable target_count 180
    variable applied_pa 100.0
    variable codes_per_bit {0 1 2 4 8}
    variable steps {1 2 3 4 5}
    variable pixel_currents {1e-12 2e-12 5e-12 10e-12 20e-12 50e-12 100e-12 200e-12}
    variable sources {
        model/step_index.sv model/array_model.sv model/integrator_model.sv model/comparator_model.sv
        model/birch_sieve_model.sv rtl/sequencer.sv rtl/select_decoder.sv rtl/birch_sieve_logic.sv
        benches/model_reads.sv
    }
}

proc model::fail {message} {
    variable bench
    puts stderr "$bench: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        model::fail "$name is not set"
    }
}
set model::header $env(SIGNOFF_HEADER)
set model::netlist $env(SIGNOFF_NETLIST)
set model::run_dir $env(SIGNOFF_DIR)

proc model::slurp {path} {
    if {[catch {open $path} file]} {
        fail "cannot read $path"
    }
    set text [read $file]
    close $file
    return $text
}

proc model::spit {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# The corner's temperature, from the header that signoff writes for it
proc model::temperature {} {
    variable header
    if {![regexp -line {^\.temp\s+(\S+)} [slurp $header] -> value] || ![string is double -strict $value]} {
        fail "the header has no .temp line"
    }
    return $value
}

# DECKS
# A deck's own includes are typed in with $ROOT set, as signoff does for a plain deck.
proc model::expand {text} {
    global root
    set out {}
    foreach line [split [string map [list {$ROOT} $root] $text] \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            lappend out [expand [slurp $path]]
        } else {
            lappend out $line
        }
    }
    return [join $out \n]
}

# A pattern that no longer matches the deck would leave every run at the deck's own settings, so
# each one must replace exactly one place.
proc model::replace_once {body pattern replacement} {
    if {[regsub -all -- $pattern $body $replacement body] != 1} {
        fail "a deck has not exactly one '$pattern'"
    }
    return $body
}

# A deck from benches/, its title kept, with each pattern replaced
proc model::deck {file substitutions} {
    global root
    set lines [split [slurp [file join $root benches $file]] \n]
    set body [expand [join [lrange $lines 1 end] \n]]
    foreach {pattern replacement} $substitutions {
        set body [replace_once $body $pattern $replacement]
    }
    return [list [lindex $lines 0] $body]
}

# Runs shell commands, at most $jobs at once, and waits for all of them
proc model::run_parallel {commands} {
    variable jobs
    variable run_dir
    set script "cd '$run_dir' || exit 1\n"
    set index 0
    foreach command $commands {
        append script "($command) &\n"
        incr index
        if {$index % $jobs == 0} {append script "wait\n"}
    }
    append script "wait\n"
    exec sh -c $script
}

proc model::status {name} {
    variable run_dir
    set path [file join $run_dir $name.status]
    if {![file exists $path]} {fail "$name did not run"}
    return [string trim [slurp $path]]
}

# Runs every deck of a dict name -> {title body} and returns name -> {figure value} for the keys asked
proc model::simulate {decks keys} {
    variable header
    variable netlist
    variable run_dir
    set commands {}
    foreach {name deck} $decks {
        lassign $deck title body
        spit [file join $run_dir $name.sp] "$title\n.include $header\n.include $netlist\n$body\n"
        file delete [file join $run_dir $name.status]
        lappend commands "ngspice -b $name.sp > $name.log 2>&1; echo \$? > $name.status"
    }
    run_parallel $commands
    set results {}
    foreach {name deck} $decks {
        set log [file join $run_dir $name.log]
        if {[status $name] ne "0"} {
            fail "ngspice exited with [status $name] on $name, see $log"
        }
        set text [slurp $log]
        foreach key [dict get $keys $name] {
            if {![regexp -line "^$key\\s*=\\s*(\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
                fail "$name gave no $key, see $log"
            }
            dict set results $name $key $value
        }
    }
    return $results
}

# BLOCK DECKS
# The integrator's ramp for each trim bit at step 5, for each step at code 8, and with no detector
# current; the OTA's gain; the comparator at the two ends of the threshold range. The array's
# leakage follows at the levels that the integrator's runs found.
proc model::integrator_run {code step current} {
    return [deck block_integrator.sp [list {\.param step=5 trim=8 detector_current=100p} \
        ".param step=$step trim=$code detector_current=$current"]]
}

proc model::measure_parameters {} {
    variable codes_per_bit
    variable steps
    set ramp_keys {reset_level bus_reset step_level clamp_level detcom_level out_slope column_current intercept}
    set decks {}
    set keys {}
    foreach code $codes_per_bit {
        dict set decks code$code [integrator_run $code 5 100p]
        dict set keys code$code $ramp_keys
    }
    foreach step [lrange $steps 0 end-1] {
        dict set decks step$step [integrator_run 8 $step 100p]
        dict set keys step$step $ramp_keys
    }
    dict set decks dark [integrator_run 8 5 0]
    dict set keys dark $ramp_keys
    dict set decks ota [deck block_ota.sp {}]
    dict set keys ota {ota_offset ota_gain}
    dict set decks reference [deck reference.sp {}]
    dict set keys reference {sink_pa}
    foreach {name level} {comparator_low 0.75 comparator_high 0.95} {
        dict set decks $name [deck comparator.sp [list {\.param common_mode=0\.8} ".param common_mode=$level"]]
        dict set keys $name {offset_mv delay_ns}
    }
    set figures [simulate $decks $keys]
    dict set figures step5 [dict get $figures code8]

    set decks {}
    set keys {}
    foreach step $steps {
        set levels [dict get $figures step$step]
        dict set decks array$step [deck block_array.sp [list \
            {\.param bus_level=0\.65 clamp_level=0\.65 detcom_level=0\.40} \
            [format ".param bus_level=%.6f clamp_level=%.6f detcom_level=%.6f" [dict get $levels bus_reset] \
                [dict get $levels clamp_level] [dict get $levels detcom_level]]]]
        set array_keys {line_leakage column_leakage selected_total selected_level}
        foreach point {0 1 2 3 4 5 6 7} {
            lappend array_keys pixel_level_$point row_leakage_$point
        }
        dict set keys array$step $array_keys
    }
    return [dict merge $figures [simulate $decks $keys]]
}

# PARAMETERS
# Cf(code) = Cf0 + sum of the bits, each the effective capacitance of a ramp: the DC current into
# BUS over the slope of OUT. The integrator's own leakage comes from the run with no detector
# current, which shares code 8 and step 5 with the 100 pA run.
proc model::derive {figures} {
    variable codes_per_bit
    variable steps
    variable pixel_currents
    set dark_slope [dict get $figures dark out_slope]
    set dark_current [dict get $figures dark column_current]
    set cf8 [expr {([dict get $figures code8 column_current] - $dark_current) / ([dict get $figures code8 out_slope] - $dark_slope)}]
    set own [expr {$cf8 * $dark_slope - $dark_current}]
    dict set p INTEGRATOR_LEAKAGE $own
    foreach code $codes_per_bit {
        set cf($code) [expr {([dict get $figures code$code column_current] + $own) / [dict get $figures code$code out_slope]}]
    }
    dict set p CF_CODE0 $cf(0)
    foreach bit {0 1 2 3} code {1 2 4 8} {
        dict set p CF_BIT$bit [expr {$cf($code) - $cf(0)}]
    }
    set offsets {}
    foreach step $steps {
        lappend offsets [expr {[dict get $figures step$step reset_level] - [dict get $figures step$step step_level]}]
    }
    dict set p OTA_OFFSET [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
    dict set p OTA_GAIN [dict get $figures ota ota_gain]
    dict set p REFERENCE_CURRENT [expr {[dict get $figures reference sink_pa] * 1e-12}]
    dict set p DETCOM_LEVEL [dict get $figures step5 detcom_level]
    dict set p COMPARATOR_LEVEL_LOW 0.75
    dict set p COMPARATOR_LEVEL_HIGH 0.95
    dict set p COMPARATOR_OFFSET_LOW [expr {[dict get $figures comparator_low offset_mv] * 1e-3}]
    dict set p COMPARATOR_OFFSET_HIGH [expr {[dict get $figures comparator_high offset_mv] * 1e-3}]
    set delay [expr {max([dict get $figures comparator_low delay_ns], [dict get $figures comparator_high delay_ns])}]
    if {$delay <= 0 || $delay >= 500} {
        fail "comparator delay $delay ns is not within half a clock cycle"
    }
    dict set p COMPARATOR_DELAY [expr {$delay * 1e-9}]
    set temperature [temperature]
    dict set p TEMPERATURE $temperature
    dict set p THERMAL_VOLTAGE [expr {1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}]

    # per step: tap, pedestal charge at code 8, and the array's leakage
    foreach step $steps {
        dict set table step_level $step [dict get $figures step$step step_level]
        dict set table pedestal_charge $step \
            [expr {([dict get $figures step$step intercept] - [dict get $figures step$step reset_level]) * $cf(8)}]
        dict set table column_leakage $step [dict get $figures array$step column_leakage]
        dict set table line_leakage $step [dict get $figures array$step line_leakage]

        # P: the column with row 0 on, less its line, its 15 floating neighbours at the 100 pA level and
        # the bench detector's own diode at the deck's bias
        set bias [expr {[dict get $figures step$step bus_reset] - [dict get $figures step$step detcom_level]}]
        set diode [expr {10e-15 * (1.0 - exp(-$bias / [dict get $p THERMAL_VOLTAGE]))}]
        dict set table pixel_leakage $step [expr {[dict get $figures array$step selected_total] \
            - [dict get $figures array$step line_leakage] - 15 * [dict get $figures array$step row_leakage_6] - $diode}]
        foreach point {0 1 2 3 4 5 6 7} {
            dict set table pixel_level $step $point [dict get $figures array$step pixel_level_$point]
            dict set table row_leakage $step $point [dict get $figures array$step row_leakage_$point]
        }
    }
    return [list $p $table]
}

# The package the model is compiled with. Steps 0, 6 and 7 are outside the specification; the tap
# is drawn on by a straight line and the leakage and pedestal are those of the nearest step.
proc model::write_package {parameters} {
    variable run_dir
    variable pixel_currents
    lassign $parameters p table
    set lines [list "// Model parameters at one corner, written by [file tail $::argv0] from the block decks beside it." \
        {`timescale 1ns/1ps} {} {package model_parameters;} {}]
    foreach name [lsort [dict keys $p]] {
        lappend lines [format "  localparam real %-22s = %.9e;" $name [dict get $p $name]]
    }
    lappend lines [format "  localparam int  %-22s = %d;" PIXEL_POINTS [llength $pixel_currents]] {}

    set level [dict get $table step_level]
    set slope [expr {([dict get $level 5] - [dict get $level 1]) / 4.0}]
    dict set level 0 [expr {[dict get $level 1] - $slope}]
    dict set level 6 [expr {[dict get $level 5] + $slope}]
    dict set level 7 [expr {[dict get $level 5] + 2 * $slope}]
    set nearest {0 1 1 1 2 2 3 3 4 4 5 5 6 5 7 5}

    lappend lines {  function automatic real step_level(input int step);} {    case (step)}
    foreach step {0 1 2 3 4 5 6 7} {
        lappend lines [format "      %d: return %.9e;" $step [dict get $level $step]]
    }
    lappend lines {      default: return 0.0;} {    endcase} {  endfunction} {}
    foreach name {pedestal_charge column_leakage line_leakage pixel_leakage} {
        lappend lines "  function automatic real $name\(input int step);" {    case (step)}
        foreach {step measured} $nearest {
            lappend lines [format "      %d: return %.9e;" $step [dict get $table $name $measured]]
        }
        lappend lines {      default: return 0.0;} {    endcase} {  endfunction} {}
    }
    lappend lines {  function automatic real pixel_current(input int index);} {    case (index)}
    foreach current $pixel_currents point {0 1 2 3 4 5 6 7} {
        lappend lines [format "      %d: return %.9e;" $point $current]
    }
    lappend lines {      default: return 0.0;} {    endcase} {  endfunction} {}
    foreach name {pixel_level row_leakage} {
        lappend lines "  function automatic real $name\(input int step, input int index);" {    case (8 * step + index)}
        foreach {step measured} $nearest {
            foreach point {0 1 2 3 4 5 6 7} {
                lappend lines [format "      %d: return %.9e;" [expr {8 * $step + $point}] \
                    [dict get $table $name $measured $point]]
            }
        }
        lappend lines {      default: return 0.0;} {    endcase} {  endfunction} {}
    }
    lappend lines {endpackage}
    spit [file join $run_dir model_parameters.sv] "[join $lines \n]\n"

    # parameters as figures of the run
    foreach name {CF_CODE0 CF_BIT0 CF_BIT1 CF_BIT2 CF_BIT3} {
        puts [format "model_[string tolower $name]_ff = %.4f" [expr {[dict get $p $name] * 1e15}]]
    }
    puts [format "model_ota_offset_mv = %.4f" [expr {[dict get $p OTA_OFFSET] * 1e3}]]
    puts [format "model_ota_gain = %.1f" [dict get $p OTA_GAIN]]
    puts [format "model_comparator_offset_mv = %.4f" [expr {[dict get $p COMPARATOR_OFFSET_HIGH] * 1e3}]]
    puts [format "model_comparator_delay_ns = %.2f" [expr {[dict get $p COMPARATOR_DELAY] * 1e9}]]
    puts [format "model_integrator_leakage_pa = %.5f" [expr {[dict get $p INTEGRATOR_LEAKAGE] * 1e12}]]
    puts [format "model_reference_current_pa = %.4f" [expr {[dict get $p REFERENCE_CURRENT] * 1e12}]]
    puts [format "model_pedestal_step5_fc = %.5f" [expr {[dict get $table pedestal_charge 5] * 1e15}]]
    puts [format "model_column_leakage_step5_pa = %.5f" [expr {[dict get $table column_leakage 5] * 1e12}]]
    puts [format "model_line_leakage_step5_pa = %.5f" [expr {[dict get $table line_leakage 5] * 1e12}]]
    puts [format "model_row_leakage_100pa_step5_pa = %.5f" [expr {[dict get $table row_leakage 5 6] * 1e12}]]
    puts [format "model_pixel_leakage_step5_pa = %.5f" [expr {[dict get $table pixel_leakage 5] * 1e12}]]
}

# MODEL RUNS
proc model::build {} {
    variable run_dir
    variable sources
    global root
    set files [list [file join $run_dir model_parameters.sv]]
    foreach source $sources {
        lappend files [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -Wall -o [file join $run_dir model_reads.vvp] {*}$files 2>@1} message]} {
        fail "the model did not compile: $message"
    }
}

# Parameters from the block decks, then the compiled model
proc model::prepare {} {
    write_package [derive [measure_parameters]]
    build
}

# Each read is {pixel current step trim timeout condition}. The reads are shared out over parallel
# runs of the model; each run drops the first DONE after every change, so no order is assumed.
set model::batch 0
proc model::reads {reads {neighbour 100e-12}} {
    variable run_dir
    variable jobs
    variable batch
    set count [llength $reads]
    if {$count == 0} {return {}}
    set runs [expr {min($jobs, $count)}]
    set commands {}
    set names {}
    for {set run 0} {$run < $runs} {incr run} {
        set name reads[incr batch]
        set lines {}
        for {set index $run} {$index < $count} {incr index $runs} {
            lappend lines [join [lindex $reads $index] " "]
        }
        spit [file join $run_dir $name.txt] "[join $lines \n]\n"
        file delete [file join $run_dir $name.status]
        lappend names $name
        lappend commands "vvp -n model_reads.vvp +reads=$name.txt +neighbour=$neighbour > $name.log 2>&1; echo \$? > $name.status"
    }
    run_parallel $commands
    set records [lrepeat $count {}]
    set run 0
    foreach name $names {
        if {[status $name] ne "0"} {
            fail "the model exited with [status $name] on $name, see [file join $run_dir $name.log]"
        }
        set text [slurp [file join $run_dir $name.log]]
        set expected [llength [split [string trim [slurp [file join $run_dir $name.txt]]] \n]]
        if {![regexp -line {^reads = (\d+)$} $text -> done] || $done != $expected} {
            fail "$name read fewer reads than it was given"
        }
        set line_index 0
        foreach {match read pixel condition value flag} [regexp -all -inline -line \
                {^read (\d+) pixel (\d+) condition (\d) count (\d+) timed_out (\d)$} $text] {
            set index [expr {$run + $read * $runs}]
            lset records $index [dict create cond $condition count $value timed_out $flag]
            incr line_index
        }
        if {$line_index != $expected} {
            fail "$name printed $line_index reads of $expected"
        }
        incr run
    }
    return $records
}

# Four conditions of one detector at one code, conditions 1 to 4 at the 32768-cycle timeout
proc model::four_reads {pixel current step code} {
    set reads {}
    foreach condition {1 2 3 4} {
        lappend reads [list $pixel $current $step $code 3 $condition]
    }
    return $reads
}

# I_D in pA from a list of four records, through the test software
proc model::dark_current {records code {residual 1.0}} {
    return [birch_sieve::read_detector $records $code $residual]
}

# PRODUCTION TRIM
# A binary search for the lowest code whose count at 100 pA and 250 mV reaches the target count
# (the count grows with the code), then the other bracketing code is tried and the nearer kept.
# The count is read through a command prefix that takes a list of codes and returns code -> count.
proc model::trim_search {count_of} {
    variable target_count
    set counts [dict create]
    set low 0
    set high 15
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        set counts [dict merge $counts [{*}$count_of [list $middle]]]
        if {[dict get $counts $middle] < $target_count} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    set candidates [list $low]
    if {$low > 0} {lappend candidates [expr {$low - 1}]}
    set missing {}
    foreach candidate $candidates {
        if {![dict exists $counts $candidate]} {lappend missing $candidate}
    }
    if {$missing ne ""} {
        set counts [dict merge $counts [{*}$count_of $missing]]
    }
    foreach candidate $candidates {
        set distance [expr {abs([dict get $counts $candidate] - $target_count)}]
        if {![info exists best] || $distance < $best_distance} {
            set best $candidate
            set best_distance $distance
        }
    }
    foreach code [lsort -integer [dict keys $counts]] {
        puts "trim search code $code: count [dict get $counts $code]"
    }
    return [list $best [dict get $counts $best]]
}

# Condition-4 counts of the model at 100 pA and 250 mV, code -> count
proc model::condition4_counts {codes} {
    variable selected_pixel
    set reads {}
    foreach code $codes {
        lappend reads [list $selected_pixel 100e-12 5 $code 3 4]
    }
    set result {}
    foreach code $codes record [reads $reads] {
        if {[dict get $record timed_out]} {fail "condition 4 timed out at code $code"}
        dict set result $code [dict get $record count]
    }
    return $result
}

# WHOLE CIRCUIT
# Condition 4 alone of the whole-circuit deck, at a code, step and detector current, with no
# reference read before it
proc model::whole_deck {code step stop} {
    return [deck whole.sp [list {\.param step=5 trim=8} ".param step=$step trim=$code" {\.param reference=1} ".param reference=0" \
        {t_stop=380u} "t_stop=$stop" {conditions=2} {conditions=1}]]
}

# Starts whole-circuit runs in the background; model::whole_wait collects them
proc model::whole_start {runs} {
    variable header
    variable netlist
    variable run_dir
    set script "cd '$run_dir' || exit 1\n"
    foreach {name deck} $runs {
        lassign $deck title body
        spit [file join $run_dir $name.sp] "$title\n.include $header\n.include $netlist\n$body\n"
        file delete [file join $run_dir $name.status]
        append script "(ngspice -b $name.sp > $name.log 2>&1; echo \$? > $name.status) &\n"
    }
    append script "wait\n"
    return [open |[list sh -c $script] r]
}

# Each run must print count4, cond4 and array_current_pa, and the figures named in extra. A measure
# that failed leaves later lines on stale or missing values, so any such line in the log fails the run.
# A co-simulation time reversal stops the transient with an error line and ngspice still exits 0
# (design notes). Every measure past that point then fails, so the reversal itself is only reported.
proc model::whole_wait {channel runs {extra {}}} {
    variable run_dir
    read $channel
    if {[catch {close $channel} message]} {
        fail "whole-circuit runs failed: $message"
    }
    set results {}
    foreach {name deck} $runs {
        set log [file join $run_dir $name.log]
        if {[status $name] ne "0"} {fail "ngspice exited with [status $name] on $name, see $log"}
        set text [slurp $log]
        foreach line [split $text \n] {
            if {[regexp -nocase {time reversal} $line]} {
                puts "$name: the transient stopped early: [string trim $line]"
            } elseif {[regexp -nocase {^\s*error|meas.*fail} $line]} {
                fail "$name: [string trim $line], see $log"
            }
        }
        foreach key [concat {count4 cond4 array_current_pa} $extra] {
            if {![regexp -line "^$key = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
                fail "$name gave no $key, see $log"
            }
            dict set results $name $key $value
        }
        if {[dict get $results $name cond4] != 3} {
            fail "$name reported condition [expr {[dict get $results $name cond4] + 1}] where 4 was set"
        }
    }
    return $results
}
