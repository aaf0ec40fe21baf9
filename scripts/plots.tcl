# datasheet plots from the run folders of a sign-off run and the FMCW records

namespace eval plots {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt ss_cold ff_hot}
    variable bands {0 1}
    variable seeds 10
    variable mismatch_vtune 0.6
    variable startup_run tt_band_0_vtune_0
    variable fmcw_header {t_us f_ghz residual_khz}
    variable limits signoff/fagilequad.limits.toml
    variable size 640,400
    variable labels {extracted {extracted core} schematic schematic model model}
    variable colours {tt "#1f77b4" ss_cold "#2ca02c" ff_hot "#d62728"}
}

source [file join $plots::root scripts lofigures.tcl]

proc plots::number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc plots::label {view} {
    variable labels
    if {![dict exists $labels $view]} {
        error "unknown view '$view', not one of [join [dict keys $labels] {, }]"
    }
    return [dict get $labels $view]
}

proc plots::run_folder {path} {
    if {![file isdirectory $path]} {
        error "no run folder $path"
    }
    return $path
}

proc plots::read_lines {path} {
    return [split [string trimright [lomeas::read_text $path] "\n"] "\n"]
}

# view of the core

# signoff heads the core with '* qvco_core, extracted by the project' where
# it puts the extracted netlist in cells.spice; without it the core is the
# schematic
proc plots::view {folder} {
    foreach line [read_lines [file join [run_folder $folder] cells.spice]] {
        if {[regexp {^\* qvco_core, extracted by } $line]} {
            return extracted
        }
    }
    return schematic
}

proc plots::common_view {folders} {
    set views [dict create]
    foreach folder $folders {
        dict lappend views [view $folder] $folder
    }
    if {[dict size $views] != 1} {
        set parts {}
        dict for {view members} $views {
            lappend parts "$view in [join $members {, }]"
        }
        error "the run folders hold different views of the core: [join $parts {; }]"
    }
    return [lindex [dict keys $views] 0]
}

# tuning and kvco

proc plots::tuning_curve {folder band} {
    set curve {}
    foreach vtune $lofigures::vtunes {
        set path [file join $folder [format "tuning_b%d_v%.1f.dat" $band $vtune]]
        lassign [lofigures::point_frequency $path] frequency
        lappend curve $vtune $frequency
    }
    return $curve
}

# finite differences of adjacent points in MHz/V at the mid vtune; the
# sign is kept, so a falling curve gives a negative Kvco
proc plots::kvco {curve} {
    if {[llength $curve] % 2 != 0 || [llength $curve] < 4} {
        error "a Kvco curve needs at least two vtune and frequency pairs, not '$curve'"
    }
    set slopes {}
    foreach {v0 f0} [lrange $curve 0 end-2] {v1 f1} [lrange $curve 2 end] {
        if {$v1 <= $v0} {
            error "vtune does not rise from $v0 to $v1 V"
        }
        lappend slopes [expr {($v0 + $v1) / 2.0}] [expr {($f1 - $f0) / ($v1 - $v0) / 1e6}]
    }
    return $slopes
}

proc plots::tuning {rundir} {
    variable corners
    variable bands
    set folders {}
    set curves [dict create]
    foreach corner $corners {
        set folder [run_folder [file join $rundir tuning $corner]]
        lappend folders $folder
        foreach band $bands {
            dict set curves $corner $band [tuning_curve $folder $band]
        }
    }
    return [list [common_view $folders] $curves]
}

# startup

proc plots::startup {rundir} {
    variable startup_run
    set folder [run_folder [file join $rundir startup $startup_run]]
    set table [lomeas::read_table [file join $folder startup.dat]]
    set rows {}
    foreach time [lomeas::column $table time] start [lomeas::column $table start] \
            tank_i [lomeas::column $table tank_i] tank_q [lomeas::column $table tank_q] {
        lappend rows [list [expr {$time * 1e9}] $tank_i $tank_q $start]
    }
    return [list [view $folder] $rows]
}

# mismatch seeds

