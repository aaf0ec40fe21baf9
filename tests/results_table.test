package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts results_table.tcl]

test table-ranges {least to greatest per corner, in either order, and not run where absent} -body {
    results_table [file join $root tests cases values.csv]
} -result {| Row | Unit | tt | ss_cold | From |
|---|---|---|---|---|
| power | mW | 9.7 to 9.9 | not run | schematic |
| lo_swing | % | 104.9 | 103.4 to 107.5 | schematic |
}

test table-missing {a missing values file fails} -body {
    results_table [file join $root tests cases none.csv]
} -returnCodes error -match glob -result {no values file*}

test table-garbled {a value that is not a number fails} -body {
    set path [makeFile "row,where,value,unit,netlist\npower,tt,9.x,mW,schematic" garbled_values.csv]
    results_table $path
} -returnCodes error -match glob -result {value '9.x' of power is not a number}

test table-views {a view given for a row replaces the netlist column there, * for the rest} -body {
    results_table [file join $root tests cases values.csv] {lo_swing {schematic core} * {extracted core}}
} -result {| Row | Unit | tt | ss_cold | From |
|---|---|---|---|---|
| power | mW | 9.7 to 9.9 | not run | extracted core |
| lo_swing | % | 104.9 | 103.4 to 107.5 | schematic core |
}

test table-views-odd {a views list of odd length fails} -body {
    results_table [file join $root tests cases values.csv] {lo_swing}
} -returnCodes error -match glob -result {views must pair each row with a view*}

cleanupTests
