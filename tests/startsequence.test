package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts startsequence.tcl]

# a finer lead sweep than the report's own, so that a lost lead in the
# middle shows
set startsequence::leads_ns {0 1 2 3 4 6 8 10}

# lead sweep lines for one point, lead_deg given per lead of leads_ns; a lag
# of "none" stands for a run whose post gave no figures
proc lead_lines {corner band vtune lags {iref 100u}} {
    set text ""
    foreach lag $lags lead [lrange $startsequence::leads_ns 0 [llength $lags]-1] {
        if {$lag eq "none"} {
            append text "start_sequence $corner band=$band iref_lead=${lead}n iref_on=$iref vtune=$vtune: post failed: no lock\n"
        } else {
            append text "start_sequence $corner band=$band iref_lead=${lead}n iref_on=$iref vtune=$vtune: t_swing_ns=5.0, lead_deg=$lag\n"
        }
    }
    return $text
}

proc ramp_line {corner band vtune lag start {iref 100u}} {
    if {$start eq ""} {
        return "start_sequence $corner band=$band iref_on=$iref iref_rise=200n t_off=282n t_stop=300n vtune=$vtune: lead_deg=$lag\n"
    }
    return "start_sequence $corner band=$band iref_on=$iref iref_rise=200n t_off=282n t_stop=300n vtune=$vtune: t_swing_ns=$start, lead_deg=$lag\n"
}

test largest-lead {the largest lead held with every shorter one, a later recovery does not count} -body {
    set text [lead_lines tt 0.0 0.0 {90 90 90 90 90 270 90 270}]
    append text [lead_lines tt 1.0 1.2 {90 90 90 90 90 90 90 90}]
    append text [lead_lines ss_hot 0.0 0.0 {270 90 90 90 90 90 90 90}]
    set runs [startorder::runs $text start_sequence]
    list [startsequence::largest_lead $runs tt 100 0 0] [startsequence::largest_lead $runs tt 100 1 1.2] \
        [startsequence::largest_lead $runs ss_hot 100 0 0]
} -result {4 10 {}}

test largest-lead-no-figures {a run without figures does not hold the order, and the current picks the run} -body {
    set text [lead_lines ss_cold 1.0 1.2 {90 90 none 90 90 90 90 90} 80u]
    append text [lead_lines ss_cold 1.0 1.2 {90 90 90 90 90 90 90 90} 120u]
    set runs [startorder::runs $text start_sequence]
    list [startsequence::largest_lead $runs ss_cold 80 1 1.2] [startsequence::largest_lead $runs ss_cold 120 1 1.2]
} -result {1 10}

test missing-lead {a lead that did not run fails} -body {
    set text [lead_lines tt 0.0 0.0 {90 90 90 90 90 90 90}]
    startsequence::largest_lead [startorder::runs $text start_sequence] tt 100 0 0
} -returnCodes error -match glob -result {no run at tt band 0 vtune 0 iref_on *e-5 iref_lead 1e-*8}

test report-rows {the report gives the lag of every lead, the largest lead and the ramp case} -body {
    set startsequence::corners {tt}
    set startsequence::irefs_ua {100}
    set text [lead_lines tt 0.0 0.0 {90 90 90 90 90 270 270 270}]
    append text [lead_lines tt 1.0 1.2 {90 90 90 90 90 90 90 90}]
    set leads [startorder::runs $text start_sequence]
    set ramps [startorder::runs "[ramp_line tt 0.0 0.0 89.9 41.25][ramp_line tt 1.0 1.2 270.1 44.0]" start_sequence]
    lassign [startsequence::report $leads $ramps abc1234 build/x] missed report
    list $missed [regexp {\| tt \| 100 \| 0 \| 0 \| 90.0 \| 90.0 \| 90.0 \| 90.0 \| 90.0 \| 270.0 \| 270.0 \| 270.0 \| 4 \|} $report] \
        [regexp {\| tt \| 100 \| 1 \| 1.2 \|[^\n]*\| at least 10 \|} $report] \
        [regexp {\| tt \| 100 \| 0 \| 0 \| 89.9 \| 41.2 \|} $report] \
        [regexp {\| tt \| 100 \| 1 \| 1.2 \| 270.1 \| 44.0 \|} $report]
} -result {2 1 1 1 1}

test report-iref-ends {at the window's ends each current runs its own band point, and a run without figures or a start is a miss} -body {
    set startsequence::corners {ss_cold}
    set startsequence::irefs_ua {80 120}
    set text [lead_lines ss_cold 1.0 1.2 {90 90 90 90 90 90 90 none} 80u]
    append text [lead_lines ss_cold 0.0 0.0 {90 90 90 90 90 90 90 90} 120u]
    set leads [startorder::runs $text start_sequence]
    set ramps [startorder::runs "[ramp_line ss_cold 1.0 1.2 90.2 {} 80u][ramp_line ss_cold 0.0 0.0 89.8 30.5 120u]" start_sequence]
    lassign [startsequence::report $leads $ramps abc1234 build/x] missed report
    list $missed [regexp {\| ss_cold \| 80 \| 1 \| 1.2 \|[^\n]*\| no figures \| 8 \|} $report] \
        [regexp {\| ss_cold \| 80 \| 1 \| 1.2 \| 90.2 \| no start \|} $report] \
        [regexp {\| ss_cold \| 120 \| 0 \| 0 \| 89.8 \| 30.5 \|} $report] \
        [regexp {at iref 80, 120 uA} $report]
} -result {2 1 1 1 1}

test report-count-cases {a ramp case that loses both the order and the start counts once} -body {
    set startsequence::corners {ss_cold}
    set startsequence::irefs_ua {80}
    set leads [startorder::runs [lead_lines ss_cold 1.0 1.2 {90 90 90 90 90 90 90 90} 80u] start_sequence]
    set ramps [startorder::runs [ramp_line ss_cold 1.0 1.2 308.6 {} 80u] start_sequence]
    lassign [startsequence::report $leads $ramps abc1234 build/x] missed report
    list $missed [regexp {1 cases missed} $report]
} -result {1 1}

test report-missing-ramp {a point without its ramp run fails} -body {
    set startsequence::corners {tt}
    set startsequence::irefs_ua {100}
    set text [lead_lines tt 0.0 0.0 {90 90 90 90 90 90 90 90}]
    append text [lead_lines tt 1.0 1.2 {90 90 90 90 90 90 90 90}]
    set leads [startorder::runs $text start_sequence]
    startsequence::report $leads [startorder::runs [ramp_line tt 0.0 0.0 90 40] start_sequence] abc1234 build/x
} -returnCodes error -match glob -result {no run at tt band 1 vtune 1.2 iref_on *e-5 iref_rise*}

test unset-current {a current with no band points fails} -body {
    startsequence::points 90
} -returnCodes error -result {no band points are set for iref 90 uA}

cleanupTests
