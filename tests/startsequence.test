package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts startsequence.tcl]

# a finer lead sweep than the report's own, so that a lost lead in the
# middle shows
set startsequence::leads_ns {0 1 2 3 4 6 8 10}

# lead sweep lines for one point, lead_deg given per lead of leads_ns
proc lead_lines {corner band vtune lags} {
    set text ""
    foreach lag $lags lead [lrange $startsequence::leads_ns 0 [llength $lags]-1] {
        append text "start_sequence $corner band=$band iref_lead=${lead}n vtune=$vtune: t_swing_ns=5.0, lead_deg=$lag\n"
    }
    return $text
}

proc ramp_line {corner band vtune lag start} {
    return "start_sequence $corner band=$band iref_rise=200n t_off=282n t_stop=300n vtune=$vtune: t_swing_ns=$start, lead_deg=$lag\n"
}

test largest-lead {the largest lead held with every shorter one, a later recovery does not count} -body {
    set text [lead_lines tt 0.0 0.0 {90 90 90 90 90 270 90 270}]
    append text [lead_lines tt 1.0 1.2 {90 90 90 90 90 90 90 90}]
    append text [lead_lines ss_hot 0.0 0.0 {270 90 90 90 90 90 90 90}]
    set runs [startorder::parse $text start_sequence]
    list [startsequence::largest_lead $runs tt 0 0] [startsequence::largest_lead $runs tt 1 1.2] \
        [startsequence::largest_lead $runs ss_hot 0 0]
} -result {4 10 {}}

test missing-lead {a lead that did not run fails} -body {
    set text [lead_lines tt 0.0 0.0 {90 90 90 90 90 90 90}]
    startsequence::largest_lead [startorder::parse $text start_sequence] tt 0 0
} -returnCodes error -match glob -result {no run at tt band 0 vtune 0 iref_lead 1e-*8}

test report-rows {the report gives the lag of every lead, the largest lead and the ramp case} -body {
    set startsequence::corners {tt}
    set text [lead_lines tt 0.0 0.0 {90 90 90 90 90 270 270 270}]
    append text [lead_lines tt 1.0 1.2 {90 90 90 90 90 90 90 90}]
    set leads [startorder::parse $text start_sequence]
    set ramps [startorder::parse "[ramp_line tt 0.0 0.0 89.9 41.25][ramp_line tt 1.0 1.2 270.1 44.0]" start_sequence]
    set report [startsequence::report $leads $ramps abc1234 build/x]
    list [regexp {\| tt \| 0 \| 0 \| 90.0 \| 90.0 \| 90.0 \| 90.0 \| 90.0 \| 270.0 \| 270.0 \| 270.0 \| 4 \|} $report] \
        [regexp {\| tt \| 1 \| 1.2 \|[^\n]*\| at least 10 \|} $report] \
        [regexp {\| tt \| 0 \| 0 \| 89.9 \| 41.2 \|} $report] \
        [regexp {\| tt \| 1 \| 1.2 \| 270.1 \| 44.0 \|} $report]
} -result {1 1 1 1}

test report-missing-ramp {a point without its ramp run fails} -body {
    set startsequence::corners {tt}
    set text [lead_lines tt 0.0 0.0 {90 90 90 90 90 90 90 90}]
    append text [lead_lines tt 1.0 1.2 {90 90 90 90 90 90 90 90}]
    set leads [startorder::parse $text start_sequence]
    startsequence::report $leads [startorder::parse [ramp_line tt 0.0 0.0 90 40] start_sequence] abc1234 build/x
} -returnCodes error -match glob -result {no run at tt band 1 vtune 1.2 iref_rise*}

cleanupTests
