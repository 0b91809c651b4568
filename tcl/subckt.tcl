# xschem writes a top-level cell with its .subckt header and .ends as comments and closes the
# netlist with .end; turn that into a plain subcircuit that a deck can include

proc subckt_fix {text} {
    set out {}
    set header 0
    set ends 0
    foreach line [split $text \n] {
        if {[string match {\*\*.subckt *} $line]} {
            lappend out [string range $line 2 end]
            set header 1
            continue
        }
        if {$header == 1 && [string match {\*+*} $line]} {
            lappend out [string range $line 1 end]
            continue
        }
        if {$header == 1} {
            set header 2
        }
        if {$line eq "**.ends"} {
            lappend out .ends
            incr ends
            continue
        }
        if {$line eq ".end"} {
            continue
        }
        lappend out $line
    }
    if {$header == 0} {
        error "no commented .subckt header"
    }
    if {$ends != 1} {
        error "expected one commented .ends, found $ends"
    }
    set fixed [join $out \n]
    subckt_case_check $fixed
    return $fixed
}

# ngspice folds node names to lower case, so a net whose name differs from a port's only in case
# silently shorts to it
proc subckt_case_check {text} {
    set devices {}
    foreach line [split $text \n] {
        if {[string match {+*} $line] && [llength $devices]} {
            lset devices end "[lindex $devices end] [string range $line 1 end]"
        } elseif {![string match {\**} $line] && [string trim $line] ne {}} {
            lappend devices $line
        }
    }
    set cell {}
    foreach device $devices {
        regsub -all {'[^']*'|"[^"]*"} $device {} device
        set words [regexp -all -inline {\S+} $device]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set cell [lindex $words 1]
            array unset seen
            set words [lrange $words 2 end]
        } elseif {[string match .* [lindex $words 0]]} {
            continue
        } else {
            set words [lrange $words 1 end]
        }
        foreach word $words {
            if {[string first = $word] >= 0} {
                continue
            }
            set key [string tolower $word]
            if {[info exists seen($key)] && $seen($key) ne $word} {
                error "nets $seen($key) and $word differ only in case in $cell"
            }
            set seen($key) $word
        }
    }
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/subckt.tcl RAW OUT"
        exit 2
    }
    lassign $argv raw target
    if {[catch {
        set fh [open $raw r]
        set text [read $fh]
        close $fh
        set fixed [subckt_fix $text]
        set fh [open $target w]
        puts -nonewline $fh $fixed
        close $fh
    } message]} {
        puts stderr "subckt.tcl: $raw: $message"
        file delete -force $target
        exit 1
    }
}
