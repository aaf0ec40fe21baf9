# markdown table of a sign-off run's figures, least to greatest at each
# corner, from the spec/values.csv that the run leaves; views, where given,
# is a dict of row to the netlist that the caller knows it ran on (the
# netlist column of signoff sim names the view of the whole run), with the
# key * for every other row

package require csv

proc results_table {path {views {}}} {
    if {[llength $views] % 2} {
        error "views must pair each row with a view: $views"
    }
    if {![file readable $path]} {
        error "no values file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "unexpected header in $path: [lindex $lines 0]"
    }

    set corners {}
    set rows {}
    set ranges [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "unreadable line in $path: $line"
        }
        lassign $fields row where value unit netlist
        if {$value eq ""} {
            continue
        }
        if {![string is double -strict $value]} {
            error "value '$value' of $row is not a number"
        }
        set corner [lindex $where 0]
        if {$corner ni $corners} {lappend corners $corner}
        if {$row ni $rows} {lappend rows $row}
        dict set units $row $unit
        if {[dict exists $views $row]} {
            set netlist [dict get $views $row]
        } elseif {[dict exists $views *]} {
            set netlist [dict get $views *]
        }
        dict set sources $row $netlist
        set key [list $row $corner]
        if {[dict exists $ranges $key]} {
            lassign [dict get $ranges $key] low high
            dict set ranges $key [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
        } else {
            dict set ranges $key [list $value $value]
        }
    }

    set output "| Row | Unit | [join $corners { | }] | From |\n"
    append output "|---|---|[string repeat ---| [llength $corners]]---|\n"
    foreach row $rows {
        set cells {}
        foreach corner $corners {
            if {![dict exists $ranges [list $row $corner]]} {
                lappend cells "not run"
                continue
            }
            lassign [dict get $ranges [list $row $corner]] low high
            set low [format %.4g $low]
            set high [format %.4g $high]
            if {$low eq $high} {
                lappend cells $low
            } else {
                lappend cells "$low to $high"
            }
        }
        append output "| $row | [dict get $units $row] | [join $cells { | }] | [dict get $sources $row] |\n"
    }
    return $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {1 2}} {
        puts stderr "usage: results_table.tcl VALUES.CSV ?VIEWS?"
        exit 1
    }
    if {[catch {puts -nonewline [results_table {*}$argv]} message]} {
        puts stderr "results_table: $message"
        exit 1
    }
}
