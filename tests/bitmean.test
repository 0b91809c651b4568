source [file join [file dirname [info script]] helpers.tcl]

set a [file join $cases bitmean_a.txt]
set b [file join $cases bitmean_b.txt]
set common {-vdd 1.8 -vsense 0.02 -cycles 16}

# The window after the first MRST fall holds 12 ones in (a) and 4 in (b), and the one after the
# second fall the reverse. The bit of edge 4 is 0 and that of edge 20 is 1, so a bit read at its
# own edge, or on falling edges, gives 11 ones.

test bitmean-1.1 {known mean, ones and error} -body {
    set result [measure bitmean $a {*}$common]
    list [figure $result mean] [figure $result ones] [near [figure $result err_pct_fs] 32.0 1e-6]
} -result {0.75 12 1}

test bitmean-1.2 {error is negative when vsense exceeds the reading} -body {
    near [figure [measure bitmean $a -vdd 1.8 -vsense 0.05 -cycles 16] err_pct_fs] -28.0 1e-6
} -result 1

test bitmean-1.3 {inverted bitstream reads below half scale} -body {
    set result [measure bitmean $a {*}$common -bit 4]
    list [figure $result ones] [near [figure $result err_pct_fs] -112.0 1e-6]
} -result {4 1}

test bitmean-1.4 {first MRST fall is taken, higher window first} -body {
    figure [measure bitmean $a {*}$common] ones
} -result 12

test bitmean-1.5 {first MRST fall is taken, lower window first} -body {
    figure [measure bitmean $b {*}$common] ones
} -result 4

test bitmean-1.6 {-after selects the second window in both orders} -body {
    list [figure [measure bitmean $a {*}$common -after 5e-6] ones] \
        [figure [measure bitmean $b {*}$common -after 5e-6] ones]
} -result {4 12}

test bitmean-2.1 {missing file fails} -body {
    failed [measure bitmean [file join $cases absent.txt] {*}$common]
} -result 1

test bitmean-2.2 {missing column fails} -body {
    failed [measure bitmean $a {*}$common -bit 5]
} -result 1

test bitmean-2.3 {garbled number fails} -body {
    failed [measure bitmean [file join $cases garbled.txt] {*}$common -cycles 1]
} -result 1

test bitmean-2.4 {short line fails} -body {
    failed [measure bitmean [file join $cases ragged.txt] {*}$common -cycles 1]
} -result 1

test bitmean-2.5 {a simulator's nan fails} -body {
    failed [measure bitmean [file join $cases nan.txt] {*}$common -cycles 1]
} -result 1

test bitmean-2.6 {too few cycles after MRST fails} -body {
    failed [measure bitmean $a {*}$common -cycles 40]
} -result 1

test bitmean-2.7 {missing vsense fails} -body {
    failed [measure bitmean $a -vdd 1.8 -cycles 16]
} -result 1

cleanupTests
