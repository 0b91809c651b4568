source [file join [file dirname [info script]] helpers.tcl]

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] stress_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    file join $::cases $name
}

proc slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc spill {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# a copy of a report case under a new root in the scratch directory
proc copy_case {from to} {
    foreach path [glob [case $from.*]] {
        set suffix [string range [file tail $path] [string length $from] end]
        file copy -force $path [file join $::scratch $to$suffix]
    }
    return [file join $::scratch $to.inc]
}

proc edit {path from to} {
    set text [slurp $path]
    if {[string first $from $text] < 0} {
        error "no '$from' in $path"
    }
    spill $path [string map [list $from $to] $text]
}

proc map_lines {root kind} {
    lsearch -all -inline [split [slurp [file join $::scratch $root.map]] \n] "$kind *"
}

# The known case has two devices on five node pairs. Pair 2 (d-s of x0) carries 2.5 V for 0.5 ns
# on a 1.2 V base, pair 5 (g-s of x1) carries -2.1 V for 3 ns, and the other pairs peak below the
# screening level, the highest at 1.85 V.

test stress-1.1 {a 3 ns plateau counts and a 0.5 ns pulse does not} -body {
    set result [measure stress report [case stress_known.inc]]
    list [near [figure $result v18_max_v] 2.1 1e-6] [figure $result v18_max_device] \
        [figure $result v18_max_terminals]
} -result {1 xdut.xinner.x1 g-s}

test stress-1.2 {the raw peak names the pulse, its device and its time} -body {
    set result [measure stress report [case stress_known.inc]]
    list [near [figure $result v18_peak_v] 2.5 1e-6] [figure $result v18_peak_device] \
        [figure $result v18_peak_terminals] [near [figure $result v18_peak_time_us] 0.0103 1e-9]
} -result {1 xdut.xinner.x0 d-s 1}

test stress-1.3 {with nothing screened the highest peak bounds the figure} -body {
    set result [measure stress report [case stress_low.inc]]
    list [near [figure $result v18_max_v] 1.85 1e-6] [figure $result v18_max_device] \
        [figure $result v18_max_terminals] [near [figure $result v18_peak_v] 1.85 1e-6]
} -result {1 xdut.xinner.x1 d-s 1}

# Device xp sees a triangle of 3 V rising over 2 ns and falling over 4 ns, which stays above
# 2.5 V for exactly 1 ns. Device xq sees -2.2 V for 2.9 ns with a 0.2 ns spike to -3.2 V. The two
# order cases list the same devices the other way round.

test stress-2.1 {worst device first} -body {
    set result [measure stress report [case stress_order_a.inc]]
    list [near [figure $result v18_max_v] 2.5 1e-6] [figure $result v18_max_device] \
        [near [figure $result v18_peak_v] 3.2 1e-6] [figure $result v18_peak_device] \
        [near [figure $result v18_peak_time_us] 0.02005 1e-9]
} -result {1 xp 1 xq 1}

test stress-2.2 {worst device second} -body {
    set result [measure stress report [case stress_order_b.inc]]
    list [near [figure $result v18_max_v] 2.5 1e-6] [figure $result v18_max_device] \
        [near [figure $result v18_peak_v] 3.2 1e-6] [figure $result v18_peak_device] \
        [near [figure $result v18_peak_time_us] 0.02005 1e-9]
} -result {1 xp 1 xq 1}

test stress-2.3 {a window shorter than the plateau raises the figure} -body {
    set result [measure stress report [case stress_order_a.inc] -window 0.5e-9]
    list [near [figure $result v18_max_v] 2.75 1e-6] [figure $result v18_max_device]
} -result {1 xp}

test stress-3.1 {missing map fails} -body {
    failed [measure stress report [case stress_absent.inc]]
} -result 1

test stress-3.2 {missing peaks file fails} -body {
    set fragment [copy_case stress_known no_peaks]
    file delete [file join $scratch no_peaks.peaks.txt]
    failed [measure stress report $fragment]
} -result 1

test stress-3.3 {garbled peak fails} -body {
    set fragment [copy_case stress_known garbled_peak]
    edit [file join $scratch garbled_peak.peaks.txt] "2 2.5 " "2 2,5 "
    failed [measure stress report $fragment]
} -result 1

test stress-3.4 {a pair whose vector ngspice did not find fails} -body {
    set fragment [copy_case stress_known no_vector]
    edit [file join $scratch no_vector.peaks.txt] "3 1.8 5E-09" "3  "
    failed [measure stress report $fragment]
} -result 1

test stress-3.5 {a run cut short before the last pair fails} -body {
    set fragment [copy_case stress_known cut_short]
    edit [file join $scratch cut_short.peaks.txt] "5 2.1 2.1E-08" ""
    failed [measure stress report $fragment]
} -result 1

test stress-3.6 {missing waveform of a screened pair fails} -body {
    set fragment [copy_case stress_known no_wave]
    file delete [file join $scratch no_wave.pair5.txt]
    failed [measure stress report $fragment]
} -result 1

test stress-3.7 {garbled waveform fails} -body {
    set fragment [copy_case stress_known garbled_wave]
    edit [file join $scratch garbled_wave.pair5.txt] "-2.10000000e+00 \n 2.31" "-2,10000000e+00 \n 2.31"
    failed [measure stress report $fragment]
} -result 1

test stress-3.8 {empty waveform fails} -body {
    set fragment [copy_case stress_known empty_wave]
    spill [file join $scratch empty_wave.pair2.txt] ""
    failed [measure stress report $fragment]
} -result 1

test stress-3.9 {a waveform left from another run fails} -body {
    set fragment [copy_case stress_known stale_wave]
    edit [file join $scratch stale_wave.peaks.txt] "5 2.1 " "5 2.05 "
    failed [measure stress report $fragment]
} -result 1

test stress-3.10 {a device without four nodes fails} -body {
    set fragment [copy_case stress_known short_device]
    edit [file join $scratch short_device.map] "v(vdd) v(vdd)" "v(vdd)"
    failed [measure stress report $fragment]
} -result 1

test stress-3.11 {a device on a pair that was not measured fails} -body {
    set fragment [copy_case stress_known unlisted_pair]
    edit [file join $scratch unlisted_pair.map] "0 0\n" "0 v(xdut.bulk)\n"
    failed [measure stress report $fragment]
} -result 1

test stress-3.12 {a run shorter than the window fails} -body {
    failed [measure stress report [case stress_known.inc] -window 50e-9]
} -result 1

test stress-4.1 {devices two levels down, through ports and internal nets} -body {
    set result [measure stress script [case stress_top.sp] [file join $scratch top.inc]]
    list [lindex $result 0] {*}[map_lines top device]
} -result [list 0 \
    {device xdut.xinner.x0 sky130_fd_pr__nfet_01v8 v(out) v(xdut.xinner.a_27_47#) 0 0} \
    {device xdut.xinner.x1 sky130_fd_pr__pfet_01v8_hvt v(xdut.xinner.a_27_47#) v(in) v(vdd) v(vdd)} \
    {device xdut.xmid.x0 sky130_fd_pr__nfet_01v8 v(xdut.mid) v(xdut.xmid.a_27_47#) 0 0} \
    {device xdut.xmid.x1 sky130_fd_pr__pfet_01v8_hvt v(xdut.xmid.a_27_47#) v(in) v(vdd) v(vdd)} \
    {device xtop sky130_fd_pr__nfet_01v8_lvt v(out) v(in) 0 0}]

test stress-4.2 {each node pair once, ground pairs without a zero vector} -body {
    measure stress script [case stress_top.sp] [file join $scratch top.inc]
    set fragment [slurp [file join $scratch top.inc]]
    list [llength [map_lines top pair]] \
        [llength [regexp -all -inline -line {^let stress_a = } $fragment]] \
        [regexp -line {^let stress_a = abs\(v\(out\)\)$} $fragment] \
        [regexp {v\(0\)|v\(gnd\)} $fragment]
} -result {13 13 1 0}

test stress-4.3 {waveforms only above the screening level} -body {
    measure stress script [case stress_top.sp] [file join $scratch top.inc] -screen 1.95
    set fragment [slurp [file join $scratch top.inc]]
    list [lindex [map_lines top screen] 0] \
        [llength [regexp -all -inline -line {^if stress_p > 1.95$} $fragment]] \
        [llength [regexp -all -inline -line {^wrdata \S+top\.pair\d+\.txt stress_d$} $fragment]]
} -result {{screen 1.95} 13 13}

test stress-4.4 {a port left unconnected fails and writes nothing} -body {
    set fragment [file join $scratch unresolved.inc]
    lassign [measure stress script [case stress_unresolved.sp] $fragment] status output
    list $status [string match *stress_leaf* $output] [file exists $fragment] \
        [file exists [file join $scratch unresolved.map]]
} -result {1 1 0 0}

test stress-4.5 {missing netlist fails} -body {
    failed [measure stress script [case stress_absent.sp] [file join $scratch absent.inc]]
} -result 1

test stress-4.6 {missing include fails} -body {
    set netlist [file join $scratch no_include.sp]
    spill $netlist "* cells elsewhere\n.include stress_cells.spice\nxinner in out 0 vdd stress_leaf\n"
    failed [measure stress script $netlist [file join $scratch no_include.inc]]
} -result 1

test stress-4.7 {garbled netlist fails} -body {
    set netlist [file join $scratch garbled.sp]
    spill $netlist "* no .ends\n.subckt stress_leaf a y vgnd vpwr\nx0 y a vgnd vgnd sky130_fd_pr__nfet_01v8\n"
    failed [measure stress script $netlist [file join $scratch garbled.inc]]
} -result 1

test stress-4.8 {a subcircuit that is not defined fails} -body {
    set netlist [file join $scratch undefined.sp]
    spill $netlist "* the cells are not included\nxbuf a 0 0 vdd vdd y sky130_fd_sc_hd__buf_2\n"
    failed [measure stress script $netlist [file join $scratch undefined.inc]]
} -result 1

test stress-4.9 {a cell defined twice must match itself} -body {
    set netlist [file join $scratch twice.sp]
    set leaf ".subckt leaf a y vgnd\nx0 y a vgnd vgnd sky130_fd_pr__nfet_01v8\n.ends\n"
    spill $netlist "* twice\n$leaf$leaf\nx1 in out 0 leaf\n"
    set same [failed [measure stress script $netlist [file join $scratch twice.inc]]]
    spill $netlist "* twice\n$leaf[string map {"y a" "a y"} $leaf]\nx1 in out 0 leaf\n"
    list $same [failed [measure stress script $netlist [file join $scratch twice.inc]]]
} -result {0 1}

# through ngspice: the pulse sits on an internal net inside two levels of hierarchy and the
# plateau on a top-level net that reaches the device through two ports

test stress-5.1 {ngspice runs the fragment and the report reads it} -constraints ngspice -body {
    set fragment [file join $scratch e2e.inc]
    measure stress script [case stress_e2e.sp] $fragment
    set deck [file join $scratch e2e_deck.sp]
    spill $deck "* stress through ngspice\n.include [case stress_e2e.sp]\n.tran 10p 40n\n.control\nrun\nsource $fragment\n.endc\n.end\n"
    exec ngspice -b $deck >& [file join $scratch e2e_deck.log]
    set result [measure stress report $fragment]
    set time [figure $result v18_peak_time_us]
    list [near [figure $result v18_max_v] 2.1 1e-3] [figure $result v18_max_device] \
        [figure $result v18_max_terminals] [near [figure $result v18_peak_v] 2.5 1e-3] \
        [figure $result v18_peak_device] [figure $result v18_peak_terminals] \
        [expr {$time >= 0.01005 && $time <= 0.01055}] \
        [lsort [glob -tails -directory $scratch e2e.pair*.txt]]
} -result {1 xdut.xinner.xp g-s 1 xdut.xinner.xn d-s 1 {e2e.pair2.txt e2e.pair6.txt}}

# the one-pass bound that orders the exact figures

source [file join $root tcl stress.tcl]

proc ramp_points {corners step} {
    set times {}
    set values {}
    foreach {t0 v0} [lrange $corners 0 end-2] {t1 v1} [lrange $corners 2 end] {
        for {set t $t0} {$t < $t1 - 1e-15} {set t [expr {$t + $step}]} {
            lappend times $t
            lappend values [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    lappend times [lindex $corners end-1]
    lappend values [lindex $corners end]
    return [list $times $values]
}

test stress-6.1 {a flat level bounds at itself, of either sign} -body {
    lassign [ramp_points {0 2.0 10e-9 2.0} 0.1e-9] times values
    set positive [stress::bound $times $values 1e-9]
    lassign [ramp_points {0 -2.0 10e-9 -2.0} 0.1e-9] times values
    list [near $positive 2.0 1e-9] [near [stress::bound $times $values 1e-9] 2.0 1e-9]
} -result {1 1}

test stress-6.2 {a sampled triangle bounds between its sustained level and its peak} -body {
    lassign [ramp_points {0 0.0 2e-9 3.0 6e-9 0.0} 0.1e-9] times values
    set bound [stress::bound $times $values 1e-9]
    set sustained [stress::sustained $times $values 1e-9]
    list [near $sustained 2.5 1e-6] [expr {$bound >= $sustained && $bound <= 2.75}]
} -result {1 1}

test stress-6.3 {segments longer than half the window bound by their ends} -body {
    stress::bound {0 2e-9 6e-9} {0.0 3.0 0.0} 1e-9
} -result 3.0

test stress-6.4 {a span shorter than the window fails} -body {
    catch {stress::bound {0 0.5e-9} {2.0 2.0} 1e-9}
} -result 1

file delete -force $scratch
cleanupTests
