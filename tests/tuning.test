package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts tuning.tcl]

# a run log as ngspice leaves it, with a done line for each point given
proc write_log {path band vtunes {extra ""}} {
    set out [open $path w]
    puts $out "Circuit: fagilequad tuning curve, band $band"
    foreach vtune $vtunes {
        puts $out "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
        puts $out "point band $band vtune $vtune done"
    }
    puts -nonewline $out $extra
    close $out
}

set folder [makeDirectory tuning_logs]
set all {0.0 0.2 0.4 0.6 0.8 1.0 1.2}

test whole-run {a log with all seven points of its band and no error passes} -body {
    write_log [file join $folder b1.log] 1 $all
    tuning::check_log [file join $folder b1.log] 1
} -result {}

test short-run {a run that stopped after six points fails} -body {
    write_log [file join $folder b0.log] 0 [lrange $all 0 5]
    tuning::check_log [file join $folder b0.log] 0
} -match glob -result {*6 of 7 points done}

test other-band {the points of the other band do not count for this one} -body {
    write_log [file join $folder swap.log] 1 $all
    tuning::check_log [file join $folder swap.log] 0
} -match glob -result {*0 of 7 points done}

test error-line {an ngspice error fails the run even with every point done} -body {
    write_log [file join $folder err.log] 0 $all "Error: no such vector lo_ip\n"
    tuning::check_log [file join $folder err.log] 0
} -match glob -result {*Error: no such vector lo_ip}

test missing-log {a run that left no log fails} -body {
    tuning::check_log [file join $folder none.log] 0
} -match glob -result {no log *none.log}

test deck-lines {the deck of a band includes the header, the cells, the top level and the body, and sets the band} -body {
    set path [tuning::deck $folder 1 /h/header.spice /h/cells.spice /r]
    set in [open $path r]
    set text [read $in]
    close $in
    list [regexp -line {^\.include "/h/header\.spice"$} $text] \
        [regexp -line {^\.include "/h/cells\.spice"$} $text] \
        [regexp -line {^\.include "/r/spice/fagilequad\.spice"$} $text] \
        [regexp -line {^\.param band=1$} $text] [regexp -line {^set band_value = 1$} $text] \
        [regexp -line {^\.include "/r/benches/tuning_band\.spice"$} $text]
} -result {1 1 1 1 1 1}

cleanupTests
