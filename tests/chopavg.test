source [file join [file dirname [info script]] helpers.tcl]

set a [file join $cases chopavg_a.txt]
set b [file join $cases chopavg_b.txt]
set common {-vdd 1.8 -periods 4}

# The four periods from the rising edge at 0.3 us average 1 mV. The difference is 5 mV before
# that edge and -5 mV (a) or +5 mV (b) from 4.3 us, so falling edges or a fifth period move the
# average.

test chopavg-1.1 {known average and input-referred offset} -body {
    set result [measure chopavg $a {*}$common -gain 10]
    list [near [figure $result avg_v] 1e-3 5e-6] [near [figure $result vos_abs_uv] 100.0 0.5]
} -result {1 1}

test chopavg-1.2 {swapped outputs give a negative average and the same magnitude} -body {
    set result [measure chopavg $a {*}$common -gain 10 -outp 3 -outn 2]
    list [near [figure $result avg_v] -1e-3 5e-6] [near [figure $result vos_abs_uv] 100.0 0.5]
} -result {1 1}

test chopavg-1.3 {later start takes the negative tail} -body {
    near [figure [measure chopavg $a {*}$common -after 1e-6] avg_v] -0.5e-3 5e-6
} -result 1

test chopavg-1.4 {later start takes the positive tail} -body {
    near [figure [measure chopavg $b {*}$common -after 1e-6] avg_v] 2e-3 5e-6
} -result 1

test chopavg-1.5 {no gain, no input-referred figure} -body {
    lassign [measure chopavg $a {*}$common] status output
    list $status [string match *vos_abs_uv* $output]
} -result {0 0}

test chopavg-2.1 {missing file fails} -body {
    failed [measure chopavg [file join $cases absent.txt] {*}$common]
} -result 1

test chopavg-2.2 {missing column fails} -body {
    failed [measure chopavg $a {*}$common -outn 4]
} -result 1

test chopavg-2.3 {garbled number fails} -body {
    failed [measure chopavg [file join $cases garbled.txt] -vdd 1.8 -periods 1]
} -result 1

test chopavg-2.4 {short line fails} -body {
    failed [measure chopavg [file join $cases ragged.txt] -vdd 1.8 -periods 1]
} -result 1

test chopavg-2.5 {too few periods fails} -body {
    failed [measure chopavg $a {*}$common -periods 6]
} -result 1

cleanupTests
