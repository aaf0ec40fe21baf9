package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plots.tcl]

set scratch [makeDirectory plots_scratch]

proc near_all {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "length [llength $values], not [llength $expected]"
    }
    foreach value $values target $expected {
        if {abs($value - $target) > $tolerance} {
            return "$value is not $target"
        }
    }
    return 1
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# mismatch run folders of one band, quad_error_deg of seed N is band + N/10
proc write_seeds {rundir band {count 10}} {
    for {set seed 1} {$seed <= $count} {incr seed} {
        set folder [file join $rundir mismatch tt_band_${band}_vtune_0.6_sample_$seed]
        write_file [file join $folder post.log] \
            "f_ghz = 2.36639\nlead_deg = 90.4\nquad_error_deg = [expr {$band + $seed / 10.0}]\nswing_pct = 107.1\n"
        write_file [file join $folder cells.spice] "* The cells of bench mismatch\n* qvco_core_schematic\n"
    }
}

proc write_fmcw {folder corner band {text "# t_us f_ghz residual_khz\n0.0 2.30 1.5\n0.1 2.31 -2.0\n"}} {
    write_file [file join $folder ${corner}_band_$band.dat] $text
}

test kvco-known {falling by 30 MHz over 0.2 V and 40 MHz over 0.4 V gives -150 and -100 MHz/V at the mid points} -body {
    near_all [plots::kvco {0 2.6e9 0.2 2.57e9 0.6 2.53e9}] {0.1 -150 0.4 -100} 1e-6
} -result 1

test kvco-rising {a rising curve gives a positive Kvco} -body {
    near_all [plots::kvco {0.2 2.4e9 0.4 2.45e9}] {0.3 250} 1e-6
} -result 1

test kvco-one-point {one point gives no Kvco} -body {
    plots::kvco {0.2 2.4e9}
} -returnCodes error -match glob -result {a Kvco curve needs at least two*}

test kvco-unsorted {vtune that does not rise is refused} -body {
    plots::kvco {0.4 2.4e9 0.2 2.45e9}
} -returnCodes error -match glob -result {vtune does not rise*}

test seed-figure {quad_error_deg is read from the seed's post.log} -body {
    write_seeds [file join $scratch run] 0
    plots::seed_figure [file join $scratch run mismatch tt_band_0_vtune_0.6_sample_3] quad_error_deg
} -result 0.3

test mismatch-both-bands {ten seeds of each band, in seed order} -body {
    set rundir [file join $scratch run]
    write_seeds $rundir 0
    write_seeds $rundir 1
    lassign [plots::mismatch $rundir] view errors
    list $view [dict get $errors 0] [dict get $errors 1]
} -result {schematic {1 0.1 2 0.2 3 0.3 4 0.4 5 0.5 6 0.6 7 0.7 8 0.8 9 0.9 10 1.0} {1 1.1 2 1.2 3 1.3 4 1.4 5 1.5 6 1.6 7 1.7 8 1.8 9 1.9 10 2.0}}

test mismatch-missing-seed {a missing seed folder fails} -body {
    set rundir [file join $scratch nine]
    write_seeds $rundir 0
    write_seeds $rundir 1 9
    plots::mismatch $rundir
} -returnCodes error -match glob -result {no run folder */tt_band_1_vtune_0.6_sample_10}

test seed-garbled {a post.log line that is not 'name = value' fails} -body {
    set folder [file join $scratch garbled]
    write_file [file join $folder post.log] "f_ghz = 2.36\nlofigures: no waveform file lo.dat\nquad_error_deg = 1.2\n"
    plots::seed_figure $folder quad_error_deg
} -returnCodes error -match glob -result {line 2 of */post.log is not 'name = value'*}

test seed-not-number {a figure that is not a number fails} -body {
    set folder [file join $scratch nan]
    write_file [file join $folder post.log] "quad_error_deg = nan\n"
    plots::seed_figure $folder quad_error_deg
} -returnCodes error -match glob -result {line 1 of */post.log is not 'name = value'*}

test seed-no-figure {a post.log without quad_error_deg fails} -body {
    set folder [file join $scratch nofigure]
    write_file [file join $folder post.log] "f_ghz = 2.36\n"
    plots::seed_figure $folder quad_error_deg
} -returnCodes error -match glob -result {*post.log has no quad_error_deg}

test seed-no-log {a seed folder without post.log fails} -body {
    set folder [file join $scratch nolog]
    file mkdir $folder
    plots::seed_figure $folder quad_error_deg
} -returnCodes error -match glob -result {no file */nolog/post.log}

test view-extracted {the marker that signoff writes over the extracted core reads extracted} -body {
    set folder [file join $scratch extracted]
    write_file [file join $folder cells.spice] "* The cells of bench tuning\n* qvco_core, extracted by the project\n* qvco_core\n.subckt qvco_core vdd\n"
    plots::view $folder
} -result extracted

