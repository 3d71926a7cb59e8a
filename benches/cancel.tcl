#!/usr/bin/env tclsh
# Four-condition cancellation on the model at the fast corner: production trim on the four-condition
# I_D, then detectors of 5 pA to 100 pA at every step with 100 pA neighbours, and the same sweep at
# trim codes 0 and 15, each corrected by its own gain. The trimmed sweep is read again as an array sweep,
# with conditions 1 and 3 shared by every detector of a step.

source [file join [file dirname [info script]] model_bench.tcl]
model::prepare

set currents {5e-12 10e-12 20e-12 50e-12 100e-12}

# The four records of each point {current step code residual}
proc point_records {points} {
    set reads {}
    foreach point $points {
        lassign $point current step code
        lappend reads {*}[model::four_reads $model::selected_pixel $current $step $code]
    }
    set records [model::reads $reads]
    return [lmap first [lsearch -all $points *] {lrange $records [expr {4 * $first}] [expr {4 * $first + 3}]}]
}

# I_D in pA for each point, from its four records
proc dark_currents {points records} {
    set results {}
    foreach point $points four $records {
        lassign $point current step code residual
        lappend results [model::dark_current $four $code $residual]
    }
    return $results
}

# TRIM ON I_D
# The count that the nominal Cf of each code would give for its four-condition I_D at 100 pA, so hot
# leakage never folds into the gain.
proc id_counts {codes} {
    set points {}
    foreach code $codes {
        lappend points [list 100e-12 5 $code 1.0]
    }
    set result {}
    foreach code $codes reading [dark_currents $points [point_records $points]] {
        set id [dict get $reading id]
        if {$id <= 0} {model::fail "I_D of $id pA at code $code"}
        dict set result $code [expr {[birch_sieve::feedback_cap $code] * 0.3 / ($id * 1e-12 * 1e-6)}]
    }
    return $result
}
lassign [model::trim_search id_counts] code count
set residual [expr {$model::applied_pa / [birch_sieve::count_to_current [expr {round($count)}] $code]}]
puts "trim_code = $code"
puts [format "trim_count = %.2f" $count]
puts [format "residual_gain = %.5f" $residual]

# SWEEPS
# The trimmed code with its residual gain, then codes 0 and 15 with a gain of one; each of those is
# corrected afterwards by its own read of 100 pA at 250 mV.
set points {}
foreach sweep_code [list $code 0 15] sweep_residual [list $residual 1.0 1.0] {
    foreach step {1 2 3 4 5} {
        foreach current $currents {
            lappend points [list $current $step $sweep_code $sweep_residual]
        }
    }
}
set records [point_records $points]
set readings [dark_currents $points $records]
set size [expr {5 * [llength $currents]}]
set trimmed [lrange $readings 0 [expr {$size - 1}]]
set code0 [lrange $readings $size [expr {2 * $size - 1}]]
set code15 [lrange $readings [expr {2 * $size}] end]
set sweep [lrange $points 0 [expr {$size - 1}]]

# I_D ERROR after trim, as a share of 1 pA plus 5% of the detector current set in the model
set worst 0.0
foreach point $sweep reading $trimmed {
    lassign $point current step
    set reference [expr {$current * 1e12}]
    set id [dict get $reading id]
    set ratio [expr {abs($id - $reference) / (1.0 + 0.05 * $reference)}]
    puts [format "step %d detector %.1f pA read %.4f pA flags %s ratio %.4f" $step $reference $id \
        [join [dict get $reading flags] ""] $ratio]
    set worst [expr {max($worst, $ratio)}]
}

# TRIM INVARIANCE
# Each code's I_D scaled so that its own 100 pA read at 250 mV gives 100 pA
proc gain_of {readings sweep} {
    foreach point $sweep reading $readings {
        lassign $point current step
        if {$step == 5 && $current == 100e-12} {
            return [expr {100.0 / [dict get $reading id]}]
        }
    }
    model::fail "no 100 pA read at step 5"
}
set gain0 [gain_of $code0 $sweep]
set gain15 [gain_of $code15 $sweep]
set shift 0.0
foreach point $sweep low $code0 high $code15 {
    lassign $point current step
    set reference [expr {$current * 1e12}]
    set read0 [expr {$gain0 * [dict get $low id]}]
    set read15 [expr {$gain15 * [dict get $high id]}]
    set ratio [expr {abs($read15 - $read0) / (1.0 + 0.05 * $reference)}]
    puts [format "step %d detector %.1f pA code 0 %.4f pA code 15 %.4f pA ratio %.4f" $step $reference \
        $read0 $read15 $ratio]
    set shift [expr {max($shift, $ratio)}]
}

# ARRAY SWEEP
# Conditions 1 and 3 once per step at another address, shared by the trimmed points, whose own
# conditions 2 and 4 are the records already read for them
set shared_address 170
set reads {}
foreach step {1 2 3 4 5} {
    foreach condition {1 3} {
        lappend reads [list $shared_address 100e-12 $step $code 3 $condition]
    }
}
set shared {}
foreach {condition1 condition3} [model::reads $reads] step {1 2 3 4 5} {
    dict set shared $step [lmap record [list $condition1 $condition3] {dict merge $record [dict create trim $code step $step]}]
}
set agreement 0.0
foreach point $sweep four [lrange $records 0 [expr {$size - 1}]] reading $trimmed {
    lassign $point current step
    set own [lmap record [list [lindex $four 1] [lindex $four 3]] {dict merge $record [dict create trim $code step $step]}]
    set result [dict get [birch_sieve::read_sweep [dict get $shared $step] \
        [dict create $model::selected_pixel $own] $code $residual] $model::selected_pixel]
    if {[dict exists $result error]} {
        model::fail "the sweep refused step $step, [expr {$current * 1e12}] pA: [dict get $result error]"
    }
    set difference [expr {abs([dict get $result id] - [dict get $reading id])}]
    lassign [dict get $shared $step] condition1 condition3
    set counts [lmap record [list $condition1 [lindex $own 0] $condition3 [lindex $own 1]] {dict get $record count}]
    puts [format "step %d detector %.1f pA counts %s sweep %.4f pA per detector %.4f pA" $step [expr {$current * 1e12}] \
        [join $counts /] [dict get $result id] [dict get $reading id]]
    set agreement [expr {max($agreement, $difference)}]
}

puts [format "id_error_ratio = %.5f" $worst]
puts [format "trim_shift_ratio = %.5f" $shift]
puts [format "sweep_agreement_pa = %.5f" $agreement]
