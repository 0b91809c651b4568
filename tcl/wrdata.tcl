namespace eval wrdata {}

proc wrdata::slurp {path} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# read an ngspice wrdata file, one time and value pair a vector on every line
proc wrdata::load {path} {
    set text [wrdata::slurp $path]

    # one search of the whole text for a simulator's nan or inf, which string is double accepts
    set bad [regexp -nocase {nan|inf} $text]
    set width -1
    set number 0
    set rows {}
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count]} {
            error "$path:$number: unparsable line"
        }
        foreach field $line {
            if {![string is double -strict $field] || ($bad && [regexp -nocase {nan|inf} $field])} {
                error "$path:$number: unparsable line"
            }
        }
        if {$count == 0 || $count % 2 != 0} {
            error "$path:$number: odd number of columns"
        }
        if {$width < 0} {
            set width $count
        } elseif {$count != $width} {
            error "$path:$number: $count columns where the file has $width"
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two data lines"
    }

    set pairs [expr {$width / 2}]
    set times [lrepeat $pairs {}]
    set values [lrepeat $pairs {}]
    for {set k 0} {$k < $pairs} {incr k} {
        set times_k {}
        set values_k {}
        foreach row $rows {
            lappend times_k [lindex $row [expr {2 * $k}]]
            lappend values_k [lindex $row [expr {2 * $k + 1}]]
        }
        lset times $k $times_k
        lset values $k $values_k
    }
    return [dict create path $path pairs $pairs times $times values $values]
}

# one vector as {times values}, counted from 1 in the order written
proc wrdata::vector {data index} {
    set pairs [dict get $data pairs]
    if {![string is integer -strict $index] || $index < 1 || $index > $pairs} {
        error "[dict get $data path]: no column $index (the file has $pairs vectors)"
    }
    set k [expr {$index - 1}]
    return [list [lindex [dict get $data times] $k] [lindex [dict get $data values] $k]]
}

# rising crossings of a threshold, interpolated
proc wrdata::rising {vector threshold} {
    lassign $vector times values
    set edges {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$previous_v < $threshold && $v >= $threshold} {
            lappend edges [expr {$previous_t + ($threshold - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $edges
}

proc wrdata::falling {vector threshold} {
    lassign $vector times values
    set inverted {}
    foreach v $values {
        lappend inverted [expr {-$v}]
    }
    return [wrdata::rising [list $times $inverted] [expr {-$threshold}]]
}

# values at increasing times, interpolated
proc wrdata::sample {vector instants} {
    lassign $vector times values
    set last [expr {[llength $times] - 1}]
    set i 0
    set result {}
    foreach t $instants {
        if {$t < [lindex $times 0] || $t > [lindex $times end]} {
            error "sample at $t s lies outside the data"
        }
        while {$i < $last - 1 && [lindex $times [expr {$i + 1}]] < $t} {
            incr i
        }
        set t0 [lindex $times $i]
        set t1 [lindex $times [expr {$i + 1}]]
        set v0 [lindex $values $i]
        set v1 [lindex $values [expr {$i + 1}]]
        if {$t1 == $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# the bit registered at each listed clock edge, read half a cycle after it
proc wrdata::bits {clock_edges bit threshold} {
    set instants {}
    foreach edge [lrange $clock_edges 0 end-1] next [lrange $clock_edges 1 end] {
        lappend instants [expr {0.5 * ($edge + $next)}]
    }
    set result {}
    foreach v [wrdata::sample $bit $instants] {
        lappend result [expr {$v >= $threshold ? 1 : 0}]
    }
    return $result
}

# first element of a sorted list after a time, as an index, or -1
proc wrdata::first_after {sorted t} {
    set i 0
    foreach x $sorted {
        if {$x > $t} {
            return $i
        }
        incr i
    }
    return -1
}

# -name value options, with defaults; a default of {} marks a required option
proc wrdata::options {arguments defaults} {
    if {[llength $arguments] % 2 != 0} {
        error "options come as -name value pairs"
    }
    set result {}
    foreach {name value} $arguments {
        set key [string range $name 1 end]
        if {[string index $name 0] ne "-" || ![dict exists $defaults $key]} {
            error "unknown option $name"
        }
        dict set result $key $value
    }
    dict for {key value} $defaults {
        if {![dict exists $result $key]} {
            if {$value eq ""} {
                error "option -$key is required"
            }
            dict set result $key $value
        }
    }
    return $result
}

proc wrdata::number {options key} {
    set value [dict get $options $key]
    if {![string is double -strict $value]} {
        error "-$key must be a number, not '$value'"
    }
    return $value
}

proc wrdata::count {options key} {
    set value [dict get $options $key]
    if {![string is integer -strict $value] || $value < 1} {
        error "-$key must be a positive integer, not '$value'"
    }
    return $value
}

proc wrdata::report {name value} {
    puts "$name = $value"
}

# run a script body, turning any error into a message and exit status 1
proc wrdata::main {script body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "[file tail $script]: $message"
        exit 1
    }
}
