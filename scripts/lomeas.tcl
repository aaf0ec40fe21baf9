namespace eval lomeas {
    variable min_cycles 20
}

# whole text of a file that must be there; what names the file in the error
proc lomeas::read_text {path {what file}} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# wrdata table with wr_singlescale and wr_vecnames: one header row of names,
# then rows of numbers, time first
proc lomeas::read_table {path} {
    set lines [split [string trim [read_text $path "waveform file"]] "\n"]
    if {[llength $lines] < 2} {
        error "waveform file $path holds no data rows"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2} {
        error "waveform file $path has no vector names"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    set row 1
    set last_time -Inf
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "line $row of $path has [llength $fields] fields, not $width"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "line $row of $path: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
        set time [lindex $fields 0]
        if {$time < $last_time} {
            error "line $row of $path: time runs backwards"
        }
        set last_time $time
    }
    return $columns
}

# a node voltage may be written as v(name)
proc lomeas::column {table name} {
    foreach key [list $name "v($name)"] {
        if {[dict exists $table $key]} {
            return [dict get $table $key]
        }
    }
    error "no vector '$name' in the waveform (has [dict keys $table])"
}

proc lomeas::difference {plus minus} {
    set result {}
    foreach a $plus b $minus {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# rising zero crossings, linearly interpolated; a crossing counts only after
# the signal has been below -hysteresis since the last one
proc lomeas::rising {times values {hysteresis 0.0}} {
    set crossings {}
    set armed 0
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    if {$previous_value < -$hysteresis} {
        set armed 1
    }
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$armed && $previous_value < 0.0 && $value >= 0.0 && $time > $previous_time} {
            set fraction [expr {-$previous_value / ($value - $previous_value)}]
            lappend crossings [expr {$previous_time + $fraction * ($time - $previous_time)}]
            set armed 0
        }
        if {$value < -$hysteresis} {
            set armed 1
        }
        set previous_time $time
        set previous_value $value
    }
    return $crossings
}

proc lomeas::within {crossings from to} {
    set kept {}
    foreach time $crossings {
        if {$time >= $from && $time <= $to} {
            lappend kept $time
        }
    }
    return $kept
}

proc lomeas::frequency {crossings} {
    variable min_cycles
    set count [llength $crossings]
    if {$count < $min_cycles + 1} {
        error "only [expr {$count - 1}] periods in the window, $min_cycles needed"
    }
    return [expr {($count - 1) / ([lindex $crossings end] - [lindex $crossings 0])}]
}

# lag of the next rising Q crossing after each rising I crossing, as a share
# of that I period in degrees, averaged on the circle
proc lomeas::lag_degrees {i_crossings q_crossings} {
    variable min_cycles
    set f_i [frequency $i_crossings]
    set f_q [frequency $q_crossings]
    if {abs($f_q - $f_i) > 0.01 * $f_i} {
        error [format "I and Q run at different frequencies (%.4g and %.4g Hz)" $f_i $f_q]
    }

    set pi [expr {acos(-1.0)}]
    set sum_sin 0.0
    set sum_cos 0.0
    set count 0
    set q_index 0
    set q_count [llength $q_crossings]
    for {set k 0} {$k < [llength $i_crossings] - 1} {incr k} {
        set start [lindex $i_crossings $k]
        set period [expr {[lindex $i_crossings $k+1] - $start}]
        while {$q_index < $q_count && [lindex $q_crossings $q_index] < $start} {
            incr q_index
        }
        if {$q_index >= $q_count} {
            break
        }
        set lag [expr {([lindex $q_crossings $q_index] - $start) / $period}]

        # near in phase, jitter can put this period's Q crossing just after
        # the next I crossing; anything later means a Q cycle is missing
        if {$lag >= 1.5} {
            error [format "no rising Q crossing near the I period at %.6g s" $start]
        }
        set lag [expr {fmod($lag, 1.0)}]
        set angle [expr {2.0 * $pi * $lag}]
        set sum_sin [expr {$sum_sin + sin($angle)}]
        set sum_cos [expr {$sum_cos + cos($angle)}]
        incr count
    }
    if {$count < $min_cycles} {
        error "only $count I-Q lags in the window, $min_cycles needed"
    }
    set mean [expr {atan2($sum_sin, $sum_cos) * 180.0 / $pi}]
    if {$mean < 0.0} {
        set mean [expr {$mean + 360.0}]
    }
    return $mean
}

proc lomeas::quadrature_error {lag} {
    set distance [expr {abs(fmod($lag - 90.0, 360.0))}]
    if {$distance > 180.0} {
        set distance [expr {360.0 - $distance}]
    }
    return $distance
}

# distance of a lag from the nearer quadrature mode, 90 or 270 degrees
proc lomeas::mode_distance {lag} {
    if {![string is double -strict $lag]} {
        error "lag '$lag' is not a number"
    }
    set from_lag [quadrature_error $lag]
    set from_lead [quadrature_error [expr {$lag + 180.0}]]
    return [expr {min($from_lag, $from_lead)}]
}

# peak-to-peak of a signal in each interval between successive crossings
proc lomeas::cycle_swings {times values crossings} {
    set swings {}
    set index 0
    set count [llength $times]
    for {set k 0} {$k < [llength $crossings] - 1} {incr k} {
        set from [lindex $crossings $k]
        set to [lindex $crossings $k+1]
        while {$index < $count && [lindex $times $index] < $from} {
            incr index
        }
        set high -Inf
        set low Inf
        set probe $index
        while {$probe < $count && [lindex $times $probe] <= $to} {
            set value [lindex $values $probe]
            if {$value > $high} {set high $value}
            if {$value < $low} {set low $value}
            incr probe
        }
        if {$probe == $index} {
            error [format "no samples between crossings at %.6g and %.6g s" $from $to]
        }
        lappend swings [expr {$high - $low}]
    }
    return $swings
}

# smallest per-cycle swing of every output, over the I periods of the window
proc lomeas::smallest_swing {times outputs crossings} {
    set smallest Inf
    foreach values $outputs {
        foreach swing [cycle_swings $times $values $crossings] {
            if {$swing < $smallest} {
                set smallest $swing
            }
        }
    }
    if {$smallest == Inf} {
        error "no complete cycle to measure the swing on"
    }
    return $smallest
}

# end of the first cycle from which every later cycle swings at least level
proc lomeas::settle_time {times values level} {
    set crossings [rising $times $values]
    if {[llength $crossings] < 2} {
        error "the signal never oscillates"
    }
    set swings [cycle_swings $times $values $crossings]
    set settled ""
    for {set k [expr {[llength $swings] - 1}]} {$k >= 0} {incr k -1} {
        if {[lindex $swings $k] < $level} {
            break
        }
        set settled [lindex $crossings $k+1]
    }
    if {$settled eq "" || $settled == [lindex $crossings end]} {
        error "the swing never stays above $level"
    }
    return $settled
}

proc lomeas::latest {values} {
    if {[llength $values] == 0} {
        error "nothing to take the latest of"
    }
    return [tcl::mathfunc::max {*}$values]
}
