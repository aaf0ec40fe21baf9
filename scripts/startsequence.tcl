# start order when iref is settled long before start, and when iref ramps
# slowly under a start that is already high: runs the start_sequence bench
# at the given reference currents and writes a markdown report

source [file join [file dirname [info script]] startorder.tcl]

namespace eval startsequence {
    variable corners {tt ss_cold ff_hot ss_hot ff_low_hot ss_bcs ff_wcs ss_high_cold}
    # the band points run at each reference current (uA): both band ends at
    # 100 uA, and at the ends of the window the one that the record of make
    # iref-window shows the worst there (the top of band 0 at 120 uA, the
    # bottom of band 1 at 80 uA)
    variable points_at {100 {{0 0} {1 1.2}} 80 {{1 1.2}} 120 {{0 0}}}
    variable irefs_ua {100}
    variable leads_ns {200}

    # slow ramp: start rises with the ramp and is held 60 ns past its end
    variable ramp_ns 200
    variable hold_ns 60

    # start pulse and read window of benches/start_sequence.sp; start rises
    # 10 ns after the longest lead
    variable hold_after_lead_ns 10
    variable read_ns 18
    variable jobs 8
}

proc startsequence::configuration {path} {
    set channel [open $path w]
    puts $channel "include = \"benches/crossings.toml\"

\[\[bench\]\]
name = \"start_sequence\"
deck = \"benches/start_sequence.sp\"
post = \"tclsh scripts/lofigures.tcl startup\""
    close $channel
}

proc startsequence::run {config folder arguments} {
    variable corners
    variable jobs
    set command [list signoff sim $config start_sequence {*}$arguments --corner [join $corners ,] -j $jobs --out $folder]
    # a lost order is a missed row, on which signoff sim exits 1
    if {[catch {exec {*}$command 2>@1} output options]
            && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "[join $command] failed:\n$output"
    }
    return $output
}

# the band points run at one reference current
proc startsequence::points {iref} {
    variable points_at
    if {![dict exists $points_at $iref]} {
        error "no band points are set for iref $iref uA"
    }
    return [dict get $points_at $iref]
}

# one signoff run a case, current and tuning point, every corner side by side
proc startsequence::simulate {config folder} {
    variable irefs_ua
    variable leads_ns
    variable ramp_ns
    variable hold_ns
    variable hold_after_lead_ns
    variable read_ns
    set text ""
    foreach iref $irefs_ua {
        foreach point [points $iref] {
            lassign $point band vtune
            set where [list --at band=$band --at vtune=$vtune --at iref_on=${iref}e-6]
            set tag i${iref}_b${band}_v$vtune
            foreach lead $leads_ns {
                set t_on [expr {$lead + $hold_after_lead_ns}]
                set t_off [expr {$t_on + $hold_ns}]
                puts "start sequence, iref $iref uA $lead ns ahead, band $band, vtune $vtune"
                append text [run $config [file join $folder lead${lead}_$tag] \
                    [concat $where [list --at iref_lead=${lead}n --at t_on=${t_on}n --at t_off=${t_off}n \
                        --at t_stop=[expr {$t_off + $read_ns}]n]]] "\n"
            }
            set t_on $hold_after_lead_ns
            set t_off [expr {$t_on + $ramp_ns + $hold_ns}]
            puts "start sequence, iref ramp of $ramp_ns ns to $iref uA, band $band, vtune $vtune"
            append text [run $config [file join $folder ramp_$tag] \
                [concat $where [list --at iref_rise=${ramp_ns}n --at t_on=${t_on}n --at t_off=${t_off}n \
                    --at t_stop=[expr {$t_off + $read_ns}]n]]] "\n"
        }
    }
    return $text
}

# the lag of one run, or "" where its post gave no figures (a core that
# stopped, a pair that did not lock)
proc startsequence::lag {runs corner where} {
    set run [startorder::run $runs $corner $where]
    if {[dict exists $run message]} {
        return ""
    }
    if {![dict exists $run figures lead_deg]} {
        error "run at [string trim "$corner $where"] has no lead_deg"
    }
    return [dict get $run figures lead_deg]
}

# largest lead at which the order holds together with every smaller lead; a
# run without figures does not hold it
proc startsequence::largest_lead {runs corner iref band vtune} {
    variable leads_ns
    set held [dict create]
    foreach lead $leads_ns {
        set where [list band $band vtune $vtune iref_on [expr {$iref * 1e-6}] iref_lead [expr {$lead * 1e-9}]]
        set lag [lag $runs $corner $where]
        dict set held $lead [expr {$lag ne "" && [startorder::held $lag]}]
    }
    return [startorder::margin $held $leads_ns]
}

proc startsequence::number {value} {
    if {$value eq ""} {
        return "no figures"
    }
    return [format %.1f $value]
}

