# model bench: block simulations of the core and its loads, the fit of the
# model's parameters, the model at the fourteen tuning points, and the same
# points on the transistors, all at the corner that signoff gives
# usage: tclsh scripts/model.tcl, from the project's root, in a signoff run

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts tuning.tcl]
source [file join $root model fit.tcl]

namespace eval model {
    variable osdi build/model/fagilequad.osdi
    variable vtunes {0.0 0.2 0.4 0.6 0.8 1.0 1.2}
    variable amps {0.5 0.8 1.1}
    variable coupling_vtunes {0.0 0.6 1.2}
    # first guesses of each band's frequency, for the amplitude sweep
    variable guess {0 2.45e9 1 2.30e9}
}

proc model::write_file {path lines} {
    set out [open $path w]
    puts $out [join $lines "\n"]
    close $out
    return $path
}

proc model::inductor {folder root frequency} {
    set deck [write_file [file join $folder inductor.sp] [list \
        "fagilequad tank inductor at $frequency Hz (written by scripts/model.tcl)" \
        ".include \"[file join $root spice tank_inductor.spice]\"" \
        ".control" "set f_drive = $frequency" ".endc" \
        ".include \"[file join $root benches model_inductor.spice]\"" ".end"]]
    set errors [tuning::run_all [list $deck]]
    if {[llength $errors]} {
        error [join $errors "\n"]
    }
    set log [file join $folder inductor.log]
    set in [open $log r]
    set text [read $in]
    close $in
    if {![regexp -line {^real\(z\)\s*=\s*(\S+)$} $text -> re]
            || ![regexp -line {^imag\(z\)\s*=\s*(\S+)$} $text -> im]} {
        error "$log holds no impedance"
    }
    return [fit::inductor [list $re $im] $frequency]
}

# one block deck: a body with its points, each {vtune amp lag frequency}
proc model::block_deck {folder prefix body band points} {
    global env
    set vtunes {}
    set amps {}
    set lags {}
    set freqs {}
    foreach point $points {
        lassign $point vtune amp lag frequency
        lappend vtunes $vtune
        lappend amps [format %.4f $amp]
        lappend lags $lag
        lappend freqs [format %.6g $frequency]
    }
    return [write_file [file join $folder $prefix.sp] [list \
        "fagilequad model block simulation $prefix (written by scripts/model.tcl)" \
        ".include \"$env(SIGNOFF_HEADER)\"" \
        ".include \"$env(SIGNOFF_NETLIST)\"" \
        ".include \"[file join $::root spice tank_inductor.spice]\"" \
        ".include \"[file join $::root spice tail_transformer.spice]\"" \
        ".include \"[file join $::root spice tail_choke.spice]\"" \
        ".param band=$band" \
        ".control" \
        "set prefix = $prefix" \
        "set count = [llength $points]" \
        "set vtunes = ( $vtunes )" \
        "set amps = ( $amps )" \
        "set lags = ( $lags )" \
        "set freqs = ( $freqs )" \
        ".endc" \
        ".include \"[file join $::root benches $body]\"" ".end"]]
}

proc model::check_block_log {log prefix count} {
    return [tuning::check_done $log "point $prefix \[0-9\]+ done" $count]
}

# the points of a block deck, each {g_i c_i amp_i g_q c_q amp_q}
proc model::block_results {folder prefix count frequency} {
    set results {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend results [fit::driven_point [file join $folder ${prefix}_$k.dat] $frequency]
    }
    return $results
}

proc model::wait {pipes checks} {
    set errors [tuning::finish $pipes]
    foreach check $checks {
        set problem [check_block_log {*}$check]
        if {$problem ne ""} {
            lappend errors $problem
        }
    }
    if {[llength $errors]} {
        error [join $errors "\n"]
    }
}

proc model::point_index {points vtune} {
    set index 0
    foreach point $points {
        if {abs([lindex $point 0] - $vtune) < 1e-9} {
            return $index
        }
        incr index
    }
    error "no tank point at vtune $vtune V for the coupling"
}

# in-phase copies of the tank points at the coupling's vtunes
proc model::in_phase_points {points} {
    variable coupling_vtunes
    return [lmap vtune $coupling_vtunes {
        lassign [lindex $points [point_index $points $vtune]] - amp - frequency
        list $vtune $amp 0 $frequency
    }]
}

