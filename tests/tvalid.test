source [file join [file dirname [info script]] helpers.tcl]

set a [file join $cases tvalid_a.txt]
set b [file join $cases tvalid_b.txt]
set common {-vdd 1.8 -ideal 0.75 -cycles 8}

# The windows from the frames at 8.75 and 12.75 us are good, the one from 16.75 us holds the wrong
# bit, and every window from 20.75 us on is good. The later rail reaches 90 % at 5.6 us in (a),
# where the rail is last, and at 6.1 us in (b), where the supply is last.

test tvalid-1.1 {rail settles last} -body {
    near [figure [measure tvalid $a {*}$common] t_valid_us] 15.151 0.002
} -result 1

test tvalid-1.2 {supply settles last} -body {
    near [figure [measure tvalid $b {*}$common] t_valid_us] 14.651 0.002
} -result 1

test tvalid-1.3 {inverted bitstream against the inverted mean} -body {
    near [figure [measure tvalid $a -vdd 1.8 -ideal 0.25 -cycles 8 -bit 6] t_valid_us] 15.151 0.002
} -result 1

test tvalid-1.4 {inverted bitstream against the true mean fails} -body {
    failed [measure tvalid $a {*}$common -bit 6]
} -result 1

test tvalid-1.5 {wider tolerance accepts the wrong bit} -body {
    near [figure [measure tvalid $a {*}$common -tolerance 0.2] t_valid_us] 3.151 0.002
} -result 1

test tvalid-1.6 {no valid frame fails} -body {
    failed [measure tvalid $a -vdd 1.8 -ideal 0.5 -cycles 8]
} -result 1

test tvalid-2.1 {missing file fails} -body {
    failed [measure tvalid [file join $cases absent.txt] {*}$common]
} -result 1

test tvalid-2.2 {missing column fails} -body {
    failed [measure tvalid $a {*}$common -frame 7]
} -result 1

test tvalid-2.3 {garbled number fails} -body {
    failed [measure tvalid [file join $cases garbled.txt] {*}$common]
} -result 1

test tvalid-2.4 {short line fails} -body {
    failed [measure tvalid [file join $cases ragged.txt] {*}$common]
} -result 1

cleanupTests
