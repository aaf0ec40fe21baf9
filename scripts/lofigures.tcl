# post step of the lo, mismatch, startup and tuning benches: reads the
# waveforms that the deck wrote in its run folder and prints "name = value"

source [file join [file dirname [info script]] lomeas.tcl]

namespace eval lofigures {
    variable level 0.8
    variable lead_window 12e-9
    variable settle_window 20e-9
    variable vtunes {0 0.2 0.4 0.6 0.8 1.0 1.2}
    variable kvco_from 0.2
    variable kvco_to 1.0
}

proc lofigures::load_phases {path} {
    set table [lomeas::read_table $path]
    set times [lomeas::column $table time]
    set i_diff [lomeas::column $table i_diff]
    set q_diff [lomeas::column $table q_diff]
    return [list $table $times $i_diff $q_diff]
}

proc lofigures::phase_figures {times i_diff q_diff from to} {
    set i_rising [lomeas::within [lomeas::rising $times $i_diff] $from $to]
    set q_rising [lomeas::within [lomeas::rising $times $q_diff] $from $to]
    set lag [lomeas::lag_degrees $i_rising $q_rising]
    return [dict create \
        f_ghz [expr {[lomeas::frequency $i_rising] / 1e9}] \
        lead_deg $lag \
        quad_error_deg [lomeas::quadrature_error $lag] \
        i_rising $i_rising]
}

# lo and mismatch: the file holds only the settled window; where it has the
# tank voltages too, their lag is printed so that the cores and the buffers
# can be told apart
proc lofigures::lo {path vdd} {
    lassign [load_phases $path] table times i_diff q_diff
    set figures [phase_figures $times $i_diff $q_diff [lindex $times 0] [lindex $times end]]
    set outputs {}
    foreach name {lo_ip lo_in lo_qp lo_qn} {
        lappend outputs [lomeas::column $table $name]
    }
    set swing [lomeas::smallest_swing $times $outputs [dict get $figures i_rising]]
    dict set figures swing_pct [expr {100.0 * $swing / $vdd}]
    dict unset figures i_rising
    if {[dict exists $table tank_i] && [dict exists $table tank_q]} {
        set tank [phase_figures $times [dict get $table tank_i] [dict get $table tank_q] \
            [lindex $times 0] [lindex $times end]]
        dict set figures tank_lead_deg [dict get $tank lead_deg]
    }
    return $figures
}

# core: the core alone, tank pair only, the file holds the settled window
proc lofigures::core {path} {
    lassign [load_phases $path] table times i_diff q_diff
    set figures [phase_figures $times $i_diff $q_diff [lindex $times 0] [lindex $times end]]
    dict unset figures i_rising
    return $figures
}

# startup: time from the start pin's rise until both tanks hold 0.8 V pk-pk,
# and the lag and quadrature error at the loads over the last lead_window of the run
proc lofigures::startup {path vdd} {
    variable level
    variable lead_window
    lassign [load_phases $path] table times i_diff q_diff
    set start_rising [lomeas::rising $times \
        [lomeas::difference [lomeas::column $table start] [lrepeat [llength $times] [expr {$vdd / 2.0}]]]]
    if {[llength $start_rising] != 1} {
        error "the start pin rises [llength $start_rising] times, once expected"
    }
    set enable [lindex $start_rising 0]

    set to [lindex $times end]
    set phases [phase_figures $times $i_diff $q_diff [expr {$to - $lead_window}] $to]
    set figures [dict merge [dict create lead_deg [dict get $phases lead_deg] \
        quad_error_deg [dict get $phases quad_error_deg]] [settling $table $times $i_diff $q_diff]]

    # a tank that never holds 0.8 V has no start-up time: that figure is left
    # out, so its row gives no value and fails, and the others are still read
    set settled {}
    foreach name {tank_i tank_q} {
        set values [lomeas::column $table $name]
        if {[catch {lomeas::settle_time $times $values $level} time]} {
            if {![string match "the swing never stays above*" $time]} {
                error $time
            }
            return $figures
        }
        lappend settled $time
    }
    return [dict merge [dict create t_swing_ns [expr {([lomeas::latest $settled] - $enable) * 1e9}]] $figures]
}

# per-cycle peak-to-peak of a tank between from and to, on its own rising
# crossings; a tank with fewer than two crossings there has died, and its
# whole-window peak-to-peak stands for its one swing
proc lofigures::tank_swings {times values from to} {
    set crossings [lomeas::within [lomeas::rising $times $values] $from $to]
    if {[llength $crossings] >= 2} {
        return [lomeas::cycle_swings $times $values $crossings]
    }
    set high -Inf
    set low Inf
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            set high [expr {max($high, $value)}]
            set low [expr {min($low, $value)}]
        }
    }
    if {$high == -Inf} {
        error [format "no samples between %.6g and %.6g s" $from $to]
    }
    return [list [expr {$high - $low}]]
}

