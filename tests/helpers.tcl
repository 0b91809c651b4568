package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# run a measurement script, returning its exit status and output
proc measure {script args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root tcl $script.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}

# a printed figure, or an error when the script failed or left it out
proc figure {result name} {
    lassign $result status output
    if {$status != 0} {
        error "measurement failed: $output"
    }
    foreach line [split $output \n] {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    error "no $name in: $output"
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc failed {result} {
    lindex $result 0
}
