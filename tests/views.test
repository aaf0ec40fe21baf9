package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts views.tcl]

# a run folder as signoff leaves it: its deck's header and the core's waveform,
# I leading Q by 90 degrees
proc run_folder {name corner band vtune frequency} {
    set folder [makeDirectory $name]
    set out [open [file join $folder run.sp] w]
    puts $out "* run at $corner, 1.2 V, 27 C"
    puts $out ".temp 27"
    puts $out ".param vdd=1.2"
    puts $out ".param band=$band"
    puts $out ".param vtune=$vtune"
    close $out
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set out [open [file join $folder core.dat] w]
    puts $out "time i_diff q_diff"
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {40e-9 + $k * 10e-12}]
        puts $out "$t [expr {sin($omega * $t)}] [expr {-cos($omega * $t)}]"
    }
    close $out
    return $folder
}

test run-point {a run reads its band end and frequency} -body {
    lassign [views::run_point [run_folder run_ff ff 1.0 1.2 2.4321e9]] band vtune frequency
    list $band $vtune [format %.4f [expr {$frequency / 1e9}]]
} -result {1 1.2 2.4321}

test run-point-no-waveform {a run without its waveform fails} -body {
    set folder [run_folder run_empty tt 0.0 0.0 2.5e9]
    file delete [file join $folder core.dat]
    views::run_point $folder
} -returnCodes error -match glob -result {no waveform file *core.dat}

test run-point-no-deck {a run without its deck fails} -body {
    set folder [run_folder run_nodeck tt 0.0 0.0 2.5e9]
    file delete [file join $folder run.sp]
    views::run_point $folder
} -returnCodes error -match glob -result {no file *run.sp}

test run-point-garbled {a garbled waveform fails} -body {
    set folder [run_folder run_garbled tt 0.0 0.0 2.5e9]
    set out [open [file join $folder core.dat] a]
    puts $out "6.1e-8 0.5 2.4e9x"
    close $out
    views::run_point $folder
} -returnCodes error -match glob -result {line 2003 of *: '2.4e9x' is not a number}

test run-point-no-band {a deck without its band fails} -body {
    set folder [run_folder run_noband tt 0.0 0.0 2.5e9]
    set out [open [file join $folder run.sp] w]
    puts $out "* run at tt, 1.2 V, 27 C\n.param vtune=0.0"
    close $out
    views::run_point $folder
} -returnCodes error -match glob -result {*run.sp gives no band}

# four band ends at two corners; band 1 lower than band 0
proc results {shift} {
    set results [dict create]
    foreach corner {tt ff_hot} offset {0.0 0.05e9} {
        foreach {band vtune frequency} {0 0.0 2.60e9 0 1.2 2.45e9 1 0.0 2.47e9 1 1.2 2.30e9} {
            dict set results [list $corner $band $vtune] [expr {$frequency + $offset + $shift}]
        }
    }
    return $results
}

test coverage-margins {margins to 2.38 and 2.52 GHz, negative where missed} -body {
    lmap value [views::coverage [results 0.0] ff_hot] {format %.4f $value}
} -result {2350000000.0000 1.2605 2650000000.0000 5.1587}

test coverage-missed {a view 0.1 GHz low misses the top} -body {
    lassign [views::coverage [results -0.1e9] tt] low low_margin high high_margin
    list [format %.3f $low_margin] [format %.3f $high_margin]
} -result {7.563 -0.794}

test spread-orders {the spread is the same whichever view is listed first} -body {
    list [format %.3f [views::spread {2.40e9 2.52e9 2.46e9}]] [format %.3f [views::spread {2.52e9 2.46e9 2.40e9}]]
} -result {5.000 5.000}

test spread-one {one view has no spread} -body {
    views::spread {2.40e9}
} -returnCodes error -result {1 views to spread}

test tables-misses {the table names the view and corner that miss, and the widest spread} -body {
    set tables [views::tables [dict create merged [results 0.0] pre_layout [results -0.1e9]]]
    list [dict get $tables misses] [format %.3f [dict get $tables widest]] \
        [lindex [split [dict get $tables frequencies] "\n"] 2]
} -result {{{pre_layout tt}} 4.545 {| tt | 0 | 0.0 | 2.6000 | 2.5000 | 4.00% |}}

test least-margin {the least margin of each view is found whichever corner and end it lies at} -body {
    set least [dict get [views::tables [dict create merged [results 0.0] pre_layout [results -0.1e9]]] least]
    lmap view {merged pre_layout} {
        lassign [dict get $least $view] margin corner end
        list [format %.3f $margin] $corner $end
    }
} -result {{1.261 ff_hot low} {-0.794 tt high}}

