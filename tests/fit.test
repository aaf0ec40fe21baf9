package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit.tcl]

set pi [expr {acos(-1.0)}]

# samples of a cos(w t + phase) at a fixed step
proc sampled {amplitude frequency phase from to step} {
    set times {}
    set values {}
    for {set k 0} {$from + $k * $step <= $to + 1e-18} {incr k} {
        set time [expr {$from + $k * $step}]
        lappend times $time
        lappend values [expr {$amplitude * cos(2.0 * $::pi * $frequency * $time + $phase)}]
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test fundamental-cosine {a cosine of 0.8 V reads as the phasor 0.8 + 0j} -body {
    lassign [sampled 0.8 2.4e9 0.0 20e-9 30e-9 5e-12] times values
    lassign [fit::fundamental $times $values 2.4e9 20] re im
    list [near $re 0.8 1e-3] [near $im 0.0 1e-3]
} -result {1 1}

test fundamental-lead {a wave 90 degrees ahead reads as +j, not -j} -body {
    lassign [sampled 0.5 2.4e9 [expr {$pi / 2}] 20e-9 30e-9 5e-12] times values
    lassign [fit::fundamental $times $values 2.4e9 20] re im
    list [near $re 0.0 1e-3] [near $im 0.5 1e-3]
} -result {1 1}

test fundamental-short {a waveform shorter than the periods asked fails} -body {
    lassign [sampled 0.5 2.4e9 0.0 20e-9 22e-9 5e-12] times values
    fit::fundamental $times $values 2.4e9 20
} -returnCodes error -result {the waveform is shorter than 20 periods}

test admittance-capacitor {the current of 1 pF leads by 90 degrees and reads 1 pF, no conductance} -body {
    set omega [expr {2.0 * $pi * 2.4e9}]
    lassign [fit::admittance {0.8 0.0} [list 0.0 [expr {$omega * 1e-12 * 0.8}]] 2.4e9] g c amplitude
    list [near $g 0.0 1e-9] [near $c 1e-12 1e-16] [near $amplitude 0.8 1e-12]
} -result {1 1 1}

test admittance-negative {a current against the voltage is a negative conductance} -body {
    lassign [fit::admittance {0.0 0.5} {0.0 -0.004} 2.4e9] g c
    list [near $g -0.008 1e-12] [near $c 0.0 1e-20]
} -result {1 1}

test admittance-no-drive {no drive voltage fails} -body {
    fit::admittance {0.0 0.0} {1.0 0.0} 2.4e9
} -returnCodes error -result {no drive voltage}

# a driven point file: tank i a 1 pF capacitor with -5 mS, tank q 2 pF with +1 mS
proc driven_file {path} {
    set omega [expr {2.0 * $::pi * 2.4e9}]
    set out [open $path w]
    puts $out "time v_i v_q i_i i_q"
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {20e-9 + $k * 5e-12}]
        set v_i [expr {0.8 * sin($omega * $t)}]
        set v_q [expr {0.8 * sin($omega * $t - $::pi / 2)}]
        set i_i [expr {-5e-3 * $v_i + 1e-12 * 0.8 * $omega * cos($omega * $t)}]
        set i_q [expr {1e-3 * $v_q + 2e-12 * 0.8 * $omega * cos($omega * $t - $::pi / 2)}]
        puts $out "$t $v_i $v_q $i_i $i_q"
    }
    close $out
}

test driven-point {both tanks of a driven file, each its own capacitance and conductance} -body {
    set path [makeFile {} driven.dat]
    driven_file $path
    lassign [fit::driven_point $path 2.4e9] g_i c_i amp_i g_q c_q amp_q
    list [near $g_i -5e-3 1e-5] [near $c_i 1e-12 2e-15] [near $amp_i 0.8 1e-3] \
        [near $g_q 1e-3 1e-5] [near $c_q 2e-12 4e-15] [near $amp_q 0.8 1e-3]
} -result {1 1 1 1 1 1}

test driven-missing {a missing point file fails} -body {
    fit::driven_point [file join [temporaryDirectory] none.dat] 2.4e9
} -returnCodes error -match glob -result {no waveform file *none.dat}

test driven-garbled {a garbled point file fails} -body {
    set path [makeFile "time v_i v_q i_i i_q\n1e-9 0.1 0.2 nan? 0.1\n" garbled.dat]
    fit::driven_point $path 2.4e9
} -returnCodes error -match glob -result {line 2 of *: 'nan?' is not a number}

test polynomial-cubic {a cubic is recovered from seven points} -body {
    set xs {-0.6 -0.4 -0.2 0.0 0.2 0.4 0.6}
    set ys {}
    foreach x $xs {
        lappend ys [expr {1e-12 - 0.3e-12 * $x + 0.05e-12 * $x * $x + 0.2e-12 * $x * $x * $x}]
    }
    set result {}
    foreach coefficient [fit::polynomial $xs $ys 4] expected {1e-12 -0.3e-12 0.05e-12 0.2e-12 0.0} {
        lappend result [near $coefficient $expected 1e-20]
    }
    set result
} -result {1 1 1 1 1}

