package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lofigures.tcl]

set scratch [makeDirectory lomeas_scratch]
set pi [expr {acos(-1.0)}]

# quadrature pair sampled every 5 ps; q_shift in degrees (positive: Q lags);
# jitter is a list of phase offsets of Q, one a cycle, changed at the I troughs
# so that no step lands on a crossing
proc write_pair {path frequency q_shift {q_ratio 1.0} {cycles 30} {jitter {0}}} {
    global pi
    set channel [open $path w]
    puts $channel "time i_diff q_diff lo_ip lo_in lo_qp lo_qn"
    set step 5e-12
    set count [expr {int($cycles / $frequency / $step)}]
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$k * $step}]
        set cycle [expr {int(floor($frequency * $time + 0.25))}]
        set offset [lindex $jitter [expr {$cycle % [llength $jitter]}]]
        set i [expr {sin(2 * $pi * $frequency * $time)}]
        set q [expr {sin(2 * $pi * $q_ratio * $frequency * $time - ($q_shift + $offset) * $pi / 180.0)}]
        puts $channel [format "%.6e %.6f %.6f %.6f %.6f %.6f %.6f" $time $i $q \
            [expr {0.6 + 0.6 * $i}] [expr {0.6 - 0.6 * $i}] [expr {0.6 + 0.6 * $q}] [expr {0.6 - 0.6 * $q}]]
    }
    close $channel
}

