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

# COUNTS ABOVE THE LONGEST TIMEOUT

foreach count {32769 40000 65535} {
    test above-timeout-$count "a count of $count cannot leave the macro" -body {
        birch_sieve::count_to_current $count 8
    } -returnCodes error -result "count $count is outside 1 to 32768"
    test above-timeout-record-$count "a record with a count of $count fails" -body {
        birch_sieve::read_detector [list [record 1 32768 1] [record 2 9000] [record 3 32768 1] [record 4 $count]] 8
    } -returnCodes error -result "count $count is outside 1 to 32768"
    test above-timeout-flagged-$count "a timed-out record with a count of $count fails" -body {
        birch_sieve::condition_reading [record 1 $count 1] 1 8
    } -returnCodes error -result "count $count is outside 1 to 32768"
}

test longest-timeout-count {the count of the longest timeout still converts as a bound} -body {
    near [birch_sieve::count_to_current 32768 8] [expr {66.0e-15 * 0.3 / 32768e-6 * 1e12}] 1e-12
} -result 1

# LEADING ZEROS AND LONG DIGIT STRINGS

foreach {name count value} {zero-digits 0100 100 octal-digits 0180 180 many-zeros 0000000000000000000000000180 180
        zero-digit-long 09000 9000} {
    test leading-$name "$count reads as the decimal $value" -body {
        expr {[birch_sieve::count_to_current $count 8] == [birch_sieve::count_to_current $value 8]}
    } -result 1
}

test leading-zero-record {a record count of 0180 reads as 180} -body {
    set padded [birch_sieve::read_detector [list [record 1 32768 1] [record 2 09000] [record 3 32768 1] [record 4 0180]] 8]
    set plain [birch_sieve::read_detector [list [record 1 32768 1] [record 2 9000] [record 3 32768 1] [record 4 180]] 8]
    expr {[dict get $padded id] == [dict get $plain id]}
} -result 1

test leading-zero-timeout {a timed-out record count of 032768 is the longest timeout} -body {
    expr {[dict get [birch_sieve::condition_reading [record 1 032768 1] 1 8] bound] == [birch_sieve::count_to_current 32768 8]}
} -result 1

# 2^32 + 180, 2^64 + 180 and 200 nines would wrap to small counts in fixed-width arithmetic.
foreach {name count} {wrap-32 4294967476 wrap-64 18446744073709551796 nines 999999999999999999999999999999999999999} {
    test long-$name "a long digit string ($name) fails" -body {
        birch_sieve::count_to_current $count 8
    } -returnCodes error -result "count $count is outside 1 to 32768"
}
test long-two-hundred {two hundred nines fail} -body {
    birch_sieve::count_to_current [string repeat 9 200] 8
} -returnCodes error -match glob -result "count 999* is outside 1 to 32768"

foreach {name count} {plus +12 leading-space { 12} trailing-space {12 } newline "12\n" hexadecimal 0x10 octal 0o17
        binary 0b1 underscore 1_000 letter-zero O12 unicode-digit \u0661\u0662 zeros-exponent 01e2 zeros-fraction 012.0} {
    test refused-$name "a count '$name' is not a whole number" -body {
        birch_sieve::count_to_current $count 8
    } -returnCodes error -result "count '$count' is not a whole number"
}

test zero-count {a count of 000 is outside the range} -body {
    birch_sieve::count_to_current 000 8
} -returnCodes error -result "count 000 is outside 1 to 32768"

test trim-leading-zero {trim codes 010 and 08 read as 10 and 8} -body {
    list [near [birch_sieve::count_to_current 300 010] [expr {70.0 * 0.3 / 300 * 1e3}] 1e-9] \
        [near [birch_sieve::count_to_current 300 08] [expr {66.0 * 0.3 / 300 * 1e3}] 1e-9]
} -result {1 1}

test current-leading-zero {a current of 0100 pA is 100 pA, never octal 64} -body {
    set padded [birch_sieve::dark_current [list [reading 1] [reading 2] [reading 3] [reading 0100]]]
    set plain [birch_sieve::dark_current [list [reading 1] [reading 2] [reading 3] [reading 100]]]
    expr {[dict get $padded id] == [dict get $plain id]}
} -result 1

test current-leading-zero-invalid-octal {a current of 0180 pA is 180 pA} -body {
    set padded [birch_sieve::dark_current [list [reading 1] [reading 2] [reading 3] [reading 0180]]]
    near [dict get $padded id] [expr {180 - 15.0/16 * 3 - 15.0/16 * 2 + 225.0/256 * 1}] 1e-12
} -result 1

