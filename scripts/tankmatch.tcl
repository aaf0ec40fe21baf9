# post step of the tank_match bench: capacitance and conductance of each
# tank from the drive's fundamental, and their difference

source [file join [file dirname [info script]] .. model fit.tcl]

# the drive's own frequency, from the rising crossings of the i tank
proc tank_match {path} {
    set table [lomeas::read_table $path]
    set frequency [lomeas::frequency [lomeas::rising [lomeas::column $table time] [lomeas::column $table v_i]]]
    lassign [fit::driven_point $path $frequency] g_i c_i amp_i g_q c_q amp_q
    if {$c_i <= 0.0 || $c_q <= 0.0} {
        error "a tank reads no capacitance ($c_i F, $c_q F)"
    }
    return [dict create \
        f_drive_ghz [expr {$frequency / 1e9}] \
        mismatch_pct [expr {200.0 * abs($c_i - $c_q) / ($c_i + $c_q)}] \
        c_i_pf [expr {$c_i * 1e12}] c_q_pf [expr {$c_q * 1e12}] \
        g_i_ms [expr {$g_i * 1e3}] g_q_ms [expr {$g_q * 1e3}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {![info exists env(SIGNOFF_DIR)]} {
            error "SIGNOFF_DIR is not set"
        }
        dict for {name value} [tank_match [file join $env(SIGNOFF_DIR) tank.dat]] {
            puts [format "%s = %.6g" $name $value]
        }
    } message]} {
        puts stderr "tankmatch: $message"
        exit 1
    }
}