proc plots::figures {path} {
    set figures [dict create]
    set row 0
    foreach line [read_lines $path] {
        incr row
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![number $value]} {
            error "line $row of $path is not 'name = value': '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc plots::seed_figure {folder name} {
    set path [file join [run_folder $folder] post.log]
    set figures [figures $path]
    if {![dict exists $figures $name]} {
        error "$path has no $name"
    }
    return [dict get $figures $name]
}

proc plots::mismatch {rundir} {
    variable bands
    variable seeds
    variable mismatch_vtune
    set folders {}
    set errors [dict create]
    foreach band $bands {
        for {set seed 1} {$seed <= $seeds} {incr seed} {
            set folder [file join $rundir mismatch tt_band_${band}_vtune_${mismatch_vtune}_sample_$seed]
            dict lappend errors $band $seed [seed_figure $folder quad_error_deg]
            lappend folders $folder
        }
    }
    return [list [common_view $folders] $errors]
}

proc plots::worst {errors} {
    set worst 0.0
    dict for {band values} $errors {
        foreach {seed value} $values {
            set worst [expr {max($worst, $value)}]
        }
    }
    return $worst
}

proc plots::spec_limit {path row key} {
    set block ""
    foreach line [concat [read_lines $path] {{[[spec]]}}] {
        if {[string trim $line] eq {[[spec]]}} {
            if {[regexp -line "^name = \"$row\"$" $block] && [regexp -line "^$key = (\\S+)$" $block -> value]} {
                if {![number $value]} {
                    error "$key of $row in $path is not a number: '$value'"
                }
                return $value
            }
            set block ""
        } else {
            append block [string trim $line] "\n"
        }
    }
    error "$path has no $key for $row"
}

# fmcw records

proc plots::fmcw_table {path} {
    variable fmcw_header
    set lines [read_lines $path]
    set header [lindex $lines 0]
    if {[join [regexp -all -inline {\S+} $header]] ne "# $fmcw_header"} {
        error "line 1 of $path is not '# $fmcw_header': '$header'"
    }
    set rows {}
    set row 1
    set last -Inf
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $fmcw_header]} {
            error "line $row of $path has [llength $fields] fields, not [llength $fmcw_header]: '$line'"
        }
        foreach value $fields {
            if {![number $value]} {
                error "line $row of $path: '$value' is not a number"
            }
        }
        if {[lindex $fields 0] <= $last} {
            error "line $row of $path: t_us does not rise"
        }
        set last [lindex $fields 0]
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "$path holds fewer than two rows"
    }
    return $rows
}

# returns an empty dict only when none of the records is there and absence
# is allowed; a partial set always fails
proc plots::fmcw_records {folder allow_absent} {
    variable corners
    variable bands
    set present {}
    set missing {}
    foreach corner $corners {
        foreach band $bands {
            set path [file join $folder ${corner}_band_$band.dat]
            if {[file exists $path]} {
                lappend present $corner $band $path
            } else {
                lappend missing [file tail $path]
            }
        }
    }
    if {[llength $present] == 0} {
        if {$allow_absent} {
            return [dict create]
        }
        error "no FMCW records CORNER_band_B.dat in $folder; give -nofmcw to plot without them"
    }
    if {[llength $missing] > 0} {
        error "FMCW records missing in $folder: [join $missing {, }]"
    }
    set records [dict create]
    foreach {corner band path} $present {
        dict set records $corner $band [fmcw_table $path]
    }
    return $records
}

# gnuplot

proc plots::datablock {name rows} {
    if {[llength $rows] == 0} {
        error "no data for $name"
    }
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] "\n"
    }
    append text "EOD\n"
}

proc plots::quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc plots::gnuplot {path body} {
    variable size
    file delete $path
    set script "set terminal pngcairo size $size noenhanced font \"sans,10\"\n"
    append script "set output [quoted $path]\n" "set grid\n" $body
    if {[catch {exec gnuplot << $script 2>@1} output] || $output ne ""} {
        error "gnuplot failed on [file tail $path]: $output"
    }
    if {![file exists $path] || [file size $path] == 0} {
        error "gnuplot wrote no $path"
    }
}

proc plots::plot_tuning {path view curves} {
    set blocks ""
    set series {}
    variable colours
    dict for {corner bands} $curves {
        dict for {band curve} $bands {
            set rows {}
            foreach {vtune frequency} $curve {
                lappend rows [list $vtune [expr {$frequency / 1e9}]]
            }
            append blocks [datablock tuning_${corner}_$band $rows]
            lappend series "\$tuning_${corner}_$band with linespoints lc rgb [quoted [dict get $colours $corner]] dt [expr {$band + 1}] pt 7 ps 0.6 title [quoted "$corner, band $band"]"
        }
    }
    gnuplot $path "$blocks
set title [quoted "Tuning curve, [label $view]"]
set xlabel \"vtune (V)\"
set ylabel \"frequency (GHz)\"
set key outside right
plot [join $series ", \\\n    "]
"
}

proc plots::plot_kvco {path view curves} {
    set blocks ""
    set series {}
    variable colours
    dict for {corner bands} $curves {
        dict for {band curve} $bands {
            set rows {}
            foreach {vtune slope} [kvco $curve] {
                lappend rows [list $vtune $slope]
            }
            append blocks [datablock kvco_${corner}_$band $rows]
            lappend series "\$kvco_${corner}_$band with linespoints lc rgb [quoted [dict get $colours $corner]] dt [expr {$band + 1}] pt 7 ps 0.6 title [quoted "$corner, band $band"]"
        }
    }
    gnuplot $path "$blocks
set title [quoted "Kvco, df/dvtune between adjacent points, [label $view]"]
set xlabel \"vtune (V)\"
set ylabel \"Kvco (MHz/V)\"
set key outside right
plot [join $series ", \\\n    "]
"
}

proc plots::plot_startup {path view rows} {
    variable startup_run
    gnuplot $path "[datablock startup $rows]
set title [quoted "Start-up, $startup_run, [label $view]"]
set xlabel \"time (ns)\"
set ylabel \"voltage (V)\"
set key outside right
plot \$startup using 1:2 with lines lc rgb \"#1f77b4\" title \"tank_i\", \\
    \$startup using 1:3 with lines lc rgb \"#ff7f0e\" title \"tank_q\", \\
    \$startup using 1:4 with lines lc rgb \"black\" lw 2 title \"start\"
"
}

