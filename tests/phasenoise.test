package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts phasenoise.tcl]

set scratch [makeDirectory phasenoise_scratch]

# worked example at 300 K, 4kT = 1.65678e-20 J, offset 1 MHz:
# tank: 1e-17 V2/Hz on 250 ohm is 1.6e-22 A2/Hz; Q = 2.5 / 0.2 = 12.5;
#   1.6e-22 x 500^2 x (2.5e9 / (2 x 12.5 x 1e6))^2 / 1^2 = 4e-13, two cores 2e-13
#   (noise factor 1.6e-22 x 500 / 1.65678e-20 = 4.829)
# slopes: vga 25 MHz / 50 mV = 500 MHz/V, vgb 2 MHz / 40 mV = 50 MHz/V,
#   vtune -10 MHz / 25 mV = -400 MHz/V, tail 0.5 MHz / 250 uA = 2e9 Hz/A
# gates, four a bias, each a quarter of the slope, in power:
#   (4 x (1.25e8)^2 x 3.2e-17 + 4 x (1.25e7)^2 x 4.8e-17) / (2 x 1e12) = 1.015e-12
# vga own 6e-18 - 2e-18 = 4e-18: (5e8 x 2e-9)^2 / 2e12 = 5e-13
# vgb own 2e-17 - 1.6e-17 = 4e-18: (5e7 x 2e-9)^2 / 2e12 = 5e-15
# vtune: 4e8^2 x 1.6e-17 / 2e12 = 1.28e-12
# tail: 1e-17 x (5e-3 / 0.08)^2 = 3.90625e-20 A2/Hz, 4e18 x 3.90625e-20 / 2e12 = 7.8125e-14
# sum 3.078125e-12, -115.117 dBc/Hz
set example {
    offset 1e6 f0 2.5e9 amplitude_i 1.0 amplitude_q 1.2
    vga_base 0.1 vgb_base 0.6 vtune_base 0.6
    f_vga 2.525e9 vga_moved 0.15 f_vgb 2.502e9 vgb_moved 0.64
    f_vtune 2.49e9 vtune_moved 0.625 f_tail 2.5005e9 tail_step 250e-6
    r_loaded 500 f_resonance 2.5e9 f_low 2.4e9 f_high 2.6e9
    tail_current 5e-3 tail_voltage 0.08 z_active 250 s_tank 1e-17
    z_gate_vga 2000 z_gate_vgb 3000 s_gate_vga 3.2e-17 s_gate_vgb 4.8e-17
    s_vga 6e-18 s_vga_tune 2e-18 s_vgb 2e-17 s_vgb_tune 1.6e-17 s_vtune 1.6e-17
    s_tail 1e-17 s_tail_far 5e-18
}

proc write_figures {figures {name noise.txt}} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    dict for {key value} $figures {
        puts $channel "$key = $value"
    }
    close $channel
    return $path
}