proc lofigures::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# whether the run had settled: how far the lag at the loads and each tank's
# mean swing move over the last settle_window, taken as twice the change
# between the window's two halves (whose centres lie half a window apart),
# and the smallest per-cycle swing of either tank over the whole window
proc lofigures::settling {table times i_diff q_diff} {
    variable settle_window
    set to [lindex $times end]
    set from [expr {$to - $settle_window}]
    set middle [expr {$to - $settle_window / 2.0}]
    if {$from < [lindex $times 0]} {
        error [format "the waveform is shorter than the %g ns settling window" [expr {$settle_window * 1e9}]]
    }

    set early [dict get [phase_figures $times $i_diff $q_diff $from $middle] lead_deg]
    set late [dict get [phase_figures $times $i_diff $q_diff $middle $to] lead_deg]
    set lag_drift [expr {2.0 * abs(fmod($late - $early + 540.0, 360.0) - 180.0)}]

    set smallest Inf
    set swing_drift 0.0
    foreach name {tank_i tank_q} {
        set values [lomeas::column $table $name]
        set before [mean [tank_swings $times $values $from $middle]]
        set after [mean [tank_swings $times $values $middle $to]]
        set larger [expr {max($before, $after, 1e-12)}]
        set swing_drift [expr {max($swing_drift, 200.0 * abs($after - $before) / $larger)}]
        set smallest [expr {min($smallest, [tcl::mathfunc::min {*}[tank_swings $times $values $from $to]])}]
    }
    return [dict create lag_drift_deg $lag_drift swing_drift_pct $swing_drift tank_swing_v $smallest]
}

# inphase: the lag at the loads over the last settle_window of a run whose
# tanks were seeded near in phase, its distance from either quadrature mode,
# and whether it had settled
proc lofigures::inphase {path} {
    variable settle_window
    lassign [load_phases $path] table times i_diff q_diff
    set to [lindex $times end]
    set phases [phase_figures $times $i_diff $q_diff [expr {$to - $settle_window}] $to]
    set lag [dict get $phases lead_deg]
    return [dict merge [dict create lead_deg $lag mode_distance_deg [lomeas::mode_distance $lag]] \
        [settling $table $times $i_diff $q_diff]]
}

proc lofigures::point_frequency {path} {
    lassign [load_phases $path] table times i_diff
    set i_rising [lomeas::rising $times $i_diff]
    set half [expr {[llength $i_rising] / 2}]
    set f_all [lomeas::frequency $i_rising]
    set f_early [expr {($half) / ([lindex $i_rising $half] - [lindex $i_rising 0])}]
    set f_late [expr {([llength $i_rising] - 1 - $half) / ([lindex $i_rising end] - [lindex $i_rising $half])}]
    return [list $f_all [expr {1e6 * abs($f_late - $f_early) / $f_all}]]
}

proc lofigures::kvco_ratio {curve} {
    variable kvco_from
    variable kvco_to
    set slopes {}
    set previous ""
    foreach {vtune frequency} $curve {
        if {$vtune < $kvco_from - 1e-9 || $vtune > $kvco_to + 1e-9} {
            continue
        }
        if {$previous ne ""} {
            lassign $previous v0 f0
            set slope [expr {($f0 - $frequency) / ($vtune - $v0)}]
            if {$slope <= 0.0} {
                error [format "frequency does not fall from vtune %.2f to %.2f V" $v0 $vtune]
            }
            lappend slopes $slope
        }
        set previous [list $vtune $frequency]
    }
    if {[llength $slopes] < 2} {
        error "fewer than two Kvco steps"
    }
    return [expr {[tcl::mathfunc::max {*}$slopes] / [tcl::mathfunc::min {*}$slopes]}]
}

# tuning: one file a point (band 1 low range, band 0 high range), each from
# its own operating point
proc lofigures::tuning {folder} {
    variable vtunes
    set settle 0.0
    set curves [dict create]
    foreach band {0 1} {
        set curve {}
        foreach vtune $vtunes {
            lassign [point_frequency [file join $folder [format "tuning_b%d_v%.1f.dat" $band $vtune]]] \
                frequency drift
            lappend curve $vtune $frequency
            set settle [expr {max($settle, $drift)}]
        }
        dict set curves $band $curve
    }

    set low [dict values [dict get $curves 1]]
    set high [dict values [dict get $curves 0]]
    set all [concat $low $high]
    set ratio [expr {max([kvco_ratio [dict get $curves 0]], [kvco_ratio [dict get $curves 1]])}]
    return [dict create \
        f_min_ghz [expr {[tcl::mathfunc::min {*}$all] / 1e9}] \
        f_max_ghz [expr {[tcl::mathfunc::max {*}$all] / 1e9}] \
        overlap_mhz [expr {([tcl::mathfunc::max {*}$low] - [tcl::mathfunc::min {*}$high]) / 1e6}] \
        kvco_ratio $ratio \
        settle_ppm $settle]
}

# held: one point from its own operating point and the same point reached
# by a vtune step while oscillating
proc lofigures::held {folder} {
    lassign [point_frequency [file join $folder held_fresh.dat]] fresh fresh_drift
    lassign [point_frequency [file join $folder held_step.dat]] held held_drift
    return [dict create \
        held_error_pct [expr {100.0 * abs($held - $fresh) / $fresh}] \
        settle_ppm [expr {max($fresh_drift, $held_drift)}]]
}

proc lofigures::main {argv} {
    global env
    if {[llength $argv] != 1} {
        error "usage: lofigures.tcl lo|startup|tuning|held|core|inphase"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    switch -- [lindex $argv 0] {
        lo {set figures [lo [file join $folder lo.dat] $vdd]}
        startup {set figures [startup [file join $folder startup.dat] $vdd]}
        tuning {set figures [tuning $folder]}
        held {set figures [held $folder]}
        core {set figures [core [file join $folder core.dat]]}
        inphase {set figures [inphase [file join $folder inphase.dat]]}
        default {error "unknown bench [lindex $argv 0]"}
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {lofigures::main $argv} message]} {
        puts stderr "lofigures: $message"
        exit 1
    }
}
