source [file join [file dirname [info script]] helpers.tcl]

set a [file join $cases profile_a.log]
set b [file join $cases profile_b.log]
set run1 [file join $cases profile_run1.log]
set run2 [file join $cases profile_run2.log]
set deck [file join $cases profile_deck.sp]

# From 4 to 12 us the logs give 16 s of one core, 16000 accepted and 1600 rejected time points
# and 72000 Newton iterations. Total iterations, all time points and the total analysis time
# carry other values, so a rate read from the wrong line misses by far more than the tolerance.

test profile-1.1 {known rates over the stretch} -body {
    set result [measure profile report $a]
    list [near [figure $result cpu_s_per_us] 2.0 1e-3] \
        [near [figure $result accepted_per_cycle] 1000 1e-3] \
        [near [figure $result rejected_per_cycle] 100 1e-3] \
        [near [figure $result newton_per_us] 9000 1e-3] \
        [figure $result from_us] [figure $result to_us]
} -result {1 1 1 1 4 12}

test profile-1.2 {a 1 us cycle doubles the time points a cycle and leaves the rest} -body {
    set result [measure profile report $a -cycle 1u]
    list [near [figure $result accepted_per_cycle] 2000 1e-3] \
        [near [figure $result rejected_per_cycle] 200 1e-3] \
        [near [figure $result cpu_s_per_us] 2.0 1e-3]
} -result {1 1 1}

test profile-1.3 {later mark first in the log gives the same rates} -body {
    set result [measure profile report $b]
    list [near [figure $result cpu_s_per_us] 2.0 1e-3] \
        [near [figure $result accepted_per_cycle] 1000 1e-3] \
        [figure $result from_us] [figure $result to_us]
} -result {1 1 4 12}

test profile-1.4 {two runs of different length, in both orders} -body {
    set forward [measure profile report $run1 $run2]
    set backward [measure profile report $run2 $run1]
    list [near [figure $forward newton_per_us] 9000 1e-3] \
        [near [figure $backward newton_per_us] 9000 1e-3] \
        [figure $backward from_us]
} -result {1 1 4}

test profile-2.1 {missing log fails} -body {
    failed [measure profile report [file join $cases absent.log]]
} -result 1

test profile-2.2 {a log without marks fails} -body {
    failed [measure profile report [file join $cases garbled.txt]]
} -result 1

test profile-2.3 {a run that never reached the second mark fails} -body {
    failed [measure profile report [file join $cases profile_short.log]]
} -result 1

test profile-2.4 {a log cut inside its second block fails} -body {
    failed [measure profile report [file join $cases profile_cut.log]]
} -result 1

test profile-2.5 {the same run twice has no stretch and fails} -body {
    failed [measure profile report $run1 $run1]
} -result 1

test profile-3.1 {the copy stops at the first instant and ends at the second} -body {
    lassign [measure profile deck $deck 4u 12u] status text
    list $status \
        [regexp -line {^\.tran 0\.5n 1\.2e-0?5 0 20n uic$} $text] \
        [regexp {stop when time = 4e-0?6\nrun\n} $text] \
        [regexp -all {rusage all} $text] \
        [regexp -all {profile_mark} $text] \
        [regexp {rusage all\nmeas tran vb} $text]
} -result {0 1 1 2 2 1}

test profile-3.2 {instants in the wrong order fail} -body {
    failed [measure profile deck $deck 12u 4u]
} -result 1

test profile-3.3 {a deck without a transient fails} -body {
    failed [measure profile deck [file join $cases subckt_raw.spice] 4u 12u]
} -result 1

cleanupTests
