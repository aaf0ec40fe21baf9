# markdown table of each row's limit, worst value, margin and verdict, from
# the report.json of a sign-off run; views is a dict of row to the view that
# the row's runs simulated, with the key * for every other row

package require json

# one item's text: "VALUE [UNIT] (at least A, at most B) at WHERE; ..."
proc datasheet_item {text} {
    if {![regexp {^(\S+) ?([^(]*?) ?\(([^)]*)\) at ([^;\[]+)} $text -> value unit bounds where]} {
        return ""
    }
    if {![string is double -strict $value]} {
        error "value '$value' is not a number: $text"
    }
    set low ""
    set high ""
    foreach bound [split $bounds ,] {
        set bound [string trim $bound]
        if {[regexp {^at least (\S+)$} $bound -> low]} continue
        if {[regexp {^at most (\S+)$} $bound -> high]} continue
        error "unreadable bound '$bound': $text"
    }
    if {$low eq "" && $high eq ""} {
        error "no bound: $text"
    }
    set margins {}
    if {$low ne ""} {
        lappend margins [expr {$value - $low}]
    }
    if {$high ne ""} {
        lappend margins [expr {$high - $value}]
    }
    return [dict create value $value unit [string trim $unit] low $low high $high \
        where [string trim $where] margin [tcl::mathfunc::min {*}$margins]]
}

proc datasheet_table {path {views {}}} {
    if {![file readable $path]} {
        error "no report $path"
    }
    set channel [open $path r]
    set report [json::json2dict [read $channel]]
    close $channel
    if {![dict exists $report checks spec items]} {
        error "$path has no spec items"
    }
    set output "| Row | Limit | Worst | At | Margin | Verdict | From |\n|---|---|---|---|---|---|---|\n"
    foreach item [dict get $report checks spec items] {
        set row [dict get $item name]
        set verdict [dict get $item status]
        set view [expr {[dict exists $views $row] ? [dict get $views $row] : ([dict exists $views *] ? [dict get $views *] : "")}]
        set figures [datasheet_item [dict get $item text]]
        if {$figures eq ""} {
            append output "| $row | | not measured | | | $verdict | $view |\n"
            continue
        }
        dict with figures {}
        set limits {}
        if {$low ne ""} {lappend limits "at least $low"}
        if {$high ne ""} {lappend limits "at most $high"}
        set unit_text [expr {$unit eq "" ? "" : " $unit"}]
        append output [format "| %s | %s%s | %.4g%s | %s | %.3g%s | %s | %s |\n" $row [join $limits ", "] $unit_text \
            $value $unit_text $where $margin $unit_text $verdict $view]
    }
    return $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {1 2}} {
        puts stderr "usage: datasheet_table.tcl REPORT.JSON ?VIEWS?"
        exit 1
    }
    if {[catch {puts -nonewline [datasheet_table {*}$argv]} message]} {
        puts stderr "datasheet_table: $message"
        exit 1
    }
}