test bands-swapped {band 1 above band 0 fails} -body {
    set results [results 0.0]
    dict set results {tt 1 0.0} 2.7e9
    views::check_bands merged $results
} -returnCodes error -result {merged at tt, vtune 0.0 V: band 1 reads 2.7000 GHz, not below band 0 at 2.6000 GHz}

test view-results-missing {a view with a point missing fails} -body {
    set out [makeDirectory view_short]
    file mkdir [file join $out tt spec views_core]
    file rename [run_folder short_a tt 0.0 0.0 2.6e9] [file join $out tt spec views_core a]
    set cells [open [file join $out tt spec views_core a cells.spice] w]
    puts $cells ".subckt qvco_core a b\nX0 a b cap_cmim l=6u w=6u\n.ends"
    close $cells
    views::view_results $out [makeFile ".subckt qvco_core a b\nX0 a b cap_cmim l=6u w=6u\n.ends\n" short.spice]
} -returnCodes error -match glob -result {*has no run at tt, band 0, vtune 1.2 V}

test check-view {a run passes on its own netlist and fails on another view's} -body {
    set run [makeDirectory view_run]
    set out [open [file join $run cells.spice] w]
    puts $out "* The cells of bench views_core\n* qvco_core, extracted by the project\n.subckt qvco_core a b\nX0 a b c d sg13_lv_nmos w=60u pre_layout=0\n.ends qvco_core"
    close $out
    set merged [makeFile "* qvco_core, extracted by Magic\n.subckt qvco_core a b\nX0 a b c d sg13_lv_nmos w=60u pre_layout=0\n.ends\n" merged.spice]
    set copy [makeFile "* generated\n.subckt qvco_core a b\nX0 a b c d sg13_lv_nmos w=60u pre_layout=1\n.ends\n" copy.spice]
    list [views::check_view $run $merged] [catch {views::check_view $run $copy} message] $message
} -match glob -result {{} 1 {*view_run did not simulate qvco_core from *copy.spice}}

test check-view-no-cell {cells without the core fail} -body {
    set run [makeDirectory view_nocell]
    set out [open [file join $run cells.spice] w]
    puts $out "* The cells of bench views_core\n.subckt sg13g2_inv_1 Y A VDD VSS\n.ends"
    close $out
    views::check_view $run [makeFile ".subckt qvco_core a b\n.ends\n" core.spice]
} -returnCodes error -match glob -result {*cells.spice holds no whole subcircuit qvco_core}

test pre-layout-copy {every pre_layout=0 becomes 1, other lines stay} -body {
    set text "* qvco_core\nX0 a b c d sg13_lv_nmos w=60u ng=16 l=0.13u pre_layout=0\nX5 a b cap_cmim l=6u w=6u\nX7 a b a a sg13_lv_pmos w=522u pre_layout=0 m=1\n"
    split [views::pre_layout_copy $text merged.spice] "\n"
} -result {{* generated by scripts/views.tcl from merged.spice, pre_layout=1 on its 2 MOS devices} {* qvco_core} {X0 a b c d sg13_lv_nmos w=60u ng=16 l=0.13u pre_layout=1} {X5 a b cap_cmim l=6u w=6u} {X7 a b a a sg13_lv_pmos w=522u pre_layout=1 m=1} {}}

test pre-layout-none {a netlist with no pre_layout=0 fails} -body {
    views::pre_layout_copy "* qvco_core\nX5 a b cap_cmim l=6u w=6u\n" schematic.spice
} -returnCodes error -result {schematic.spice has no device with pre_layout=0}

test deck-copy {the band and vtune sources follow the sweep, the title stays first} -body {
    set text "qvco_core alone\nvtune_source tune_source 0 0.6\nvband_source band_low 0 0\nvstart start 0 0\n.end"
    split [views::deck_copy $text core_alone.sp] "\n"
} -result {{qvco_core alone} {* generated by scripts/views.tcl from core_alone.sp, band and vtune from .params} {vtune_source tune_source 0 {vtune}} {vband_source band_low 0 {(1 - band) * vdd}} {vstart start 0 0} .end}

test deck-copy-missing {a deck without its band source fails} -body {
    views::deck_copy "qvco_core alone\nvtune_source tune_source 0 0.6\n.end" core_alone.sp
} -returnCodes error -result {core_alone.sp has 0 lines of vband_source, one expected}

cleanupTests
