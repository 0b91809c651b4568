source [file join [file dirname [info script]] wrdata.tcl]

namespace eval stress {
    variable models {
        sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8
        sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__special_nfet_01v8
        sky130_fd_pr__special_pfet_01v8
    }
    variable terminal_pairs {{0 1 d-g} {0 2 d-s} {0 3 d-b} {1 2 g-s} {1 3 g-b} {2 3 s-b}}
}

# files that ngspice and the report share, all beside the fragment
proc stress::files {fragment} {
    set root [file rootname [file normalize $fragment]]
    return [dict create map $root.map peaks $root.peaks.txt wave $root.pair%d.txt]
}

proc stress::wave_file {files index} {
    format [dict get $files wave] $index
}

# netlist reading

# logical lines of one file as {path number text}, continuations joined, comments dropped
proc stress::logical_lines {path} {
    set result {}
    set number 0
    foreach raw [split [wrdata::slurp $path] \n] {
        incr number
        regsub {;.*$} $raw {} line
        regsub {\s\$.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "$path:$number: continuation line with nothing to continue"
            }
            set last [lindex $result end]
            lset result end 2 "[lindex $last 2] [string range $line 1 end]"
            continue
        }
        lappend result [list $path $number $line]
    }
    return $result
}

# a token runs over quoted or braced groups, so that w='a * b' stays whole
proc stress::tokens {line} {
    regsub -all {\s*=\s*} $line = line
    regexp -all -inline {(?:'[^']*'|\{[^\}]*\}|"[^"]*"|[^\s'\{"])+} $line
}

proc stress::unquote {text} {
    string trim $text {"'}
}

# every line of a netlist and the files it includes, in reading order
proc stress::netlist_lines {path {depth 0}} {
    if {$depth > 20} {
        error "$path: includes nested more than 20 deep"
    }
    set result {}
    set control 0
    foreach entry [stress::logical_lines $path] {
        lassign $entry file number text
        set word [string tolower [lindex [stress::tokens $text] 0]]
        if {$control} {
            if {$word eq ".endc"} {
                set control 0
            }
            continue
        }
        switch -- $word {
            .control {
                set control 1
            }
            .end {
                break
            }
            .include - .inc {
                set target [stress::unquote [lindex [stress::tokens $text] 1]]
                if {$target eq ""} {
                    error "$file:$number: .include without a file"
                }
                set target [file normalize [file join [file dirname $file] $target]]
                # the kit's model libraries are not read: its devices are known by name and
                # their model subcircuits hold no nets of the design
                if {[string match */libs.tech/* $target]} {
                    continue
                }
                if {![file isfile $target]} {
                    error "$file:$number: no such file: $target"
                }
                lappend result {*}[stress::netlist_lines $target [expr {$depth + 1}]]
            }
            default {
                lappend result $entry
            }
        }
    }
    if {$control} {
        error "$path: .control without .endc"
    }
    return $result
}

# subcircuits as name -> {ports instances}, the top level under the empty name
proc stress::parse {path} {
    set definitions [dict create {} {{} {}}]
    set globals {}
    set open {}
    foreach entry [stress::netlist_lines [file normalize $path]] {
        lassign $entry file number text
        set where "$file:$number"
        set words [stress::tokens [string tolower $text]]
        set word [lindex $words 0]
        set current [expr {[llength $open] ? [lindex $open end] : ""}]

        if {$word eq ".subckt"} {
            set ports {}
            foreach token [lrange $words 2 end] {
                if {$token eq "params:" || [string first = $token] >= 0} {
                    break
                }
                lappend ports $token
            }
            set name [lindex $words 1]
            if {$name eq ""} {
                error "$where: .subckt without a name"
            }
            # signoff writes some cells twice into cells.spice; a second copy is read aside
            # and must match the first
            set key $name
            if {[dict exists $definitions $name]} {
                set key "$name $where"
            }
            dict set definitions $key [list $ports {}]
            lappend open $key
        } elseif {$word eq ".ends"} {
            if {[llength $open] == 0} {
                error "$where: .ends outside a subcircuit"
            }
            set key [lindex $open end]
            set open [lrange $open 0 end-1]
            if {[llength $key] > 1} {
                set name [lindex $key 0]
                if {[stress::shape [dict get $definitions $key]] ne [stress::shape [dict get $definitions $name]]} {
                    error "[lindex $key 1]: subcircuit $name defined twice, differently"
                }
                dict unset definitions $key
            }
        } elseif {$word eq ".global"} {
            lappend globals {*}[lrange $words 1 end]
        } elseif {[string index $word 0] eq "x"} {
            set nodes {}
            foreach token [lrange $words 1 end] {
                if {$token eq "params:" || [string first = $token] >= 0} {
                    break
                }
                lappend nodes $token
            }
            if {[llength $nodes] < 2} {
                error "$where: instance $word without nodes and subcircuit"
            }
            set body [dict get $definitions $current]
            lset body 1 end+1 [list $word [lrange $nodes 0 end-1] [lindex $nodes end] $where]
            dict set definitions $current $body
        }
    }
    if {[llength $open]} {
        error "$path: subcircuit [lindex $open end] has no .ends"
    }
    return [dict create definitions $definitions globals $globals]
}

# a definition without the places its lines came from
proc stress::shape {definition} {
    lassign $definition ports instances
    set result [list $ports]
    foreach instance $instances {
        lappend result [lrange $instance 0 2]
    }
    return $result
}

# every 1.8 V device under a subcircuit as {name model nodes}, nodes as vector names or 0
proc stress::devices {netlist {name {}} {prefix {}} {bindings {}}} {
    variable models
    set definitions [dict get $netlist definitions]
    set result {}
    foreach instance [lindex [dict get $definitions $name] 1] {
        lassign $instance instance_name nodes subckt where
        set resolved {}
        foreach node $nodes {
            if {$node in {0 gnd}} {
                lappend resolved 0
            } elseif {$node in [dict get $netlist globals]} {
                lappend resolved "v($node)"
            } elseif {[dict exists $bindings $node]} {
                lappend resolved [dict get $bindings $node]
            } else {
                lappend resolved "v($prefix$node)"
            }
        }
        set path $prefix$instance_name

        if {$subckt in $models} {
            if {[llength $resolved] != 4} {
                error "$where: $path has [llength $resolved] nodes where $subckt has 4 (d g s b)"
            }
            lappend result [list $path $subckt $resolved]
        } elseif {[dict exists $definitions $subckt]} {
            set ports [lindex [dict get $definitions $subckt] 0]
            if {[llength $ports] != [llength $resolved]} {
                error "$where: $path has [llength $resolved] nodes where $subckt has [llength $ports] ports"
            }
            set inner {}
            foreach port $ports node $resolved {
                dict set inner $port $node
            }
            lappend result {*}[stress::devices $netlist $subckt $path. $inner]
        } elseif {![string match sky130_fd_pr__* $subckt]} {
            error "$where: $path calls $subckt, which the netlist does not define"
        }
    }
    return $result
}

# unique unordered node pairs over all devices, in order of first use
proc stress::pairs {devices} {
    variable terminal_pairs
    set pairs [dict create]
    foreach device $devices {
        set nodes [lindex $device 2]
        foreach terminal_pair $terminal_pairs {
            lassign $terminal_pair i j
            set key [lsort [list [lindex $nodes $i] [lindex $nodes $j]]]
            if {[lindex $key 0] ne [lindex $key 1] && ![dict exists $pairs $key]} {
                dict set pairs $key [expr {[dict size $pairs] + 1}]
            }
        }
    }
    return $pairs
}

proc stress::difference {key} {
    lassign $key a b
    if {$a eq "0"} {
        return $b
    }
    if {$b eq "0"} {
        return $a
    }
    return "$a - $b"
}

# the ngspice fragment and the pair and device map beside it
proc stress::script {netlist_path fragment screen} {
    set devices [stress::devices [stress::parse $netlist_path]]
    if {[llength $devices] == 0} {
        error "$netlist_path: no 1.8 V devices"
    }
    set pairs [stress::pairs $devices]
    set files [stress::files $fragment]
    if {[regexp {\s} [file normalize $fragment]]} {
        error "$fragment: ngspice cannot redirect output to a path with spaces"
    }

    set map [list "screen $screen"]
    dict for {key index} $pairs {
        lappend map "pair $index [join $key]"
    }
    foreach device $devices {
        lassign $device name model nodes
        lappend map "device $name $model [join $nodes]"
    }

    set peaks [dict get $files peaks]
    set lines [list \
        "* stress peaks of [dict size $pairs] node pairs over [llength $devices] 1.8 V devices of [file normalize $netlist_path]" \
        ".control" \
        "unset wr_vecnames" \
        "echo \"pairs [dict size $pairs]\" > $peaks"]
    # the vectors are removed after each pair, so a pair whose nodes were not saved leaves a
    # line without figures rather than the figures of the pair before; vecmax rather than meas
    # keeps thousands of result lines out of the run log
    dict for {key index} $pairs {
        lappend lines \
            "let stress_a = abs([stress::difference $key])" \
            "let stress_p = vecmax(stress_a)" \
            "let stress_t = vecmax(time * (stress_a ge stress_p))" \
            "echo \"$index \$&stress_p \$&stress_t\" >> $peaks" \
            "if stress_p > $screen" \
            "let stress_d = [stress::difference $key]" \
            "wrdata [stress::wave_file $files $index] stress_d" \
            "unlet stress_d" \
            "end" \
            "unlet stress_a stress_p stress_t"
    }

    set chan [open [dict get $files map] w]
    puts $chan [join $map \n]
    close $chan
    lappend lines ".endc"
    set chan [open $fragment w]
    puts $chan [join $lines \n]
    close $chan
    return [list [llength $devices] [dict size $pairs]]
}

# report

proc stress::read_map {path} {
    set screen ""
    set pairs [dict create]
    set devices {}
    set number 0
    foreach line [split [wrdata::slurp $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [split [string trim $line]]
        switch -- [lindex $words 0] {
            screen {
                set screen [lindex $words 1]
                if {[llength $words] != 2 || ![string is double -strict $screen]} {
                    error "$path:$number: unparsable line"
                }
            }
            pair {
                lassign $words - index a b
                if {[llength $words] != 4 || ![string is integer -strict $index] || $a eq $b} {
                    error "$path:$number: unparsable line"
                }
                dict set pairs [lsort [list $a $b]] $index
            }
            device {
                if {[llength $words] != 7} {
                    error "$path:$number: device [lindex $words 1] does not have four resolved nodes"
                }
                lappend devices [list [lindex $words 1] [lindex $words 2] [lrange $words 3 6]]
            }
            default {
                error "$path:$number: unparsable line"
            }
        }
    }
    if {$screen eq ""} {
        error "$path: no screening level"
    }
    if {[llength $devices] == 0} {
        error "$path: no devices"
    }
    return [dict create screen $screen pairs $pairs devices $devices]
}

# peak and time of every pair, by index
proc stress::read_peaks {path count} {
    set lines [split [string trim [wrdata::slurp $path]] \n]
    if {[lindex $lines 0] ne "pairs $count"} {
        error "$path: first line is not 'pairs $count'"
    }
    set peaks [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        lassign $words index peak time
        if {[llength $words] == 1 && [string is integer -strict $index]} {
            error "$path:$number: no figures for pair $index, whose vectors ngspice did not find (are all nodes saved?)"
        }
        if {[llength $words] != 3 || ![string is integer -strict $index]
                || ![string is double -strict $peak] || ![string is double -strict $time]
                || [regexp -nocase {nan|inf} $line]} {
            error "$path:$number: unparsable line '$line'"
        }
        if {[dict exists $peaks $index]} {
            error "$path:$number: pair $index given twice"
        }
        dict set peaks $index [list $peak $time]
    }
    return $peaks
}

# breakpoints of |d| with its zero crossings added, so that |d| is linear between them
proc stress::magnitude {times values} {
    set result_t {}
    set result_v {}
    set previous_t ""
    foreach t $times v $values {
        if {$previous_t ne "" && (($previous_v < 0 && $v > 0) || ($previous_v > 0 && $v < 0))} {
            lappend result_t [expr {$previous_t - $previous_v * ($t - $previous_t) / ($v - $previous_v)}]
            lappend result_v 0.0
        }
        lappend result_t $t
        lappend result_v [expr {abs($v)}]
        set previous_t $t
        set previous_v $v
    }
    return [list $result_t $result_v]
}

proc stress::line_at {times values j t} {
    set t0 [lindex $times $j]
    set t1 [lindex $times [expr {$j + 1}]]
    set v0 [lindex $values $j]
    set v1 [lindex $values [expr {$j + 1}]]
    set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
    return [list [expr {$v0 - $slope * $t0}] $slope]
}

# an upper bound of the sustained level in one pass: every window of the run holds a whole bin
# of half its length, and a bin's minimum is at most the lowest point inside it, or at most the
# higher end of a segment that spans the bin
proc stress::bound {times values window} {
    set first [lindex $times 0]
    if {[lindex $times end] - $first < $window} {
        error "data span [expr {[lindex $times end] - $first}] s, shorter than the $window s window"
    }
    set half [expr {0.5 * $window}]
    set best 0.0
    set bin -1
    set low inf
    set previous_t ""
    foreach t $times v $values {
        set v [expr {abs($v)}]
        if {$previous_t ne "" && $t - $previous_t >= $half} {
            set best [expr {max($best, $previous_v, $v)}]
        }
        set index [expr {int(($t - $first) / $half)}]
        if {$index != $bin} {
            if {$low != inf} {
                set best [expr {max($best, $low)}]
            }
            set bin $index
            set low $v
        } else {
            set low [expr {min($low, $v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return [expr {max($best, $low)}]
}

# largest level that |d| holds for a whole window: the maximum over t of the minimum over
# [t, t + window], linear between points
proc stress::sustained {times values window} {
    lassign [stress::magnitude $times $values] times values
    set first [lindex $times 0]
    set last_start [expr {[lindex $times end] - $window}]
    if {$last_start < $first} {
        error "data span [expr {[lindex $times end] - $first}] s, shorter than the $window s window"
    }
    set count [llength $times]

    # window starts where a point enters or leaves the window
    set events [list $first $last_start]
    foreach t $times {
        foreach e [list $t [expr {$t - $window}]] {
            if {$e > $first && $e < $last_start} {
                lappend events $e
            }
        }
    }
    set events [lsort -real -unique $events]

    set best -1.0
    set j 0
    set k 0
    set enter 0
    set head 0
    set tail 0
    foreach a [lrange $events 0 end-1] b [lrange $events 1 end] {
        if {$b <= $a} {
            continue
        }
        set middle [expr {0.5 * ($a + $b)}]
        set end [expr {$middle + $window}]

        # segments under both ends of the window
        while {$j < $count - 2 && [lindex $times [expr {$j + 1}]] <= $middle} {
            incr j
        }
        while {$k < $count - 2 && [lindex $times [expr {$k + 1}]] <= $end} {
            incr k
        }

        # lowest point strictly inside the window, from a monotonic queue
        while {$enter < $count && [lindex $times $enter] < $end} {
            set v [lindex $values $enter]
            while {$tail > $head && [lindex $values $queue([expr {$tail - 1}])] >= $v} {
                incr tail -1
            }
            set queue($tail) $enter
            incr tail
            incr enter
        }
        while {$tail > $head && [lindex $times $queue($head)] <= $middle} {
            incr head
        }
        set floor [expr {$tail > $head ? [lindex $values $queue($head)] : inf}]

        # the minimum of two lines and a constant is concave, so its maximum lies at an end or
        # where two of the three meet
        lassign [stress::line_at $times $values $j 0.0] c1 m1
        lassign [stress::line_at $times $values $k 0.0] c2 m2
        set c2 [expr {$c2 + $m2 * $window}]
        set candidates [list $a $b]
        if {$m1 != $m2} {
            lappend candidates [expr {($c2 - $c1) / ($m1 - $m2)}]
        }
        if {$floor != inf} {
            if {$m1 != 0} {
                lappend candidates [expr {($floor - $c1) / $m1}]
            }
            if {$m2 != 0} {
                lappend candidates [expr {($floor - $c2) / $m2}]
            }
        }
        foreach t $candidates {
            if {$t < $a || $t > $b} {
                continue
            }
            set h [expr {min($c1 + $m1 * $t, $c2 + $m2 * $t, $floor)}]
            if {$h > $best} {
                set best $h
            }
        }
    }
    return $best
}

# the waveform of one screened pair, checked against its peak
proc stress::wave {files index peak} {
    set wave [stress::wave_file $files $index]
    set data [wrdata::load $wave]
    if {[dict get $data pairs] != 1} {
        error "$wave: [dict get $data pairs] vectors where one is expected"
    }
    lassign [wrdata::vector $data 1] times values
    set largest 0.0
    foreach v $values {
        set largest [expr {max($largest, abs($v))}]
    }
    if {abs($largest - $peak) > 1e-3 + 1e-4 * $peak} {
        error "$wave: peaks at $largest V where the peaks file gives $peak V"
    }
    return [list $times $values]
}

proc stress::report {fragment window} {
    variable terminal_pairs
    set files [stress::files $fragment]
    set map [stress::read_map [dict get $files map]]
    set screen [dict get $map screen]
    set pairs [dict get $map pairs]
    set peaks [stress::read_peaks [dict get $files peaks] [dict size $pairs]]

    # figures of each pair; a pair that peaks below the screening level has no waveform, and
    # its peak stands for its sustained value, which can only be lower
    set figures [dict create]
    set bounds {}
    dict for {key index} $pairs {
        if {![dict exists $peaks $index]} {
            error "[dict get $files peaks]: no figures for pair $index ([join $key { and }])"
        }
        lassign [dict get $peaks $index] peak time
        set sustained $peak
        if {$peak > $screen} {
            lassign [stress::wave $files $index $peak] times values
            if {[catch {stress::bound $times $values $window} sustained]} {
                error "[stress::wave_file $files $index]: $sustained"
            }
            lappend bounds [list $index $sustained]
        }
        dict set figures $index [list $peak $time $sustained]
    }

    # exact figures from the highest bound down, until no bound left can reach the best; the
    # pairs left carry their bounds, which are lower than the figure reported
    set best -1.0
    foreach entry [lsort -real -decreasing -index 1 $bounds] {
        lassign $entry index bound
        if {$bound < $best} {
            break
        }
        lassign [stress::wave $files $index [lindex [dict get $figures $index] 0]] times values
        if {[catch {stress::sustained $times $values $window} sustained]} {
            error "[stress::wave_file $files $index]: $sustained"
        }
        dict set figures $index [lreplace [dict get $figures $index] 2 2 $sustained]
        set best [expr {max($best, $sustained)}]
    }

    # worst over devices and terminal pairs, the first in netlist order on a tie
    set max ""
    set peak ""
    foreach device [dict get $map devices] {
        lassign $device name model nodes
        foreach terminal_pair $terminal_pairs {
            lassign $terminal_pair i j label
            set key [lsort [list [lindex $nodes $i] [lindex $nodes $j]]]
            if {[lindex $key 0] eq [lindex $key 1]} {
                continue
            }
            if {![dict exists $pairs $key]} {
                error "[dict get $files map]: $name $label ([join $key { and }]) is not a listed pair"
            }
            lassign [dict get $figures [dict get $pairs $key]] pair_peak pair_time pair_sustained
            if {$max eq "" || $pair_sustained > [lindex $max 0]} {
                set max [list $pair_sustained $name $label]
            }
            if {$peak eq "" || $pair_peak > [lindex $peak 0]} {
                set peak [list $pair_peak $name $label $pair_time]
            }
        }
    }
    if {$max eq ""} {
        error "[dict get $files map]: every device has all four terminals on one node"
    }

    wrdata::report v18_max_v [format %.6g [lindex $max 0]]
    wrdata::report v18_max_device [lindex $max 1]
    wrdata::report v18_max_terminals [lindex $max 2]
    wrdata::report v18_peak_v [format %.6g [lindex $peak 0]]
    wrdata::report v18_peak_device [lindex $peak 1]
    wrdata::report v18_peak_terminals [lindex $peak 2]
    wrdata::report v18_peak_time_us [format %.6g [expr {[lindex $peak 3] * 1e6}]]
}

if {[info script] eq $::argv0} {
    wrdata::main [info script] {
        set usage "usage: stress.tcl script NETLIST OUT.inc ?-screen 1.9? | stress.tcl report OUT.inc ?-window 1e-9?"
        set arguments [lassign $argv command]
        switch -- $command {
            script {
                set options [lassign $arguments netlist fragment]
                if {$fragment eq ""} {
                    error $usage
                }
                set options [wrdata::options $options {screen 1.9}]
                lassign [stress::script $netlist $fragment [wrdata::number $options screen]] devices pairs
                puts "$devices devices, $pairs node pairs"
            }
            report {
                set options [lassign $arguments fragment]
                if {$fragment eq ""} {
                    error $usage
                }
                set options [wrdata::options $options {window 1e-9}]
                set window [wrdata::number $options window]
                if {$window <= 0} {
                    error "-window must be positive"
                }
                stress::report $fragment $window
            }
            default {
                error $usage
            }
        }
    }
}
