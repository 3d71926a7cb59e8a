#!/usr/bin/env tclsh
# Production trim: a binary search on the model for the code whose condition-4 count at 100 pA and
# 250 mV is nearest 180, trying both bracketing codes. Two whole-circuit reads at that code then run
# together: 100 pA at 250 mV, whose count gives the residual gain, and 100 pA at 50 mV, read with it.
# The model's own error so never enters the trimmed read.

source [file join [file dirname [info script]] model_bench.tcl]
model::prepare

lassign [model::trim_search model::condition4_counts] code model_count
puts "trim_code = $code"
puts "model_count = $model_count"

# WHOLE-CIRCUIT READS
set runs [list whole_250mV [model::whole_deck $code 5 260u] whole_50mV [model::whole_deck $code 1 260u]]
set results [model::whole_wait [model::whole_start $runs] $runs]

# Residual gain: the current the tester applies over what the trimmed read returns, never the
# simulated current into BUS, which no tester can know.
set trim_count [expr {int([dict get $results whole_250mV count4])}]
set residual [expr {$model::applied_pa / [birch_sieve::count_to_current $trim_count $code]}]

# READ AT 50 mV
# judged against the current that the array delivers to BUS in that run
set count [expr {int([dict get $results whole_50mV count4])}]
set array_current [dict get $results whole_50mV array_current_pa]
set current [birch_sieve::count_to_current $count $code $residual]
set error [expr {abs($current / $array_current - 1) * 100}]

puts "trim_count = $trim_count"
puts "residual_gain = [format %.5f $residual]"
puts "count_50mV = $count"
puts "array_current_50mV_pa = [format %.4f $array_current]"
puts "read_pa = [format %.4f $current]"
puts "read_error_pct = [format %.4f $error]"
