package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. software]
package require birch_sieve

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc fixture {name} {
    set file [open [file join [file dirname [file normalize [info script]]] fixtures $name]]
    set values {}
    foreach line [split [read $file] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        dict set values {*}$line
    }
    close $file
    return $values
}
set worked [fixture worked_case.txt]

proc reading {current} {dict create timed_out 0 current $current}
proc timeout {bound} {dict create timed_out 1 bound $bound}
proc record {cond count {timed_out 0}} {dict create cond $cond count $count timed_out $timed_out}

# COUNT TO CURRENT

test count-nominal {198 counts at code 8 read 100.0 pA} -body {
    near [birch_sieve::count_to_current 198 8] [expr {66.0e-15 * 0.3 / 198e-6 * 1e12}] 1e-9
} -result 1

test count-known {a count of 300 at code 0 is 50 pA} -body {
    near [birch_sieve::count_to_current 300 0] 50.0 1e-9
} -result 1

test count-residual {the residual gain scales the current} -body {
    near [birch_sieve::count_to_current 300 0 1.05] 52.5 1e-9
} -result 1

test count-inverse {twice the count is half the current} -body {
    near [expr {[birch_sieve::count_to_current 100 8] / [birch_sieve::count_to_current 200 8]}] 2.0 1e-12
} -result 1

foreach {name count} {letters 12a empty {} negative -5 exponent 1e3 fraction 18.5 zero 0 overflow 70000 spaced {1 2}} {
    test garbled-$name "a garbled count ($name) fails" -body {
        birch_sieve::count_to_current $count 8
    } -returnCodes error -match glob -result "count *"
}

test trim-garbled {a trim code outside 0 to 15 fails} -body {
    birch_sieve::count_to_current 180 16
} -returnCodes error -match glob -result "trim code*"

# CANCELLATION

test worked-case {the worked case of the reference, k = 3/4} -body {
    set result [birch_sieve::dark_current [list [reading [dict get $worked I1]] [reading [dict get $worked I2]] \
        [reading [dict get $worked I3]] [reading [dict get $worked I4]]] \
        -k1 [dict get $worked k1] -k2 [dict get $worked k2]]
    list [near [dict get $result id] [dict get $worked expected] [dict get $worked tolerance]] [dict get $result flagged]
} -result {1 0}

# Unequal k1 and k2 and unequal I2 and I3, in both orders, catch a swapped coefficient.
test unequal-order-a {I2 = 2, I3 = 5 with k1 = 0.5, k2 = 0.25} -body {
    set result [birch_sieve::dark_current [list [reading 4] [reading 2] [reading 5] [reading 10]] -k1 0.5 -k2 0.25]
    near [dict get $result id] [expr {10 - 0.5 * 5 - 0.25 * 2 + 0.125 * 4}] 1e-12
} -result 1

test unequal-order-b {I2 = 5, I3 = 2 with k1 = 0.5, k2 = 0.25} -body {
    set result [birch_sieve::dark_current [list [reading 4] [reading 5] [reading 2] [reading 10]] -k1 0.5 -k2 0.25]
    near [dict get $result id] [expr {10 - 0.5 * 2 - 0.25 * 5 + 0.125 * 4}] 1e-12
} -result 1

test default-k {the default k is 15/16 for the 16 x 16 array} -body {
    set result [birch_sieve::dark_current [list [reading 1] [reading 2] [reading 3] [reading 100]]]
    near [dict get $result id] [expr {100 - 15.0/16 * 3 - 15.0/16 * 2 + 225.0/256 * 1}] 1e-12
} -result 1

# TIMED-OUT CONDITIONS

test timeout-one {condition 1 timed out enters as zero with k1 k2 times its bound} -body {
    set result [birch_sieve::dark_current [list [timeout 0.55] [reading 2] [reading 3] [reading 100]]]
    list [near [dict get $result id] [expr {100 - 15.0/16 * 3 - 15.0/16 * 2}] 1e-12] \
        [dict get $result flags] [near [dict get $result error_bound] [expr {225.0/256 * 0.55}] 1e-12]
} -result {1 {1 0 0 0} 1}

