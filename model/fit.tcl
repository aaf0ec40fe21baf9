# fit of the model's parameters from the block simulations of one corner:
# the tank capacitance and conductance of each driven point, the inductor's
# impedance, and the coupling against vtune

source [file join [file dirname [info script]] .. scripts lomeas.tcl]

namespace eval fit {
    variable pi [expr {acos(-1.0)}]
    variable order 4
    variable u_centre 0.6
}

# fundamental of a waveform over whole periods ending at its last sample:
# returns the phasor {re im} of x = re cos(wt) - im sin(wt)
proc fit::fundamental {times values frequency periods} {
    variable pi
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "waveform has [llength $times] times and [llength $values] values"
    }
    set to [lindex $times end]
    set from [expr {$to - $periods / $frequency}]
    if {$from < [lindex $times 0] - 1e-15} {
        error "the waveform is shorter than $periods periods"
    }
    set omega [expr {2.0 * $pi * $frequency}]
    set cosine 0.0
    set sine 0.0
    set previous ""
    foreach time $times value $values {
        if {$time < $from} {
            set previous [list $time $value]
            continue
        }
        if {$previous ne "" && [lindex $previous 0] < $from} {
            # interpolate the window's first sample
            lassign $previous t0 x0
            set x_from [expr {$x0 + ($value - $x0) * ($from - $t0) / ($time - $t0)}]
            set previous [list $from $x_from]
        }
        if {$previous ne ""} {
            lassign $previous t0 x0
            set step [expr {$time - $t0}]
            set cosine [expr {$cosine + 0.5 * $step * ($x0 * cos($omega * $t0) + $value * cos($omega * $time))}]
            set sine [expr {$sine + 0.5 * $step * ($x0 * sin($omega * $t0) + $value * sin($omega * $time))}]
        }
        set previous [list $time $value]
    }
    set span [expr {$periods / $frequency}]
    return [list [expr {2.0 * $cosine / $span}] [expr {-2.0 * $sine / $span}]]
}

# admittance i / v of two phasors: returns {conductance capacitance amplitude}
proc fit::admittance {voltage current frequency} {
    variable pi
    lassign $voltage vr vi
    lassign $current ir ii
    set magnitude [expr {$vr * $vr + $vi * $vi}]
    if {$magnitude <= 0.0} {
        error "no drive voltage"
    }
    set g [expr {($ir * $vr + $ii * $vi) / $magnitude}]
    set b [expr {($ii * $vr - $ir * $vi) / $magnitude}]
    return [list $g [expr {$b / (2.0 * $pi * $frequency)}] [expr {sqrt($magnitude)}]]
}

# one driven point: the file holds time, v_i, v_q, i_i, i_q over the read
# window; returns {g_i c_i amp_i g_q c_q amp_q}
proc fit::driven_point {path frequency} {
    set table [lomeas::read_table $path]
    set times [lomeas::column $table time]
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set periods [expr {int(floor($span * $frequency * (1.0 - 1e-9)))}]
    if {$periods < 10} {
        error "$path holds $periods periods, 10 needed"
    }
    set result {}
    foreach tank {i q} {
        set voltage [fundamental $times [lomeas::column $table v_$tank] $frequency $periods]
        set current [fundamental $times [lomeas::column $table i_$tank] $frequency $periods]
        lappend result {*}[admittance $voltage $current $frequency]
    }
    return $result
}

# least squares polynomial, coefficients of x^0 .. x^order
proc fit::polynomial {xs ys order} {
    set terms [expr {$order + 1}]
    if {[llength $xs] < $terms || [llength $xs] != [llength $ys]} {
        error "[llength $xs] points for a polynomial of order $order"
    }
    set matrix {}
    set vector {}
    for {set row 0} {$row < $terms} {incr row} {
        set line {}
        for {set column 0} {$column < $terms} {incr column} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + pow($x, $row + $column)}]
            }
            lappend line $sum
        }
        lappend matrix $line
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * pow($x, $row)}]
        }
        lappend vector $sum
    }
    return [solve $matrix $vector]
}

# gaussian elimination with partial pivoting
proc fit::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "singular fit"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $result
}

proc fit::evaluate {coefficients x} {
    set sum 0.0
    foreach coefficient [lreverse $coefficients] {
        set sum [expr {$sum * $x + $coefficient}]
    }
    return $sum
}

