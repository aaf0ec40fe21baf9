* fagilequad top level

.include periphery.spice

.subckt fagilequad vdd vss iref vtune band start lo_ip lo_in lo_qp lo_qn
xcore vdd vss iref vtune band ip in qp qn si sq tail qvco_core
xperiphery vdd vss start ip in qp qn si sq tail lo_ip lo_in lo_qp lo_qn fagilequad_periphery

* estimated wire loads, until the core is drawn
cwire_ip ip vss 15f
cwire_in in vss 15f
cwire_qp qp vss 15f
cwire_qn qn vss 15f
cwire_si si vss 10f
cwire_sq sq vss 10f
cwire_tail tail vss 10f
.ends fagilequad
