package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts startorder.tcl]
source [file join $root scripts seedmargin.tcl]

# startup lines as signoff sim prints them, lead_deg given per point and seed
proc startup_lines {corner leads {starts {}}} {
    set text ""
    set k 0
    foreach band {0.0 1.0} {
        foreach vtune {0.0 1.2} {
            foreach seed {15u 50u 150u} {
                set lead [lindex $leads $k]
                set start [expr {[llength $starts] > $k ? [lindex $starts $k] : 8.0}]
                append text "startup $corner band=$band seed_current=$seed vtune=$vtune: t_swing_ns=$start, lead_deg=$lead\n"
                incr k
            }
        }
    }
    return $text
}

proc alone_line {corner ring kick} {
    return "starter_alone $corner: idd_off_ua=0.1, ring_ghz=$ring, kick_mv=30, kick_peak_mv=$kick, order_ok=1\n"
}

proc margin_cell {report corner} {
    foreach line [split $report "\n"] {
        if {[string match "| $corner | *" $line] && [llength [split $line |]] > 9} {
            return [string trim [lindex [split $line |] end-1]]
        }
    }
    error "no summary row for $corner"
}

proc report_for {corners text} {
    set seedmargin::corners $corners
    seedmargin::report [startorder::parse $text startup] [startorder::parse $text starter_alone] abc1234 build/x
}

test parse-figures {a run line gives its conditions and figures} -body {
    set runs [startorder::parse "startup ss_hot band=0.0 seed_current=50u vtune=1.2: t_swing_ns=9.4, lead_deg=268.2\n" startup]
    list [startorder::figure $runs ss_hot {band 0 vtune 1.2 seed_current 50e-6} lead_deg] \
        [startorder::figure $runs ss_hot {band 0 vtune 1.2 seed_current 50e-6} t_swing_ns]
} -result {268.2 9.4}

test parse-other-lines {row and summary lines are skipped, other benches too} -body {
    set text "row startup_order, met on the schematic: 90 deg\nstarter_alone tt: ring_ghz=3.7\nstartup tt band=1.0 vtune=0.0: t_swing_ns=7, lead_deg=90\n"
    llength [startorder::parse $text startup]
} -result 1

test parse-error-run {a run that ngspice failed is refused} -body {
    startorder::parse "startup tt band=0.0 vtune=0.0: ngspice: Error: Transient op failed, timestep too small\n" startup
} -returnCodes error -match glob -result {run at tt band=0.0 vtune=0.0 did not give figures*}

test parse-garbled {a figure that is not a number is refused} -body {
    startorder::parse "startup tt band=0.0 vtune=0.0: t_swing_ns=7.1, lead_deg=9o.2\n" startup
} -returnCodes error -match glob -result {*did not give figures*}

test missing-point {a point that did not run is an error, not a pass} -body {
    set runs [startorder::parse "startup tt band=0.0 seed_current=15u vtune=0.0: t_swing_ns=7, lead_deg=90\n" startup]
    startorder::figure $runs tt {band 1 vtune 0 seed_current 15e-6} lead_deg
} -returnCodes error -result {no run at tt band 1 vtune 0 seed_current 15e-6}

test held-limits {45 and 135 hold, just outside them and the other mode do not} -body {
    lmap lead {90 45 135 44.9 135.1 270 0.8 359} {startorder::held $lead}
} -result {1 1 1 0 0 0 0 0}

test margin-order {the largest seed with every smaller one beaten, whatever the order of the keys} -body {
    list [startorder::margin {3 1 10 1 30 0} {3 10 30}] \
        [startorder::margin {30 0 10 1 3 1} {30 10 3}] \
        [startorder::margin {3 1 10 0 30 1} {3 10 30}] \
        [startorder::margin {3 0 10 1 30 1} {30 3 10}] \
        [startorder::margin {3 1 10 1 30 1} {10 30 3}]
} -result {10 10 3 {} 30}

test span-order {a span is least to greatest in either order} -body {
    list [startorder::span {7.5 9.25 6.125}] [startorder::span {9.25 6.125 7.5}] [startorder::span {8 8}]
} -result {{6.12 to 9.25} {6.12 to 9.25} 8}

test report-margins {margins and counts from the leads, 30 mV lost at one point only} -body {
    set text [startup_lines tt {90 90 90 90 90 90 90 90 270 90 90 90}]
    append text [startup_lines ss_hot {90 270 270 90 90 90 90 90 90 90 90 90}]
    append text [startup_lines ff_hot {270 90 90 90 90 90 90 90 90 90 90 90}]
    append text [startup_lines ss_cold {90 90 90 90 90 90 90 90 90 90 90 90}]
    foreach corner {tt ss_hot ff_hot ss_cold} {append text [alone_line $corner 2.5 150]}
    set report [report_for {tt ss_hot ff_hot ss_cold} $text]
    list [margin_cell $report tt] [margin_cell $report ss_hot] [margin_cell $report ff_hot] [margin_cell $report ss_cold] \
        [regexp {\| tt \| 2.5 \| 150 \| 4 of 4 \| 4 of 4 \| 3 of 4 \|} $report]
} -result {{10 mV} {3 mV} {below 3 mV} {at least 30 mV} 1}

test report-start-span {start time is the span over the four points at the smallest seed} -body {
    set starts {6.5 50 50 9.75 50 50 7.0 50 50 8.0 50 50}
    set text [startup_lines tt {90 90 90 90 90 90 90 90 90 90 90 90} $starts]
    append text [alone_line tt 2.5 150]
    regexp {\| 6.5 to 9.75 \|} [report_for tt $text]
} -result 1

test report-missing-alone {a corner without its starter_alone run fails} -body {
    report_for tt [startup_lines tt {90 90 90 90 90 90 90 90 90 90 90 90}]
} -returnCodes error -result {no run at tt}

cleanupTests