proc lo_figure {name args} {
    global scratch
    set path [file join $scratch pair.dat]
    write_pair $path {*}$args
    return [dict get [lofigures::lo $path 1.2] $name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test lag-90 {Q lagging I by 90 degrees reads 90} -body {
    near [lo_figure lead_deg 2.45e9 90] 90 0.5
} -result 1

test lead-270 {Q leading I by 90 degrees reads 270} -body {
    near [lo_figure lead_deg 2.45e9 -90] 270 0.5
} -result 1

test lag-30 {an unequal lag reads as itself, not its mirror} -body {
    near [lo_figure lead_deg 2.45e9 30] 30 0.5
} -result 1

test in-phase-jitter {jitter of 5 degrees around in phase reads within 5 degrees of 0, not near 180} -body {
    set lag [lo_figure lead_deg 2.45e9 0 1.0 30 {5 -5 3 -4 -2 4}]
    expr {min($lag, 360.0 - $lag) < 5.0}
} -result 1

test inverted-q {Q inverted turns a lag of 90 into 270, so a swapped edge shows} -body {
    near [lo_figure lead_deg 2.45e9 270] 270 0.5
} -result 1

test quad-error {a lag of 95 degrees is 5 degrees of quadrature error} -body {
    near [lo_figure quad_error_deg 2.45e9 95] 5 0.5
} -result 1

test quad-error-lead {a lag of 265 degrees is 175 degrees from quadrature} -body {
    near [lo_figure quad_error_deg 2.45e9 265] 175 0.5
} -result 1

test frequency {frequency of a 2.45 GHz pair} -body {
    near [lo_figure f_ghz 2.45e9 90] 2.45 0.001
} -result 1

test frequency-half {a 1.225 GHz pair does not read 2.45 GHz} -body {
    near [lo_figure f_ghz 1.225e9 90 1.0 30] 1.225 0.001
} -result 1

test factor-two {Q at twice the I frequency is refused} -body {
    lo_figure lead_deg 2.45e9 90 2.0
} -returnCodes error -match glob -result {I and Q run at different frequencies*}

test too-few-cycles {fewer than 20 cycles is refused} -body {
    lo_figure lead_deg 2.45e9 90 1.0 12
} -returnCodes error -match glob -result {only * periods*}

test swing-full {rail-to-rail pair swings 100% of 1.2 V} -body {
    near [lo_figure swing_pct 2.45e9 90] 100 0.5
} -result 1

proc swing_case {first_amplitude second_amplitude} {
    set times {}
    set low {}
    set high {}
    global pi
    for {set k 0} {$k < 4000} {incr k} {
        set time [expr {$k * 5e-12}]
        lappend times $time
        set phase [expr {sin(2 * $pi * 2.45e9 * $time)}]
        lappend low [expr {$first_amplitude * $phase}]
        lappend high [expr {$second_amplitude * $phase}]
    }
    set crossings [lomeas::rising $times $low]
    lomeas::smallest_swing $times [list $low $high] $crossings
}

test swing-smallest-first {smallest swing is picked when listed first} -body {
    near [swing_case 0.3 0.5] 0.6 0.01
} -result 1

test swing-smallest-last {smallest swing is picked when listed last} -body {
    near [swing_case 0.5 0.3] 0.6 0.01
} -result 1

test latest-both-orders {the later of two settle times is taken in either order} -body {
    list [lomeas::latest {3e-9 7e-9}] [lomeas::latest {7e-9 3e-9}]
} -result {7e-9 7e-9}

proc ramp_case {rise} {
    global pi
    set times {}
    set values {}
    for {set k 0} {$k < 16000} {incr k} {
        set time [expr {$k * 5e-12}]
        lappend times $time
        set envelope [expr {min(1.0, $time / $rise)}]
        lappend values [expr {$envelope * sin(2 * $pi * 2.45e9 * $time)}]
    }
    lomeas::settle_time $times $values 0.8
}

test settle-ramp {a 1 V amplitude ramp over 40 ns holds 0.8 V pk-pk from about 16 ns} -body {
    near [expr {[ramp_case 40e-9] * 1e9}] 16.3 0.5
} -result 1

test settle-never {a ramp that ends below 0.8 V pk-pk is refused} -body {
    ramp_case 200e-9
} -returnCodes error -match glob -result {the swing never stays above*}

test kvco-ratio {slopes of 100 and 200 MHz/V give a ratio of 2} -body {
    near [lofigures::kvco_ratio {0 2.6e9 0.2 2.58e9 0.4 2.56e9 0.6 2.52e9 0.8 2.48e9 1.0 2.46e9 1.2 2.45e9}] 2.0 1e-6
} -result 1

test kvco-ratio-reversed {the same slopes in the other order give the same ratio} -body {
    near [lofigures::kvco_ratio {0 2.6e9 0.2 2.58e9 0.4 2.54e9 0.6 2.50e9 0.8 2.48e9 1.0 2.46e9 1.2 2.45e9}] 2.0 1e-6
} -result 1

test kvco-rising {a frequency that rises with vtune is refused} -body {
    lofigures::kvco_ratio {0 2.5e9 0.2 2.5e9 0.4 2.52e9 0.6 2.5e9 0.8 2.48e9 1.0 2.46e9 1.2 2.45e9}
} -returnCodes error -match glob -result {frequency does not fall*}

test missing-file {a missing waveform file fails} -body {
    lofigures::lo [file join $scratch none.dat] 1.2
} -returnCodes error -match glob -result {no waveform file*}

test read-text {a file is read whole, its last newline kept} -body {
    set path [file join $scratch text.txt]
    set channel [open $path w]
    puts -nonewline $channel "a b\nc\n"
    close $channel
    lomeas::read_text $path
} -result "a b\nc\n"

test read-text-missing {a missing file fails and is named as the caller says} -body {
    lomeas::read_text [file join $scratch none.txt] "run log"
} -returnCodes error -match glob -result {no run log *none.txt}

test garbled-file {a garbled row fails} -body {
    lofigures::lo [file join $root tests cases garbled_lo.dat] 1.2
} -returnCodes error -match glob -result {line 5 of * is not a number}

test short-row {a row with a field missing fails} -body {
    lofigures::lo [file join $root tests cases short_row_lo.dat] 1.2
} -returnCodes error -match glob -result {line 4 of * has 6 fields, not 7}

test missing-vector {a file without the Q vector fails} -body {
    set path [file join $scratch no_q.dat]
    set channel [open $path w]
    puts $channel "time i_diff\n0 -1\n1e-12 1"
    close $channel
    lofigures::lo $path 1.2
} -returnCodes error -match glob -result {no vector 'q_diff'*}

# start-up record: start rises at 2 ns, both tanks grow linearly to 1 V
# amplitude over 10 ns, and the load pair has Q lagging I by q_shift
proc write_startup {path q_shift} {
    global pi
    set channel [open $path w]
    puts $channel "time v(start) tank_i tank_q i_diff q_diff"
    set frequency 2.45e9
    for {set k 0} {$k < 16000} {incr k} {
        set time [expr {$k * 5e-12}]
        set start [expr {$time < 2e-9 ? 0.0 : 1.2}]
        set envelope [expr {min(1.0, max(0.0, ($time - 2e-9) / 10e-9))}]
        set phase [expr {2 * $pi * $frequency * $time}]
        set lag [expr {$q_shift * $pi / 180.0}]
        puts $channel [format "%.6e %.3f %.6f %.6f %.6f %.6f" $time $start \
            [expr {$envelope * sin($phase)}] [expr {$envelope * sin($phase - $lag)}] \
            [expr {sin($phase)}] [expr {sin($phase - $lag)}]]
    }
    close $channel
}

test startup-lag-80 {Q lagging by 80 degrees after the start reads 80, 10 degrees of error} -body {
    set path [file join $scratch startup.dat]
    write_startup $path 80
    set figures [lofigures::startup $path 1.2]
    list [near [dict get $figures lead_deg] 80 0.5] [near [dict get $figures quad_error_deg] 10 0.5] \
        [near [dict get $figures t_swing_ns] 4.0 0.6]
} -result {1 1 1}

test startup-q-leads {Q leading after the start reads 270, 180 degrees of error} -body {
    set path [file join $scratch startup.dat]
    write_startup $path 270
    set figures [lofigures::startup $path 1.2]
    list [near [dict get $figures lead_deg] 270 0.5] [near [dict get $figures quad_error_deg] 180 0.5]
} -result {1 1}

test startup-tank-lost {a Q tank that falls below 0.8 V gives no start-up time, and its small swing is read} -body {
    set path [file join $scratch startup_lost.dat]
    write_startup $path 90
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set channel [open $path w]
    puts $channel [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        lassign $line time start tank_i tank_q i_diff q_diff
        if {$time > 50e-9} {
            set tank_q [expr {0.1 * $tank_q}]
        }
        puts $channel [format "%s %s %s %.6f %s %s" $time $start $tank_i $tank_q $i_diff $q_diff]
    }
    close $channel
    set figures [lofigures::startup $path 1.2]
    list [dict exists $figures t_swing_ns] [near [dict get $figures tank_swing_v] 0.2 0.01] \
        [near [dict get $figures lead_deg] 90 0.5]
} -result {0 1 1}

test tank-lag {the tank pair's own lag is read beside the loads'} -body {
    set path [file join $scratch tanks.dat]
    write_pair $path 2.45e9 90
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set channel [open $path w]
    puts $channel "[lindex $lines 0] tank_i tank_q"
    foreach line [lrange $lines 1 end] {
        set time [lindex $line 0]
        set phase [expr {2 * $pi * 2.45e9 * $time}]
        puts $channel [format "%s %.6f %.6f" $line [expr {sin($phase)}] [expr {sin($phase - 70 * $pi / 180.0)}]]
    }
    close $channel
    set figures [lofigures::lo $path 1.2]
    list [near [dict get $figures tank_lead_deg] 70 0.5] [near [dict get $figures lead_deg] 90 0.5]
} -result {1 1}

proc held_case {fresh step} {
    global scratch
    set folder [file join $scratch held]
    file mkdir $folder
    write_pair [file join $folder held_fresh.dat] $fresh 90
    write_pair [file join $folder held_step.dat] $step 90
    dict get [lofigures::held $folder] held_error_pct
}

test held-error {a held point 0.1% above the fresh one reads 0.1%} -body {
    near [held_case 2.45e9 2.45245e9] 0.1 0.002
} -result 1

test held-error-below {a held point 0.1% below the fresh one also reads 0.1%} -body {
    near [held_case 2.45245e9 2.45e9] 0.1 0.002
} -result 1

test held-missing {a held run without its step file fails} -body {
    set folder [file join $scratch held_missing]
    file mkdir $folder
    write_pair [file join $folder held_fresh.dat] 2.45e9 90
    lofigures::held $folder
} -returnCodes error -match glob -result {no waveform file*}

# a settling record at 2.45 GHz over 60 cycles (24.5 ns): the loads' Q lags
# I by q_shift plus ramp degrees more each cycle, and each tank's amplitude
# steps from its first to its second value 10 ns before the end
proc write_settle {path q_shift {ramp 0.0} {tank_i {1.0 1.0}} {tank_q {1.0 1.0}} {cycles 60}} {
    global pi
    set frequency 2.45e9
    set step 5e-12
    set count [expr {int($cycles / $frequency / $step)}]
    set switch [expr {($count - 1) * $step - 10e-9}]
    set channel [open $path w]
    puts $channel "time i_diff q_diff tank_i tank_q"
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$k * $step}]
        set cycle [expr {int(floor($frequency * $time + 0.25))}]
        set phase [expr {2 * $pi * $frequency * $time}]
        set lag [expr {($q_shift + $ramp * $cycle) * $pi / 180.0}]
        set half [expr {$time < $switch ? 0 : 1}]
        puts $channel [format "%.6e %.6f %.6f %.6f %.6f" $time [expr {sin($phase)}] [expr {sin($phase - $lag)}] \
            [expr {[lindex $tank_i $half] * sin($phase)}] [expr {[lindex $tank_q $half] * sin($phase - $lag)}]]
    }
    close $channel
}

