# merges the parallel fingers of a flat extracted netlist into one device
# each, and folds floating metal into the capacitance between the nets
# around it, so that the whole-circuit benches can afford the drawn core
namespace eval merge_fingers {
    variable mos_models {^sg13_(lv|hv)_(nmos|pmos)$}
    variable summed {w ad as pd ps}
}

# spice number with an optional scale suffix
proc merge_fingers::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} \
            $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {double($mantissa) * $scale}]
}

# lengths in um and areas in pm2, as magic writes them
proc merge_fingers::text {name value} {
    if {$value == 0} {
        return 0
    }
    set unit [expr {$name in {ad as} ? "p" : "u"}]
    set scale [expr {$unit eq "p" ? 1e-12 : 1e-6}]
    return [format %.10g [expr {$value / $scale}]]$unit
}

# the parts of one mos line, or "" for any other line
proc merge_fingers::parse_mos {line} {
    variable mos_models
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $words 0]]} {
        return ""
    }
    set position [lsearch -regexp $words $mos_models]
    if {$position < 0} {
        return ""
    }
    if {$position != 5} {
        error "mos line with [expr {$position - 1}] nets: $line"
    }
    set params {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
            error "parameter '$word' has no value: $line"
        }
        dict set params [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "mos line without $key: $line"
        }
    }
    dict for {key value} $params {
        if {$key ne "pre_layout"} {
            number $value
        }
    }
    return [dict create name [lindex $words 0] nets [lrange $words 1 4] \
        model [lindex $words 5] params $params]
}

# fingers are parallel when model, gate, bulk, the drain and source pair
# and every parameter but the summed ones agree
proc merge_fingers::group_key {device} {
    variable summed
    lassign [dict get $device nets] drain gate source bulk
    set rest {}
    dict for {key value} [dict get $device params] {
        if {$key ni $summed && $key ne "ng"} {
            lappend rest $key [number $value]
        }
    }
    return [list [string tolower [dict get $device model]] $gate $bulk \
        [lsort [list $drain $source]] [number [dict get $device params w]] $rest]
}

# one device for a set of fingers; drain and source areas follow their nets,
# so a finger drawn the other way round adds its source to the drain
proc merge_fingers::combine {devices} {
    set first [lindex $devices 0]
    lassign [dict get $first nets] drain
    set totals [dict create w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
    set fingers 0
    foreach device $devices {
        set params [dict get $device params]
        set flipped [expr {[lindex [dict get $device nets] 0] ne $drain}]
        foreach key {w ad as pd ps} {
            if {![dict exists $params $key]} continue
            set target $key
            if {$flipped} {
                set target [string map {ad as as ad pd ps ps pd} $key]
            }
            dict set totals $target [expr {[dict get $totals $target] + [number [dict get $params $key]]}]
        }
        incr fingers [expr {[dict exists $params ng] ? int([number [dict get $params ng]]) : 1}]
    }

    set words [list [dict get $first name] {*}[dict get $first nets] [dict get $first model]]
    set params [dict get $first params]
    dict for {key value} $params {
        if {[dict exists $totals $key]} {
            set value [text $key [dict get $totals $key]]
        } elseif {$key eq "ng"} {
            set value $fingers
        }
        lappend words $key=$value
        if {$key eq "w" && ![dict exists $params ng]} {
            lappend words ng=$fingers
        }
    }
    return [join $words " "]
}

# logical lines, each with the physical lines that it came from
proc merge_fingers::read_lines {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path r]
    set physical [split [read $channel] "\n"]
    close $channel
    if {[lindex $physical end] eq ""} {
        set physical [lrange $physical 0 end-1]
    }
    set logical {}
    foreach line $physical {
        if {[string match +* $line] && [llength $logical]} {
            lset logical end 0 "[lindex $logical end 0] [string range $line 1 end]"
            lset logical end 1 [concat [lindex $logical end 1] [list $line]]
        } else {
            lappend logical [list $line [list $line]]
        }
    }
    return $logical
}