test timeout-two {conditions 1 and 3 timed out widen opposite sides} -body {
    set result [birch_sieve::dark_current [list [timeout 0.55] [reading 2] [timeout 0.55] [reading 100]]]
    list [near [dict get $result id] [expr {100 - 15.0/16 * 2}] 1e-12] [dict get $result flags] \
        [near [dict get $result error_low] [expr {-15.0/16 * 0.55}] 1e-12] \
        [near [dict get $result error_high] [expr {225.0/256 * 0.55}] 1e-12] \
        [near [dict get $result error_bound] [expr {15.0/16 * 0.55}] 1e-12] [dict get $result flagged]
} -result {1 {1 0 1 0} 1 1 1 1}

test timeout-three {conditions 1 to 3 timed out} -body {
    set result [birch_sieve::dark_current [list [timeout 0.55] [timeout 0.55] [timeout 0.55] [reading 100]]]
    list [near [dict get $result id] 100.0 1e-12] [dict get $result flags] \
        [near [dict get $result error_low] [expr {-2 * 15.0/16 * 0.55}] 1e-12] \
        [near [dict get $result error_high] [expr {225.0/256 * 0.55}] 1e-12] \
        [near [dict get $result error_bound] [expr {2 * 15.0/16 * 0.55}] 1e-12]
} -result {1 {1 1 1 0} 1 1 1}

# Unequal bounds in both orders catch a bound put on the wrong side or under the wrong weight.
test interval-order-a {bound 0.3 pA on condition 1 and 0.8 pA on condition 3} -body {
    set result [birch_sieve::dark_current [list [timeout 0.3] [reading 2] [timeout 0.8] [reading 100]] -k1 0.5 -k2 0.25]
    list [near [dict get $result error_low] -0.4 1e-12] [near [dict get $result error_high] 0.0375 1e-12] \
        [near [dict get $result error_bound] 0.4 1e-12]
} -result {1 1 1}

test interval-order-b {bound 0.8 pA on condition 1 and 0.3 pA on condition 3} -body {
    set result [birch_sieve::dark_current [list [timeout 0.8] [reading 2] [timeout 0.3] [reading 100]] -k1 0.5 -k2 0.25]
    list [near [dict get $result error_low] -0.15 1e-12] [near [dict get $result error_high] 0.1 1e-12] \
        [near [dict get $result error_bound] 0.15 1e-12]
} -result {1 1 1}

test interval-condition2 {condition 2 alone timed out widens the low side by k2 times its bound} -body {
    set result [birch_sieve::dark_current [list [reading 1] [timeout 0.8] [reading 3] [reading 100]] -k1 0.5 -k2 0.25]
    list [near [dict get $result error_low] -0.2 1e-12] [near [dict get $result error_high] 0.0 1e-12]
} -result {1 1}

# The case of the plan: code 5, every clamped condition at the 32768-cycle timeout
test interval-records-two {conditions 1 and 3 timed out at 32768 cycles, code 5} -body {
    set result [birch_sieve::read_detector [list [record 1 32768 1] [record 2 9000] [record 3 32768 1] [record 4 182]] 5]
    set bound [expr {60.0e-15 * 0.3 / 32768e-6 * 1e12}]
    list [near [dict get $result error_low] [expr {-15.0/16 * $bound}] 1e-9] \
        [near [dict get $result error_high] [expr {225.0/256 * $bound}] 1e-9] \
        [near [dict get $result error_bound] [expr {15.0/16 * $bound}] 1e-9] [format %.2f [dict get $result error_high]]
} -result {1 1 1 0.48}

test interval-records-three {conditions 1 to 3 timed out at 32768 cycles, code 5} -body {
    set result [birch_sieve::read_detector [list [record 1 32768 1] [record 2 32768 1] [record 3 32768 1] [record 4 182]] 5]
    list [format %.2f [dict get $result error_low]] [format %.2f [dict get $result error_high]]
} -result {-1.03 0.48}

