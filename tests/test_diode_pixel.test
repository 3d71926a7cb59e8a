package require tcltest
namespace import ::tcltest::*

# The floating pixel with its test diode (benches/test_diode_pixel.sp), run by plain ngspice on the
# kit's libs.tech/ngspice model library. The sign-off's header loads the kit's combined library instead,
# whose pd2nw_05v5_lvt card carries an rs of 600e-12 Ohm per um2, and no pixel with the diode solves
# there. This check stands in for the test diode's pending row until that is settled.

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set library [file join $pdk sky130A libs.tech ngspice sky130.lib.spice]

proc pixel_run {corner vdd temperature} {
    global root library
    set file [open [file join $root benches test_diode_pixel.sp]]
    set lines [split [read $file] \n]
    close $file
    set deck [list [lindex $lines 0] ".lib $library $corner" ".param vdd=$vdd" ".temp $temperature" \
        ".option gmin=1e-15"]
    lappend deck {*}[split [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]] \n]
    set directory [makeDirectory pixel_$corner]
    set path [file join $directory pixel.sp]
    set file [open $path w]
    puts $file [join $deck \n]
    close $file
    if {[catch {exec ngspice -b $path 2>@1} log]} {
        error "ngspice failed on $path: $log"
    }
    if {[regexp -nocase -line {^.*(stepping failed|error).*$} $log line]} {
        error "ngspice did not solve the pixel: $line"
    }
    set figures {}
    foreach name {pixel_level_v detector_diode_pa test_diode_fa} {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            error "no $name in the log of $path"
        }
        dict set figures $name $value
    }
    return $figures
}

# LIBRARY
test pixel-library {the kit's ngspice model library is there} -body {
    file exists $library
} -result 1

# TYPICAL
test pixel-solves-tt {the detector diode carries the source's 100 pA with the test diode on the pixel at tt} -body {
    set figures [pixel_run tt 1.8 27]
    expr {abs([dict get $figures detector_diode_pa] - 100.0) < 1.0}
} -result 1

# FAST AND HOT
test pixel-solves-ff {the same at ff and 70 C, and the test diode leaks under 0.1 pA into the pixel} -body {
    set figures [pixel_run ff 1.98 70]
    list [expr {abs([dict get $figures detector_diode_pa] - 100.0) < 1.0}] \
        [expr {abs([dict get $figures test_diode_fa]) < 100.0}] [expr {[dict get $figures test_diode_fa] > 0}]
} -result {1 1 1}

cleanupTests
