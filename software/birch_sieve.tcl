# Test software for the Birch-sieve macro: counts to currents, and four-condition cancellation.

package require Tcl 8.6
package provide birch_sieve 1.0

namespace eval birch_sieve {
    namespace export count_to_current timeout_bound condition_reading dark_current read_detector \
        referenced_reading read_referenced read_sweep judge_test_reads
    variable swing 0.3          ;# V, threshold above reset
    variable period 1e-6        ;# s, clock
    variable cf_fixed 50e-15    ;# F
    variable cf_step 2.0e-15    ;# F per trim code
    variable limits {64 1024 8192 32768}
    variable rows 16
    variable columns 16
    variable max_current 1e5    ;# pA, above a count of 1 at code 15 with the largest residual gain
    variable sink_ratio 8192    ;# IREF over the reference sink
    variable largest_step 7
}

# COUNTS

# A string of decimal digits as a number without leading zeros, or an empty string. The zeros are
# stripped first because Tcl reads 0100 as octal and refuses 0180.
proc birch_sieve::decimal {value} {
    if {![regexp {^[0-9]+$} $value]} {
        return ""
    }
    set digits [string trimleft $value 0]
    if {$digits eq ""} {
        return 0
    }
    return $digits
}

proc birch_sieve::check_code {value largest what errorcode} {
    set code [decimal $value]
    if {$code eq "" || $code > $largest} {
        return -code error -errorcode [list BIRCH $errorcode] "$what '$value' is not 0 to $largest"
    }
    return $code
}

proc birch_sieve::feedback_cap {trim} {
    variable cf_fixed
    variable cf_step
    set trim [check_code $trim 15 "trim code" TRIM]
    return [expr {$cf_fixed + $cf_step * $trim}]
}

# No count above the longest timeout can leave the macro, so a larger one is a garbled record.
proc birch_sieve::check_count {count} {
    variable limits
    set largest [lindex $limits end]
    set number [decimal $count]
    if {$number eq ""} {
        return -code error -errorcode {BIRCH COUNT} "count '$count' is not a whole number"
    }
    if {$number < 1 || $number > $largest} {
        return -code error -errorcode {BIRCH COUNT} "count $count is outside 1 to $largest"
    }
    return $number
}

# A finite decimal number without leading zeros, or an empty string. Tcl's own number test passes Inf
# and NaN, so the form is matched instead, and the zeros go because expr would read 0100 as octal.
proc birch_sieve::number {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return ""
    }
    regsub {^([-+]?)0+(?=[0-9])} $value {\1} value
    return $value
}

