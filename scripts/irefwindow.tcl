# make iref-window: the in-phase seed and the start-up from rest at iref 80,
# 100 and 120 uA at the four band ends, at every corner and crossing, with a
# verdict a run and the worst band ends a current, written as a markdown record

source [file join [file dirname [info script]] startorder.tcl]

namespace eval irefwindow {
    variable corners {tt ss_cold ff_hot ss_hot ff_low_hot ss_bcs ff_wcs ss_high_cold}
    variable bands {0 1}
    variable vtunes {0 1.2}
    variable irefs_ua {80 100 120}
    variable jobs 8

    # the rows' limits: distance from quadrature, lag and swing movement over
    # the last 20 ns, tank swing, start-up time, order
    variable max_quadrature 4.0
    variable max_lag_drift 0.5
    variable max_swing_drift 2.0
    variable min_tank_swing 0.8
    variable max_start_ns 60.0

    # bench name, deck, post mode, iref parameter, extra conditions
    variable benches {
        window_inphase benches/inphase.sp inphase iref_rest {}
        window_startup benches/startup.sp startup iref_on {--at t_stop=100n}
    }
}

proc irefwindow::configuration {path} {
    variable benches
    set text "include = \"benches/crossings.toml\"\n"
    foreach {name deck mode parameter extra} $benches {
        append text "\n\[\[bench\]\]\nname = \"$name\"\ndeck = \"$deck\"\npost = \"tclsh scripts/lofigures.tcl $mode\"\n"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# one signoff sim a bench over every corner, band end and current; a run
# that misses nothing still exits 0, and a bench with no rows judges none
proc irefwindow::simulate {config folder} {
    variable corners
    variable bands
    variable vtunes
    variable irefs_ua
    variable jobs
    variable benches
    set text ""
    foreach {name deck mode parameter extra} $benches {
        set currents [join [lmap current $irefs_ua {format %gu $current}] ,]
        set command [list signoff sim $config $name --corner [join $corners ,] -j $jobs \
            --out [file join $folder $name] --at band=[join $bands ,] --at vtune=[join $vtunes ,] \
            --at $parameter=$currents {*}$extra]
        puts "iref window: $name"
        if {[catch {exec {*}$command 2>@1} output options]
                && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "[join $command] failed:\n$output"
        }
        append text $output "\n"
    }
    set channel [open [file join $folder output.log] w]
    puts -nonewline $channel $text
    close $channel
    return $text
}

# the runs of one bench, a run without figures kept with its message
proc irefwindow::runs {text bench} {
    return [startorder::runs $text $bench]
}

# distance from quadrature the verdict rests on, and the list of what failed
proc irefwindow::judge {run mode} {
    variable max_quadrature
    variable max_lag_drift
    variable max_swing_drift
    variable min_tank_swing
    variable max_start_ns
    if {[dict exists $run message]} {
        return [list Inf [list "no figures"]]
    }
    set figures [dict get $run figures]
    foreach name {lag_drift_deg swing_drift_pct tank_swing_v lead_deg} {
        if {![dict exists $figures $name]} {
            error "run at [dict get $run corner] has no $name"
        }
    }
    set failed {}
    if {$mode eq "inphase"} {
        set distance [dict get $figures mode_distance_deg]
    } else {
        set distance [dict get $figures quad_error_deg]
        if {![startorder::held [dict get $figures lead_deg]]} {
            lappend failed "Q leads"
        }
        # the start-up post leaves the time out when a tank never holds 0.8 V
        if {![dict exists $figures t_swing_ns]} {
            lappend failed "no start"
        } elseif {[dict get $figures t_swing_ns] > $max_start_ns} {
            lappend failed "slow start"
        }
    }
    if {$distance > $max_quadrature} {
        lappend failed "off quadrature"
    }
    if {[dict get $figures lag_drift_deg] > $max_lag_drift} {
        lappend failed "lag moving"
    }
    if {[dict get $figures swing_drift_pct] > $max_swing_drift} {
        lappend failed "swing moving"
    }
    if {[dict get $figures tank_swing_v] < $min_tank_swing} {
        lappend failed "tank below 0.8 V"
    }
    return [list $distance $failed]
}

proc irefwindow::worse {rank other} {
    lassign $rank misses distance
    lassign $other other_misses other_distance
    expr {($misses > 0) != ($other_misses > 0) ? $misses > 0 : $distance > $other_distance}
}

proc irefwindow::cell {run mode} {
    lassign [judge $run $mode] distance failed
    if {[dict exists $run message]} {
        return "no figures"
    }
    set figures [dict get $run figures]
    set text [format "%.1f, %.2f V" [dict get $figures lead_deg] [dict get $figures tank_swing_v]]
    if {[llength $failed] == 0} {
        return "$text"
    }
    return "$text, **[join $failed {, }]**"
}

proc irefwindow::report {text commit folder} {
    variable corners
    variable bands
    variable vtunes
    variable irefs_ua
    variable benches
    set body ""
    set failures 0
    foreach {name deck mode parameter extra} $benches {
        set runs [runs $text $name]
        set header "| Corner | Band | vtune (V) |"
        set rule "|---|---|---|"
        foreach current $irefs_ua {
            append header " $current uA |"
            append rule "---|"
        }
        set table "$header\n$rule\n"
        set worst [dict create]
        foreach corner $corners {
            foreach band $bands {
                foreach vtune $vtunes {
                    set cells {}
                    foreach current $irefs_ua {
                        set run [startorder::run $runs $corner [list band $band vtune $vtune $parameter [expr {$current * 1e-6}]]]
                        lassign [judge $run $mode] distance failed
                        if {[llength $failed] > 0} {
                            incr failures
                        }
                        lappend cells [cell $run $mode]
                        # a run that missed outranks one that held, then the larger distance
                        set rank [list [llength $failed] $distance]
                        if {![dict exists $worst $current] || [worse $rank [lindex [dict get $worst $current] 0]]} {
                            dict set worst $current [list $rank "$corner, band $band, vtune $vtune"]
                        }
                    }
                    append table "| $corner | $band | $vtune | [join $cells { | }] |\n"
                }
            }
        }
        set lines {}
        foreach current $irefs_ua {
            lassign [dict get $worst $current] rank where
            set distance [lindex $rank 1]
            set shown [expr {$distance == Inf ? "no figures" : [format "%.2f degrees from quadrature" $distance]}]
            lappend lines "- $current uA: $where ($shown)"
        }
        append body "\n## $name\n\n$table\nWorst band end at each current:\n\n[join $lines \n]\n"
    }
    return [list $failures "# Reference current window

This file is generated by `make iref-window` (scripts/irefwindow.tcl). Do not edit it by hand.

Every figure comes from `signoff sim` at commit $commit at the corners [join $corners {, }], the core from its merged extracted netlist and the starter, buffers and inverters from their schematics, with the run folders in $folder/. window_inphase is the in-phase bench (both tanks seeded 5 degrees from in phase, starter off, 150 ns, iref settled), window_startup the start-up bench run to 100 ns (iref rising with start, a 3 mV wrong-order seed). Each cell gives the lag of Q behind I at the loads over the last 20 ns (in-phase) or 12 ns (start-up) in degrees and the smaller tank's differential swing, then what missed: off quadrature (more than 4 degrees from 90 or 270, or from 90 at start-up), Q leads, a start slower than 60 ns or no start (a tank never holding 0.8 V), the lag moving 0.5 degrees or a tank swing moving 2% over the last 20 ns, or a tank below 0.8 V pk-pk. No figures means that the run's waveform could not be read, as when one core has stopped.
$body"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {1 2}} {
        puts stderr "usage: irefwindow.tcl REPORT ?CORNERS?"
        exit 1
    }
    lassign $argv path chosen
    if {$chosen ne ""} {
        set irefwindow::corners $chosen
    }
    set folder build/iref-window/[join $irefwindow::corners _]
    file mkdir build
    set config build/iref_window.toml
    if {[catch {
        set commit [exec git describe --always --dirty]
        irefwindow::configuration $config
        set text [irefwindow::simulate $config $folder]
        lassign [irefwindow::report $text $commit $folder] failures report
    } message]} {
        puts stderr "irefwindow: $message"
        exit 1
    }
    set channel [open $path w]
    puts -nonewline $channel $report
    close $channel
    puts "wrote $path, $failures runs missed"
}
