package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts merge_fingers.tcl]

set scratch [makeDirectory merge_fingers_scratch]

proc write_netlist {name lines} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}

proc merged {lines} {
    global scratch
    set input [write_netlist in.spice $lines]
    set output [file join $scratch out.spice]
    merge_fingers::merge $input $output
    set channel [open $output r]
    set text [string trimright [read $channel] "\n"]
    close $channel
    return [split $text "\n"]
}

set finger "sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=2u w=2u l=0.13u pre_layout=0"

test three-fingers {three parallel fingers become one device, the odd one and the rest stay} -body {
    merged [list \
        "* toy, extracted by Magic" \
        ".subckt toy a b c vss" \
        "X0 a b c vss $finger" \
        "X1 a b c vss $finger" \
        "C0 a vss 1.5e-15" \
        "X2 a b c vss $finger" \
        "X3 c a b vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=1u l=0.13u pre_layout=0" \
        "X4 a c cap_cmim l=6u w=6u" \
        "X5 b vss vss rppd l=3.8u w=0.5u" \
        ".ends toy"]
} -result [list \
    "* toy, extracted by Magic" \
    ".subckt toy a b c vss" \
    "X0 a b c vss sg13_lv_nmos ad=1.5p pd=9u as=0.75p ps=6u w=6u ng=3 l=0.13u pre_layout=0" \
    "C0 a vss 1.5e-15" \
    "X3 c a b vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=1u l=0.13u pre_layout=0" \
    "X4 a c cap_cmim l=6u w=6u" \
    "X5 b vss vss rppd l=3.8u w=0.5u" \
    ".ends toy"]

test reversed-finger {a finger drawn the other way round adds its source area to the drain} -body {
    merged [list \
        ".subckt toy a b c vss" \
        "X0 a b c vss $finger" \
        "X1 c b a vss sg13_lv_nmos ad=0.3p pd=2.2u as=0.5p ps=3u w=2u l=0.13u pre_layout=0" \
        ".ends toy"]
} -result [list \
    ".subckt toy a b c vss" \
    "X0 a b c vss sg13_lv_nmos ad=1p pd=6u as=0.55p ps=4.2u w=4u ng=2 l=0.13u pre_layout=0" \
    ".ends toy"]

test one-net-apart {two fingers on different bulks stay apart} -body {
    set lines [list \
        ".subckt toy a b c vss vdd" \
        "X0 a b c vss $finger" \
        "X1 a b c vdd $finger" \
        ".ends toy"]
    expr {[merged $lines] eq $lines}
} -result 1

test width-apart {fingers of other widths or lengths stay apart} -body {
    set lines [list \
        ".subckt toy a b c vss" \
        "X0 a b c vss $finger" \
        "X1 a b c vss sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=2u w=2.5u l=0.13u pre_layout=0" \
        "X2 a b c vss sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=2u w=2u l=0.3u pre_layout=0" \
        ".ends toy"]
    expr {[merged $lines] eq $lines}
} -result 1

test missing-input {a missing netlist is refused} -body {
    merge_fingers::merge [file join $scratch none.spice] [file join $scratch out2.spice]
} -returnCodes error -match glob -result "no netlist *"

test truncated-input {a netlist without its .ends is refused and writes nothing} -body {
    set input [write_netlist cut.spice [list ".subckt toy a b c vss" "X0 a b c vss $finger"]]
    set output [file join $scratch out3.spice]
    set code [catch {merge_fingers::merge $input $output} message]
    list $code [file exists $output] [string match "*not one flat subcircuit*" $message]
} -result {1 0 1}

test garbled-number {a finger width that is no number is refused} -body {
    merged [list \
        ".subckt toy a b c vss" \
        "X0 a b c vss sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=2u w=2x l=0.13u pre_layout=0" \
        ".ends toy"]
} -returnCodes error -match glob -result "*'2x' is not a number*"

test short-mos-line {a mos line with three nets is refused} -body {
    merged [list ".subckt toy a b c" "X0 a b c sg13_lv_nmos w=2u l=0.13u" ".ends toy"]
} -returnCodes error -match glob -result "mos line with 3 nets*"

test floating-star {floating metal between two nets becomes their series capacitance} -body {
    merged [list "* toy" ".subckt toy a b vss" "Cw0 a fl 1e-15" "Cw1 fl b 3e-15" "Cw2 a b 2e-15" \
        "Rfloat0 fl 0 1e15" ".ends toy"]
} -result {{* toy} {.subckt toy a b vss} {Cw2 a b 2e-15} {Cfloat0 a b 7.5e-16} {.ends toy}}

test floating-three {three nets around floating metal get C_a C_b / sum C each} -body {
    merged [list ".subckt toy a b c" "Cw0 a fl 1e-15" "Cw1 b fl 2e-15" "Cw2 fl c 5e-15" \
        "Rfloat0 fl 0 1e15" ".ends toy"]
} -result {{.subckt toy a b c} {Cfloat0 a b 2.5e-16} {Cfloat1 a c 6.25e-16} {Cfloat2 b c 1.25e-15} {.ends toy}}

test floating-chain {two pieces of floating metal in series fold to one capacitance} -body {
    merged [list ".subckt toy a b" "Cw0 a f1 2e-15" "Cw1 f1 f2 2e-15" "Cw2 f2 b 2e-15" \
        "Rfloat0 f1 0 1e15" "Rfloat1 f2 0 1e15" ".ends toy"]
} -result {{.subckt toy a b} {Cfloat0 a b 6.66667e-16} {.ends toy}}

test floating-device {a floating net on a device is refused} -body {
    merged [list ".subckt toy a b vss" "Cw0 a fl 1e-15" "X0 fl b vss rppd l=3.8u w=0.5u" \
        "Rfloat0 fl 0 1e15" ".ends toy"]
} -returnCodes error -match glob -result {floating net fl reaches a device*}

test floating-resistor {a floating-net resistor that is not a high value to ground is refused} -body {
    merged [list ".subckt toy a b" "Cw0 a fl 1e-15" "Rfloat0 fl b 1e15" ".ends toy"]
} -returnCodes error -match glob -result {floating-net resistor is not a high value to ground*}

cleanupTests
