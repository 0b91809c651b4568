source [file join [file dirname [info script]] wrdata.tcl]

namespace eval profile {}

# a spice number with an optional scale suffix, in seconds
proc profile::seconds {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?$} $text -> mantissa suffix]} {
        set scale 1
        if {$suffix ne ""} {
            set scale [dict get $scales [string tolower $suffix]]
        }
        return [expr {$mantissa * $scale}]
    }
    error "not a time: '$text'"
}

# the deck with its transient ending at the later instant and rusage at both
proc profile::copy {text from to} {
    set first [profile::seconds $from]
    set second [profile::seconds $to]
    if {$first <= 0 || $second <= $first} {
        error "the instants must satisfy 0 < $from < $to"
    }

    set lines {}
    set tran 0
    set inside 0
    set stopped 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.tran\s} $line] && !$inside} {
            set fields [regexp -all -inline {\{[^\}]*\}|\S+} $line]
            if {[llength $fields] < 3} {
                error "the .tran card has no stop time: $line"
            }
            lset fields 2 $second
            lappend lines [join $fields " "]
            incr tran
            continue
        }
        if {[regexp -nocase {^\.control\y} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.endc\y} $line]} {
            set inside 0
        }
        if {$inside && !$stopped && [regexp -nocase {^\s*run\s*$} $line]} {
            lappend lines "stop when time = $first" run
            foreach mark {1 2} {
                if {$mark == 2} {
                    lappend lines resume
                }
                lappend lines {let profile_time = time[length(time) - 1]} \
                    {echo "profile_mark = $&profile_time"} "rusage all"
            }
            set stopped 1
            continue
        }
        lappend lines $line
    }
    if {$tran != 1} {
        error "the deck has $tran .tran cards, where one is needed"
    }
    if {!$stopped} {
        error "the deck's control block has no run command"
    }
    return [join $lines \n]
}

# one {time cpu accepted rejected iterations} for each mark, in the order found
proc profile::blocks {text source} {
    set keys {
        cpu {^\s*Transient analysis time\s*=\s*(\S+)\s*$}
        accepted {^\s*Accepted timepoints\s*=\s*(\S+)\s*$}
        rejected {^\s*Rejected timepoints\s*=\s*(\S+)\s*$}
        iterations {^\s*Transient iterations\s*=\s*(\S+)\s*$}
    }
    set blocks {}
    set current {}
    foreach line [split $text \n] {
        if {[regexp {^\s*profile_mark\s*=\s*(\S+)\s*$} $line -> time]} {
            if {[dict size $current] > 0} {
                lappend blocks $current
            }
            if {![string is double -strict $time]} {
                error "$source: unreadable mark '$time'"
            }
            set current [dict create time $time]
            continue
        }
        if {[dict size $current] == 0} {
            continue
        }
        foreach {key pattern} $keys {
            if {[regexp $pattern $line -> value]} {
                if {[dict exists $current $key]} {
                    error "$source: two values of $key after the mark at [dict get $current time] s"
                }
                if {![string is double -strict $value] || $value < 0} {
                    error "$source: unreadable $key '$value'"
                }
                dict set current $key $value
            }
        }
    }
    if {[dict size $current] > 0} {
        lappend blocks $current
    }
    foreach block $blocks {
        foreach {key pattern} $keys {
            if {![dict exists $block $key]} {
                error "$source: no $key after the mark at [dict get $block time] s"
            }
        }
    }
    return $blocks
}

proc profile::earlier {a b} {
    expr {[dict get $a time] < [dict get $b time] ? -1 : [dict get $a time] > [dict get $b time] ? 1 : 0}
}

