# make fmcw: a 10 us chirp on the model in each band at each corner, with
# the parameters that the model bench fitted in a sign-off run, and its
# frequency error against a straight line, recorded in doc/fmcw.md
# usage: tclsh scripts/fmcw.tcl RUNDIR OUTDIR RECORD

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts tuning.tcl]
source [file join $root model fit.tcl]

namespace eval fmcw {
    variable corners {tt ss_cold ff_hot}
    variable t_hold 60e-9
    variable t_chirp 10e-6
    variable block 64
    variable osdi build/model/fagilequad.osdi
}

# rising zero crossings of a two-column wrdata file, read line by line
proc fmcw::crossings {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set in [open $path r]
    set header [gets $in]
    if {[llength $header] != 2} {
        close $in
        error "$path: header '$header' is not time and one vector"
    }
    set result {}
    set previous ""
    set row 1
    while {[gets $in line] >= 0} {
        incr row
        if {[scan $line "%g %g%s" time value rest] != 2} {
            close $in
            error "line $row of $path is not two numbers: $line"
        }
        if {$previous ne ""} {
            lassign $previous t0 v0
            if {$time <= $t0} {
                close $in
                error "line $row of $path: time does not rise"
            }
            if {$v0 < 0.0 && $value >= 0.0} {
                lappend result [expr {$t0 + ($time - $t0) * (-$v0) / ($value - $v0)}]
            }
        }
        set previous [list $time $value]
    }
    close $in
    return $result
}

# mean frequency over blocks of whole periods: {time frequency} pairs
proc fmcw::frequencies {crossings block} {
    set result {}
    for {set k 0} {$k + $block < [llength $crossings]} {incr k $block} {
        set t0 [lindex $crossings $k]
        set t1 [lindex $crossings [expr {$k + $block}]]
        lappend result [list [expr {0.5 * ($t0 + $t1)}] [expr {$block / ($t1 - $t0)}]]
    }
    return $result
}

# straight line through the samples within from .. to, and each sample's
# distance from it: returns {slope offset residuals} with residuals as
# {time frequency residual}
proc fmcw::residuals {samples from to} {
    set times {}
    set values {}
    foreach sample $samples {
        lassign $sample time frequency
        if {$time >= $from && $time <= $to} {
            lappend times $time
            lappend values $frequency
        }
    }
    if {[llength $times] < 10} {
        error "[llength $times] frequency samples in the chirp, 10 needed"
    }
    set centre [expr {0.5 * ($from + $to)}]
    set shifted [lmap time $times {expr {$time - $centre}}]
    lassign [fit::polynomial $shifted $values 1] offset slope
    set result {}
    foreach time $times value $values {
        lappend result [list $time $value [expr {$value - $offset - $slope * ($time - $centre)}]]
    }
    return [list $slope $offset $result]
}

proc fmcw::summary {residuals} {
    set worst 0.0
    set square 0.0
    foreach sample $residuals {
        set r [lindex $sample 2]
        set worst [expr {max($worst, abs($r))}]
        set square [expr {$square + $r * $r}]
    }
    set span [expr {abs([lindex $residuals end 1] - [lindex $residuals 0 1])}]
    return [dict create worst $worst rms [expr {sqrt($square / [llength $residuals])}] span $span]
}

proc fmcw::deck {folder corner band card vdd} {
    variable t_hold
    variable t_chirp
    variable osdi
    set path [file join $folder fmcw_${corner}_b$band.sp]
    set out [open $path w]
    puts $out "fagilequad model chirp, $corner, band $band (written by scripts/fmcw.tcl)"
    puts $out ".control"
    puts $out "pre_osdi [file normalize [file join $::root $osdi]]"
    puts $out "set band_value = $band"
    puts $out "set wave = fmcw_${corner}_b$band"
    puts $out "set stop = [format %.6g [expr {$t_hold + $t_chirp + 40e-9}]]"
    puts $out ".endc"
    puts $out ".param vdd=$vdd band=$band t_hold=[format %.6g $t_hold] t_chirp=[format %.6g $t_chirp]"
    puts $out $card
    puts $out ".include \"[file join $::root benches fmcw.spice]\""
    puts $out ".end"
    close $out
    return $path
}

# the corner's model card and supply from its model run folder
proc fmcw::corner_card {rundir corner} {
    set folder [file join $rundir model $corner]
    set path [file join $folder model_card.spice]
    if {![file readable $path]} {
        error "no model card $path; run the sign-off (make signoff) first"
    }
    set in [open $path r]
    set card [string trim [read $in]]
    close $in
    if {![regexp {vdd=([0-9.eE+-]+)} $card -> vdd]} {
        error "$path gives no vdd"
    }
    return [list $card $vdd]
}

