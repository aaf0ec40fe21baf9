# qvco_core layout: generator traps

Several things drawn with the kit's Magic generators needed a change before the core passed DRC in the kit's KLayout deck and LVS in signoff.

At 0.13 um, the via pad that the generator puts on each gate contact is 0.43 um wide, so two gates 0.51 um apart that are not joined leave 0.08 um of metal1 between their pads (M1.b). Every row is therefore generated without gate vias (viagate 0), and each gate gets its own 0.26 um metal1 stub up to a via1 above the contact, with the guard ring moved 1 um out to make room.

A resistor head holds a contact and via1 inside the resistor's cell, and Magic refuses a contact in the parent that partly overlaps one in a child ("can't abut or partially overlap between subcells"). Every connection to a resistor therefore lands on a metal2 stub drawn beyond the head. A via pad hung 0.6 um below such a stub leaves a 0.2 um notch against the head's metal2 (M2.b), so a pad is hung at least 0.7 um below.

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0), so the deck reads neither as a resistor. layout/gds_marks.tcl copies the pSD of each such cell, which covers exactly its resistor, onto those layers after Magic has written the GDS.

The generator stops a cap_cmim at 30 um a side. Every MIM of the present schematic is 30 um or less, and the generator's limit is kept.

Stacked pmos rows under one varactor mim had wells 1.3 um apart on the same net, which the deck counts as two nets (NW.b1, 1.8 um). One well now covers every row of a section.

The ring of a generated row is tied to the bulk bus by a metal2 strap 0.08 um inside each end of the row. The first join of the band inverter's two rows ran on metal2 at the ends of their buses and landed on those straps, which shorted band to vss and vdd (LVS: "the ports vdd and band are shorted"). The buses are now carried 0.4 um beyond the rows and joined there.

A vss trunk via with a 0.8 um pad sits next to the vdd trunk, 0.2 um away (M3.b), once the vdd trunk runs past it. It is drawn as two 0.2 um vias instead, with the metal4 under them carried 0.2 um beyond the trunk so that the two pads leave no notch (M4.b).

The metal5 bottom plates of the band capacitor (14.58 um a side) and of the fixed capacitor (39.0 um wide) face each other over 15.68 um, so they must keep 0.6 um apart (M5.f: a line wider than 10 um over a run of more than 10 um; M5.e asks 0.24 um beside a line wider than 0.39 um). Placed in line with the varactor plates above it, the band plate stood 0.22 um off the fixed plate, on both sides of both cores. Neither signoff's DRC nor the kit's KLayout deck reported it at 0b49b19 (run_drc.py with every table but density in deep mode, and its metal table also in flat mode). The band plate is now placed from the fixed plate's edge, 0.6 um off it and 0.38 um nearer the tank axis than the varactor plates, with its switch row and bias resistors. A KLayout script run by hand on the GDS of d92da70, not part of the project, finds no pair of metal2 to metal5 shapes closer than either rule allows; no check of the project reads these two rules.