proc inphase_case {q_shift} {
    global scratch
    set path [file join $scratch inphase.dat]
    write_settle $path $q_shift
    return [lofigures::inphase $path]
}

proc settle_case {args} {
    global scratch
    set path [file join $scratch settle.dat]
    write_settle $path {*}$args
    return [lofigures::inphase $path]
}

test settled-steady {a steady pair at 2 V pk-pk reads no drift and 2 V of tank swing} -body {
    set figures [settle_case 90]
    list [near [dict get $figures lag_drift_deg] 0 0.05] [near [dict get $figures swing_drift_pct] 0 0.2] \
        [near [dict get $figures tank_swing_v] 2.0 0.02]
} -result {1 1 1}

test settled-lag-rising {a lag growing 0.2 degrees a cycle moves about 9.8 degrees over the 20 ns window} -body {
    near [dict get [settle_case 80 0.2] lag_drift_deg] 9.8 0.6
} -result 1

test settled-lag-falling {a lag shrinking 0.2 degrees a cycle moves the same 9.8 degrees} -body {
    near [dict get [settle_case 100 -0.2] lag_drift_deg] 9.8 0.6
} -result 1

test settled-lag-across-zero {a lag moving from 358 through 0 reads 4.9 degrees, not 355} -body {
    near [dict get [settle_case -1.2 0.1] lag_drift_deg] 4.9 0.4
} -result 1

