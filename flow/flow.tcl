package require json

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

proc read_text {path} {
    if {![file isfile $path]} { fail "missing $path" }
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

proc tail {path {count 30}} {
    if {![file isfile $path]} { return "" }
    return [join [lrange [split [string trimright [read_text $path]] "\n"] end-[expr {$count - 1}] end] "\n"]
}

proc number {text what} {
    if {![string is double -strict $text]} { fail "$what is not a number: '$text'" }
    return $text
}

# PATHS
set project [file dirname [file dirname [file normalize [info script]]]]
set flow_home [env_or FLOW_HOME /opt/orfs/flow]
set pdk_root [env_or PDK_ROOT /opt/pdk]
set config [file join $project flow config.mk]
set sdc [file join $project flow constraint.sdc]
set run [file normalize [env_or SIGNOFF_DIR [file join $project build flow]]]

set stage [file join sky130hd birch_sieve base]
set results [file join $run results $stage]
set reports [file join $run reports $stage]
set logs [file join $run logs $stage]
set timing [file join $run timing]

set rules_dir [file join $pdk_root sky130A libs.tech openlane]
set lib_dir [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib]
set corners [dict create \
    slow [list [file join $lib_dir sky130_fd_sc_hd__ss_100C_1v60.lib] [file join $rules_dir rules.openrcx.sky130A.max.calibre]] \
    fast [list [file join $lib_dir sky130_fd_sc_hd__ff_n40C_1v95.lib] [file join $rules_dir rules.openrcx.sky130A.min.calibre]]]

# FRESH RUN FOLDER
# Results left by an earlier run must never stand in for this one.
file mkdir $run
foreach folder {results reports logs objects timing} {
    file delete -force [file join $run $folder]
}
file mkdir $timing

# ORFS
# yosys-abc can hang under a long TMPDIR.
set ::env(TMPDIR) /tmp

# A -j or -k inherited from an outer make reaches the flow's Makefile, which then races its own stages.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain ::env($name)
}
set ::env(PDK_ROOT) $pdk_root
set ::env(FLOW_HOME) $flow_home
set flow_log [file join $run flow.log]
set started [clock seconds]
cd $run
if {[catch {exec make -f [file join $flow_home Makefile] DESIGN_CONFIG=$config NUM_CORES=2 >& $flow_log}]} {
    fail "ORFS run failed, see $flow_log\n[tail $flow_log]"
}
set minutes [expr {([clock seconds] - $started) / 60.0}]

set final_odb [file join $results 6_final.odb]
if {![file isfile $final_odb]} { fail "missing $final_odb" }

# ROUTE VIOLATIONS
# The report lists one 'violation type' per violation and is empty when the
# router finished clean. The route metrics must agree with it.
set drc_report [file join $reports 5_route_drc.rpt]
set violations [regexp -all -line {^\s*violation type:} [read_text $drc_report]]
set metrics [json::json2dict [read_text [file join $logs 5_2_route.json]]]
if {![dict exists $metrics detailedroute__route__drc_errors]} {
    fail "no detailedroute__route__drc_errors in the route metrics"
}
set metric_violations [number [dict get $metrics detailedroute__route__drc_errors] "route metric"]
if {$metric_violations != $violations} {
    fail "route metrics give $metric_violations violations, $drc_report lists $violations"
}

# SIGN-OFF TIMING
set timing_script {
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05

    check_setup -verbose
    report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pin} -digits 3
    report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pin} -digits 3
    report_check_types -max_slew -max_capacitance -max_fanout -violators
    report_worst_slack -max -digits 3
    report_worst_slack -min -digits 3

    # Fill, tap and antenna cells have a class of their own, decaps only a name.
    set block [ord::get_db_block]
    set units [$block getDbUnitsPerMicron]
    set area 0.0
    foreach instance [$block getInsts] {
        set master [$instance getMaster]
        if {[$master getType] ne "CORE" || [string match *__decap_* [$master getName]]} continue
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
    }

    set file [open $result w]
    puts $file "setup_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd max]]"
    puts $file "hold_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd min]]"
    puts $file "cell_area_um2 = $area"
    close $file
}

# One session for each corner, with parasitics extracted from the kit's RC
# rules (max at the slow corner, min at the fast one). The SDC is read after
# extraction and the SPEF again after it, because its port loads are timed
# wrongly until the parasitics are read once more.
set results_by_corner {}
dict for {corner files} $corners {
    lassign $files lib rules
    set script [file join $timing $corner.tcl]
    set result [file join $timing $corner.result]
    set spef [file join $timing $corner.spef]
    set file [open $script w]
    puts $file [join [list \
        "read_db {$final_odb}" \
        "read_liberty {$lib}" \
        "define_process_corner -ext_model_index 0 X" \
        "extract_parasitics -ext_model_file {$rules}" \
        "write_spef {$spef}" \
        "set ::clock_tree_built 1" \
        "source {$sdc}" \
        "read_spef {$spef}" \
        "set result {$result}" \
        $timing_script] "\n"]
    close $file
    set log [file join $timing $corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit $script >& $log}]} {
        fail "timing at the $corner corner failed, see $log\n[tail $log]"
    }
    set figures {}
    foreach line [split [read_text $result] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    foreach name {setup_slack_ns hold_slack_ns cell_area_um2} {
        if {![dict exists $figures $name]} { fail "$result gives no $name" }
        number [dict get $figures $name] "$name at the $corner corner"
    }
    dict set results_by_corner $corner $figures
}

# FIGURES
# A corner with no constrained path reports an infinite slack, which must not pass.
foreach name {setup_slack_ns hold_slack_ns} {
    set worst {}
    dict for {corner figures} $results_by_corner {
        set value [dict get $figures $name]
        if {abs($value) > 1e6} { fail "$name at the $corner corner is $value: nothing was timed" }
        if {$worst eq "" || $value < $worst} { set worst $value }
    }
    set overall($name) $worst
}

puts [format "setup_slack_ns = %.3f" $overall(setup_slack_ns)]
puts [format "hold_slack_ns = %.3f" $overall(hold_slack_ns)]
puts "route_violations = $violations"
puts [format "cell_area_um2 = %.1f" [dict get $results_by_corner slow cell_area_um2]]
dict for {corner figures} $results_by_corner {
    puts [format "setup_slack_%s_ns = %.3f" $corner [dict get $figures setup_slack_ns]]
    puts [format "hold_slack_%s_ns = %.3f" $corner [dict get $figures hold_slack_ns]]
}
puts stderr [format "flow: ORFS took %.1f minutes" $minutes]