# PLAIN ZERO INTERVAL

test interval-plain-zero {no timed-out condition gives a plain zero interval} -body {
    set result [birch_sieve::dark_current [list [reading 1] [reading 2] [reading 3] [reading 100]]]
    list [dict get $result error_low] [dict get $result error_high] [dict get $result error_bound]
} -result {0.0 0.0 0.0}

test interval-plain-zero-records {four hits from records give a plain zero error bound} -body {
    set result [birch_sieve::read_detector [list [record 1 20000] [record 2 9000] [record 3 9500] [record 4 182]] 8]
    list [dict get $result error_bound] [string match -* [dict get $result error_bound]]
} -result {0.0 0}

# REFERENCED CONVERSION

proc tester {cond count {timed_out 0} {trim 8} {step 5}} {
    dict create cond $cond count $count timed_out $timed_out trim $trim step $step
}
proc reference_read {count {trim 8} {step 5}} {
    dict set record cond 1
    dict set record count $count
    dict set record timed_out 0
    dict set record trim $trim
    dict set record step $step
    dict set record reference 1
    return $record
}
set sink 122.0703125
set k [expr {15.0 / 16}]

test records-new-keys {records with trim, step and reference 0 still read through read_detector} -body {
    set plain [birch_sieve::read_detector [list [record 1 32768 1] [record 2 9000] [record 3 32768 1] [record 4 182]] 8]
    set keyed [birch_sieve::read_detector [list [tester 1 32768 1] [dict merge [tester 2 9000] {reference 0}] \
        [tester 3 32768 1] [tester 4 182]] 8]
    expr {$plain eq $keyed}
} -result 1

test records-reference-refused {a reference read handed to read_detector as condition 1 fails} -body {
    birch_sieve::read_detector [list [reference_read 150] [record 2 9000] [record 3 32768 1] [record 4 182]] 8
} -returnCodes error -result "record for condition 1 is a reference read"

# I1 = 122.0703125 x 150 / 19850 = 0.92244569 pA, current (122.0703125 + I1) x 150 / 183 = 100.81373622 pA.
# The ratio the other way round gives 150.05 pA.
test referenced-known {count 183 against a reference of 150 and a condition 1 of 20000} -body {
    set result [birch_sieve::referenced_reading [tester 4 183] [reference_read 150] [tester 1 20000]]
    set i1 [expr {$sink * 150 / 19850.0}]
    list [near [dict get $result current] [expr {($sink + $i1) * 150 / 183.0}] 1e-9] \
        [near [dict get $result current] 100.81373622 1e-8] [near [dict get $result i1] $i1 1e-12] \
        [dict get $result error_low] [dict get $result error_high] [dict get $result timed_out]
} -result {1 1 1 0.0 0.0 0}

test referenced-iref {a measured IREF scales the sink and I1 alike} -body {
    set nominal [birch_sieve::referenced_reading [tester 4 183] [reference_read 150] [tester 1 20000]]
    set measured [birch_sieve::referenced_reading [tester 4 183] [reference_read 150] [tester 1 20000] -iref 1.03e-6]
    list [near [dict get $measured current] [expr {1.03 * [dict get $nominal current]}] 1e-9] \
        [near [dict get $measured i1] [expr {1.03 * [dict get $nominal i1]}] 1e-12]
} -result {1 1}

test referenced-default-iref {the default IREF is 1 uA} -body {
    set nominal [birch_sieve::referenced_reading [tester 4 183] [reference_read 150] [tester 1 20000]]
    set given [birch_sieve::referenced_reading [tester 4 183] [reference_read 150] [tester 1 20000] -iref 1e-6]
    expr {[dict get $nominal current] == [dict get $given current]}
} -result 1

test referenced-trim-free {the same counts give the same current at trim codes 0 and 15} -body {
    set low [birch_sieve::referenced_reading [tester 4 183 0 0] [reference_read 150 0] [tester 1 20000 0 0]]
    set high [birch_sieve::referenced_reading [tester 4 183 0 15] [reference_read 150 15] [tester 1 20000 0 15]]
    expr {[dict get $low current] == [dict get $high current]}
} -result 1

test referenced-condition1-itself {condition 1 converted against the reference is I1} -body {
    set result [birch_sieve::referenced_reading [tester 1 20000] [reference_read 150] [tester 1 20000]]
    near [dict get $result current] [expr {$sink * 150 / 19850.0}] 1e-12
} -result 1