test view-schematic {a cells.spice without the marker reads schematic} -body {
    set folder [file join $scratch schematic]
    write_file [file join $folder cells.spice] "* The cells of bench tuning\n* qvco_core\n.subckt qvco_core vdd\n"
    plots::view $folder
} -result schematic

test view-missing {a run folder without cells.spice fails} -body {
    set folder [file join $scratch nocells]
    file mkdir $folder
    plots::view $folder
} -returnCodes error -match glob -result {no file */nocells/cells.spice}

test view-mixed {run folders of different views fail} -body {
    plots::common_view [list [file join $scratch extracted] [file join $scratch schematic]]
} -returnCodes error -match glob -result {the run folders hold different views*}

test tuning-missing-folder {a missing corner folder fails} -body {
    set rundir [file join $scratch tuning_run]
    file mkdir [file join $rundir tuning tt]
    plots::tuning $rundir
} -returnCodes error -match glob -result {no waveform file */tuning/tt/tuning_b0_v0.0.dat}

test tuning-missing-point {a missing point file fails} -body {
    plots::tuning_curve [file join $scratch tuning_run tuning tt] 1
} -returnCodes error -match glob -result {no waveform file */tuning_b1_v0.0.dat}

test spec-limit {the project's mismatch limit is 8 degrees} -body {
    plots::spec_limit [file join $root signoff fagilequad.limits.toml] quadrature_mismatch max
} -result 8

test spec-limit-absent {a row that the limits file lacks fails} -body {
    plots::spec_limit [file join $root signoff fagilequad.limits.toml] no_such_row max
} -returnCodes error -match glob -result {*has no max for no_such_row}

test fmcw-complete {six records are read} -body {
    set folder [file join $scratch fmcw]
    foreach corner {tt ss_cold ff_hot} {
        foreach band {0 1} {
            write_fmcw $folder $corner $band
        }
    }
    dict get [plots::fmcw_records $folder 0] ss_cold 1
} -result {{0.0 2.30 1.5} {0.1 2.31 -2.0}}

test fmcw-absent {no records fail without -nofmcw} -body {
    plots::fmcw_records [file join $scratch nofmcw] 0
} -returnCodes error -match glob -result {no FMCW records*give -nofmcw*}

test fmcw-absent-allowed {no records give nothing with -nofmcw} -body {
    dict size [plots::fmcw_records [file join $scratch nofmcw] 1]
} -result 0

test fmcw-partial {a partial set fails even with -nofmcw} -body {
    set folder [file join $scratch fmcw_partial]
    write_fmcw $folder tt 0
    plots::fmcw_records $folder 1
} -returnCodes error -match glob -result {FMCW records missing in *: tt_band_1.dat, ss_cold_band_0.dat*}

test fmcw-header {a record without its header fails} -body {
    plots::fmcw_table [write_fmcw [file join $scratch fmcw_header] tt 0 "0.0 2.30 1.5\n0.1 2.31 -2.0\n"]
} -returnCodes error -match glob -result {line 1 of * is not '# t_us f_ghz residual_khz'*}

test fmcw-garbled {a garbled record row fails} -body {
    plots::fmcw_table [write_fmcw [file join $scratch fmcw_garbled] tt 0 \
        "# t_us f_ghz residual_khz\n0.0 2.30 1.5\n0.1 2.31 -2,0\n"]
} -returnCodes error -match glob -result {line 3 of *: '-2,0' is not a number}

test fmcw-short-row {a record row with a field missing fails} -body {
    plots::fmcw_table [write_fmcw [file join $scratch fmcw_short] tt 0 \
        "# t_us f_ghz residual_khz\n0.0 2.30 1.5\n0.1 2.31\n"]
} -returnCodes error -match glob -result {line 3 of * has 2 fields, not 3*}

test fmcw-header-only {a record with no rows fails} -body {
    plots::fmcw_table [write_fmcw [file join $scratch fmcw_empty] tt 0 "# t_us f_ghz residual_khz\n"]
} -returnCodes error -match glob -result {* holds fewer than two rows}

test main-empty-run {a run folder without its benches fails before any plot is written} -body {
    set rundir [file join $scratch main_run]
    file mkdir $rundir
    set outdir [file join $scratch main_out]
    list [catch {plots::main [list -nofmcw $rundir $outdir]} message] $message [file exists $outdir]
} -match glob -result {1 {no run folder */main_run/tuning/tt} 0}

test main-bad-view {an unknown view fails} -body {
    plots::main {-fmcwview layout run out}
} -returnCodes error -match glob -result {unknown view 'layout'*}

test main-missing-rundir {a missing run folder fails} -body {
    plots::main [list -nofmcw [file join $scratch none] [file join $scratch out]]
} -returnCodes error -match glob -result {no run folder */none}

removeDirectory plots_scratch
cleanupTests
