# tuning bench: the fourteen tuning points as two ngspice runs, one a band,
# side by side, so that the longest run of the sign-off takes half as long;
# each run is one thread, and the model bench shares them (below). Writes
# tuning_bN.sp into $SIGNOFF_DIR from the corner's header, the cells that
# signoff supplies, the top level and the body benches/tuning_band.spice,
# then prints the figures of lofigures.tcl.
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

# The tuning and model benches both need the fourteen points on the
# transistors at each corner and sample. Within one signoff run the first of
# the two to reach a corner claims them and runs them; the other waits for
# its logs and waveforms and copies them. They share only when the inputs
# (the corner's header, the cells, the top level and the body) are the same
# byte for byte but for comment lines: the share's name is the md5 sum of
# their contents. The shares lie in the run's spec folder, which signoff
# empties at the start of every run, so a run never reads another run's
# points.
namespace eval tuning {
    # a waiting bench looks every 5 s, at most this many times (2 hours,
    # beyond the 45 minutes that signoff gives either bench)
    variable wait_polls 1440
    variable poll_ms 5000
}

proc tuning::share_folder {folder header netlist root} {
    set text ""
    foreach path [list $header $netlist [file join $root spice fagilequad.spice] \
            [file join $root benches tuning_band.spice]] {
        set in [open $path r]
        # comment lines, which ngspice skips, do not count: signoff names
        # the bench in a comment of the cells file
        foreach line [split [read $in] "\n"] {
            if {![regexp {^\s*\*} $line]} {
                append text $line "\n"
            }
        }
        append text "--- end of input\n"
        close $in
    }
    set key [file join $folder transistor_key.txt]
    set out [open $key w]
    puts -nonewline $out $text
    close $out
    set sum [lindex [exec md5sum $key] 0]
    return [file join [file dirname [file dirname [file normalize $folder]]] \
        transistor_points $sum]
}

# claim the points or note that another bench has; returns a handle for
# transistors_finish
proc tuning::transistors_start {folder header netlist root} {
    set share [share_folder $folder $header $netlist $root]
    file mkdir $share
    if {[catch {open [file join $share claim] {WRONLY CREAT EXCL}} channel]} {
        return [list wait $share {}]
    }
    puts $channel [file normalize $folder]
    close $channel
    set pipes {}
    foreach band {0 1} {
        lappend pipes [start [deck $folder $band $header $netlist $root]]
    }
    return [list own $share $pipes]
}

# what the points leave: each band's log and the waveform of each point
proc tuning::shared_files {folder} {
    return [lsort [concat [glob -nocomplain -directory $folder tuning_b\[01\].log] \
        [glob -nocomplain -directory $folder tuning_b\[01\]_v*.dat]]]
}

proc tuning::write_marker {path text} {
    set out [open $path.part w]
    puts $out $text
    close $out
    file rename -force $path.part $path
}

# the logs tuning_b0.log and tuning_b1.log and the points' waveforms in
# folder, run here or copied from the bench that claimed them; returns a
# list of errors
proc tuning::transistors_finish {handle folder} {
    variable wait_polls
    variable poll_ms
    lassign $handle role share pipes
    if {$role eq "own"} {
        set errors [finish $pipes]
        foreach band {0 1} {
            set problem [check_log [file join $folder tuning_b$band.log] $band]
            if {$problem ne ""} {
                lappend errors $problem
            }
        }
        if {[llength $errors]} {
            write_marker [file join $share failed] [join $errors "\n"]
            return $errors
        }
        foreach path [shared_files $folder] {
            file copy -force $path $share
        }
        write_marker [file join $share done] [file normalize $folder]
        puts "transistor points: run in this folder"
        return {}
    }
    set claim [file join $share claim]
    for {set poll 0} {$poll < $wait_polls} {incr poll} {
        if {[file exists [file join $share done]]} {
            set errors {}
            foreach path [shared_files $share] {
                file copy -force $path $folder
            }
            foreach band {0 1} {
                set problem [check_log [file join $folder tuning_b$band.log] $band]
                if {$problem ne ""} {
                    lappend errors $problem
                }
            }
            set in [open $claim r]
            set source [string trim [read $in]]
            close $in
            puts "transistor points: copied from $source"
            return $errors
        }
        if {[file exists [file join $share failed]]} {
            set in [open [file join $share failed] r]
            set text [string trim [read $in]]
            close $in
            return [list "the transistor points claimed in $share failed: $text"]
        }
        after $poll_ms
    }
    return [list "no transistor points in $share after $wait_polls looks"]
}

proc tuning::main {root} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set handle [transistors_start $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root]
    set errors [transistors_finish $handle $folder]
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