test referenced-timed-out {a timed-out record is a bound, never a current} -body {
    set result [birch_sieve::referenced_reading [tester 3 32768 1] [reference_read 150] [tester 1 20000]]
    list [dict exists $result current] [dict get $result timed_out] \
        [near [dict get $result bound] [expr {($sink + $sink * 150 / 19850.0) * 150 / 32768.0}] 1e-12]
} -result {0 1 1}

# B = 122.0703125 x 150 / (32768 - 150) = 0.56136326 pA
test referenced-condition1-longest {condition 1 timed out at 32768 enters as zero and widens the high side} -body {
    set result [birch_sieve::referenced_reading [tester 4 183] [reference_read 150] [tester 1 32768 1]]
    set bound [expr {$sink * 150 / 32618.0}]
    list [dict get $result i1] [near [dict get $result i1_high] $bound 1e-12] [near $bound 0.56136326 1e-8] \
        [near [dict get $result current] [expr {$sink * 150 / 183.0}] 1e-9] [dict get $result error_low] \
        [near [dict get $result error_high] [expr {$bound * 150 / 183.0}] 1e-12]
} -result {0.0 1 1 1 0.0 1}

test referenced-condition1-longest-bound {with condition 1 at 32768 a timed-out record is bounded at the top of I1} -body {
    set result [birch_sieve::referenced_reading [tester 2 8192 1] [reference_read 150] [tester 1 32768 1]]
    near [dict get $result bound] [expr {($sink + $sink * 150 / 32618.0) * 150 / 8192.0}] 1e-12
} -result 1

foreach limit {64 1024 8192} {
    test referenced-condition1-short-$limit "condition 1 timed out at $limit cycles fails" -body {
        birch_sieve::referenced_reading [tester 4 183] [reference_read 150] [tester 1 $limit 1]
    } -returnCodes error -result "condition 1 timed out at $limit cycles, too short to bound I1, so it must be read at 32768"
    test read-referenced-condition1-short-$limit "condition 1 timed out at $limit cycles fails in a read" -body {
        birch_sieve::read_referenced [list [tester 1 $limit 1] [tester 2 9000] [tester 3 9500] [tester 4 183]] [reference_read 150]
    } -returnCodes error -result "condition 1 timed out at $limit cycles, too short to bound I1, so it must be read at 32768"
}

foreach count {150 100} {
    test referenced-condition1-low-$count "a condition-1 count of $count against a reference of 150 fails" -body {
        birch_sieve::referenced_reading [tester 4 183] [reference_read 150] [tester 1 $count]
    } -returnCodes error -result "condition-1 count $count is not above the reference count 150"
}

# Reference records that must be refused, each with its error
set refused [list \
    missing-cond [dict remove [reference_read 150] cond] "reference record has no cond" \
    missing-count [dict remove [reference_read 150] count] "reference record has no count" \
    missing-flag [dict remove [reference_read 150] timed_out] "reference record has no timed_out" \
    missing-trim [dict remove [reference_read 150] trim] "reference record has no trim" \
    missing-step [dict remove [reference_read 150] step] "reference record has no step" \
    garbled-cond [dict replace [reference_read 150] cond x] "reference record is tagged condition 'x', which is not 1 to 4" \
    garbled-count [dict replace [reference_read 150] count 1x0] "count '1x0' is not a whole number" \
    above-count [dict replace [reference_read 150] count 40000] "count 40000 is outside 1 to 32768" \
    garbled-flag [dict replace [reference_read 150] timed_out yes] "timeout flag 'yes' of the reference record is not 0 or 1" \
    garbled-trim [dict replace [reference_read 150] trim 16] "trim code '16' is not 0 to 15" \
    garbled-step [dict replace [reference_read 150] step 8] "step '8' is not 0 to 7" \
    garbled-tag [dict replace [reference_read 150] reference yes] "reference flag 'yes' of the reference record is not 0 or 1" \
    timed-out [dict replace [reference_read 32768] timed_out 1] "reference read timed out at 32768 cycles" \
    timed-out-short [dict replace [reference_read 64] timed_out 1] "reference read timed out at 64 cycles" \
    untagged [dict remove [reference_read 150] reference] "reference record is not tagged as a reference read" \
    tagged-zero [dict replace [reference_read 150] reference 0] "reference record is not tagged as a reference read" \
    condition-2 [dict replace [reference_read 150] cond 2] "reference read is tagged condition 2, where it must report condition 1" \
    condition-4 [dict replace [reference_read 150] cond 4] "reference read is tagged condition 4, where it must report condition 1" \
    other-trim [reference_read 150 7] "reference read was taken at trim code 7 and step 5, the records at trim code 8 and step 5" \
    other-step [reference_read 150 8 4] "reference read was taken at trim code 8 and step 4, the records at trim code 8 and step 5"]
