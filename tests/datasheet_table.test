package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet_table.tcl]

test item-max {an at-most row: its margin is the limit less the worst} -body {
    set item [datasheet_item "1.28406 V (at most 1.32) at ff_hot band=0 vtune=0; 12 values from 1.0871 to 1.2841"]
    list [dict get $item value] [dict get $item unit] [dict get $item high] [format %.5f [dict get $item margin]] [dict get $item where]
} -result {1.28406 V 1.32 0.03594 {ff_hot band=0 vtune=0}}

test item-min {an at-least row: its margin is the worst less the limit} -body {
    format %.3f [dict get [datasheet_item "2.55716 GHz (at least 2.52) at ff_hot; 3 values"] margin]
} -result 0.037

test item-band {a band row takes the nearer bound, from either side} -body {
    list [format %.2f [dict get [datasheet_item "89.6 deg (at least 45, at most 135) at tt; 2 values"] margin]] \
        [format %.2f [dict get [datasheet_item "120.0 deg (at least 45, at most 135) at tt; 2 values"] margin]] \
        [format %.2f [dict get [datasheet_item "50.0 deg (at least 45, at most 135) at tt; 2 values"] margin]]
} -result {44.60 15.00 5.00}

test item-missed {a missed row has a negative margin} -body {
    format %.2f [dict get [datasheet_item "1.80047 V (at most 1.32) at ff_hot band=0 vtune=0; 12 values, 12 outside \[open: x\]"] margin]
} -result -0.48

test item-no-unit {a row without a unit} -body {
    dict get [datasheet_item "1.51409 (at most 1.8) at ff_hot; 3 values from 1.4 to 1.5"] unit
} -result {}

test item-not-measured {a row that gave no value reads as not measured} -body {
    datasheet_item "there is no \[\[bench\]\] named model yet"
} -result {}

test item-garbled {a garbled bound fails} -body {
    datasheet_item "1.2 V (below 1.32) at tt; 1 value"
} -returnCodes error -match glob -result {unreadable bound 'below 1.32'*}

test missing-report {a missing report fails} -body {
    datasheet_table [file join [temporaryDirectory] none.json]
} -returnCodes error -match glob -result {no report *}

cleanupTests
