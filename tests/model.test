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
    model::card {l_tank 4.4e-9 kc0_0 7.2e-4 kc0_2 -1.5e-3}
} -result {.model fagilequad fagilequad_model (l_tank=4.4e-09 kc0_0=0.00072 kc0_2=-0.0015)}

test in-phase-points {the coupling's vtunes are copied in phase at their own swing and frequency} -body {
    model::in_phase_points {{0.0 0.91 90 2.62e9} {0.2 0.95 90 2.58e9} {0.6 1.02 90 2.51e9} {1.2 1.10 90 2.44e9}}
} -result {{0.0 0.91 0 2.62e9} {0.6 1.02 0 2.51e9} {1.2 1.10 0 2.44e9}}

test in-phase-missing {a pass without a coupling vtune fails} -body {
    model::in_phase_points {{0.0 0.91 90 2.62e9} {0.6 1.02 90 2.51e9}}
} -returnCodes error -result {no tank point at vtune 1.2 V for the coupling}

test point-coupling-sign {more gain in quadrature is a positive coupling, more in phase a negative one} -body {
    set quadrature {-9e-3 1e-12 0.8 -9e-3 1e-12 0.8}
    set in_phase {-8e-3 1e-12 0.8 -8e-3 1e-12 0.8}
    list [format %.6g [model::point_coupling $quadrature $in_phase]] \
        [format %.6g [model::point_coupling $in_phase $quadrature]]
} -result {0.003125 -0.003125}

test coupling-names {one figure name a band and vtune, with no dot in it} -body {
    list [model::coupling_name 0 0.0] [model::coupling_name 1 0.6] [model::coupling_name 1 1.2]
} -result {coupling_b0_v0_s_per_v2 coupling_b1_v0p6_s_per_v2 coupling_b1_v1p2_s_per_v2}

# both tanks driven with a phase lag, each a conductance in parallel with 1 pF
proc point_file {path amplitude lag g_i g_q} {
    set omega [expr {2.0 * acos(-1.0) * 2.4e9}]
    set phase [expr {acos(-1.0) * $lag / 180.0}]
    set out [open $path w]
    puts $out "time v_i v_q i_i i_q"
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {20e-9 + $k * 5e-12}]
        set v_i [expr {$amplitude * sin($omega * $t)}]
        set v_q [expr {$amplitude * sin($omega * $t - $phase)}]
        set i_i [expr {$g_i * $v_i + 1e-12 * $amplitude * $omega * cos($omega * $t)}]
        set i_q [expr {$g_q * $v_q + 1e-12 * $amplitude * $omega * cos($omega * $t - $phase)}]
        puts $out "$t $v_i $v_q $i_i $i_q"
    }
    close $out
}

# a second pass of three tank points and their three in-phase copies:
# coupling 3.125 mS/V2 at vtune 0, 0 at 0.6 V and -1.5625 mS/V2 at 1.2 V
proc coupling_pass {folder} {
    set points {{0.0 0.8 90 2.4e9} {0.6 0.8 90 2.4e9} {1.2 0.8 90 2.4e9}}
    foreach k {1 2 3} g_quadrature {-9e-3 -8e-3 -7.5e-3} g_in_phase {-8e-3 -8e-3 -8e-3} {
        point_file [file join $folder pass_$k.dat] 0.8 90 $g_quadrature $g_quadrature
        point_file [file join $folder pass_[expr {$k + 3}].dat] 0.8 0 $g_in_phase $g_in_phase
    }
    return $points
}

test band-couplings {each coupling point reads its own file pair} -body {
    set folder [makeDirectory couplings]
    set points [coupling_pass $folder]
    lmap {vtune value} [model::band_couplings $folder pass $points] {
        list $vtune [format %.4f [expr {$value * 1e3}]]
    }
} -result {{0.0 3.1250} {0.6 0.0000} {1.2 -1.5625}}

test band-couplings-missing {a missing in-phase file fails} -body {
    set folder [makeDirectory couplings_short]
    set points [coupling_pass $folder]
    file delete [file join $folder pass_6.dat]
    model::band_couplings $folder pass $points
} -returnCodes error -match glob -result {no waveform file *pass_6.dat}

test band-couplings-garbled {a garbled in-phase file fails} -body {
    set folder [makeDirectory couplings_garbled]
    set points [coupling_pass $folder]
    set out [open [file join $folder pass_5.dat] w]
    puts $out "time v_i v_q i_i i_q\n1e-9 0.1 0.2 0.1 --"
    close $out
    model::band_couplings $folder pass $points
} -returnCodes error -match glob -result {line 2 of *pass_5.dat: '--' is not a number}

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