foreach {name reference message} $refused {
    test reference-$name "a reference record ($name) fails" -body {
        birch_sieve::referenced_reading [tester 4 183] $reference [tester 1 20000]
    } -returnCodes error -result $message
    test read-reference-$name "a reference record ($name) fails in a read" -body {
        birch_sieve::read_referenced [list [tester 1 20000] [tester 2 9000] [tester 3 9500] [tester 4 183]] $reference
    } -returnCodes error -result $message
}

test referenced-mixed-trim {a record at another trim code than condition 1 fails} -body {
    birch_sieve::referenced_reading [tester 4 183 0 7] [reference_read 150] [tester 1 20000]
} -returnCodes error -result "records mix trim codes (7 8) or steps (5)"

test referenced-mixed-step {a record at another step than condition 1 fails} -body {
    birch_sieve::referenced_reading [tester 4 183 0 8 3] [reference_read 150] [tester 1 20000]
} -returnCodes error -result "records mix trim codes (8) or steps (3 5)"

test referenced-record-is-reference {a reference read converted as a record fails} -body {
    birch_sieve::referenced_reading [reference_read 150] [reference_read 150] [tester 1 20000]
} -returnCodes error -result "record to convert is a reference read"

test referenced-condition1-is-reference {a reference read given as condition 1 fails} -body {
    birch_sieve::referenced_reading [tester 4 183] [reference_read 150] [reference_read 20000]
} -returnCodes error -result "condition-1 record is a reference read"

test referenced-condition1-tag {a condition-1 record tagged condition 2 fails} -body {
    birch_sieve::referenced_reading [tester 4 183] [reference_read 150] [tester 2 20000]
} -returnCodes error -result "condition-1 record is tagged condition 2"

test referenced-garbled-record {a garbled record to convert fails} -body {
    birch_sieve::referenced_reading [dict remove [tester 4 183] step] [reference_read 150] [tester 1 20000]
} -returnCodes error -result "record to convert has no step"

foreach {name value} {amperes-as-microamperes 1 picoamperes 1e-12 not-a-number NaN text 1uA empty {}} {
    test referenced-iref-$name "an IREF of '$value' fails" -body {
        birch_sieve::referenced_reading [tester 4 183] [reference_read 150] [tester 1 20000] -iref $value
    } -returnCodes error -result "IREF '$value' is not a number from 0.5e-6 to 2e-6 A"
}

test referenced-unknown-option {an unknown option fails} -body {
    birch_sieve::referenced_reading [tester 4 183] [reference_read 150] [tester 1 20000] -k1 0.5
} -returnCodes error -result "unknown option '-k1'"

# REFERENCED READS OF ONE DETECTOR

# I_D = S/183 - k S/9500 - k S/9000 + k^2 S/20000 with S = (I_ref + I1) x 150 = 97.88210116 pA
test read-referenced-known {four hits against a reference of 150} -body {
    set result [birch_sieve::read_referenced [list [tester 1 20000] [tester 2 9000] [tester 3 9500] [tester 4 183]] \
        [reference_read 150]]
    set i1 [expr {$sink * 150 / 19850.0}]
    set scale [expr {($sink + $i1) * 150}]
    set expected [expr {$scale / 183 - $k * $scale / 9500 - $k * $scale / 9000 + $k * $k * $scale / 20000}]
    list [near [dict get $result id] $expected 1e-9] [near [dict get $result id] 97.88210116 1e-8] \
        [near [dict get $result i1] $i1 1e-12] [dict get $result flags] [dict get $result flagged] \
        [dict get $result error_low] [dict get $result error_high] [dict get $result error_bound]
} -result {1 1 1 {0 0 0 0} 0 0.0 0.0 0.0}

test read-referenced-keys {a referenced read returns the keys of read_detector and I1} -body {
    set result [birch_sieve::read_referenced [list [tester 1 20000] [tester 2 9000] [tester 3 9500] [tester 4 183]] \
        [reference_read 150]]
    lsort [dict keys $result]
} -result {error_bound error_high error_low flagged flags i1 i1_high id}

