# Test software for the Birch-sieve macro: counts to currents, and four-condition cancellation.

package require Tcl 8.6
package provide birch_sieve 1.0

namespace eval birch_sieve {
    namespace export count_to_current timeout_bound condition_reading dark_current read_detector
    variable swing 0.3          ;# V, threshold above reset
    variable period 1e-6        ;# s, clock
    variable cf_fixed 50e-15    ;# F
    variable cf_step 2.0e-15    ;# F per trim code
    variable limits {64 1024 8192 32768}
    variable rows 16
    variable columns 16
    variable max_current 1e5    ;# pA, above a count of 1 at code 15 with the largest residual gain
}

# COUNTS

proc birch_sieve::feedback_cap {trim} {
    variable cf_fixed
    variable cf_step
    if {![string is integer -strict $trim] || $trim < 0 || $trim > 15} {
        return -code error -errorcode {BIRCH TRIM} "trim code '$trim' is not 0 to 15"
    }
    return [expr {$cf_fixed + $cf_step * $trim}]
}

proc birch_sieve::check_count {count} {
    if {![string is integer -strict $count] || ![regexp {^[0-9]+$} $count]} {
        return -code error -errorcode {BIRCH COUNT} "count '$count' is not a whole number"
    }
    if {$count < 1 || $count > 65535} {
        return -code error -errorcode {BIRCH COUNT} "count $count is outside 1 to 65535"
    }
    return [scan $count %d]
}

# A finite decimal number. Tcl's own number test passes Inf and NaN, so the form is matched instead.
proc birch_sieve::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc birch_sieve::check_residual {residual} {
    if {![is_number $residual] || $residual <= 0.5 || $residual >= 2.0} {
        return -code error -errorcode {BIRCH RESIDUAL} "residual gain '$residual' is not a number between 0.5 and 2"
    }
    return $residual
}

# Current in pA. The residual gain is the production trim's count at 100 pA over the count that the
# nominal Cf would give, so a read of the trim current itself returns exactly 100 pA.
proc birch_sieve::count_to_current {count trim {residual 1.0}} {
    variable swing
    variable period
    set count [check_count $count]
    set residual [check_residual $residual]
    return [expr {[feedback_cap $trim] * $swing / ($count * $period) * $residual * 1e12}]
}

# The smallest current that would have reached threshold before the timeout, in pA.
proc birch_sieve::timeout_bound {limit trim {residual 1.0}} {
    return [count_to_current $limit $trim $residual]
}

# READINGS

# A record from the tester is a dict with cond (1 to 4), count and timed_out (0 or 1).
# The reading is a dict with current (pA) or, for a timed-out condition, timed_out 1 and bound (pA).
proc birch_sieve::condition_reading {record requested trim {residual 1.0}} {
    variable limits
    foreach key {cond count timed_out} {
        if {![dict exists $record $key]} {
            return -code error -errorcode {BIRCH MISSING} "record for condition $requested has no $key"
        }
    }
    set cond [dict get $record cond]
    if {$cond ne $requested} {
        return -code error -errorcode {BIRCH COND} "record is tagged condition '$cond' where condition $requested was requested"
    }
    set timed_out [dict get $record timed_out]
    if {$timed_out ni {0 1}} {
        return -code error -errorcode {BIRCH FLAG} "timeout flag '$timed_out' of condition $requested is not 0 or 1"
    }
    set count [check_count [dict get $record count]]
    if {$timed_out} {
        if {$count ni $limits} {
            return -code error -errorcode {BIRCH COUNT} "timed-out condition $requested holds count $count, which is no timeout"
        }
        return [dict create timed_out 1 bound [timeout_bound $count $trim $residual]]
    }
    return [dict create timed_out 0 current [count_to_current $count $trim $residual]]
}

# CANCELLATION

# I_D = I4 - k1 I3 - k2 I2 + k1 k2 I1. A timed-out condition enters as zero and flags the result. It lies
# somewhere between zero and its bound, so its weight's sign decides which side of I_D it widens: the
# error lies between error_low and error_high, and error_bound is the larger side.
proc birch_sieve::dark_current {readings args} {
    variable rows
    variable columns
    variable max_current
    set k1 [expr {($columns - 1.0) / $columns}]
    set k2 [expr {($rows - 1.0) / $rows}]
    foreach {option value} $args {
        switch -- $option {
            -k1 - -k2 {
                if {![is_number $value] || $value < 0 || $value > 1} {
                    return -code error -errorcode {BIRCH OPTION} "coefficient '$value' of $option is not a number from 0 to 1"
                }
                set [string range $option 1 end] $value
            }
            default {return -code error -errorcode {BIRCH OPTION} "unknown option '$option'"}
        }
    }
    if {[llength $readings] != 4} {
        return -code error -errorcode {BIRCH MISSING} "need four readings, got [llength $readings]"
    }
    set weights [list [expr {$k1 * $k2}] [expr {-$k2}] [expr {-$k1}] 1.0]
    set id 0.0
    set low 0.0
    set high 0.0
    set flags {}
    foreach reading $readings weight $weights cond {1 2 3 4} {
        set timed_out [expr {[dict exists $reading timed_out] && [dict get $reading timed_out]}]
        if {$timed_out} {
            if {[dict exists $reading current]} {
                return -code error -errorcode {BIRCH TIMEOUT} "condition $cond timed out, so its count is a bound and never a current"
            }
            if {![dict exists $reading bound]} {
                return -code error -errorcode {BIRCH MISSING} "timed-out condition $cond has no bound"
            }
            set bound [check_current [dict get $reading bound] "bound of condition $cond"]
            if {$weight < 0} {
                set low [expr {$low + $weight * $bound}]
            } else {
                set high [expr {$high + $weight * $bound}]
            }
            lappend flags 1
            continue
        }
        if {![dict exists $reading current]} {
            return -code error -errorcode {BIRCH MISSING} "condition $cond has no current"
        }
        set current [check_current [dict get $reading current] "current of condition $cond"]
        set id [expr {$id + $weight * $current}]
        lappend flags 0
    }
    return [dict create id $id flags $flags flagged [expr {1 in $flags}] \
        error_low $low error_high $high error_bound [expr {max(-$low, $high)}]]
}

# A current or bound in pA: a finite number from 0 to the largest current a count can give
proc birch_sieve::check_current {value what} {
    variable max_current
    if {![is_number $value]} {
        return -code error -errorcode {BIRCH CURRENT} "$what, '$value', is not a finite number"
    }
    if {$value < 0 || $value > $max_current} {
        return -code error -errorcode {BIRCH CURRENT} "$what, $value pA, is outside 0 to $max_current pA"
    }
    return $value
}

# Four tester records, in the order conditions 1 to 4, to a dark current.
proc birch_sieve::read_detector {records trim {residual 1.0}} {
    if {[llength $records] != 4} {
        return -code error -errorcode {BIRCH MISSING} "need four records, got [llength $records]"
    }
    set readings {}
    foreach record $records cond {1 2 3 4} {
        lappend readings [condition_reading $record $cond $trim $residual]
    }
    return [dark_current $readings]
}