test polynomial-few {fewer points than terms fails} -body {
    fit::polynomial {0 1 2} {1 2 3} 4
} -returnCodes error -result {3 points for a polynomial of order 4}

test conductance-amplitude {g = -8 mS + 4 mS/V2 A^2 with 3 mS of loss settles at 0.79 V} -body {
    set amplitudes {0.5 0.8 1.1}
    set gs {}
    foreach a $amplitudes {
        lappend gs [expr {-8e-3 + 4e-3 * $a * $a}]
    }
    lassign [fit::conductance $amplitudes $gs] g_zero g_square
    list [near $g_zero -8e-3 1e-9] [near $g_square 4e-3 1e-9] \
        [near [fit::amplitude $g_zero $g_square 3e-3] [expr {sqrt(5.0 / 4.0)}] 1e-6]
} -result {1 1 1}

test amplitude-no-gain {a tank with no negative conductance has no amplitude} -body {
    fit::amplitude -2e-3 4e-3 3e-3
} -returnCodes error -match glob -result {no negative conductance at small swing*}

test inductor-values {4.4 nH with 6.77 ohm from its impedance at 2.45 GHz} -body {
    set x [expr {2.0 * $pi * 2.45e9 * 4.4e-9}]
    lassign [fit::inductor [list 6.77 $x] 2.45e9] l r
    list [near $l 4.4e-9 1e-15] [near $r 6.77 1e-12]
} -result {1 1}

test inductor-capacitive {a capacitive reactance is no inductor} -body {
    fit::inductor {6.77 -60.0} 2.45e9
} -returnCodes error -match glob -result {the inductor's reactance is not positive*}

test resonance-loss {the series loss lowers the resonance by 1 - 1/(2 Q^2)} -body {
    set f0 [expr {1.0 / (2.0 * $pi * sqrt(4.4e-9 * 1e-12))}]
    set r [expr {2.0 * $pi * $f0 * 4.4e-9 / 10.0}]
    near [expr {[fit::resonance 4.4e-9 $r 1e-12] / $f0}] [expr {sqrt(1.0 - 0.01)}] 1e-9
} -result 1

test coupling-sign {more gain at quadrature than in phase is a positive coupling} -body {
    list [near [fit::coupling -9e-3 -8e-3 0.8] [expr {2e-3 / 0.64}] 1e-12] \
        [expr {[fit::coupling -7e-3 -8e-3 0.8] < 0}]
} -result {1 1}

test quadratic-through {the quadratic through three points of 3 - 2u + 5u^2 is found in any order} -body {
    set points {}
    foreach u {-0.6 0.0 0.6} {
        lappend points [list $u [expr {3e-3 - 2e-3 * $u + 5e-3 * $u * $u}]]
    }
    set result {}
    foreach order [list $points [lreverse $points] [list [lindex $points 1] [lindex $points 2] [lindex $points 0]]] {
        foreach coefficient [fit::quadratic $order] expected {3e-3 -2e-3 5e-3} {
            lappend result [near $coefficient $expected 1e-15]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1 1}

test quadratic-shared-x {two points at one x fail} -body {
    fit::quadratic {{0.0 1.0} {0.6 2.0} {0.0 3.0}}
} -returnCodes error -match glob -result {the quadratic's points share an x*}

test quadratic-garbled {a point that is no number fails} -body {
    fit::quadratic {{-0.6 1e-3} {0.0 2e-3?} {0.6 1e-3}}
} -returnCodes error -result {'0.0 2e-3?' is no {x y} point}

test quadratic-count {two points are no quadratic} -body {
    fit::quadratic {{-0.6 1e-3} {0.6 1e-3}}
} -returnCodes error -result {2 points for a quadratic through three}

test quadratic-minimum-ends {a rising and a falling line each read their own low end, given either way round} -body {
    lmap line {{1.0 2.0 0.0} {1.0 -3.0 0.0}} {
        list [format %.6f [fit::quadratic_minimum $line -0.6 0.6]] [format %.6f [fit::quadratic_minimum $line 0.6 -0.6]]
    }
} -result {{-0.200000 -0.200000} {-0.800000 -0.800000}}

test quadratic-minimum-vertex {a dip between the ends reads at its vertex, a vertex outside does not count} -body {
    list [format %.6f [fit::quadratic_minimum {1.0 -1.0 2.5} -0.6 0.6]] \
        [format %.6f [fit::quadratic_minimum {1.0 -2.0 1.0} -0.6 0.6]]
} -result {0.900000 0.160000}

test worst-error-orders {the worst point is found whichever comes first} -body {
    list [format %.3f [fit::worst_error {2.40 2.55} {2.41 2.50}]] \
        [format %.3f [fit::worst_error {2.55 2.40} {2.50 2.41}]]
} -result {2.000 2.000}

test worst-error-count {unequal point counts fail} -body {
    fit::worst_error {2.40 2.55} {2.41}
} -returnCodes error -result {2 model points against 1 transistor points}

cleanupTests
