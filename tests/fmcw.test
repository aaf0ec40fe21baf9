package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts fmcw.tcl]

set pi [expr {acos(-1.0)}]

# a chirp whose frequency is f0 + slope t + curve t^2, sampled every step
proc chirp_file {path f0 slope curve duration step} {
    set out [open $path w]
    puts $out "time i_diff"
    set phase 0.0
    for {set k 0} {$k * $step <= $duration} {incr k} {
        set t [expr {$k * $step}]
        set phase [expr {2.0 * $::pi * ($f0 * $t + 0.5 * $slope * $t * $t + $curve * $t * $t * $t / 3.0)}]
        puts $out "$t [expr {sin($phase)}]"
    }
    close $out
}

test crossings-rising {a 1 GHz sine starting at zero crosses upward at 1, 2, 3 ns, not at the falling ones} -body {
    set path [makeFile {} sine.dat]
    chirp_file $path 1e9 0 0 3.2e-9 5e-12
    lmap t [fmcw::crossings $path] {format %.4f [expr {$t * 1e9}]}
} -result {1.0000 2.0000 3.0000}

test straight-chirp {a straight chirp leaves no residual and gives its slope} -body {
    set path [makeFile {} straight.dat]
    chirp_file $path 2.2e9 40e12 0 1e-6 10e-12
    lassign [fmcw::residuals [fmcw::frequencies [fmcw::crossings $path] 32] 0 1e-6] slope offset residuals
    set summary [fmcw::summary $residuals]
    list [expr {abs($slope - 40e12) < 40e12 * 1e-3}] [expr {[dict get $summary worst] < 50e3}]
} -result {1 1}

test bowed-chirp {a quadratic bow of 1 MHz reads 1/6 MHz worst, at the ends and positive there} -body {
    # f = f0 + s t + c t^2 over 1 us, c t^2 reaching 1 MHz: t^2 - (t - 1/6) is 1/6 at both ends
    set path [makeFile {} bowed.dat]
    chirp_file $path 2.2e9 40e12 1e18 1e-6 10e-12
    lassign [fmcw::residuals [fmcw::frequencies [fmcw::crossings $path] 32] 0 1e-6] slope offset residuals
    set summary [fmcw::summary $residuals]
    list [expr {[dict get $summary worst] > 0.15e6 && [dict get $summary worst] < 0.19e6}] \
        [expr {[lindex $residuals 0 2] > 0}] [expr {[lindex $residuals end 2] > 0}]
} -result {1 1 1}

test falling-chirp {a falling chirp gives a negative slope} -body {
    set path [makeFile {} falling.dat]
    chirp_file $path 2.6e9 -40e12 0 1e-6 10e-12
    lassign [fmcw::residuals [fmcw::frequencies [fmcw::crossings $path] 32] 0 1e-6] slope
    expr {$slope < -39e12 && $slope > -41e12}
} -result 1

test garbled-wave {a garbled line fails} -body {
    set path [makeFile "time i_diff\n0 -0.1\n1e-12 x\n" garbled.dat]
    fmcw::crossings $path
} -returnCodes error -match glob -result {line 3 of * is not two numbers*}

test missing-wave {a missing file fails} -body {
    fmcw::crossings [file join [temporaryDirectory] none.dat]
} -returnCodes error -match glob -result {no waveform file *}

test short-chirp {too few samples in the chirp fails} -body {
    fmcw::residuals {{1e-9 2.4e9} {2e-9 2.41e9}} 0 1e-6
} -returnCodes error -result {2 frequency samples in the chirp, 10 needed}

test missing-card {a run without the model bench's card fails with its path} -body {
    fmcw::corner_card [file join [temporaryDirectory] norun] tt
} -returnCodes error -match glob -result {no model card *model/tt/model_card.spice*}

cleanupTests
