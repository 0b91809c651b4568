set here [file dirname [info script]]
set vdd 1.8
set edge 2e-9
set period 500e-9

# a waveform as {time value} breakpoints
proc logic {start changes} {
    global vdd edge
    set level [expr {$start ? $vdd : 0.0}]
    set points [list 0.0 $level]
    foreach {t value} $changes {
        set next [expr {$value ? $vdd : 0.0}]
        lappend points $t $level [expr {$t + $edge}] $next
        set level $next
    }
    return $points
}

proc value_at {points t} {
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t >= $t0 && $t <= $t1} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $points end]
}

# every waveform sampled on the union of the breakpoints
proc write_case {name stop waveforms} {
    global here
    set times [list $stop]
    foreach points $waveforms {
        foreach {t v} $points {
            if {$t <= $stop} {
                lappend times $t
            }
        }
    }
    set chan [open [file join $here $name] w]
    foreach t [lsort -real -unique $times] {
        set line {}
        foreach points $waveforms {
            lappend line [format %.7e $t] [format %.6g [value_at $points $t]]
        }
        puts $chan " [join $line { }]"
    }
    close $chan
}

proc clock_wave {cycles} {
    global period
    set changes {}
    for {set k 0} {$k < $cycles} {incr k} {
        lappend changes [expr {$k * $period}] 1 [expr {($k + 0.5) * $period}] 0
    }
    return [logic 0 $changes]
}

# bits registered 5 ns after each rising clock edge
proc bitstream {bits} {
    global period
    set changes {}
    set k 0
    foreach b $bits {
        lappend changes [expr {$k * $period + 5e-9}] $b
        incr k
    }
    return [logic 0 $changes]
}

proc invert {bits} {
    set result {}
    foreach b $bits {
        lappend result [expr {1 - $b}]
    }
    return $result
}

# bitmean cases, MRST falling 3 ns after edges 4 and 24 so that the windows hold edges 5 to 20
# and 25 to 40
set high {1 1 0 1 1 1 0 1 1 1 0 1 1 1 0 1}
set low {0 0 1 0 0 0 1 0 0 0 1 0 0 0 1 0}
foreach {name first second} [list bitmean_a.txt $high $low bitmean_b.txt $low $high] {
    set bits [concat {1 1 1 1 0} $first {0 0 0 0} $second [lrepeat 4 0]]
    set reset [logic 1 [list [expr {4 * $period + 3e-9}] 0 [expr {23 * $period + 3e-9}] 1 \
        [expr {24 * $period + 3e-9}] 0]]
    write_case $name [expr {44 * $period}] \
        [list [clock_wave 44] [bitstream $bits] $reset [bitstream [invert $bits]]]
}

# chopavg cases, 1 mV and a 2 mV square wave in phase with a 1 us CHOP from 0.3 us, with 5 mV
# before the first period and -5 mV (a) or +5 mV (b) after the fourth
foreach {name tail} {chopavg_a.txt -5e-3 chopavg_b.txt 5e-3} {
    set chop_changes {}
    set diff [list 0.0 5e-3]
    for {set k 0} {$k < 6} {incr k} {
        set rise [expr {0.3e-6 + $k * 1e-6}]
        set fall [expr {$rise + 0.5e-6}]
        lappend chop_changes $rise 1 $fall 0
        if {$k < 4} {
            lappend diff $rise [lindex $diff end] [expr {$rise + $edge}] 3e-3
            lappend diff $fall 3e-3 [expr {$fall + $edge}] -1e-3
        } elseif {$k == 4} {
            lappend diff $rise -1e-3 [expr {$rise + $edge}] $tail
        }
    }
    set outp {}
    set outn {}
    foreach {t d} $diff {
        lappend outp $t [expr {0.9 + $d / 2}]
        lappend outn $t [expr {0.9 - $d / 2}]
    }
    write_case $name 6e-6 [list [logic 0 $chop_changes] $outp $outn]
}

# tvalid cases, 68 cycles with FRAME high across edges 2, 10, 18 and so on and bits of mean 3/4
# from edge 20 with one wrong bit on edge 42, the rail settling last in (a) and the supply in (b)
set bits {}
for {set k 0} {$k < 68} {incr k} {
    lappend bits [expr {$k >= 20 && $k % 4 != 3 && $k != 42}]
}
set frame_changes {}
for {set f 2} {$f < 68} {incr f 8} {
    lappend frame_changes [expr {($f - 0.5) * $period}] 1 [expr {($f + 0.5) * $period}] 0
}
foreach {name supply rail} [list \
        tvalid_a.txt {0.0 0.0 4e-6 1.8} {0.0 0.0 2e-6 0.0 6e-6 5.0} \
        tvalid_b.txt {0.0 0.0 2.5e-6 0.0 6.5e-6 1.8} {0.0 0.0 4e-6 5.0}] {
    write_case $name [expr {68 * $period}] [list $supply $rail [clock_wave 68] [bitstream $bits] \
        [logic 0 $frame_changes] [bitstream [invert $bits]]]
}