test read-referenced-iref {a measured IREF scales the dark current} -body {
    set records [list [tester 1 20000] [tester 2 9000] [tester 3 9500] [tester 4 183]]
    set nominal [birch_sieve::read_referenced $records [reference_read 150]]
    set measured [birch_sieve::read_referenced $records [reference_read 150] -iref 0.97e-6]
    near [dict get $measured id] [expr {0.97 * [dict get $nominal id]}] 1e-9
} -result 1

# Conditions 1 and 3 at the 32768-cycle timeout. B = I_ref x 150 / 32618. The converted currents move up
# with I1 by B x 150 / count, which cancels to B x 150 x (1/183 - k/9000), above zero, so on the high side.
test read-referenced-timeouts {conditions 1 and 3 timed out at 32768 cycles} -body {
    set result [birch_sieve::read_referenced [list [tester 1 32768 1] [tester 2 9000] [tester 3 32768 1] [tester 4 183]] \
        [reference_read 150]]
    set bound [expr {$sink * 150 / 32618.0}]
    set scale [expr {$sink * 150}]
    set high [expr {$k * $k * $bound + $bound * 150 * (1 / 183.0 - $k / 9000)}]
    set low [expr {-$k * ($sink + $bound) * 150 / 32768}]
    list [near [dict get $result id] [expr {$scale / 183 - $k * $scale / 9000}] 1e-9] [dict get $result flags] \
        [dict get $result i1] [near [dict get $result error_high] $high 1e-12] \
        [near [dict get $result error_low] $low 1e-12] [near [dict get $result error_bound] [expr {max(-$low, $high)}] 1e-12]
} -result {1 {1 0 1 0} 0.0 1 1 1}

# With a large condition-2 current the I1 term cancels below zero and widens the low side instead.
test read-referenced-low-side {condition 1 timed out with a condition-2 count of 100} -body {
    set result [birch_sieve::read_referenced [list [tester 1 32768 1] [tester 2 100] [tester 3 9500] [tester 4 183]] \
        [reference_read 150]]
    set bound [expr {$sink * 150 / 32618.0}]
    list [near [dict get $result error_low] [expr {$bound * 150 * (1 / 183.0 - $k / 9500 - $k / 100)}] 1e-12] \
        [near [dict get $result error_high] [expr {$k * $k * $bound}] 1e-12]
} -result {1 1}

# The true I_D at I1 = 0, B/4, B/2 and B, with each timed-out condition at zero or at its bound for that I1,
# must lie inside the interval.
proc covered {counts timeouts} {
    set sink $::sink
    set k $::k
    set records {}
    foreach cond {1 2 3 4} count $counts flag $timeouts {
        lappend records [tester $cond $count $flag]
    }
    set result [birch_sieve::read_referenced $records [reference_read 150]]
    set bottom [expr {[dict get $result id] + [dict get $result error_low] - 1e-12}]
    set top [expr {[dict get $result id] + [dict get $result error_high] + 1e-12}]
    set bound [expr {$sink * 150 / (32768.0 - 150)}]
    set outside 0
    foreach fraction {0 0.25 0.5 1} {
        set i1 [expr {$fraction * $bound}]
        set scale [expr {($sink + $i1) * 150}]
        foreach corner {0 1} {
            set currents {}
            foreach count $counts flag $timeouts cond {1 2 3 4} {
                if {$cond == 1} {
                    lappend currents $i1
                } elseif {$flag} {
                    lappend currents [expr {$corner * $scale / $count}]
                } else {
                    lappend currents [expr {$scale / $count}]
                }
            }
            lassign $currents i1 i2 i3 i4
            set id [expr {$i4 - $k * $i3 - $k * $i2 + $k * $k * $i1}]
            if {$id < $bottom || $id > $top} {
                incr outside
            }
        }
    }
    return $outside
}

test read-referenced-cover-high {the interval covers every I1 with condition 3 timed out} -body {
    covered {32768 9000 32768 183} {1 0 1 0}
} -result 0

# A condition-2 count of 20 makes I_D fall as I1 rises, even with condition 1's own k^2 I1 counted.
test read-referenced-cover-low {the interval covers every I1 when I_D falls with I1} -body {
    covered {32768 20 9500 183} {1 0 0 0}
} -result 0

test read-referenced-cover-all {the interval covers every I1 with conditions 1 to 3 timed out} -body {
    covered {32768 32768 32768 183} {1 1 1 0}
} -result 0

test read-referenced-mixed-trim {four records at mixed trim codes fail} -body {
    birch_sieve::read_referenced [list [tester 1 20000] [tester 2 9000 0 7] [tester 3 9500] [tester 4 183]] [reference_read 150]
} -returnCodes error -result "records mix trim codes (7 8) or steps (5)"

