# CPU time of the whole-circuit lo bench at tt: two runs (both bands) of
# 100 ns each; signoff's own start-up is counted too, so this is an upper bound

if {[llength $argv] != 1} {
    puts stderr "usage: cpucost.tcl CONFIG"
    exit 1
}
set config [lindex $argv 0]
set log build/cpucost.log
file mkdir build

set script "signoff sim $config lo --corner tt > $log 2>&1; status=\$?; times; exit \$status"
if {[catch {exec bash -c $script} output]} {
    puts stderr "the lo bench failed, see $log\n$output"
    exit 1
}

# bash 'times' prints the shell's own line, then its children's user and system time
set lines [split [string trim $output] "\n"]
if {![regexp {^(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s$} [lindex $lines end] -> user_min user_sec sys_min sys_sec]} {
    puts stderr "unreadable times line: [lindex $lines end]"
    exit 1
}
set seconds [expr {60 * $user_min + $user_sec + 60 * $sys_min + $sys_sec}]
set runs [regexp -all -line {^lo tt } [exec cat $log]]
if {$runs != 2} {
    puts stderr "expected two lo runs at tt in $log, found $runs"
    exit 1
}
puts [format "cpu_min_per_100ns = %.2f (lo bench at tt, %d runs of 100 ns, %.1f CPU-s in all)" \
    [expr {$seconds / 60.0 / $runs}] $runs $seconds]
