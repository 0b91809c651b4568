set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach suite [lsort [glob -directory $here *.test]] {
    catch {exec [info nameofexecutable] $suite 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $suite]: no summary"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