# NON-FINITE AND OUT-OF-RANGE VALUES
foreach {name value} {infinite Inf negative-infinite -Inf not-a-number NaN overflow 1e400 negative -1.0 too-large 2e5 \
        text 12pA hexadecimal 0x10 empty {}} {
    test current-$name "a current of '$value' fails with the software's own error" -body {
        birch_sieve::dark_current [list [reading 1] [reading 2] [reading 3] [reading $value]]
    } -returnCodes error -match glob -result "current of condition 4, *"
    test bound-$name "a bound of '$value' fails with the software's own error" -body {
        birch_sieve::dark_current [list [timeout $value] [reading 2] [reading 3] [reading 100]]
    } -returnCodes error -match glob -result "bound of condition 1, *"
}

foreach {name value} {not-a-number NaN infinite Inf above-one 1.5 negative -0.1 text k} {
    test coefficient-$name "a coefficient of '$value' fails" -body {
        birch_sieve::dark_current [list [reading 1] [reading 2] [reading 3] [reading 100]] -k1 $value
    } -returnCodes error -match glob -result "coefficient '$value' of -k1 *"
}

foreach {name value} {not-a-number NaN infinite Inf text fast} {
    test residual-$name "a residual gain of '$value' fails" -body {
        birch_sieve::count_to_current 180 8 $value
    } -returnCodes error -match glob -result "residual gain '$value' *"
}

test timeout-as-current {a timed-out condition handed in as a current fails} -body {
    birch_sieve::dark_current [list [dict create timed_out 1 current 0.4 bound 0.55] [reading 2] [reading 3] [reading 100]]
} -returnCodes error -result "condition 1 timed out, so its count is a bound and never a current"

test timeout-count-as-current {a timed-out count converted as a current fails} -body {
    birch_sieve::dark_current [list [dict create timed_out 1 current [birch_sieve::count_to_current 32768 8]] \
        [reading 2] [reading 3] [reading 100]]
} -returnCodes error -match glob -result "condition 1 timed out*"

# TESTER RECORDS

test records-read {four records at code 8 give the expected dark current} -body {
    set result [birch_sieve::read_detector [list [record 1 32768 1] [record 2 9000] [record 3 32768 1] [record 4 182]] 8]
    set expected [expr {[birch_sieve::count_to_current 182 8] - 15.0/16 * [birch_sieve::count_to_current 9000 8]}]
    list [near [dict get $result id] $expected 1e-9] [dict get $result flags]
} -result {1 {1 0 1 0}}

test records-bound {a timeout of 32768 at code 8 bounds the current at 0.604 pA} -body {
    set reading [birch_sieve::condition_reading [record 1 32768 1] 1 8]
    near [dict get $reading bound] [expr {66.0e-15 * 0.3 / 32768e-6 * 1e12}] 1e-9
} -result 1

test records-wrong-cond {a record tagged with another condition fails} -body {
    birch_sieve::read_detector [list [record 1 32768 1] [record 2 9000] [record 4 182] [record 4 182]] 8
} -returnCodes error -result "record is tagged condition '4' where condition 3 was requested"

test records-missing-count {a record with no count fails} -body {
    birch_sieve::read_detector [list [record 1 32768 1] [dict create cond 2 timed_out 0] [record 3 32768 1] [record 4 182]] 8
} -returnCodes error -result "record for condition 2 has no count"

test records-missing-record {three records fail} -body {
    birch_sieve::read_detector [list [record 1 32768 1] [record 2 9000] [record 3 32768 1]] 8
} -returnCodes error -result "need four records, got 3"

test records-garbled-count {a garbled count in a record fails} -body {
    birch_sieve::read_detector [list [record 1 32768 1] [record 2 9x00] [record 3 32768 1] [record 4 182]] 8
} -returnCodes error -result "count '9x00' is not a whole number"

test records-timeout-not-limit {a timed-out record whose count is no timeout fails} -body {
    birch_sieve::read_detector [list [record 1 30000 1] [record 2 9000] [record 3 32768 1] [record 4 182]] 8
} -returnCodes error -match glob -result "timed-out condition 1 holds count 30000*"

test records-bad-flag {a garbled timeout flag fails} -body {
    birch_sieve::read_detector [list [record 1 32768 yes] [record 2 9000] [record 3 32768 1] [record 4 182]] 8
} -returnCodes error -match glob -result "timeout flag 'yes'*"

cleanupTests
