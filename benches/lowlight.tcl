#!/usr/bin/env tclsh
# A 1 pA detector read by four-condition cancellation on the model at the typical corner, after
# production trim on the model with its residual gain.

source [file join [file dirname [info script]] model_bench.tcl]
model::prepare

lassign [model::trim_search model::condition4_counts] code count
set residual [expr {$model::applied_pa / [birch_sieve::count_to_current $count $code]}]
puts "trim_code = $code"
puts "trim_count = $count"
puts [format "residual_gain = %.5f" $residual]

# The four conditions at 250 mV, where the row switches leak most
set reference 1.0
set records [model::reads [model::four_reads $model::selected_pixel 1e-12 5 $code]]
set reading [model::dark_current $records $code $residual]
set id [dict get $reading id]
foreach record $records {
    puts "condition [dict get $record cond]: count [dict get $record count] timed_out [dict get $record timed_out]"
}
puts [format "detector_pa = %.4f" $reference]
puts [format "read_pa = %.5f" $id]
puts [format "error_low_pa = %.5f" [dict get $reading error_low]]
puts [format "error_high_pa = %.5f" [dict get $reading error_high]]
puts [format "error_pa = %.5f" [expr {abs($id - $reference)}]]