# coupling of one tuning point from its point in quadrature and in phase,
# each {g_i c_i amp_i g_q c_q amp_q}; the loads do not depend on the lag
proc model::point_coupling {quadrature in_phase} {
    lassign $quadrature g_i90 - a_i90 g_q90 - a_q90
    lassign $in_phase g_i0 - a_i0 g_q0 - a_q0
    return [fit::coupling [expr {0.5 * ($g_i90 + $g_q90)}] [expr {0.5 * ($g_i0 + $g_q0)}] \
        [expr {0.25 * ($a_i90 + $a_q90 + $a_i0 + $a_q0)}]]
}

# couplings of one band's second pass, whose deck drove the tank points and
# then their in-phase copies; returns vtune and coupling pairs
proc model::band_couplings {folder prefix points} {
    set result {}
    set k [llength $points]
    foreach point [in_phase_points $points] {
        incr k
        lassign $point vtune - - frequency
        set index [expr {[point_index $points $vtune] + 1}]
        set quadrature [fit::driven_point [file join $folder ${prefix}_$index.dat] $frequency]
        set in_phase [fit::driven_point [file join $folder ${prefix}_$k.dat] $frequency]
        lappend result $vtune [point_coupling $quadrature $in_phase]
    }
    return $result
}

# figure name of a coupling point: coupling_b0_v0p6_s_per_v2 at band 0, vtune 0.6 V
proc model::coupling_name {band vtune} {
    set volts [string map {. p} [string trimright [string trimright [format %.3f $vtune] 0] .]]
    return coupling_b${band}_v${volts}_s_per_v2
}