test settled-swing-growing {the I tank growing 10% in the last half reads 18.2% over the window} -body {
    near [dict get [settle_case 90 0 {1.0 1.1} {1.0 1.0}] swing_drift_pct] 18.2 0.6
} -result 1

test settled-swing-shrinking-q {the Q tank shrinking 10% reads 20%, the I tank steady} -body {
    near [dict get [settle_case 90 0 {1.0 1.0} {1.0 0.9}] swing_drift_pct] 20.0 0.6
} -result 1

test settled-smallest-tank-i {the smaller tank is read when it is I} -body {
    near [dict get [settle_case 90 0 {0.5 0.5} {1.0 1.0}] tank_swing_v] 1.0 0.02
} -result 1

test settled-smallest-tank-q {the smaller tank is read when it is Q} -body {
    near [dict get [settle_case 90 0 {1.0 1.0} {0.5 0.5}] tank_swing_v] 1.0 0.02
} -result 1

test settled-dead-tank {a dead Q tank reads no swing rather than failing} -body {
    expr {[dict get [settle_case 90 0 {1.0 1.0} {0.0 0.0}] tank_swing_v] < 1e-6}
} -result 1

test settled-too-short {a record shorter than the 20 ns settling window fails} -body {
    settle_case 90 0 {1.0 1.0} {1.0 1.0} 40
} -returnCodes error -match glob -result {*shorter than the 20 ns settling window*}

test settled-no-tanks {a record without the tank vectors fails} -body {
    set path [file join $scratch pair_only.dat]
    write_pair $path 2.45e9 90 1.0 60
    lofigures::inphase $path
} -returnCodes error -match glob -result {no vector 'tank_i'*}

test mode-distance-lag {a lag of 95 degrees is 5 degrees from the nearer mode} -body {
    near [lomeas::mode_distance 95] 5 1e-9
} -result 1

test mode-distance-lead {a lag of 265 degrees is also 5 degrees from the nearer mode} -body {
    near [lomeas::mode_distance 265] 5 1e-9
} -result 1

test mode-distance-in-phase {in phase, either side of 0, is 90 degrees from both modes} -body {
    list [near [lomeas::mode_distance 0] 90 1e-9] [near [lomeas::mode_distance 359] 89 1e-9] \
        [near [lomeas::mode_distance 180] 90 1e-9]
} -result {1 1 1}

test mode-distance-garbled {a lag that is not a number fails} -body {
    lomeas::mode_distance 9O
} -returnCodes error -match glob -result {*not a number*}

test inphase-lag {Q lagging I by 84 degrees at the loads reads 6 degrees from quadrature} -body {
    set figures [inphase_case 84]
    list [near [dict get $figures lead_deg] 84 0.5] [near [dict get $figures mode_distance_deg] 6 0.5]
} -result {1 1}

test inphase-other-mode {Q leading I by 84 degrees reads 276, also 6 degrees from quadrature} -body {
    set figures [inphase_case -84]
    list [near [dict get $figures lead_deg] 276 0.5] [near [dict get $figures mode_distance_deg] 6 0.5]
} -result {1 1}

test inphase-locked {a pair 10 degrees from in phase reads 80 degrees from quadrature} -body {
    near [dict get [inphase_case 10] mode_distance_deg] 80 0.5
} -result 1

test inphase-missing {a missing in-phase waveform fails} -body {
    lofigures::inphase [file join $scratch no_such_inphase.dat]
} -returnCodes error -match glob -result {no waveform file*}

removeDirectory lomeas_scratch
cleanupTests
