package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl subckt.tcl]

set cases [file join [file dirname [info script]] cases]

proc read_case {name} {
    set fh [open [file join $::cases $name] r]
    set text [read $fh]
    close $fh
    return $text
}

test subckt-header {the header and its continuation become live lines} -body {
    set lines [split [subckt_fix [read_case subckt_raw.spice]] \n]
    list [lindex $lines 1] [lindex $lines 2]
} -result [list {.subckt brs_demo A B C D E F G H I J K L M N O P Q R S T U V W X Y Z AA AB AC AD AE AF AG AH AI AJ} {+ AK AL VDD VSS}]

test subckt-body {device continuations and comments after the header stay as they are} -body {
    set lines [split [subckt_fix [read_case subckt_raw.spice]] \n]
    list [lindex $lines 5] [lindex $lines 6]
} -result [list {+ m=1} {*+ not a header line}]

test subckt-ends {.ends is restored and .end dropped} -body {
    set text [subckt_fix [read_case subckt_raw.spice]]
    list [regexp -line {^\.ends$} $text] [regexp -line {^\.end$} $text]
} -result {1 0}

test subckt-no-header {a netlist without a commented header fails} -body {
    subckt_fix "XM1 A B VSS VSS nfet\n**.ends\n.end\n"
} -returnCodes error -result {no commented .subckt header}

test subckt-no-ends {a netlist cut short fails} -body {
    subckt_fix "**.subckt brs_demo A B\nXM1 A B VSS VSS nfet\n"
} -returnCodes error -result {expected one commented .ends, found 0}

test subckt-case {a net that differs from a port only in case fails} -body {
    subckt_fix "**.subckt brs_demo P2 VDD VSS\nXM1 p2 A VSS VSS nfet W=1\n**.ends\n.end\n"
} -returnCodes error -result {nets P2 and p2 differ only in case in brs_demo}

test subckt-case-inner {two inner nets that differ only in case fail, in either order} -body {
    list [catch {subckt_fix "**.subckt brs_demo A\nXM1 run A VSS VSS nfet\nXM2 RUN A VSS VSS nfet\n**.ends\n"} a] $a \
        [catch {subckt_fix "**.subckt brs_demo A\nXM1 RUN A VSS VSS nfet\nXM2 run A VSS VSS nfet\n**.ends\n"} b] $b
} -result {1 {nets run and RUN differ only in case in brs_demo} 1 {nets RUN and run differ only in case in brs_demo}}

test subckt-case-params {parameters and quoted expressions are not nets} -body {
    catch {subckt_fix "**.subckt brs_demo A\nXM1 A A VSS VSS nfet w=1 W=1 ad='W * 0.29' as='w * 0.29'\n**.ends\n"}
} -result 0

test subckt-missing-file {a missing netlist fails and leaves no output} -body {
    set target [makeFile {} subckt_out.spice]
    set code [catch {exec [info nameofexecutable] [file join [file dirname [info script]] .. tcl subckt.tcl] \
        [file join $::cases no_such.spice] $target} message]
    list $code [file exists $target] [string match {*no such file*} $message]
} -result {1 0 1}

cleanupTests