# conductance against amplitude, g = g_zero + g_square A^2
proc fit::conductance {amplitudes conductances} {
    set squares {}
    foreach amplitude $amplitudes {
        lappend squares [expr {$amplitude * $amplitude}]
    }
    return [polynomial $squares $conductances 1]
}

# amplitude at which the tank's conductance, g_extra added, reaches zero
proc fit::amplitude {g_zero g_square g_extra} {
    set net [expr {$g_zero + $g_extra}]
    if {$net >= 0.0} {
        error "no negative conductance at small swing ([format %.4g $net] S)"
    }
    if {$g_square <= 0.0} {
        error "the conductance does not rise with swing ([format %.4g $g_square] S/V2)"
    }
    return [expr {sqrt(-$net / $g_square)}]
}

# impedance {re im} of the inductor at a frequency: returns {inductance resistance}
proc fit::inductor {impedance frequency} {
    variable pi
    lassign $impedance re im
    if {$im <= 0.0} {
        error "the inductor's reactance is not positive ($im ohm)"
    }
    return [list [expr {$im / (2.0 * $pi * $frequency)}] $re]
}

# parallel conductance of the inductor and its series loss at a frequency
proc fit::inductor_conductance {inductance resistance frequency} {
    variable pi
    set reactance [expr {2.0 * $pi * $frequency * $inductance}]
    return [expr {$resistance / ($resistance * $resistance + $reactance * $reactance)}]
}

# oscillation frequency of the inductor with its loss and a capacitance
proc fit::resonance {inductance resistance capacitance} {
    variable pi
    set square [expr {1.0 / ($inductance * $capacitance) - pow($resistance / $inductance, 2)}]
    if {$square <= 0.0} {
        error "no resonance"
    }
    return [expr {sqrt($square) / (2.0 * $pi)}]
}

# coupling from the conductance at quadrature and in phase at one amplitude:
# the model's kc adds -kc A^2 / 2 at quadrature and nothing in phase
proc fit::coupling {g_quadrature g_in_phase amplitude} {
    return [expr {-2.0 * ($g_quadrature - $g_in_phase) / ($amplitude * $amplitude)}]
}

# quadratic through three {x y} points: coefficients of x^0 .. x^2
proc fit::quadratic {points} {
    if {[llength $points] != 3} {
        error "[llength $points] points for a quadratic through three"
    }
    foreach point $points {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]]
                || ![string is double -strict [lindex $point 1]]} {
            error "'$point' is no {x y} point"
        }
    }
    lassign $points p0 p1 p2
    lassign $p0 x0 y0
    lassign $p1 x1 y1
    lassign $p2 x2 y2
    if {$x0 == $x1 || $x1 == $x2 || $x0 == $x2} {
        error "the quadratic's points share an x ($x0, $x1, $x2)"
    }

    # divided differences, then the Newton form multiplied out
    set d01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set c2 [expr {($d12 - $d01) / ($x2 - $x0)}]
    set c1 [expr {$d01 - $c2 * ($x0 + $x1)}]
    set c0 [expr {$y0 - $d01 * $x0 + $c2 * $x0 * $x1}]
    return [list $c0 $c1 $c2]
}

# lowest value of a quadratic over from .. to, at an end or at its vertex
proc fit::quadratic_minimum {coefficients from to} {
    lassign $coefficients c0 c1 c2
    set low [expr {min($from, $to)}]
    set high [expr {max($from, $to)}]
    set candidates [list $low $high]
    if {$c2 != 0.0} {
        set vertex [expr {-$c1 / (2.0 * $c2)}]
        if {$vertex > $low && $vertex < $high} {
            lappend candidates $vertex
        }
    }
    set lowest Inf
    foreach x $candidates {
        set lowest [expr {min($lowest, [evaluate $coefficients $x])}]
    }
    return $lowest
}

# worst relative error in percent of model against transistor frequencies
proc fit::worst_error {model transistors} {
    if {[llength $model] == 0 || [llength $model] != [llength $transistors]} {
        error "[llength $model] model points against [llength $transistors] transistor points"
    }
    set worst 0.0
    foreach m $model t $transistors {
        if {$t <= 0.0} {
            error "transistor frequency $t"
        }
        set worst [expr {max($worst, 100.0 * abs($m - $t) / $t)}]
    }
    return $worst
}
