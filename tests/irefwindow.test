package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts irefwindow.tcl]

proc inphase_line {corner band vtune current lag distance {tank 1.5} {drift 0.1} {swing 0.3}} {
    return "window_inphase $corner band=$band iref_rest=${current}u vtune=$vtune: lead_deg=$lag, mode_distance_deg=$distance, lag_drift_deg=$drift, swing_drift_pct=$swing, tank_swing_v=$tank\n"
}

proc startup_line {corner band vtune current lag {start 25.0} {tank 1.5}} {
    set error [lomeas_error $lag]
    return "window_startup $corner band=$band iref_on=${current}u t_stop=100n vtune=$vtune: t_swing_ns=$start, lead_deg=$lag, quad_error_deg=$error, lag_drift_deg=0.1, swing_drift_pct=0.2, tank_swing_v=$tank\n"
}

proc lomeas_error {lag} {
    set distance [expr {abs(fmod($lag - 90.0, 360.0))}]
    expr {$distance > 180.0 ? 360.0 - $distance : $distance}
}

proc inphase_run {args} {
    lindex [irefwindow::runs [inphase_line {*}$args] window_inphase] 0
}

test quadrature-held {a settled quadrature run with 1.5 V tanks passes} -body {
    irefwindow::judge [inphase_run tt 0 0 100 90.1 0.1] inphase
} -result {0.1 {}}

test in-phase-caught {a run that stayed in phase is off quadrature} -body {
    lindex [irefwindow::judge [inphase_run ff_hot 0 0 120 359.9 89.9] inphase] 1
} -result {{off quadrature}}

test dying-core {a lag near 90 with one tank at 0.3 V fails on the tank} -body {
    lindex [irefwindow::judge [inphase_run ss_cold 1 1.2 80 90.2 0.2 0.3] inphase] 1
} -result {{tank below 0.8 V}}

test moving-lag {a lag still moving 0.6 degrees is not settled} -body {
    lindex [irefwindow::judge [inphase_run tt 0 0 120 88.0 2.0 1.5 0.6] inphase] 1
} -result {{lag moving}}

test startup-reversed {a start with Q leading fails on the order and the quadrature} -body {
    set run [lindex [irefwindow::runs [startup_line ff_hot 1 1.2 80 270.0] window_startup] 0]
    lindex [irefwindow::judge $run startup] 1
} -result {{Q leads} {off quadrature}}

test startup-slow {a start that reaches 0.8 V after 61 ns is slow} -body {
    set run [lindex [irefwindow::runs [startup_line ss_cold 1 0 80 90.0 61.0] window_startup] 0]
    lindex [irefwindow::judge $run startup] 1
} -result {{slow start}}

test startup-no-start {a start-up whose tank never held 0.8 V has no time and fails as no start} -body {
    set text "window_startup ss_cold band=1 iref_on=80u t_stop=100n vtune=1.2: lead_deg=235.5, quad_error_deg=145.5, lag_drift_deg=31.0, swing_drift_pct=28.7, tank_swing_v=0.33\n"
    set run [lindex [irefwindow::runs $text window_startup] 0]
    lindex [irefwindow::judge $run startup] 1
} -result {{Q leads} {no start} {off quadrature} {lag moving} {swing moving} {tank below 0.8 V}}

test no-figures {a run whose post failed is kept as a run with no figures} -body {
    set text "window_startup ss_cold band=1 iref_on=80u t_stop=100n vtune=0: the post of bench window_startup exited with 1: the swing never stays above 0.8\n"
    set run [lindex [irefwindow::runs $text window_startup] 0]
    list [format %g [dict get $run iref_on]] [irefwindow::judge $run startup] [irefwindow::cell $run startup]
} -result {8e-05 {Inf {{no figures}}} {no figures}}

test figures-with-digits {figure names with digits, as the oxide reads print, are read} -body {
    set text "window_startup tt band=0 iref_on=100u t_stop=100n vtune=0: i1_gs_peak=0.98, t_swing_ns=25.0, lead_deg=89.9, quad_error_deg=0.1, lag_drift_deg=0.1, swing_drift_pct=0.2, tank_swing_v=1.8\n"
    set run [lindex [irefwindow::runs $text window_startup] 0]
    list [dict get $run figures i1_gs_peak] [irefwindow::judge $run startup]
} -result {0.98 {0.1 {}}}

test garbled-figures {a line of figures with one that is not a number fails, not a run without figures} -body {
    irefwindow::runs "window_startup tt band=0 vtune=0: t_swing_ns=25.0, lead_deg=8O\n" window_startup
} -returnCodes error -match glob -result {*did not give figures*}

test garbled-line {a run line that cannot be read fails} -body {
    irefwindow::runs "window_inphase tt band=zero: lead_deg=90\n" window_inphase
} -returnCodes error -match glob -result {*not a number*}

proc report_text {first second} {
    set irefwindow::corners {tt}
    set irefwindow::irefs_ua {80 120}
    set irefwindow::benches {window_inphase benches/inphase.sp inphase iref_rest {}}
    set text ""
    foreach band {0 1} {
        foreach vtune {0 1.2} {
            append text [inphase_line tt $band $vtune 80 90.0 0.0]
        }
    }
    append text [inphase_line tt 0 0 120 90.0 $first]
    append text [inphase_line tt 0 1.2 120 90.0 0.1]
    append text [inphase_line tt 1 0 120 90.0 0.1]
    append text [inphase_line tt 1 1.2 120 90.0 $second]
    return $text
}

test worst-first {the worst band end is named when it comes first} -body {
    lassign [irefwindow::report [report_text 3.0 0.5] abc build/x] failures report
    list $failures [regexp {120 uA: tt, band 0, vtune 0 \(3.00 degrees} $report]
} -result {0 1}

test worst-last {the worst band end is named when it comes last} -body {
    lassign [irefwindow::report [report_text 0.5 3.0] abc build/x] failures report
    list $failures [regexp {120 uA: tt, band 1, vtune 1.2 \(3.00 degrees} $report]
} -result {0 1}

test worst-missed-first {a run that missed on its tank is named worst over a larger distance that held} -body {
    set irefwindow::corners {tt}
    set irefwindow::irefs_ua {80}
    set irefwindow::benches {window_inphase benches/inphase.sp inphase iref_rest {}}
    set text [inphase_line tt 0 0 80 93.0 3.0]
    append text [inphase_line tt 0 1.2 80 90.2 0.2 0.5]
    append text [inphase_line tt 1 0 80 90.0 0.0]
    append text [inphase_line tt 1 1.2 80 90.0 0.0]
    lassign [irefwindow::report $text abc build/x] failures report
    list $failures [regexp {80 uA: tt, band 0, vtune 1.2 \(0.20 degrees} $report]
} -result {1 1}

test report-counts-misses {a run off quadrature is counted and marked in its cell} -body {
    lassign [irefwindow::report [report_text 89.9 0.5] abc build/x] failures report
    list $failures [regexp {\| tt \| 0 \| 0 \| 90.0, 1.50 V \| 90.0, 1.50 V, \*\*off quadrature\*\* \|} $report]
} -result {1 1}

test report-missing-run {a band end that did not run fails} -body {
    set text [report_text 0.5 0.5]
    set text [join [lrange [split $text \n] 1 end] \n]
    irefwindow::report $text abc build/x
} -returnCodes error -match glob -result {no run at tt band 0 vtune 0 iref_rest *}

cleanupTests
