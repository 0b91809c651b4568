source [file join [file dirname [info script]] wrdata.tcl]

# first time a rail reaches 90 % of its final value
proc settled {rail} {
    lassign $rail times values
    set target [expr {0.9 * [lindex $values end]}]
    if {[lindex $values 0] >= $target} {
        return [lindex $times 0]
    }
    return [lindex [wrdata::rising $rail $target] 0]
}

wrdata::main [info script] {
    set arguments [lassign $argv path]
    if {$path eq ""} {
        error "usage: tvalid.tcl FILE -vdd VOLTS -ideal MEAN ?-cycles 64? ?-tolerance 0.05? ?-supply 1? ?-rail 2? ?-clk 3? ?-bit 4? ?-frame 5?"
    }
    set options [wrdata::options $arguments \
        {vdd {} ideal {} cycles 64 tolerance 0.05 supply 1 rail 2 clk 3 bit 4 frame 5}]
    set threshold [expr {0.5 * [wrdata::number $options vdd]}]
    set ideal [wrdata::number $options ideal]
    set cycles [wrdata::count $options cycles]
    set tolerance [wrdata::number $options tolerance]

    set data [wrdata::load $path]
    set supply [wrdata::vector $data [dict get $options supply]]
    set rail [wrdata::vector $data [dict get $options rail]]
    set clock [wrdata::vector $data [dict get $options clk]]
    set bit [wrdata::vector $data [dict get $options bit]]
    set frame [wrdata::vector $data [dict get $options frame]]

    set start [expr {max([settled $supply], [settled $rail])}]
    set edges [wrdata::rising $clock $threshold]
    set bits [wrdata::bits $edges $bit $threshold]

    # one window for every frame after the rails settle, on the bits of the cycles that follow
    # the clock edge on which FRAME is high
    set frames {}
    set good {}
    foreach rise [wrdata::rising $frame $threshold] {
        if {$rise < $start} {
            continue
        }
        set index [wrdata::first_after $edges $rise]
        if {$index < 0 || $index + $cycles >= [llength $bits]} {
            break
        }
        set ones 0
        foreach value [lrange $bits [expr {$index + 1}] [expr {$index + $cycles}]] {
            incr ones $value
        }
        lappend frames $rise
        lappend good [expr {abs(double($ones) / $cycles - $ideal) <= $tolerance}]
    }
    if {[llength $frames] == 0} {
        error "no complete window after the rails settle"
    }

    set valid -1
    for {set k [expr {[llength $frames] - 1}]} {$k >= 0 && [lindex $good $k]} {incr k -1} {
        set valid $k
    }
    if {$valid < 0} {
        error "the last window is not within $tolerance of $ideal"
    }

    wrdata::report t_valid_us [format %.6g [expr {([lindex $frames $valid] - $start) * 1e6}]]
}
