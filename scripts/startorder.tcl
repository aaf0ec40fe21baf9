# start order figures from the lines that signoff sim prints for the startup,
# start_sequence and starter_alone benches

namespace eval startorder {
    # limits of the startup_order row
    variable lead_min 45.0
    variable lead_max 135.0
}

# one line a run: "BENCH CORNER name=value ...: TEXT"; returns the run's
# point (its corner and conditions), TEXT, and the corner and conditions as
# printed
proc startorder::split_run {line bench} {
    if {![regexp "^$bench (\\S+)((?: \[a-z_\]+=\\S+)*): (.*)\$" $line -> corner conditions text]} {
        error "unreadable run line: $line"
    }
    set point [dict create corner $corner]
    foreach pair [split [string trim $conditions]] {
        if {$pair eq ""} continue
        lassign [split $pair =] name value
        dict set point $name [normalize $value]
    }
    return [list $point $text [string trim "$corner [string trim $conditions]"]]
}

# the runs of one bench whose lines give "figure=value, figure=value"
proc startorder::parse {text bench} {
    set runs {}
    foreach line [split $text "\n"] {
        if {![string match "$bench *" $line]} {
            continue
        }
        lassign [split_run $line $bench] point figures where
        set values [dict create]
        foreach pair [split $figures ","] {
            set pair [string trim $pair]
            if {![regexp {^([a-z_][a-z0-9_]*)=(\S+)$} $pair -> name value] || ![string is double -strict $value]} {
                error "run at $where did not give figures: $figures"
            }
            dict set values $name $value
        }
        dict set point figures $values
        lappend runs $point
    }
    return $runs
}

# condition values print as 0.0 or 50u; compare them as plain numbers
proc startorder::normalize {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum])$} $value -> number unit]} {
        return [expr {$number * [dict get $scale $unit]}]
    }
    if {![string is double -strict $value]} {
        error "condition value '$value' is not a number"
    }
    return [expr {double($value)}]
}

# the runs of one bench; a run whose post gave no figures (a dead tank whose
# lag cannot be read, a crash) is kept with its message, as a failed run,
# while a line of figures that cannot be read fails
proc startorder::runs {text bench} {
    set runs {}
    foreach line [split $text "\n"] {
        if {![string match "$bench *" $line]} {
            continue
        }
        lassign [split_run $line $bench] point message
        if {[regexp {^[a-z_][a-z0-9_]*=} $message]} {
            lappend runs {*}[parse $line $bench]
            continue
        }
        dict set point message [string trim $message]
        lappend runs $point
    }
    return $runs
}

# the run at a corner whose conditions match, each to a part in a million
proc startorder::run {runs corner conditions} {
    foreach run $runs {
        if {[dict get $run corner] ne $corner} continue
        set match 1
        foreach {key value} $conditions {
            if {![dict exists $run $key] || abs([dict get $run $key] - $value) > 1e-6 * max(abs($value), 1e-15)} {
                set match 0
                break
            }
        }
        if {$match} {
            return $run
        }
    }
    error "no run at [string trim "$corner $conditions"]"
}

proc startorder::figure {runs corner conditions name} {
    set run [run $runs $corner $conditions]
    if {![dict exists $run figures $name]} {
        error "run at [string trim "$corner $conditions"] has no $name"
    }
    return [dict get $run figures $name]
}

proc startorder::held {lead} {
    variable lead_min
    variable lead_max
    expr {$lead >= $lead_min && $lead <= $lead_max}
}

# largest seed such that it and every smaller seed are beaten at every point,
# or "" when the smallest one is already lost
proc startorder::margin {beaten seeds} {
    set best ""
    foreach seed [lsort -real $seeds] {
        if {![dict get $beaten $seed]} {
            break
        }
        set best $seed
    }
    return $best
}

proc startorder::range {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

proc startorder::span {values {digits 3}} {
    lassign [range $values] low high
    set low [format %.${digits}g $low]
    set high [format %.${digits}g $high]
    expr {$low eq $high ? $low : "$low to $high"}
}
