# tuning bench: the fourteen tuning points as two ngspice runs, one a band,
# side by side, so that the longest run of the sign-off takes half as long;
# each run is one thread. Writes tuning_bN.sp into $SIGNOFF_DIR from the
# corner's header, the cells that signoff supplies, the top level and the
# body benches/tuning_band.spice, then prints the figures of lofigures.tcl.
# Exits non-zero when a run fails or leaves a point unwritten.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lofigures.tcl]

namespace eval tuning {
    variable points 7
}

proc tuning::deck {folder band header netlist root} {
    set path [file join $folder tuning_b$band.sp]
    set out [open $path w]
    puts $out "fagilequad tuning curve, band $band (written by scripts/tuning.tcl)"
    puts $out ".include \"$header\""
    puts $out ".include \"$netlist\""
    puts $out ".include \"[file join $root spice fagilequad.spice]\""
    puts $out ".param band=$band"
    puts $out ".control"
    puts $out "set band_value = $band"
    puts $out ".endc"
    puts $out ".include \"[file join $root benches tuning_band.spice]\""
    puts $out ".end"
    close $out
    return $path
}

# each ngspice writes its log through a pipe; start returns the pipe, and
# finish waits for the pipes given and returns a list of errors
proc tuning::start {deck} {
    variable done
    variable entries
    set log [open [file rootname $deck].log w]
    set pipe [open [list | ngspice -b $deck 2>@1] r]
    fconfigure $pipe -blocking 0
    set done($pipe) 0
    set entries($pipe) [list $deck $log]
    fileevent $pipe readable [list tuning::drain $pipe $log]
    return $pipe
}

proc tuning::finish {pipes} {
    variable done
    variable entries
    set errors {}
    foreach pipe $pipes {
        lassign $entries($pipe) deck log
        while {!$done($pipe)} {
            vwait tuning::done($pipe)
        }
        close $log
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe} message]} {
            lappend errors "ngspice failed on $deck: $message"
        }
        unset entries($pipe) done($pipe)
    }
    return $errors
}

proc tuning::run_all {decks} {
    set pipes {}
    foreach deck $decks {
        lappend pipes [start $deck]
    }
    return [finish $pipes]
}

proc tuning::drain {pipe log} {
    variable done
    puts -nonewline $log [read $pipe]
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        set done($pipe) 1
    }
}

# a run counts only when its log has a done line for every point and no error
proc tuning::check_done {log pattern expected} {
    if {![file exists $log]} {
        return "no log $log"
    }
    set in [open $log r]
    set text [read $in]
    close $in
    if {[regexp -line {^.*[Ee]rror.*$} $text line]} {
        return "$log: $line"
    }
    set count [regexp -all -line "^$pattern\$" $text]
    if {$count != $expected} {
        return "$log: $count of $expected points done"
    }
    return ""
}

proc tuning::check_log {log band} {
    variable points
    return [check_done $log "point band $band vtune \[0-9.\]+ done" $points]
}

proc tuning::main {root} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set decks {}
    foreach band {0 1} {
        lappend decks [deck $folder $band $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root]
    }
    set errors [run_all $decks]
    foreach band {0 1} {
        set problem [check_log [file join $folder tuning_b$band.log] $band]
        if {$problem ne ""} {
            lappend errors $problem
        }
    }
    if {[llength $errors]} {
        error [join $errors "\n"]
    }
    dict for {name value} [lofigures::tuning $folder] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tuning::main $root} message]} {
        puts stderr "tuning: $message"
        exit 1
    }
}