test read-referenced-mixed-step {four records at mixed steps fail} -body {
    birch_sieve::read_referenced [list [tester 1 20000] [tester 2 9000] [tester 3 9500] [tester 4 183 0 8 1]] [reference_read 150]
} -returnCodes error -result "records mix trim codes (8) or steps (1 5)"

test read-referenced-reference-record {a reference read among the four records fails} -body {
    birch_sieve::read_referenced [list [reference_read 20000] [tester 2 9000] [tester 3 9500] [tester 4 183]] [reference_read 150]
} -returnCodes error -result "record for condition 1 is a reference read"

test read-referenced-order {records out of order fail} -body {
    birch_sieve::read_referenced [list [tester 1 20000] [tester 3 9500] [tester 2 9000] [tester 4 183]] [reference_read 150]
} -returnCodes error -result "record is tagged condition '3' where condition 2 was requested"

test read-referenced-three {three records fail} -body {
    birch_sieve::read_referenced [list [tester 1 20000] [tester 2 9000] [tester 3 9500]] [reference_read 150]
} -returnCodes error -result "need four records, got 3"

test read-referenced-condition1-low {a condition-1 count below the reference count fails in a read} -body {
    birch_sieve::read_referenced [list [tester 1 120] [tester 2 9000] [tester 3 9500] [tester 4 183]] [reference_read 150]
} -returnCodes error -result "condition-1 count 120 is not above the reference count 150"

test read-referenced-timed-out-current {a timed-out condition enters as a bound, never a current} -body {
    set result [birch_sieve::read_referenced [list [tester 1 20000] [tester 2 8192 1] [tester 3 9500] [tester 4 183]] \
        [reference_read 150]]
    set scale [expr {($sink + $sink * 150 / 19850.0) * 150}]
    list [dict get $result flags] [near [dict get $result error_low] [expr {-$k * $scale / 8192}] 1e-12] \
        [dict get $result error_high]
} -result {{0 1 0 0} 1 0.0}

# ARRAY SWEEP

# At code 8 a count N reads 19800/N pA. I1 is 0.99 pA and I3 is 9.9 pA, and the detectors' I2 and I4
# are 2.2 and 110 pA, and 4 and 50 pA. Unequal I1, I2 and I3 catch a swap of the shared conditions or
# a weight on the wrong condition.
test sweep-known {two detectors against shared conditions 1 and 3} -body {
    set result [birch_sieve::read_sweep [list [tester 1 20000] [tester 3 2000]] \
        [dict create 17 [list [tester 2 9000] [tester 4 180]] 200 [list [tester 2 4950] [tester 4 396]]] 8]
    list [dict keys $result] [near [dict get $result 17 id] 99.5263671875 1e-9] \
        [near [dict get $result 200 id] 37.8388671875 1e-9] [dict get $result 17 flags] [dict get $result 200 error_bound]
} -result {{17 200} 1 1 {0 0 0 0} 0.0}

test sweep-timeouts {shared conditions 1 and 3 timed out widen every detector alike} -body {
    set result [birch_sieve::read_sweep [list [tester 1 32768 1] [tester 3 32768 1]] \
        [dict create 0 [list [tester 2 9000] [tester 4 182]] 255 [list [tester 2 32768 1] [tester 4 182]]] 8]
    set bound [expr {66.0e-15 * 0.3 / 32768e-6 * 1e12}]
    list [dict get $result 0 flags] [dict get $result 255 flags] \
        [near [dict get $result 0 error_high] [expr {225.0/256 * $bound}] 1e-9] \
        [near [dict get $result 255 error_low] [expr {-2 * 15.0/16 * $bound}] 1e-9]
} -result {{1 0 1 0} {1 1 1 0} 1 1}

# The same four records through both procedures, with timeouts, leading zeros and a residual gain
foreach {name counts flags residual} {
    hits {20000 9000 9500 182} {0 0 0 0} 1.0
    timeouts {32768 9000 32768 182} {1 0 1 0} 1.0
    three-timeouts {32768 32768 32768 183} {1 1 1 0} 1.0
    residual {20000 9000 2000 180} {0 0 0 0} 1.0113
    leading-zeros {020000 09000 0180 0182} {0 0 0 0} 0.98
} {
    test sweep-as-read-detector-$name "the sweep gives exactly read_detector's answer ($name)" -body {
        set records [lmap cond {1 2 3 4} count $counts flag $flags {tester $cond $count $flag}]
        set single [birch_sieve::read_detector $records 8 $residual]
        set swept [birch_sieve::read_sweep [list [lindex $records 0] [lindex $records 2]] \
            [dict create 89 [list [lindex $records 1] [lindex $records 3]]] 8 $residual]
        expr {[dict get $swept 89] eq $single}
    } -result 1
}

