source [file join [file dirname [info script]] wrdata.tcl]

wrdata::main [info script] {
    set arguments [lassign $argv path]
    if {$path eq ""} {
        error "usage: chopavg.tcl FILE -vdd VOLTS ?-periods 16? ?-after SECONDS? ?-gain GAIN? ?-chop 1? ?-outp 2? ?-outn 3?"
    }
    set options [wrdata::options $arguments {vdd {} periods 16 after 0 gain none chop 1 outp 2 outn 3}]
    set threshold [expr {0.5 * [wrdata::number $options vdd]}]
    set periods [wrdata::count $options periods]
    set after [wrdata::number $options after]
    set gain none
    if {[dict get $options gain] ne "none"} {
        set gain [wrdata::number $options gain]
        if {$gain <= 0} {
            error "-gain must be positive"
        }
    }

    set data [wrdata::load $path]
    set chop [wrdata::vector $data [dict get $options chop]]
    set outp [wrdata::vector $data [dict get $options outp]]
    set outn [wrdata::vector $data [dict get $options outn]]

    # whole chop periods, rising edge to rising edge
    set edges [wrdata::rising $chop $threshold]
    set first [wrdata::first_after $edges $after]
    if {$first < 0 || [llength $edges] - $first < $periods + 1} {
        error "fewer than $periods chop periods after $after s"
    }
    set begin [lindex $edges $first]
    set end [lindex $edges [expr {$first + $periods}]]

    set instants [list $begin]
    foreach t [lindex $outp 0] {
        if {$t > $begin && $t < $end} {
            lappend instants $t
        }
    }
    lappend instants $end
    set difference {}
    foreach p [wrdata::sample $outp $instants] n [wrdata::sample $outn $instants] {
        lappend difference [expr {$p - $n}]
    }

    set area 0.0
    foreach t0 [lrange $instants 0 end-1] t1 [lrange $instants 1 end] \
            v0 [lrange $difference 0 end-1] v1 [lrange $difference 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    set average [expr {$area / ($end - $begin)}]

    wrdata::report avg_v [format %.6g $average]
    if {$gain ne "none"} {
        wrdata::report vos_abs_uv [format %.6g [expr {abs($average) / $gain * 1e6}]]
    }
}
