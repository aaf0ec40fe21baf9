# post step of the noise bench: reads the "name = value" figures that the
# deck printed into noise.txt and prints the phase-noise estimate and its terms

namespace eval phasenoise {
    variable boltzmann 1.380649e-23

    # two varactor gates a tank on each bias, two tanks
    variable gates 4

    variable names {
        offset f0 amplitude_i amplitude_q
        vga_base vgb_base vtune_base f_vga vga_moved f_vgb vgb_moved
        f_vtune vtune_moved f_tail tail_step
        r_loaded f_resonance f_low f_high
        tail_current tail_voltage z_active s_tank
        z_gate_vga z_gate_vgb s_gate_vga s_gate_vgb
        s_vga s_vga_tune s_vgb s_vgb_tune s_vtune s_tail s_tail_far
    }

    variable left_out "not in the estimate: noise of the pairs and the tail folded around f0 and 2f0 beyond the measured sensitivities (no periodic noise analysis), flicker upconversion in the pairs, the noise of the degeneration resistors, which moves the tail current between the cores, the LO buffers' own jitter, the reference current and the supply, and the PLL that stands where the bench has its 1 kohm vtune source"
}

proc phasenoise::read_figures {path} {
    variable names
    if {![file readable $path]} {
        error "no noise figures in $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set figures [dict create]
    set row 0
    foreach line [split [string trim $text] "\n"] {
        incr row
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            error "line $row of $path is not 'name = number': '$line'"
        }
        if {[dict exists $figures $name]} {
            error "$path gives $name twice"
        }
        if {$value <= 0.0} {
            error "$name in $path must be positive, not $value"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$path has no $name"
        }
    }
    return $figures
}

# frequency noise of one shared source: every pair is a sensitivity and the
# noise amplitude that the source puts on that control, summed in amplitude
proc phasenoise::coherent {pairs} {
    set sum 0.0
    foreach pair $pairs {
        lassign $pair sensitivity amplitude
        set sum [expr {$sum + $sensitivity * $amplitude}]
    }
    return [expr {$sum * $sum}]
}

# frequency noise of sources that share nothing, summed in power
proc phasenoise::independent {pairs} {
    set sum 0.0
    foreach pair $pairs {
        lassign $pair sensitivity amplitude
        set sum [expr {$sum + pow($sensitivity * $amplitude, 2)}]
    }
    return $sum
}

# single-sideband phase noise of a frequency noise density, linear
proc phasenoise::fm {frequency_noise offset} {
    return [expr {$frequency_noise / (2.0 * $offset * $offset)}]
}

# Leeson's tank term of one core from the equivalent noise current across
# its tank, linear
proc phasenoise::leeson {f0 amplitude r_loaded q current_noise offset} {
    return [expr {$current_noise * $r_loaded * $r_loaded \
        * pow($f0 / (2.0 * $q * $offset), 2) / ($amplitude * $amplitude)}]
}

proc phasenoise::slope {f0 f_moved base moved what} {
    set step [expr {$moved - $base}]
    if {abs($step) < 1e-4} {
        error [format "the %s probe moved it by %.3g V, too little to read a slope" $what $step]
    }
    return [expr {($f_moved - $f0) / $step}]
}

proc phasenoise::own_share {total tune what} {
    set own [expr {$total - $tune}]
    if {$own <= 0.0} {
        error [format "%s noise %.4g V2/Hz is no larger than its vtune share %.4g V2/Hz" $what $total $tune]
    }
    return [expr {sqrt($own)}]
}

proc phasenoise::dbc {value} {
    if {$value <= 0.0} {
        error "a phase-noise term of $value is not positive"
    }
    return [expr {10.0 * log10($value)}]
}