proc birch_sieve::check_residual {residual} {
    set gain [number $residual]
    if {$gain eq "" || $gain <= 0.5 || $gain >= 2.0} {
        return -code error -errorcode {BIRCH RESIDUAL} "residual gain '$residual' is not a number between 0.5 and 2"
    }
    return $gain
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
    if {[reference_flag $record "record for condition $requested"]} {
        return -code error -errorcode {BIRCH REFERENCE} "record for condition $requested is a reference read"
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
                set coefficient [number $value]
                if {$coefficient eq "" || $coefficient < 0 || $coefficient > 1} {
                    return -code error -errorcode {BIRCH OPTION} "coefficient '$value' of $option is not a number from 0 to 1"
                }
                set [string range $option 1 end] $coefficient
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
    # 0.0 - low, because -low is -0.0 when nothing timed out
    return [dict create id $id flags $flags flagged [expr {1 in $flags}] \
        error_low $low error_high $high error_bound [expr {max(0.0 - $low, $high)}]]
}

# A current or bound in pA: a finite number from 0 to the largest current a count can give
proc birch_sieve::check_current {value what} {
    variable max_current
    set current [number $value]
    if {$current eq ""} {
        return -code error -errorcode {BIRCH CURRENT} "$what, '$value', is not a finite number"
    }
    if {$current < 0 || $current > $max_current} {
        return -code error -errorcode {BIRCH CURRENT} "$what, $value pA, is outside 0 to $max_current pA"
    }
    return $current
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

# REFERENCED READS

# A reference read carries reference 1. A record without the key, or with 0, is an ordinary read.
proc birch_sieve::reference_flag {record what} {
    if {![dict exists $record reference]} {
        return 0
    }
    set flag [dict get $record reference]
    if {$flag ni {0 1}} {
        return -code error -errorcode {BIRCH FLAG} "reference flag '$flag' of the $what is not 0 or 1"
    }
    return $flag
}

# A record with the tester's trim code and step, checked whole and returned with its numbers in decimal
proc birch_sieve::check_record {record what} {
    variable limits
    variable largest_step
    if {[catch {dict size $record}]} {
        return -code error -errorcode {BIRCH RECORD} "$what is not a list of keys and values"
    }
    foreach key {cond count timed_out trim step} {
        if {![dict exists $record $key]} {
            return -code error -errorcode {BIRCH MISSING} "$what has no $key"
        }
    }
    set cond [dict get $record cond]
    if {$cond ni {1 2 3 4}} {
        return -code error -errorcode {BIRCH COND} "$what is tagged condition '$cond', which is not 1 to 4"
    }
    set timed_out [dict get $record timed_out]
    if {$timed_out ni {0 1}} {
        return -code error -errorcode {BIRCH FLAG} "timeout flag '$timed_out' of the $what is not 0 or 1"
    }
    set count [check_count [dict get $record count]]
    if {$timed_out && $count ni $limits} {
        return -code error -errorcode {BIRCH COUNT} "timed-out $what holds count $count, which is no timeout"
    }
    return [dict create cond $cond count $count timed_out $timed_out \
        trim [check_code [dict get $record trim] 15 "trim code" TRIM] \
        step [check_code [dict get $record step] $largest_step "step" STEP] \
        reference [reference_flag $record $what]]
}

proc birch_sieve::check_settings {records} {
    set trims [lsort -unique [lmap record $records {dict get $record trim}]]
    set steps [lsort -unique [lmap record $records {dict get $record step}]]
    if {[llength $trims] > 1 || [llength $steps] > 1} {
        return -code error -errorcode {BIRCH SETTING} "records mix trim codes ($trims) or steps ($steps)"
    }
}

# The reference sink in pA, from the options
proc birch_sieve::sink_current {options} {
    variable sink_ratio
    set iref 1e-6
    foreach {option value} $options {
        switch -- $option {
            -iref {
                set iref [number $value]
                if {$iref eq "" || $iref < 0.5e-6 || $iref > 2e-6} {
                    return -code error -errorcode {BIRCH OPTION} "IREF '$value' is not a number from 0.5e-6 to 2e-6 A"
                }
            }
            default {return -code error -errorcode {BIRCH OPTION} "unknown option '$option'"}
        }
    }
    return [expr {$iref / $sink_ratio * 1e12}]
}

# The reference read's current times its count, which is any other read's current times its count
# whatever Cf is. It is returned at I1 and at the top of I1's range (scale and scale_high, pA cycles).
proc birch_sieve::reference_scale {reference condition1 sink} {
    variable limits
    set reference [check_record $reference "reference record"]
    if {![dict get $reference reference]} {
        return -code error -errorcode {BIRCH REFERENCE} "reference record is not tagged as a reference read"
    }
    if {[dict get $reference timed_out]} {
        return -code error -errorcode {BIRCH REFERENCE} "reference read timed out at [dict get $reference count] cycles"
    }
    if {[dict get $reference cond] != 1} {
        return -code error -errorcode {BIRCH REFERENCE} \
            "reference read is tagged condition [dict get $reference cond], where it must report condition 1"
    }
    foreach key {trim step} {
        if {[dict get $reference $key] != [dict get $condition1 $key]} {
            return -code error -errorcode {BIRCH SETTING} "reference read was taken at trim code\
                [dict get $reference trim] and step [dict get $reference step], the records at trim code\
                [dict get $condition1 trim] and step [dict get $condition1 step]"
        }
    }
    if {[dict get $condition1 cond] != 1} {
        return -code error -errorcode {BIRCH COND} "condition-1 record is tagged condition [dict get $condition1 cond]"
    }
    if {[dict get $condition1 reference]} {
        return -code error -errorcode {BIRCH REFERENCE} "condition-1 record is a reference read"
    }

    set count_ref [dict get $reference count]
    set count1 [dict get $condition1 count]
    set longest [lindex $limits end]
    if {[dict get $condition1 timed_out] && $count1 < $longest} {
        return -code error -errorcode {BIRCH TIMEOUT} \
            "condition 1 timed out at $count1 cycles, too short to bound I1, so it must be read at $longest"
    }
    if {$count1 <= $count_ref} {
        return -code error -errorcode {BIRCH COUNT} "condition-1 count $count1 is not above the reference count $count_ref"
    }

    # A timed-out condition 1 enters as zero, and I1 lies anywhere up to the bound at the timeout
    set i1_high [expr {$sink * $count_ref / double($count1 - $count_ref)}]
    if {[dict get $condition1 timed_out]} {
        set i1 0.0
    } else {
        set i1 $i1_high
    }
    return [dict create count_ref $count_ref i1 $i1 i1_high $i1_high \
        scale [expr {($sink + $i1) * $count_ref}] scale_high [expr {($sink + $i1_high) * $count_ref}]]
}

proc birch_sieve::convert {record scale} {
    set count [dict get $record count]
    set result [dict create timed_out [dict get $record timed_out]]
    if {[dict get $record timed_out]} {
        dict set result bound [expr {[dict get $scale scale_high] / $count}]
        dict set result error_high 0.0
    } else {
        dict set result current [expr {[dict get $scale scale] / $count}]
        dict set result error_high [expr {([dict get $scale i1_high] - [dict get $scale i1]) * [dict get $scale count_ref] / $count}]
    }
    return [dict merge $result [dict create error_low 0.0 i1 [dict get $scale i1] i1_high [dict get $scale i1_high]]]
}

# One record to a current in pA against a reference read, with I1 from the condition-1 record. A timed-out
# record gives a bound at the top of I1's range, and a current lies between error_low and error_high
# of itself as I1 moves over its range.
proc birch_sieve::referenced_reading {record reference condition1 args} {
    set sink [sink_current $args]
    set record [check_record $record "record to convert"]
    if {[dict get $record reference]} {
        return -code error -errorcode {BIRCH REFERENCE} "record to convert is a reference read"
    }
    set condition1 [check_record $condition1 "condition-1 record"]
    check_settings [list $record $condition1]
    return [convert $record [reference_scale $reference $condition1 $sink]]
}

# Four records, conditions 1 to 4, and a reference read to a dark current, as read_detector
proc birch_sieve::read_referenced {records reference args} {
    set sink [sink_current $args]
    if {[llength $records] != 4} {
        return -code error -errorcode {BIRCH MISSING} "need four records, got [llength $records]"
    }
    set checked {}
    foreach record $records cond {1 2 3 4} {
        set record [check_record $record "record for condition $cond"]
        if {[dict get $record cond] != $cond} {
            return -code error -errorcode {BIRCH COND} \
                "record is tagged condition '[dict get $record cond]' where condition $cond was requested"
        }
        if {[dict get $record reference]} {
            return -code error -errorcode {BIRCH REFERENCE} "record for condition $cond is a reference read"
        }
        lappend checked $record
    }
    check_settings $checked
    set scale [reference_scale $reference [lindex $checked 0] $sink]

    set readings [lmap record $checked {convert $record $scale}]
    set result [dark_current $readings]

    # Every converted current moves with I1 in proportion, so their widenings cancel like currents
    # and the sign of the sum picks the side. Timed-out conditions are bounded at the top already.
    set widenings [lmap reading $readings {dict create timed_out 0 current [dict get $reading error_high]}]
    set shift [dict get [dark_current $widenings] id]
    set low [dict get $result error_low]
    set high [dict get $result error_high]
    if {$shift < 0} {
        set low [expr {$low + $shift}]
    } else {
        set high [expr {$high + $shift}]
    }
    return [dict merge $result [dict create error_low $low error_high $high \
        error_bound [expr {max(0.0 - $low, $high)}] i1 [dict get $scale i1] i1_high [dict get $scale i1_high]]]
}

# ARRAY SWEEP

proc birch_sieve::check_pair {records what} {
    if {![string is list $records]} {
        return -code error -errorcode {BIRCH RECORD} "records of $what are not a list"
    }
    if {[llength $records] != 2} {
        return -code error -errorcode {BIRCH MISSING} "need two records, $what, got [llength $records]"
    }
}

# A map of addresses to records, with every address in decimal and given once
proc birch_sieve::check_addresses {map what} {
    variable rows
    variable columns
    if {[catch {dict size $map} size]} {
        return -code error -errorcode {BIRCH ADDRESS} "$what are not a list of addresses and records"
    }
    if {2 * $size != [llength $map]} {
        return -code error -errorcode {BIRCH ADDRESS} "an address is given twice"
    }
    set largest [expr {$rows * $columns - 1}]
    set addresses {}
    dict for {address records} $map {
        set number [check_code $address $largest "address" ADDRESS]
        if {[dict exists $addresses $number]} {
            return -code error -errorcode {BIRCH ADDRESS} "address $number is given twice"
        }
        dict set addresses $number $records
    }
    return $addresses
}

# Conditions 1 and 3 clamp every column line and carry n L_c whatever the address, so a tester reads
# them once per step and code. detectors maps each address to its condition-2 and condition-4 records.
# The result maps each address to read_detector's dict, or to the error and errorcode that refused
# that detector alone.
proc birch_sieve::read_sweep {shared detectors trim {residual 1.0}} {
    set code [check_code $trim 15 "trim code" TRIM]
    set residual [check_residual $residual]

    # shared conditions
    check_pair $shared "conditions 1 and 3"
    set common {}
    set readings {}
    foreach record $shared cond {1 3} {
        set record [check_record $record "shared record for condition $cond"]
        dict set readings $cond [condition_reading $record $cond $code $residual]
        lappend common $record
    }
    check_settings $common

    set addresses [check_addresses $detectors detectors]

    # An error that is not the software's own is raised again, because it is a fault in this code
    # and not in the records.
    set results {}
    dict for {address records} $addresses {
        if {[catch {sweep_detector $records $common $readings $code $residual} result options]} {
            set errorcode [dict get $options -errorcode]
            if {[lindex $errorcode 0] ne "BIRCH"} {
                return -options $options $result
            }
            set result [dict create error $result errorcode $errorcode]
        }
        dict set results $address $result
    }
    return $results
}

# One detector of a sweep, against the shared readings of conditions 1 and 3
proc birch_sieve::sweep_detector {records common readings code residual} {
    check_pair $records "conditions 2 and 4"
    foreach record $records cond {2 4} {
        set record [check_record $record "record for condition $cond"]
        dict set readings $cond [condition_reading $record $cond $code $residual]
        lappend common $record
    }
    check_settings $common
    set taken [dict get [lindex $common 0] trim]
    if {$taken != $code} {
        return -code error -errorcode {BIRCH SETTING} "records were taken at trim code $taken, where trim code $code was given"
    }
    return [dark_current [lmap cond {1 2 3 4} {dict get $readings $cond}]]
}

# TEST READS

# A test read is condition 4 at the 64-cycle code with TESTK one forward drop below the bus, and with no
# detector bonded. No tester knows a die's forward drop, so every address is judged against the median of
# the counts that did not time out: one pixel at 0.7 to 1.4 of it, two pixels at 0.35 to below 0.7, none
# when the read timed out, and out_of_range otherwise. reads maps every address to its record.
proc birch_sieve::judge_test_reads {reads} {
    variable rows
    variable columns
    variable limits
    set limit [lindex $limits 0]
    set addresses [check_addresses $reads "test reads"]

    # records
    set checked {}
    for {set address 0} {$address < $rows * $columns} {incr address} {
        if {![dict exists $addresses $address]} {
            return -code error -errorcode {BIRCH MISSING} "address $address has no test read"
        }
        set what "test read of address $address"
        set record [check_record [dict get $addresses $address] $what]
        if {[dict get $record reference]} {
            return -code error -errorcode {BIRCH REFERENCE} "$what is a reference read"
        }
        if {[dict get $record cond] != 4} {
            return -code error -errorcode {BIRCH COND} "$what is tagged condition [dict get $record cond], where test reads are condition 4"
        }
        set count [dict get $record count]
        if {[dict get $record timed_out] ? $count != $limit : $count >= $limit} {
            return -code error -errorcode {BIRCH COUNT} "$what holds count $count, which the $limit-cycle code of a test read cannot give"
        }
        dict set checked $address $record
    }
    check_settings [dict values $checked]

    # median of the reads that did not time out
    set counts [lsort -integer [lmap record [dict values $checked] {
        if {[dict get $record timed_out]} continue
        dict get $record count
    }]]
    set size [llength $counts]
    if {$size == 0} {
        return -code error -errorcode {BIRCH TIMEOUT} "every test read timed out, so no median count can be taken"
    }
    set median [expr {([lindex $counts [expr {($size - 1) / 2}]] + [lindex $counts [expr {$size / 2}]]) / 2.0}]

    # Bounds are compared as count x 20 against median x 7, 14 and 28, which are exact in floating point
    # where 0.7 and 1.4 are not.
    set verdicts {}
    dict for {address record} $checked {
        set count [dict get $record count]
        if {[dict get $record timed_out]} {
            dict set verdicts $address [dict create verdict none count $count]
            continue
        }
        set scaled [expr {20 * $count}]
        if {$scaled >= 14 * $median && $scaled <= 28 * $median} {
            set verdict one
        } elseif {$scaled >= 7 * $median && $scaled < 14 * $median} {
            set verdict two
        } else {
            set verdict out_of_range
        }
        dict set verdicts $address [dict create verdict $verdict count $count ratio [expr {$count / $median}]]
    }
    return [dict create median $median verdicts $verdicts]
}
