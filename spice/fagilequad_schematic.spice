* fagilequad top level with the core as schematic, for the mismatch bench,
* whose row is held on the schematic

.include periphery.spice

.subckt fagilequad vdd vss iref vtune band start lo_ip lo_in lo_qp lo_qn
xcore vdd vss iref vtune band start ip in qp qn si sq tail qvco_core_schematic
xperiphery vdd vss start ip in qp qn si sq tail lo_ip lo_in lo_qp lo_qn fagilequad_periphery

* wire loads of the drawn core, from its capacitance-only extraction; si
* and sq carry the pair side of the degeneration too, which its mims join
* to them at twice the frequency
cwire_ip ip vss 66f
cwire_in in vss 66f
cwire_qp qp vss 66f
cwire_qn qn vss 66f
cwire_si si vss 108f
cwire_sq sq vss 108f
cwire_tail tail vss 80f
.ends fagilequad
