#!/usr/bin/env tclsh
# The whole circuit at one corner (benches/whole.sp: the reference read, condition 4 at 100 pA and
# 250 mV, then condition 1 at the 64-cycle timeout), with the model beside it. The whole-circuit run
# starts first, since it is the longest; the block decks and the model run while it goes on, and the
# model's condition-4 count at the same pixel, current, step and code is held against the circuit's.

source [file join [file dirname [info script]] model_bench.tcl]

# The whole-circuit run keeps one core throughout, so the decks and reads beside it take two more and
# leave the rest to the sign-off's other benches.
set model::jobs 2

set figures {read_error_pct read_error_nominal_pct timeout_flag column_float_mv supply_ua count_reference
    reference_valid read_current_pa read_current_nominal_pa count1 cond1}
set whole [list whole [model::deck whole.sp {}]]
set channel [model::whole_start $whole]

model::prepare
set record [lindex [model::reads [list [list $model::selected_pixel 100e-12 5 8 3 4]]] 0]
if {[dict get $record timed_out]} {model::fail "the model's condition 4 timed out"}
set model_count [dict get $record count]

# DATASHEET SWEEP
# Condition-4 counts from 5 pA to 100 pA at code 8, and the same after production trim on the model
# read with its residual gain; the error is against the detector current set in the model.
set currents {5e-12 10e-12 20e-12 50e-12 100e-12}
lassign [model::trim_search model::condition4_counts] trim_code trim_count
set residual [expr {$model::applied_pa / [birch_sieve::count_to_current $trim_count $trim_code]}]
set reads {}
set gains {}
foreach code [list 8 $trim_code] gain [list 1.0 $residual] {
    foreach current $currents {
        lappend reads [list $model::selected_pixel $current 5 $code 3 4]
        lappend gains $gain
    }
}
set records [model::reads $reads]
foreach read $reads record $records gain $gains {
    lassign $read pixel current step code
    set read_pa [birch_sieve::count_to_current [dict get $record count] $code $gain]
    puts [format "sweep code %d gain %.5f current %.1f pA count %d read %.4f pA error %.3f%%" $code $gain \
        [expr {$current * 1e12}] [dict get $record count] $read_pa [expr {($read_pa / ($current * 1e12) - 1) * 100}]]
}
puts "model_trim_code = $trim_code"
puts [format "model_residual_gain = %.5f" $residual]

# WHOLE CIRCUIT
set result [dict get [model::whole_wait $channel $whole $figures] whole]
set circuit_count [dict get $result count4]
foreach name [concat {count4 array_current_pa} $figures] {
    puts "$name = [dict get $result $name]"
}
puts "model_count = $model_count"
puts "circuit_count = $circuit_count"
puts [format "count_error_pct = %.4f" [expr {abs($model_count - $circuit_count) * 100.0 / $circuit_count}]]