proc model::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# linear interpolation in a table of {x y} pairs, x rising; held at the ends
proc model::interpolate {pairs x} {
    set previous ""
    foreach pair $pairs {
        lassign $pair x1 y1
        if {$x <= $x1} {
            if {$previous eq ""} {
                return $y1
            }
            lassign $previous x0 y0
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
        set previous $pair
    }
    return [lindex $pairs end 1]
}

proc model::card {parameters} {
    set words {}
    dict for {name value} $parameters {
        lappend words [format "%s=%.8g" $name $value]
    }
    return ".model fagilequad fagilequad_model ([join $words { }])"
}

proc model::points_deck {folder band card vdd} {
    variable osdi
    return [write_file [file join $folder model_b$band.sp] [list \
        "fagilequad model at the tuning points, band $band (written by scripts/model.tcl)" \
        ".control" "pre_osdi [file normalize [file join $::root $osdi]]" "set band_value = $band" ".endc" \
        ".param vdd=$vdd band=$band" \
        $card \
        ".include \"[file join $::root benches model_points.spice]\"" ".end"]]
}

proc model::frequencies {folder stem} {
    variable vtunes
    set result [dict create]
    foreach band {0 1} {
        set curve {}
        foreach vtune $vtunes {
            lassign [lofigures::point_frequency [file join $folder [format "%s_b%d_v%.1f.dat" $stem $band $vtune]]] \
                frequency
            lappend curve $vtune $frequency
        }
        dict set result $band $curve
    }
    return $result
}

proc model::curve_figures {curves} {
    set all {}
    foreach band {0 1} {
        lappend all {*}[dict values [dict get $curves $band]]
    }
    return [list [expr {[tcl::mathfunc::min {*}$all] / 1e9}] [expr {[tcl::mathfunc::max {*}$all] / 1e9}] \
        [expr {max([lofigures::kvco_ratio [dict get $curves 0]], [lofigures::kvco_ratio [dict get $curves 1]])}]]
}

# block simulations and the fit; returns the model's parameters and the
# figures of the fit
proc model::blocks {folder vdd} {
    variable vtunes
    variable amps
    variable guess

    lassign [inductor $folder $::root 2.4e9] inductance resistance

    # amplitude sweep at vtune 0.6 V, loads against amplitude
    set pipes {}
    set checks {}
    foreach band {0 1} {
        set points {}
        foreach amp $amps {
            lappend points [list 0.6 $amp 90 [dict get $guess $band]]
        }
        lappend pipes [tuning::start [block_deck $folder sweep_b$band model_core.spice $band $points]]
        lappend checks [list [file join $folder sweep_b$band.log] sweep_b$band [llength $points]]
    }
    set points {}
    foreach amp $amps {
        lappend points [list 0.6 $amp 90 2.4e9]
    }
    lappend pipes [tuning::start [block_deck $folder load model_load.spice 0 $points]]
    lappend checks [list [file join $folder load.log] load [llength $points]]
    wait $pipes $checks

    set load_g {i {} q {}}
    set load_c {i {} q {}}
    foreach result [block_results $folder load [llength $amps] 2.4e9] {
        lassign $result g_i c_i a_i g_q c_q a_q
        dict lappend load_g i [list $a_i $g_i]
        dict lappend load_g q [list $a_q $g_q]
        dict lappend load_c i [list $a_i $c_i]
        dict lappend load_c q [list $a_q $c_q]
    }
    foreach tank {i q} {
        dict set load_g $tank [lsort -real -index 0 [dict get $load_g $tank]]
        dict set load_c $tank [lsort -real -index 0 [dict get $load_c $tank]]
    }

    # per band: conductance against amplitude, swing, frequency
    set parameters [dict create l_tank $inductance r_tank $resistance]
    set bands [dict create]
    foreach band {0 1} {
        set frequency [dict get $guess $band]
        set results [block_results $folder sweep_b$band [llength $amps] $frequency]
        set swings {}
        set conductances {}
        set capacitances {}
        foreach result $results {
            lassign $result g_i c_i a_i g_q c_q a_q
            lappend swings [expr {0.5 * ($a_i + $a_q)}]
            lappend conductances [expr {0.5 * ($g_i + $g_q \
                + [interpolate [dict get $load_g i] $a_i] + [interpolate [dict get $load_g q] $a_q])}]
            lappend capacitances [expr {0.5 * ($c_i + $c_q \
                + [interpolate [dict get $load_c i] $a_i] + [interpolate [dict get $load_c q] $a_q])}]
        }
        lassign [fit::conductance $swings $conductances] g_zero g_square
        set middle [expr {[llength $amps] / 2}]
        set f_band [fit::resonance $inductance $resistance [lindex $capacitances $middle]]
        set swing [fit::amplitude $g_zero $g_square \
            [fit::inductor_conductance $inductance $resistance $f_band]]

        dict set bands $band [dict create g_zero $g_zero g_square $g_square swing $swing frequency $f_band]
        puts [format "band %d: g0 %.4g S, g2 %.4g S/V2, swing %.4f V, f %.5g GHz" \
            $band $g_zero $g_square $swing [expr {$f_band / 1e9}]]
    }

    # tank capacitance against vtune: first at the band's swing and frequency,
    # then again at each point's own, as the first pass gives them; the
    # second pass also drives the coupling's vtunes in phase
    set passes [dict create]
    foreach band {0 1} {
        dict set passes $band [lmap vtune $vtunes {
            list $vtune [dict get $bands $band swing] 90 [dict get $bands $band frequency]}]
    }
    set couplings [dict create]
    set centre {}
    set kc_lowest Inf
    foreach pass {1 2} {
        set pipes {}
        set checks {}
        foreach band {0 1} {
            set prefix tank${pass}_b$band
            set points [dict get $passes $band]
            if {$pass == 2} {
                lappend points {*}[in_phase_points $points]
            }
            lappend pipes [tuning::start [block_deck $folder $prefix model_core.spice $band $points]]
            lappend checks [list [file join $folder $prefix.log] $prefix [llength $points]]
        }
        wait $pipes $checks

        set mismatch 0.0
        foreach band {0 1} {
            set prefix tank${pass}_b$band
            set tank_c {i {} q {}}
            set next {}
            set k 0
            foreach point [dict get $passes $band] {
                incr k
                lassign $point vtune amp lag frequency
                lassign [fit::driven_point [file join $folder ${prefix}_$k.dat] $frequency] \
                    g_i c_i a_i g_q c_q a_q
                set total_i [expr {$c_i + [interpolate [dict get $load_c i] $a_i]}]
                set total_q [expr {$c_q + [interpolate [dict get $load_c q] $a_q]}]
                dict lappend tank_c i $total_i
                dict lappend tank_c q $total_q
                set mismatch [expr {max($mismatch, 200.0 * abs($total_i - $total_q) / ($total_i + $total_q))}]

                # this point's own frequency and swing for the next pass
                set f_point [fit::resonance $inductance $resistance [expr {0.5 * ($total_i + $total_q)}]]
                set g_point [expr {0.5 * ($g_i + $g_q + [interpolate [dict get $load_g i] $a_i] \
                    + [interpolate [dict get $load_g q] $a_q])}]
                set g_square [dict get $bands $band g_square]
                set g_zero [expr {$g_point - $g_square * $amp * $amp}]
                set a_point [fit::amplitude $g_zero $g_square \
                    [fit::inductor_conductance $inductance $resistance $f_point]]
                lappend next [list $vtune $a_point 90 $f_point]
            }
            if {$pass == 2} {
                set us [lmap vtune $vtunes {expr {$vtune - $fit::u_centre}}]
                foreach tank {i q} {
                    set coefficients [fit::polynomial $us [dict get $tank_c $tank] $fit::order]
                    for {set k 0} {$k <= $fit::order} {incr k} {
                        dict set parameters c$tank${band}_$k [lindex $coefficients $k]
                    }
                }

                # coupling at its vtunes, and the quadratic through them
                set through {}
                foreach {vtune coupling} [band_couplings $folder $prefix [dict get $passes $band]] {
                    dict set couplings [coupling_name $band $vtune] $coupling
                    lappend through [list [expr {$vtune - $fit::u_centre}] $coupling]
                }
                set kc [fit::quadratic $through]
                for {set k 0} {$k <= 2} {incr k} {
                    dict set parameters kc${band}_$k [lindex $kc $k]
                }
                set kc_lowest [expr {min($kc_lowest, [fit::quadratic_minimum $kc \
                    [expr {[lindex $vtunes 0] - $fit::u_centre}] [expr {[lindex $vtunes end] - $fit::u_centre}]])}]

                # the sweep's conductance holds the coupling at quadrature
                set kc_centre [fit::evaluate $kc 0.0]
                lappend centre $kc_centre
                dict set parameters g1_$band [expr {-[dict get $bands $band g_zero]}]
                dict set parameters g3_$band [expr {([dict get $bands $band g_square] + $kc_centre / 2.0) / 0.75}]
            }
            dict set passes $band $next
            puts [format "pass %d band %d: C %s pF" $pass $band \
                [join [lmap c [dict get $tank_c i] {format %.5f [expr {$c * 1e12}]}] " "]]
            puts [format "pass %d band %d: next swing %s V" $pass $band \
                [join [lmap point $next {format %.3f [lindex $point 1]}] " "]]
        }
    }
    dict set parameters vdd $vdd
    return [dict create parameters $parameters mismatch $mismatch kc [mean $centre] \
        kc_lowest $kc_lowest couplings $couplings \
        swing_b0 [dict get $bands 0 swing] swing_b1 [dict get $bands 1 swing]]
}

proc model::main {} {
    global env
    variable osdi
    variable vtunes
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    if {![file exists [file join $::root $osdi]]} {
        error "no compiled model $osdi (make model)"
    }
    set folder $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)

    # transistors at the tuning points, run beside the block simulations,
    # or copied from the tuning bench of the same run and corner where it
    # claimed them first (tuning::transistors_start)
    set transistors [tuning::transistors_start $folder $env(SIGNOFF_HEADER) \
        $env(SIGNOFF_NETLIST) $::root]

    set fitted [blocks $folder $vdd]
    set card [card [dict get $fitted parameters]]
    write_file [file join $folder model_card.spice] [list $card]

    # the model at the tuning points
    set pipes {}
    foreach band {0 1} {
        lappend pipes [tuning::start [points_deck $folder $band $card $vdd]]
    }
    set errors [tuning::finish $pipes]
    lappend errors {*}[tuning::transistors_finish $transistors $folder]
    foreach band {0 1} {
        set problem [tuning::check_log [file join $folder model_b$band.log] $band]
        if {$problem ne ""} {
            lappend errors $problem
        }
    }
    if {[llength $errors]} {
        error [join $errors "\n"]
    }

    set model_curves [frequencies $folder model]
    set transistor_curves [frequencies $folder tuning]
    set model_f {}
    set transistor_f {}
    foreach band {0 1} {
        foreach vtune $vtunes m [dict values [dict get $model_curves $band]] \
                t [dict values [dict get $transistor_curves $band]] {
            puts [format "band %d vtune %.1f: model %.5f GHz, transistors %.5f GHz, %+.3f%%" \
                $band $vtune [expr {$m / 1e9}] [expr {$t / 1e9}] [expr {100.0 * ($m - $t) / $t}]]
            lappend model_f $m
            lappend transistor_f $t
        }
    }

    lassign [curve_figures $model_curves] model_min model_max model_ratio
    lassign [curve_figures $transistor_curves] transistor_min transistor_max transistor_ratio
    set figures [dict create \
        freq_error_pct [fit::worst_error $model_f $transistor_f] \
        model_f_min_ghz $model_min model_f_max_ghz $model_max model_kvco_ratio $model_ratio \
        transistor_f_min_ghz $transistor_min transistor_f_max_ghz $transistor_max \
        transistor_kvco_ratio $transistor_ratio \
        tank_mismatch_pct [dict get $fitted mismatch] \
        swing_b0_v [dict get $fitted swing_b0] swing_b1_v [dict get $fitted swing_b1] \
        coupling_s_per_v2 [dict get $fitted kc] coupling_min_s_per_v2 [dict get $fitted kc_lowest]]
    set figures [dict merge $figures [dict get $fitted couplings]]
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