proc fmcw::main {rundir outdir record} {
    variable corners
    variable t_hold
    variable t_chirp
    variable block
    variable osdi
    if {![file exists [file join $::root $osdi]]} {
        error "no compiled model $osdi (make model)"
    }
    file mkdir $outdir
    set decks {}
    set cards {}
    foreach corner $corners {
        lassign [corner_card $rundir $corner] card vdd
        dict set cards $corner $card
        foreach band {0 1} {
            lappend decks [deck $outdir $corner $band $card $vdd]
        }
    }
    set errors [tuning::run_all $decks]

    set rows {}
    foreach corner $corners {
        foreach band {0 1} {
            set log [file join $outdir fmcw_${corner}_b$band.log]
            set status ok
            if {[catch {
                set text [read [set in [open $log r]]][close $in]
                if {![regexp -line "^chirp band $band done\$" $text] || [regexp -line {^.*[Ee]rror.*$} $text line]} {
                    error "the chirp did not finish (see $log)"
                }
                set samples [frequencies [crossings [file join $outdir fmcw_${corner}_b$band.dat]] $block]
                set from [expr {$t_hold + 50e-9}]
                set to [expr {$t_hold + $t_chirp - 50e-9}]
                lassign [residuals $samples $from $to] slope offset residuals
                set figures [summary $residuals]
                set out [open [file join $outdir ${corner}_band_$band.dat] w]
                puts $out "# t_us f_ghz residual_khz"
                foreach sample $residuals {
                    lassign $sample time frequency residual
                    puts $out [format "%.6f %.7f %.3f" [expr {$time * 1e6}] [expr {$frequency / 1e9}] [expr {$residual / 1e3}]]
                }
                close $out
                lappend rows [format "| %s | %d | %.1f | %.2f | %.2f | %.2f | %.3f |" $corner $band \
                    [expr {[dict get $figures span] / 1e6}] [expr {$slope / 1e12}] \
                    [expr {[dict get $figures worst] / 1e6}] [expr {[dict get $figures rms] / 1e6}] \
                    [expr {100.0 * [dict get $figures worst] / [dict get $figures span]}]]
            } message]} {
                lappend rows "| $corner | $band | failed: [string map {| /} $message] | | | | |"
                lappend errors "$corner band $band: $message"
            }
        }
    }
    write_record $record $rundir $rows $errors
    foreach row $rows { puts $row }
    if {[llength $errors]} {
        error [join $errors "\n"]
    }
}

proc fmcw::write_record {record rundir rows errors} {
    variable t_chirp
    set commit [string trim [exec git -C $::root rev-parse --short HEAD]]
    if {[string trim [exec git -C $::root status --porcelain --untracked-files=no]] ne ""} {
        append commit " with uncommitted changes"
    }
    set lines [list "# FMCW chirp on the model" "" \
        "Generated by scripts/fmcw.tcl (`make fmcw`) at commit $commit on [clock format [clock seconds] -format %Y-%m-%d -gmt 1], from the model cards that the model bench fitted in the sign-off run in $rundir. Every figure here comes from the model, not from the transistors." "" \
        "vtune is held at 0.2 V for 60 ns while the model starts, then ramps to 1.0 V over [format %.0f [expr {$t_chirp * 1e6}]] us. The frequency is the mean over blocks of 64 periods of the I tank, and the residual is its distance from the least-squares straight line over the ramp, 50 ns in from each end. The residual comes from the curvature of the tuning curve, the Kvco ratio that chirp_linearity bounds." "" \
        "| Corner | Band | Span (MHz) | Slope (MHz/us) | Worst residual (MHz) | RMS residual (MHz) | Worst, share of span (%) |" \
        "|---|---|---|---|---|---|---|"]
    lappend lines {*}$rows
    lappend lines ""
    if {[llength $errors]} {
        lappend lines "Failed runs:" ""
        foreach error $errors {
            lappend lines "- $error"
        }
    } else {
        lappend lines "All six chirps ran."
    }
    set out [open $record w]
    puts $out [join $lines "\n"]
    close $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: fmcw.tcl RUNDIR OUTDIR RECORD"
        exit 1
    }
    if {[catch {fmcw::main {*}$argv} message]} {
        puts stderr "fmcw: $message"
        exit 1
    }
}