proc merge_fingers::merge {input output} {
    set lines [read_lines $input]
    set texts {}
    foreach entry $lines { lappend texts [string tolower [string trim [lindex $entry 0]]] }
    if {[llength [lsearch -all -glob $texts ".subckt *"]] != 1 || [llength [lsearch -all -glob $texts ".ends*"]] != 1} {
        error "$input is not one flat subcircuit"
    }

    set groups [dict create]
    set devices {}
    foreach entry $lines {
        set device [parse_mos [lindex $entry 0]]
        lappend devices $device
        if {$device ne ""} {
            dict lappend groups [group_key $device] $device
        }
    }

    set result {}
    set count 0
    set merged 0
    foreach entry $lines device $devices {
        if {$device eq ""} {
            lappend result {*}[lindex $entry 1]
            continue
        }
        incr count
        set members [dict get $groups [group_key $device]]
        if {[llength $members] == 1} {
            lappend result {*}[lindex $entry 1]
            incr merged
        } elseif {[dict get [lindex $members 0] name] eq [dict get $device name]} {
            lappend result [combine $members]
            incr merged
        }
    }

    lassign [fold_floating $result] result floating capacitors

    set temporary $output.part
    set channel [open $temporary w]
    puts $channel [join $result "\n"]
    close $channel
    file rename -force $temporary $output
    return [list $count $merged $floating $capacitors]
}

# floating metal: a net that only capacitors touch (signoff gives it 1e15
# ohm to ground) is removed by the star-mesh transform, C_ab = C_a C_b / sum C,
# which is exact for a node of capacitors; its tiny capacitors otherwise made
# every transient of the drawn core about 2.5 times slower. Capacitors that
# touch no floating net stay as they are. Returns {lines floating_nets added}
proc merge_fingers::fold_floating {lines} {
    set floating {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase rfloat* [lindex $words 0]]} {
            if {[llength $words] != 4 || [lindex $words 2] ne "0" || [number [lindex $words 3]] < 1e12} {
                error "floating-net resistor is not a high value to ground: $line"
            }
            lappend floating [lindex $words 1]
        }
    }
    if {![llength $floating]} {
        return [list $lines 0 0]
    }

    set caps [dict create]
    set kept {}
    set ends -1
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {[string match rfloat* $first]} {
            continue
        }
        if {[string match c* $first] && [llength $words] == 4} {
            lassign $words - a b value
            if {$a in $floating || $b in $floating} {
                set pair [lsort [list $a $b]]
                dict set caps $pair [expr {([dict exists $caps $pair] ? [dict get $caps $pair] : 0.0) + [number $value]}]
                continue
            }
        } elseif {[string match .ends* $first]} {
            set ends [llength $kept]
        } elseif {[regexp {^[a-z]} $first]} {
            foreach net [lrange $words 1 end] {
                if {$net in $floating} {
                    error "floating net $net reaches a device: $line"
                }
            }
        }
        lappend kept $line
    }
    if {$ends < 0} {
        error "no .ends"
    }

    foreach net $floating {
        set around [dict create]
        dict for {pair value} $caps {
            set index [lsearch -exact $pair $net]
            if {$index < 0} continue
            set other [lindex $pair [expr {1 - $index}]]
            if {$other ne $net} {
                dict set around $other [expr {([dict exists $around $other] ? [dict get $around $other] : 0.0) + $value}]
            }
            dict unset caps $pair
        }
        set total 0.0
        dict for {other value} $around {
            set total [expr {$total + $value}]
        }
        set others [lsort [dict keys $around]]
        for {set i 0} {$i < [llength $others]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $others]} {incr j} {
                set a [lindex $others $i]
                set b [lindex $others $j]
                set pair [list $a $b]
                set value [expr {[dict get $around $a] * [dict get $around $b] / $total}]
                dict set caps $pair [expr {([dict exists $caps $pair] ? [dict get $caps $pair] : 0.0) + $value}]
            }
        }
    }

    set added {}
    foreach pair [lsort [dict keys $caps]] {
        lassign $pair a b
        lappend added [format "Cfloat%d %s %s %.6g" [llength $added] $a $b [dict get $caps $pair]]
    }
    return [list [concat [lrange $kept 0 [expr {$ends - 1}]] $added [lrange $kept $ends end]] \
        [llength $floating] [llength $added]]
}

proc merge_fingers::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: merge_fingers.tcl EXTRACTED.spice MERGED.spice"
    }
    lassign $argv input output
    lassign [merge $input $output] count merged floating capacitors
    puts "$output: $count mos fingers merged into $merged devices, $floating floating nets folded into $capacitors capacitors"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {merge_fingers::main $argv} message]} {
        puts stderr "merge_fingers: $message"
        exit 1
    }
}
