# Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without
# nSD (7/0), so neither is a resistor to the kit's decks. Every pSD shape of
# such a cell covers exactly its resistor, so it is copied onto those layers.

lassign $argv input output
set handle [open $input rb]
set data [read $handle]
close $handle

set out {}
set offset 0
set structure ""
set element {}
set inBoundary 0
while {$offset < [string length $data]} {
    binary scan $data @${offset}Su length
    if {$length < 4} { error "bad record at byte $offset of $input" }
    set record [string range $data $offset [expr {$offset + $length - 1}]]
    binary scan $record @2cu type
    incr offset $length

    switch -- $type {
        6 { set structure [string trimright [string range $record 4 end] "\0"] }
        8 {
            set inBoundary 1
            set element [list $record]
            continue
        }
        13 { if {$inBoundary} { binary scan $record @4S layer } }
        14 { if {$inBoundary} { binary scan $record @4S datatype } }
    }
    if {!$inBoundary} {
        append out $record
        continue
    }

    # boundary element: keep it, then its copies
    lappend element $record
    if {$type != 17} continue
    set inBoundary 0
    append out [join $element ""]
    set targets {}
    if {$layer == 14 && $datatype == 0} {
        if {[string match rppd_* $structure]} { set targets {111} }
        if {[string match rhigh_* $structure]} { set targets {111 7} }
    }
    foreach target $targets {
        foreach piece $element {
            binary scan $piece @2cu pieceType
            if {$pieceType == 13} {
                append out [binary format SccS 6 13 2 $target]
            } else {
                append out $piece
            }
        }
    }
}

set handle [open $output wb]
puts -nonewline $handle $out
close $handle