# rates over the stretch between the two marks, whichever comes first in the logs
proc profile::figures {blocks cycle} {
    if {[llength $blocks] != 2} {
        error "[llength $blocks] marks where two are needed"
    }
    lassign [lsort -command profile::earlier $blocks] early late
    set span [expr {[dict get $late time] - [dict get $early time]}]
    if {$span <= 0} {
        error "both marks are at [dict get $early time] s"
    }
    foreach key {cpu accepted rejected iterations} {
        set delta($key) [expr {[dict get $late $key] - [dict get $early $key]}]
        if {$delta($key) < 0} {
            error "$key falls from [dict get $early $key] to [dict get $late $key] over the stretch"
        }
    }
    set microseconds [expr {$span * 1e6}]
    set cycles [expr {$span / $cycle}]
    return [dict create \
        from_us [expr {[dict get $early time] * 1e6}] \
        to_us [expr {[dict get $late time] * 1e6}] \
        cpu_s_per_us [expr {$delta(cpu) / $microseconds}] \
        accepted_per_cycle [expr {$delta(accepted) / $cycles}] \
        rejected_per_cycle [expr {$delta(rejected) / $cycles}] \
        newton_per_us [expr {$delta(iterations) / $microseconds}]]
}

proc profile::report {paths cycle} {
    set blocks {}
    foreach path $paths {
        lappend blocks {*}[profile::blocks [wrdata::slurp $path] $path]
    }
    dict for {name value} [profile::figures $blocks $cycle] {
        wrdata::report $name [format %.4g $value]
    }
}

# signoff writes the deck into its run folder, and the copy runs beside it
proc profile::run {options} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set bench [dict get $options bench]
    set out [file normalize [dict get $options out]]
    if {$out eq [file normalize $root]} {
        error "-out must name a folder of its own"
    }
    file delete -force $out
    file mkdir $out

    set command [list signoff sim [dict get $options config] $bench --corner [dict get $options corner] \
        --out [file join $out signoff] -j 1]
    foreach setting [dict get $options at] {
        lappend command --at $setting
    }
    puts "running: $command"
    set status [catch {exec {*}$command >& [file join $out signoff.log]}]
    set decks [lsort [glob -nocomplain [file join $out signoff spec $bench * run.sp]]]
    if {[llength $decks] == 0} {
        error "signoff left no deck of $bench (exit status $status); see [file join $out signoff.log]"
    }
    set deck [lindex $decks 0]
    set folder [file dirname $deck]
    puts "deck: $deck"

    set copy [file join $folder profile.sp]
    set chan [open $copy w]
    puts $chan [profile::copy [wrdata::slurp $deck] [dict get $options from] [dict get $options to]]
    close $chan

    set log [file join $folder profile.log]
    puts "running: ngspice -b $copy"
    set here [pwd]
    cd $folder
    set ::env(SPICE_USERINIT_DIR) [file join $out signoff spice]
    set status [catch {exec ngspice -b profile.sp >& profile.log}]
    cd $here
    puts "log: $log (exit status $status)"
    profile::report [list $log] [profile::seconds [dict get $options cycle]]
}

wrdata::main [info script] {
    set arguments [lassign $argv action]
    switch -- $action {
        deck {
            lassign $arguments path from to
            if {[llength $arguments] != 3} {
                error "usage: profile.tcl deck RUN.sp FROM TO"
            }
            puts [profile::copy [wrdata::slurp $path] $from $to]
        }
        report {
            set paths {}
            set cycle 500n
            while {[llength $arguments] > 0} {
                set arguments [lassign $arguments word]
                if {$word eq "-cycle"} {
                    set arguments [lassign $arguments cycle]
                } else {
                    lappend paths $word
                }
            }
            if {[llength $paths] < 1 || [llength $paths] > 2} {
                error "usage: profile.tcl report LOG ?LOG? ?-cycle 500n?"
            }
            profile::report $paths [profile::seconds $cycle]
        }
        run {
            set options [wrdata::options $arguments {config {} bench {} corner tt from {} to {} out {} at "" cycle 500n}]
            profile::run $options
        }
        default {
            error "usage: profile.tcl deck|report|run ..."
        }
    }
}