test sweep-reference-zero {records carrying reference 0 read as ordinary reads} -body {
    set plain [birch_sieve::read_sweep [list [tester 1 20000] [tester 3 2000]] [dict create 3 [list [tester 2 9000] [tester 4 180]]] 8]
    set keyed [birch_sieve::read_sweep [list [dict merge [tester 1 20000] {reference 0}] [tester 3 2000]] \
        [dict create 3 [list [tester 2 9000] [dict merge [tester 4 180] {reference 0}]]] 8]
    expr {$plain eq $keyed}
} -result 1

# One detector's records that must be refused, each with its error; detectors 4 and 6 beside it must
# still read as read_detector reads them.
set refused [list \
    garbled-count [list [tester 2 9x00] [tester 4 180]] "count '9x00' is not a whole number" {BIRCH COUNT} \
    above-count [list [tester 2 9000] [tester 4 40000]] "count 40000 is outside 1 to 32768" {BIRCH COUNT} \
    garbled-flag [list [tester 2 9000 yes] [tester 4 180]] "timeout flag 'yes' of the record for condition 2 is not 0 or 1" {BIRCH FLAG} \
    garbled-record [list [tester 2 9000] "cond {4"] "record for condition 4 is not a list of keys and values" {BIRCH RECORD} \
    garbled-list [list [tester 2 9000] [tester 4 180]]\{ "records of conditions 2 and 4 are not a list" {BIRCH RECORD} \
    missing-count [list [dict remove [tester 2 9000] count] [tester 4 180]] "record for condition 2 has no count" {BIRCH MISSING} \
    missing-step [list [tester 2 9000] [dict remove [tester 4 180] step]] "record for condition 4 has no step" {BIRCH MISSING} \
    missing-record [list [tester 4 180]] "need two records, conditions 2 and 4, got 1" {BIRCH MISSING} \
    no-records {} "need two records, conditions 2 and 4, got 0" {BIRCH MISSING} \
    wrong-tag [list [tester 4 9000] [tester 4 180]] "record is tagged condition '4' where condition 2 was requested" {BIRCH COND} \
    swapped [list [tester 4 180] [tester 2 9000]] "record is tagged condition '4' where condition 2 was requested" {BIRCH COND} \
    shared-tag [list [tester 3 9000] [tester 4 180]] "record is tagged condition '3' where condition 2 was requested" {BIRCH COND} \
    reference [list [tester 2 9000] [dict merge [tester 4 180] {reference 1}]] "record for condition 4 is a reference read" {BIRCH REFERENCE} \
    own-mixed [list [tester 2 9000 0 8 4] [tester 4 180]] "records mix trim codes (8) or steps (4 5)" {BIRCH SETTING}]
foreach {name records message errorcode} $refused {
    test sweep-refused-$name "one detector's records ($name) fail that detector alone" -body {
        set neighbours [list [tester 2 9000] [tester 4 180]]
        set result [birch_sieve::read_sweep [list [tester 1 20000] [tester 3 2000]] \
            [dict create 4 $neighbours 5 $records 6 $neighbours] 8]
        set single [birch_sieve::read_detector [list [tester 1 20000] [tester 2 9000] [tester 3 2000] [tester 4 180]] 8]
        list [dict keys $result] [dict get $result 5] [expr {[dict get $result 4] eq $single}] \
            [expr {[dict get $result 6] eq $single}]
    } -result [list {4 5 6} [dict create error $message errorcode $errorcode] 1 1]
}

# Shared conditions at another step or code than a detector's records refuse that detector alone.
test sweep-shared-other-step {shared conditions at step 4 refuse the detectors read at step 5} -body {
    set result [birch_sieve::read_sweep [list [tester 1 20000 0 8 4] [tester 3 2000 0 8 4]] \
        [dict create 4 [list [tester 2 9000] [tester 4 180]] 9 [list [tester 2 9000 0 8 4] [tester 4 180 0 8 4]]] 8]
    list [dict get $result 4] [near [dict get $result 9 id] 99.5263671875 1e-9]
} -result [list [dict create error "records mix trim codes (8) or steps (4 5)" errorcode {BIRCH SETTING}] 1]

test sweep-shared-other-code {shared conditions at code 7 refuse the detectors read at code 8} -body {
    set result [birch_sieve::read_sweep [list [tester 1 20000 0 7] [tester 3 2000 0 7]] \
        [dict create 4 [list [tester 2 9000] [tester 4 180]] 9 [list [tester 2 9000 0 7] [tester 4 180 0 7]]] 8]
    list [dict get $result 4] [dict get $result 9]
} -result [list [dict create error "records mix trim codes (7 8) or steps (5)" errorcode {BIRCH SETTING}] \
    [dict create error "records were taken at trim code 7, where trim code 8 was given" errorcode {BIRCH SETTING}]]

test sweep-other-code {records at code 7 read with code 8 are refused} -body {
    set result [birch_sieve::read_sweep [list [tester 1 20000 0 7] [tester 3 2000 0 7]] \
        [dict create 9 [list [tester 2 9000 0 7] [tester 4 180 0 7]]] 7]
    near [dict get $result 9 id] [expr {99.5263671875 * 64.0 / 66}] 1e-9
} -result 1

# Shared records that fail the whole call, each with its error
set refused [list \
    garbled-count [list [tester 1 2x000] [tester 3 2000]] "count '2x000' is not a whole number" {BIRCH COUNT} \
    garbled-flag [list [tester 1 20000] [tester 3 2000 yes]] "timeout flag 'yes' of the shared record for condition 3 is not 0 or 1" {BIRCH FLAG} \
    garbled-step [list [tester 1 20000 0 8 9] [tester 3 2000]] "step '9' is not 0 to 7" {BIRCH STEP} \
    garbled-record [list "cond 1 count" [tester 3 2000]] "shared record for condition 1 is not a list of keys and values" {BIRCH RECORD} \
    timeout-not-limit [list [tester 1 30000 1] [tester 3 2000]] "timed-out shared record for condition 1 holds count 30000, which is no timeout" {BIRCH COUNT} \
    missing-trim [list [tester 1 20000] [dict remove [tester 3 2000] trim]] "shared record for condition 3 has no trim" {BIRCH MISSING} \
    missing-record [list [tester 1 20000]] "need two records, conditions 1 and 3, got 1" {BIRCH MISSING} \
    three-records [list [tester 1 20000] [tester 3 2000] [tester 4 180]] "need two records, conditions 1 and 3, got 3" {BIRCH MISSING} \
    wrong-tag [list [tester 1 20000] [tester 2 2000]] "record is tagged condition '2' where condition 3 was requested" {BIRCH COND} \
    swapped [list [tester 3 2000] [tester 1 20000]] "record is tagged condition '3' where condition 1 was requested" {BIRCH COND} \
    reference [list [reference_read 150] [tester 3 2000]] "record for condition 1 is a reference read" {BIRCH REFERENCE} \
    mixed-step [list [tester 1 20000 0 8 4] [tester 3 2000]] "records mix trim codes (8) or steps (4 5)" {BIRCH SETTING}]
foreach {name shared message errorcode} $refused {
    test sweep-shared-$name "a shared record ($name) fails the sweep" -body {
        list [catch {birch_sieve::read_sweep $shared [dict create 4 [list [tester 2 9000] [tester 4 180]]] 8} result options] \
            $result [dict get $options -errorcode]
    } -result [list 1 $message $errorcode]
}

foreach {name detectors message} {
    above 256 "address '256' is not 0 to 255"
    text x "address 'x' is not 0 to 255"
    twice 5 "an address is given twice"
    twice-padded 05 "address 5 is given twice"
    odd {} "detectors are not a list of addresses and records"
} {
    test sweep-address-$name "an address ($name) fails the sweep" -body {
        set records [list [tester 2 9000] [tester 4 180]]
        set map [dict create 5 $records]
        if {$name eq "odd"} {
            lappend map 7
        } else {
            set map [concat $map [list $detectors $records]]
        }
        birch_sieve::read_sweep [list [tester 1 20000] [tester 3 2000]] $map 8
    } -returnCodes error -result $message
}

test sweep-trim-garbled {a trim code outside 0 to 15 fails the sweep} -body {
    birch_sieve::read_sweep [list [tester 1 20000] [tester 3 2000]] {} 16
} -returnCodes error -result "trim code '16' is not 0 to 15"

test sweep-exported {the sweep is exported with the other procedures} -body {
    expr {"read_sweep" in [namespace eval ::birch_sieve {namespace export}]}
} -result 1

cleanupTests
