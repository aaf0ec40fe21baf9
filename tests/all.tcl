# runs every tests/*.test; a failure listed in tests/known_misses is reported
# and kept, any other failure makes the run fail
package require tcltest

set here [file dirname [file normalize [info script]]]
set misses {}
set listed [file join $here known_misses]
if {[file exists $listed]} {
    set channel [open $listed r]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line ne "" && ![string match "#*" $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

set passed 0
set failed {}
foreach file [lsort [glob -directory $here *.test]] {
    set output [exec tclsh $file -verbose e 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        puts "$file: no tcltest summary"
        lappend failed [file tail $file]
        continue
    }
    incr passed $ok
    foreach {- name} [regexp -all -inline {==== (\S+) \S.*? FAILED} $output] {
        lappend failed $name
    }
    if {[llength [regexp -all -inline {==== \S+ .*? FAILED} $output]] != $bad} {
        puts "$file: failure count and names disagree"
        lappend failed [file tail $file]
    }
}

set unlisted {}
foreach name $failed {
    if {$name in $misses} {
        puts "listed miss: $name"
    } else {
        lappend unlisted $name
    }
}
puts "[llength $failed] failed, unlisted: [llength $unlisted]"
puts "$passed passed, [llength $failed] failed"
exit [expr {[llength $unlisted] > 0}]
