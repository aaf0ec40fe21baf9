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

# the shared transistor points: two bench folders of one run beside a fake
# project root, with the header and cells given as files
proc share_setup {name header_text} {
    set base [makeDirectory share_$name]
    set spec [file join $base spec]
    set root [file join $base root]
    file mkdir [file join $spec tuning tt] [file join $spec model tt] \
        [file join $root spice] [file join $root benches]
    foreach {path text} [list [file join $root spice fagilequad.spice] "top" \
            [file join $root benches tuning_band.spice] "body" \
            [file join $base header.spice] $header_text [file join $base cells.spice] "cells"] {
        set out [open $path w]
        puts $out $text
        close $out
    }
    return [list [file join $spec tuning tt] [file join $spec model tt] $root \
        [file join $base header.spice] [file join $base cells.spice]]
}

test share-same-inputs {two benches with the same inputs share one folder in the run's spec folder} -body {
    lassign [share_setup same ".temp 27"] tuning model root header cells
    set a [tuning::share_folder $tuning $header $cells $root]
    set b [tuning::share_folder $model $header $cells $root]
    list [expr {$a eq $b}] [file tail [file dirname $a]] \
        [expr {[file dirname [file dirname $a]] eq [file normalize [file dirname [file dirname $tuning]]]}]
} -result {1 transistor_points 1}

test share-other-corner {a header that differs in one character gives another share} -body {
    lassign [share_setup corner ".temp 27"] tuning model root header cells
    set a [tuning::share_folder $tuning $header $cells $root]
    set out [open $header w]
    puts $out ".temp 85"
    close $out
    set b [tuning::share_folder $model $header $cells $root]
    expr {$a ne $b}
} -result 1

test share-comment-line {a comment line that names the bench does not part the shares} -body {
    lassign [share_setup comment "* the cells of bench tuning\n.temp 27"] tuning model root header cells
    set a [tuning::share_folder $tuning $header $cells $root]
    set out [open $header w]
    puts $out "* the cells of bench model\n.temp 27"
    close $out
    set b [tuning::share_folder $model $header $cells $root]
    set out [open $header w]
    puts $out "* the cells of bench model\n.temp 28"
    close $out
    set c [tuning::share_folder $model $header $cells $root]
    list [expr {$a eq $b}] [expr {$a eq $c}]
} -result {1 0}

test share-waiter-copies {the second bench waits for the claim and copies both logs} -body {
    lassign [share_setup copy ".temp 27"] tuning model root header cells
    set share [tuning::share_folder $tuning $header $cells $root]
    file mkdir $share
    set out [open [file join $share claim] w]
    puts $out $tuning
    close $out
    write_log [file join $share tuning_b0.log] 0 $all
    write_log [file join $share tuning_b1.log] 1 $all
    close [open [file join $share tuning_b1_v1.2.dat] w]
    tuning::write_marker [file join $share done] $tuning
    set handle [tuning::transistors_start $model $header $cells $root]
    list [lindex $handle 0] [tuning::transistors_finish $handle $model] \
        [file exists [file join $model tuning_b0.log]] [file exists [file join $model tuning_b1.log]] \
        [file exists [file join $model tuning_b1_v1.2.dat]] [file exists [file join $model done]]
} -output "transistor points: copied from *\n" -match glob -result {wait {} 1 1 1 0}

test share-claim-failed {a failed claim fails the waiting bench} -body {
    lassign [share_setup failed ".temp 27"] tuning model root header cells
    set share [tuning::share_folder $tuning $header $cells $root]
    file mkdir $share
    close [open [file join $share claim] w]
    tuning::write_marker [file join $share failed] "ngspice failed on tuning_b1.sp"
    set handle [tuning::transistors_start $model $header $cells $root]
    tuning::transistors_finish $handle $model
} -match glob -result {*claimed in * failed: ngspice failed on tuning_b1.sp*}

test share-short-copy {a copied log with a point missing fails as a run of its own would} -body {
    lassign [share_setup short ".temp 27"] tuning model root header cells
    set share [tuning::share_folder $tuning $header $cells $root]
    file mkdir $share
    close [open [file join $share claim] w]
    write_log [file join $share tuning_b0.log] 0 $all
    write_log [file join $share tuning_b1.log] 1 [lrange $all 1 end]
    tuning::write_marker [file join $share done] $tuning
    set handle [tuning::transistors_start $model $header $cells $root]
    tuning::transistors_finish $handle $model
} -output "transistor points: copied from *\n" -match glob -result {{* 6 of 7 points done}}

test share-no-answer {a claim that never ends fails after the counted looks} -body {
    lassign [share_setup never ".temp 27"] tuning model root header cells
    set share [tuning::share_folder $tuning $header $cells $root]
    file mkdir $share
    close [open [file join $share claim] w]
    set tuning::wait_polls 3
    set tuning::poll_ms 1
    set handle [tuning::transistors_start $model $header $cells $root]
    tuning::transistors_finish $handle $model
} -cleanup {
    set tuning::wait_polls 1440
    set tuning::poll_ms 5000
} -match glob -result {{no transistor points in * after 3 looks}}

cleanupTests
