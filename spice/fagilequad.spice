* fagilequad top level

.include periphery.spice

.subckt fagilequad vdd vss iref vtune band start lo_ip lo_in lo_qp lo_qn
xcore vdd vss iref vtune band start ip in qp qn si sq tail qvco_core
xperiphery vdd vss start ip in qp qn si sq tail lo_ip lo_in lo_qp lo_qn fagilequad_periphery

.ends fagilequad
