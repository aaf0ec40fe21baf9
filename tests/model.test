package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
source [file join $root scripts tankmatch.tcl]

test interpolate-between {linear between the two amplitudes around it} -body {
    list [format %.6f [model::interpolate {{0.5 1.0} {0.8 2.0} {1.1 4.0}} 0.95]] \
        [format %.6f [model::interpolate {{0.5 1.0} {0.8 2.0} {1.1 4.0}} 0.65]]
} -result {3.000000 1.500000}

test interpolate-ends {held at the ends} -body {
    list [model::interpolate {{0.5 1.0} {0.8 2.0}} 0.2] [model::interpolate {{0.5 1.0} {0.8 2.0}} 1.4]
} -result {1.0 2.0}

test block-log-short {a block run with a point missing fails} -body {
    set path [makeFile "point tank1_b0 1 done\npoint tank1_b0 2 done\n" block.log]
    model::check_block_log $path tank1_b0 3
} -match glob -result {*2 of 3 points done}

test block-log-error {an error line fails a block run with every point done} -body {
    set path [makeFile "point sweep_b1 1 done\nError: no such vector\n" block_error.log]
    model::check_block_log $path sweep_b1 1
} -match glob -result {*Error: no such vector}

test block-log-whole {a block run with every point and no error passes} -body {
    set path [makeFile "point load 1 done\npoint load 2 done\n" block_whole.log]
    model::check_block_log $path load 2
} -result {}

test card-line {the card names the model and gives every parameter} -body {
    model::card {l_tank 4.4e-9 kc 7.2e-4}
} -result {.model fagilequad fagilequad_model (l_tank=4.4e-09 kc=0.00072)}

# tanks of 1.00 and 1.02 pF driven at 2.4 GHz
proc tank_file {path c_i c_q} {
    set omega [expr {2.0 * acos(-1.0) * 2.4e9}]
    set out [open $path w]
    puts $out "time v_i v_q i_i i_q"
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {20e-9 + $k * 5e-12}]
        set v_i [expr {sin($omega * $t)}]
        set v_q [expr {-cos($omega * $t)}]
        set i_i [expr {$c_i * $omega * cos($omega * $t)}]
        set i_q [expr {$c_q * $omega * sin($omega * $t)}]
        puts $out "$t $v_i $v_q $i_i $i_q"
    }
    close $out
}

test tank-match-orders {2% apart reads 1.98% whichever tank is larger} -body {
    set a [makeFile {} tanks_a.dat]
    set b [makeFile {} tanks_b.dat]
    tank_file $a 1.00e-12 1.02e-12
    tank_file $b 1.02e-12 1.00e-12
    list [format %.2f [dict get [tank_match $a] mismatch_pct]] [format %.2f [dict get [tank_match $b] mismatch_pct]] \
        [format %.3f [dict get [tank_match $a] f_drive_ghz]]
} -result {1.98 1.98 2.400}

test tank-match-missing {a missing drive file fails} -body {
    tank_match [file join [temporaryDirectory] none.dat]
} -returnCodes error -match glob -result {no waveform file *}

cleanupTests