proc phasenoise::estimate {figures temperature} {
    variable boltzmann
    variable gates
    variable names
    if {![string is double -strict $temperature] || $temperature <= 0.0} {
        error "temperature must be a positive number of kelvin, not '$temperature'"
    }
    foreach name $names {
        set $name [dict get $figures $name]
    }
    set thermal [expr {4.0 * $boltzmann * $temperature}]

    # the smaller swing gives the noisier core
    set amplitude [expr {min($amplitude_i, $amplitude_q)}]

    set gate_ratio [expr {min($s_gate_vga / ($thermal * $z_gate_vga), $s_gate_vgb / ($thermal * $z_gate_vgb))}]
    if {$gate_ratio < 0.5} {
        error [format "the varactor gate resistors give %.3g of their 4kTR, so .noise misses them" $gate_ratio]
    }

    if {$f_resonance <= $f_low || $f_resonance >= $f_high} {
        error "the tank's 3 dB edges $f_low and $f_high Hz do not bracket $f_resonance Hz"
    }
    set q_loaded [expr {$f_resonance / ($f_high - $f_low)}]
    set current_noise [expr {$s_tank / ($z_active * $z_active)}]
    set noise_factor [expr {$current_noise * $r_loaded / $thermal}]
    if {$noise_factor < 1.0} {
        error [format "noise factor %.3g is below 1" $noise_factor]
    }

    set k_vga [slope $f0 $f_vga $vga_base $vga_moved vga]
    set k_vgb [slope $f0 $f_vgb $vgb_base $vgb_moved vgb]
    set k_vtune [slope $f0 $f_vtune $vtune_base $vtune_moved vtune]
    set k_tail [expr {($f_tail - $f0) / $tail_step}]
    set v_vga [own_share $s_vga $s_vga_tune vga]
    set v_vgb [own_share $s_vgb $s_vgb_tune vgb]
    set i_tail [expr {sqrt($s_tail) * $tail_current / $tail_voltage}]

    # each gate moves the locked pair by its share of the bias sensitivity;
    # the bias itself reaches every gate at once, its own resistor only one
    set gate_noise {}
    set vga_pairs {}
    set vgb_pairs {}
    for {set gate 0} {$gate < $gates} {incr gate} {
        lappend gate_noise [list [expr {$k_vga / $gates}] [expr {sqrt($s_gate_vga)}]]
        lappend gate_noise [list [expr {$k_vgb / $gates}] [expr {sqrt($s_gate_vgb)}]]
        lappend vga_pairs [list [expr {$k_vga / $gates}] $v_vga]
        lappend vgb_pairs [list [expr {$k_vgb / $gates}] $v_vgb]
    }

    # two locked cores average their own tank noise
    set tank [expr {[leeson $f0 $amplitude $r_loaded $q_loaded $current_noise $offset] / 2.0}]
    set gate [fm [independent $gate_noise] $offset]
    set vga [fm [coherent $vga_pairs] $offset]
    set vgb [fm [coherent $vgb_pairs] $offset]
    set vtune [fm [coherent [list [list $k_vtune [expr {sqrt($s_vtune)}]]]] $offset]
    set tail [fm [coherent [list [list $k_tail $i_tail]]] $offset]
    set bias [expr {$vga + $vgb + $vtune}]

    return [dict create \
        pn_1mhz_dbc [dbc [expr {$tank + $gate + $bias + $tail}]] \
        pn_tank_dbc [dbc $tank] \
        pn_gate_dbc [dbc $gate] \
        pn_bias_dbc [dbc $bias] \
        pn_vga_dbc [dbc $vga] \
        pn_vgb_dbc [dbc $vgb] \
        pn_vtune_dbc [dbc $vtune] \
        pn_tail_dbc [dbc $tail] \
        loaded_q $q_loaded \
        r_loaded_ohm $r_loaded \
        noise_factor $noise_factor \
        amplitude_v $amplitude \
        f0_ghz [expr {$f0 / 1e9}] \
        kvco_mhz_per_v [expr {abs($k_vtune) / 1e6}] \
        k_vga_mhz_per_v [expr {$k_vga / 1e6}] \
        k_vgb_mhz_per_v [expr {$k_vgb / 1e6}] \
        k_tail_mhz_per_ma [expr {$k_tail / 1e9}] \
        gate_noise_ratio $gate_ratio \
        tail_flicker_ratio [expr {$s_tail / $s_tail_far}]]
}

proc phasenoise::main {} {
    global env
    variable left_out
    foreach name {SIGNOFF_DIR SIGNOFF_TEMP} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set path [file join $env(SIGNOFF_DIR) noise.txt]
    set figures [read_figures $path]
    if {abs([dict get $figures offset] - 1e6) > 1.0} {
        error "$path is taken at [dict get $figures offset] Hz, not 1 MHz"
    }
    dict for {name value} [estimate $figures [expr {$env(SIGNOFF_TEMP) + 273.15}]] {
        puts [format "%s = %.6g" $name $value]
    }
    puts $left_out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {phasenoise::main} message]} {
        puts stderr "phasenoise: $message"
        exit 1
    }
}