proc figure {name {changes {}}} {
    global example
    set figures [phasenoise::read_figures [write_figures [dict merge $example $changes]]]
    return [dict get [phasenoise::estimate $figures 300.0] $name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test known-total {the worked example reads -115.117 dBc/Hz} -body {
    near [figure pn_1mhz_dbc] -115.117 0.005
} -result 1

test known-terms {the worked example's terms} -body {
    list [near [figure pn_tank_dbc] -126.990 0.005] [near [figure pn_gate_dbc] -119.935 0.005] \
        [near [figure pn_bias_dbc] -117.484 0.005] [near [figure pn_tail_dbc] -131.072 0.005] \
        [near [figure loaded_q] 12.5 1e-9] [near [figure noise_factor] 4.8287 0.0005] \
        [near [figure kvco_mhz_per_v] 400 1e-6] [near [figure k_tail_mhz_per_ma] 2 1e-9]
} -result {1 1 1 1 1 1 1 1}

test offset-doubled {twice the offset lowers the estimate by 6 dB} -body {
    near [expr {[figure pn_1mhz_dbc] - [figure pn_1mhz_dbc {offset 2e6}]}] 6.02 0.01
} -result 1

test coherent-pair {two equal shared contributions are 6 dB above one, not 3 dB} -body {
    set one [phasenoise::coherent {{5e8 2e-9}}]
    set two [phasenoise::coherent {{5e8 2e-9} {5e8 2e-9}}]
    near [expr {10.0 * log10($two / $one)}] 6.02 0.01
} -result 1

test independent-pair {two equal independent contributions are 3 dB above one} -body {
    set one [phasenoise::independent {{5e8 2e-9}}]
    set two [phasenoise::independent {{5e8 2e-9} {5e8 2e-9}}]
    near [expr {10.0 * log10($two / $one)}] 3.01 0.01
} -result 1

test coherent-opposite {shared contributions of opposite sign cancel} -body {
    phasenoise::coherent {{5e8 2e-9} {-5e8 2e-9}}
} -result 0.0

test vtune-share-out {the vtune share is taken out of the vga noise, not added} -body {
    set without [figure pn_vga_dbc {s_vga_tune 1e-30}]
    near [expr {$without - [figure pn_vga_dbc]}] [expr {10.0 * log10(6.0 / 4.0)}] 0.005
} -result 1

test amplitude-i-smaller {the smaller swing is used when it is the I tank's} -body {
    near [figure pn_tank_dbc {amplitude_i 1.0 amplitude_q 1.2}] -126.990 0.005
} -result 1

test amplitude-q-smaller {the smaller swing is used when it is the Q tank's} -body {
    near [figure pn_tank_dbc {amplitude_i 1.2 amplitude_q 1.0}] -126.990 0.005
} -result 1

test amplitude-halved {half the swing raises the tank term by 6 dB} -body {
    near [expr {[figure pn_tank_dbc {amplitude_i 0.5 amplitude_q 0.6}] - [figure pn_tank_dbc]}] 6.02 0.01
} -result 1

test gate-ratio-vga-lower {the lower gate noise ratio is printed when it is the vga gate's} -body {
    near [figure gate_noise_ratio {s_gate_vga 2.0e-17}] [expr {2.0e-17 / (4 * 1.380649e-23 * 300 * 2000)}] 1e-6
} -result 1

test gate-ratio-vgb-lower {the lower gate noise ratio is printed when it is the vgb gate's} -body {
    near [figure gate_noise_ratio {s_gate_vgb 3.0e-17}] [expr {3.0e-17 / (4 * 1.380649e-23 * 300 * 3000)}] 1e-6
} -result 1

test silent-vga-gate {a vga gate resistor far below its 4kTR is refused} -body {
    figure pn_1mhz_dbc {s_gate_vga 1e-20}
} -returnCodes error -match glob -result {*gate resistors give*}

test silent-vgb-gate {a vgb gate resistor far below its 4kTR is refused} -body {
    figure pn_1mhz_dbc {s_gate_vgb 1e-20}
} -returnCodes error -match glob -result {*gate resistors give*}

test vtune-share-too-large {a vga noise no larger than its vtune share is refused} -body {
    figure pn_1mhz_dbc {s_vga_tune 6e-18}
} -returnCodes error -match glob -result {vga noise*no larger than its vtune share*}

test factor-below-one {a tank noise below 4kT/R is refused} -body {
    figure pn_1mhz_dbc {s_tank 1e-18}
} -returnCodes error -match glob -result {noise factor*below 1}

test edges-swapped {3 dB edges that do not bracket the resonance are refused} -body {
    figure pn_1mhz_dbc {f_low 2.6e9 f_high 2.7e9}
} -returnCodes error -match glob -result {*do not bracket*}

test probe-too-small {a probe that did not move its node is refused} -body {
    figure pn_1mhz_dbc {vgb_moved 0.60001}
} -returnCodes error -match glob -result {the vgb probe moved it*}

test missing-file {a missing figures file fails} -body {
    phasenoise::read_figures [file join $scratch none.txt]
} -returnCodes error -match glob -result {no noise figures in*}

test garbled-file {a figures file with an empty value fails} -body {
    phasenoise::read_figures [file join $root tests cases phasenoise-garbled.txt]
} -returnCodes error -match glob -result {line 7 of * is not 'name = number'*}

test missing-figure {a figures file without the tail noise fails} -body {
    phasenoise::read_figures [write_figures [dict remove $example s_tail] short.txt]
} -returnCodes error -match glob -result {*has no s_tail}

test zero-figure {a zero figure is refused} -body {
    phasenoise::read_figures [write_figures [dict merge $example {s_vtune 0}] zero.txt]
} -returnCodes error -match glob -result {s_vtune in * must be positive*}

test negative-figure {a negative figure is refused} -body {
    phasenoise::read_figures [write_figures [dict merge $example {tail_voltage -0.08}] negative.txt]
} -returnCodes error -match glob -result {tail_voltage in * must be positive*}

test repeated-figure {a figure given twice is refused} -body {
    set path [write_figures $example twice.txt]
    set channel [open $path a]
    puts $channel "f0 = 2.4e9"
    close $channel
    phasenoise::read_figures $path
} -returnCodes error -match glob -result {*gives f0 twice}

test main-wrong-offset {the post step refuses figures taken at another offset} -setup {
    set saved [array get ::env]
    write_figures [dict merge $example {offset 2e6}]
    set ::env(SIGNOFF_DIR) $scratch
    set ::env(SIGNOFF_TEMP) 27
} -body {
    phasenoise::main
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -returnCodes error -match glob -result {*not 1 MHz}

test main-prints {the post step prints the estimate and what it leaves out} -setup {
    set saved [array get ::env]
    write_figures $example
    set ::env(SIGNOFF_DIR) $scratch
    set ::env(SIGNOFF_TEMP) 26.85
} -body {
    set lines [split [string trim [exec tclsh [file join $root scripts phasenoise.tcl]]] "\n"]
    list [lindex $lines 0] [string match "not in the estimate:*" [lindex $lines end]]
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -result {{pn_1mhz_dbc = -115.117} 1}

cleanupTests
