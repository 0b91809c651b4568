source [file join [file dirname [info script]] wrdata.tcl]

wrdata::main [info script] {
    set arguments [lassign $argv path]
    if {$path eq ""} {
        error "usage: bitmean.tcl FILE -vdd VOLTS -vsense VOLTS ?-cycles 256? ?-after SECONDS? ?-clk 1? ?-bit 2? ?-mrst 3?"
    }
    set options [wrdata::options $arguments {vdd {} vsense {} cycles 256 after 0 clk 1 bit 2 mrst 3}]
    set threshold [expr {0.5 * [wrdata::number $options vdd]}]
    set vsense [wrdata::number $options vsense]
    set cycles [wrdata::count $options cycles]
    set after [wrdata::number $options after]

    set data [wrdata::load $path]
    set clock [wrdata::vector $data [dict get $options clk]]
    set bit [wrdata::vector $data [dict get $options bit]]
    set reset [wrdata::vector $data [dict get $options mrst]]

    # the window opens on the first clock edge after the integrators leave reset
    set releases [wrdata::falling $reset $threshold]
    set index [wrdata::first_after $releases $after]
    if {$index < 0} {
        error "MRST never falls after $after s"
    }
    set start [lindex $releases $index]
    set edges [wrdata::rising $clock $threshold]
    set first [wrdata::first_after $edges $start]
    if {$first < 0 || [llength $edges] - $first < $cycles + 1} {
        error "fewer than $cycles clock cycles after MRST falls"
    }

    set ones 0
    foreach value [wrdata::bits [lrange $edges $first [expr {$first + $cycles}]] $bit $threshold] {
        incr ones $value
    }
    set mean [expr {double($ones) / $cycles}]
    set error_pct [expr {100.0 * ((2.0 * $mean - 1.0) * 0.072 - $vsense) / 0.050}]

    wrdata::report mean [format %.6g $mean]
    wrdata::report ones $ones
    wrdata::report err_pct_fs [format %.6g $error_pct]
}