proc plots::plot_mismatch {path view errors limit} {
    variable seeds
    variable mismatch_vtune
    set blocks ""
    set series {}
    set worst [worst $errors]
    set shift -0.2
    set band_colours {0 "#1f77b4" 1 "#ff7f0e"}
    dict for {band values} $errors {
        set rows {}
        foreach {seed value} $values {
            lappend rows [list [expr {$seed + $shift}] $value]
        }
        append blocks [datablock mismatch_$band $rows]
        lappend series "\$mismatch_$band with boxes fs solid 0.7 lc rgb [quoted [dict get $band_colours $band]] title [quoted "band $band"]"
        set shift [expr {$shift + 0.4}]
    }
    lappend series "$limit with lines dt 2 lw 2 lc rgb \"#d62728\" title [quoted "limit $limit deg"]"
    gnuplot $path "$blocks
set title [quoted "Quadrature error of $seeds mismatch seeds, tt, vtune $mismatch_vtune V, [label $view]"]
set xlabel \"seed\"
set ylabel \"quadrature error (deg)\"
set xrange \[0.4:[expr {$seeds + 0.6}]\]
set xtics 1
set yrange \[0:[expr {1.15 * max($limit, $worst)}]\]
set boxwidth 0.4
set key outside right
plot [join $series ", \\\n    "]
"
}

proc plots::plot_fmcw {path view records} {
    set blocks ""
    set series {}
    variable colours
    dict for {corner bands} $records {
        dict for {band rows} $bands {
            set points {}
            foreach row $rows {
                lappend points [list [lindex $row 0] [lindex $row 2]]
            }
            append blocks [datablock fmcw_${corner}_$band $points]
            lappend series "\$fmcw_${corner}_$band with lines lc rgb [quoted [dict get $colours $corner]] dt [expr {$band + 1}] title [quoted "$corner, band $band"]"
        }
    }
    gnuplot $path "$blocks
set title [quoted "Chirp frequency error against a straight line, [label $view]"]
set xlabel \"time (us)\"
set ylabel \"residual (kHz)\"
set key outside right
plot [join $series ", \\\n    "]
"
}

proc plots::main {argv} {
    variable root
    variable limits
    set usage "usage: plots.tcl ?-nofmcw? ?-fmcwview extracted|schematic|model? RUNDIR OUTDIR ?FMCWDIR?"
    set allow_absent 0
    set fmcw_view ""
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option]
        switch -- $option {
            -nofmcw {set allow_absent 1}
            -fmcwview {
                if {[llength $argv] == 0} {
                    error $usage
                }
                set argv [lassign $argv fmcw_view]
                label $fmcw_view
            }
            default {error "unknown option $option; $usage"}
        }
    }
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        error $usage
    }
    lassign $argv rundir outdir fmcwdir
    if {$fmcwdir eq ""} {
        set fmcwdir build/fmcw
    }
    run_folder $rundir
    if {[auto_execok gnuplot] eq ""} {
        error "no gnuplot; apt-get install -y gnuplot-nox"
    }

    # read everything before writing any plot
    lassign [tuning $rundir] tuning_view curves
    lassign [startup $rundir] startup_view startup_rows
    lassign [mismatch $rundir] mismatch_view errors
    set limit [spec_limit [file join $root $limits] quadrature_mismatch max]
    set records [fmcw_records $fmcwdir $allow_absent]
    if {[dict size $records] > 0 && $fmcw_view eq ""} {
        error "the FMCW records in $fmcwdir do not name their view; give -fmcwview extracted|schematic|model"
    }

    file mkdir $outdir
    set path [file join $outdir tuning.png]
    plot_tuning $path $tuning_view $curves
    puts "$path: [llength [dict keys $curves]] corners, both bands, [llength $lofigures::vtunes] points each, [label $tuning_view]"

    set path [file join $outdir kvco.png]
    plot_kvco $path $tuning_view $curves
    puts "$path: [expr {[llength $lofigures::vtunes] - 1}] steps a curve, [label $tuning_view]"

    set path [file join $outdir startup.png]
    plot_startup $path $startup_view $startup_rows
    puts "$path: [llength $startup_rows] samples, [label $startup_view]"

    set path [file join $outdir mismatch.png]
    plot_mismatch $path $mismatch_view $errors $limit
    puts [format "%s: worst %.3g deg against %s deg, %s" $path [worst $errors] $limit [label $mismatch_view]]

    set path [file join $outdir fmcw.png]
    if {[dict size $records] == 0} {
        if {[file exists $path]} {
            file delete $path
            puts "$path: removed, no FMCW records in $fmcwdir (-nofmcw)"
        } else {
            puts "$path: not written, no FMCW records in $fmcwdir (-nofmcw)"
        }
    } else {
        plot_fmcw $path $fmcw_view $records
        puts "$path: [llength [dict keys $records]] corners, both bands, [label $fmcw_view]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
