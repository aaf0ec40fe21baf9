# qvco_core layout: generator traps

Five things drawn with the kit's Magic generators needed a change before the core passed DRC in the kit's KLayout deck and LVS in signoff.

At 0.13 um, the via pad that the generator puts on each gate contact is 0.43 um wide, so two gates 0.51 um apart that are not joined leave 0.08 um of metal1 between their pads (M1.b). Every row is therefore generated without gate vias (viagate 0), and each gate gets its own 0.26 um metal1 stub up to a via1 above the contact, with the guard ring moved 1 um out to make room.

A resistor head holds a contact and via1 inside the resistor's cell, and Magic refuses a contact in the parent that partly overlaps one in a child ("can't abut or partially overlap between subcells"). Every connection to a resistor therefore lands on a metal2 stub drawn beyond the head.

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0), so the deck reads neither as a resistor. layout/gds_marks.tcl copies the pSD of each such cell, which covers exactly its resistor, onto those layers after Magic has written the GDS.

The generator stops a cap_cmim at 30 um a side, but the lower varactor coupling capacitor is 31.70 um. Its limit is lifted for that one device, and the deck accepts it. It cannot be drawn as units against the schematic's single device, because netgen compares perimeter as well as area, and units of equal area have more perimeter.

The two pmos rows under each varactor mim had wells 1.3 um apart on the same net, which the deck counts as two nets (NW.b1, 1.8 um). One well now covers both rows.