proc startsequence::report {lead_runs ramp_runs commit folder} {
    variable corners
    variable irefs_ua
    variable leads_ns
    variable ramp_ns
    variable hold_ns

    set header "| Corner | iref (uA) | Band | vtune (V) |"
    set rule "|---|---|---|---|"
    foreach lead $leads_ns {
        append header " $lead ns |"
        append rule "---|"
    }
    append header " Largest lead held (ns) |"
    append rule "---|"
    set leads "$header\n$rule\n"

    set ramp "| Corner | iref (uA) | Band | vtune (V) | Lag (deg) | Start (ns) |\n|---|---|---|---|---|---|\n"

    set missed 0
    foreach corner $corners {
        foreach iref $irefs_ua {
            foreach point [points $iref] {
                lassign $point band vtune
                set cells {}
                foreach lead $leads_ns {
                    set where [list band $band vtune $vtune iref_on [expr {$iref * 1e-6}] iref_lead [expr {$lead * 1e-9}]]
                    lappend cells [number [lag $lead_runs $corner $where]]
                }
                set largest [largest_lead $lead_runs $corner $iref $band $vtune]
                if {$largest eq ""} {
                    set largest "none"
                } elseif {$largest == [lindex $leads_ns end]} {
                    set largest "at least $largest"
                }
                if {![string match "at least *" $largest]} {
                    incr missed
                }
                append leads "| $corner | $iref | $band | $vtune | [join $cells { | }] | $largest |\n"

                set where [list band $band vtune $vtune iref_on [expr {$iref * 1e-6}] iref_rise [expr {$ramp_ns * 1e-9}]]
                set lag [lag $ramp_runs $corner $where]
                set run [startorder::run $ramp_runs $corner $where]
                # one miss a case, whether it lost the order, the start or both
                set case_missed [expr {$lag eq "" || ![startorder::held $lag]}]
                # the start-up post leaves the time out where a tank never holds 0.8 V
                if {[dict exists $run figures t_swing_ns]} {
                    set start [format %.1f [dict get $run figures t_swing_ns]]
                } else {
                    set start "no start"
                    set case_missed 1
                }
                incr missed $case_missed
                append ramp "| $corner | $iref | $band | $vtune | [number $lag] | $start |\n"
            }
        }
    }

    set currents [join $irefs_ua {, }]
    return [list $missed "# Start sequence

This file is generated by `make start-sequence` (scripts/startsequence.tcl). Do not edit it by hand.

The core holds its tail mirror off until start rises and keeps it on after start falls, so the time at which iref arrives should not matter. Every figure comes from `signoff sim` of the start_sequence bench at commit $commit, the core from its merged extracted netlist and the starter, buffers and inverters from their schematics, with the run folders in $folder/, at iref $currents uA. The bench leaves both tanks ringing about 3 mV the wrong way round until start rises, as the startup bench does. The lag of Q behind I at the loads is read over the last 10 ns of each run, and the order holds where it lies between [format %g $startorder::lead_min] and [format %g $startorder::lead_max] degrees. 'no figures' marks a run whose waveform could not be read, as when one core has stopped or the pair has not locked. $missed cases missed the order or the start.

## iref ahead of start

iref rises in 100 ps the given time before start, and start is held for $hold_ns ns. The last column gives the largest lead at which the order holds together with every shorter lead.

$leads
## Slow iref ramp

iref ramps from zero to its current over $ramp_ns ns, starting as start rises, and start is held $hold_ns ns past the end of the ramp. Start is the time from the start pin's rise until both tanks hold 0.8 V pk-pk; 'no start' marks a run in which a tank never held it.

$ramp"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {1 2}} {
        puts stderr "usage: startsequence.tcl REPORT ?IREFS_UA?"
        exit 1
    }
    lassign $argv path chosen
    if {$chosen ne ""} {
        set startsequence::irefs_ua $chosen
    }
    set folder build/start-sequence/[join $startsequence::irefs_ua _]
    file mkdir build
    set config build/start_sequence.toml
    if {[catch {
        set commit [exec git describe --always --dirty]
        startsequence::configuration $config
        set text [startsequence::simulate $config $folder]
        set lead_runs {}
        set ramp_runs {}
        foreach run [startorder::runs $text start_sequence] {
            if {[dict exists $run iref_rise]} {
                lappend ramp_runs $run
            } else {
                lappend lead_runs $run
            }
        }
        lassign [startsequence::report $lead_runs $ramp_runs $commit $folder] missed report
    } message]} {
        puts stderr "startsequence: $message"
        exit 1
    }
    set channel [open $path w]
    puts -nonewline $channel $report
    close $channel
    puts "wrote $path, $missed cases missed"
}
