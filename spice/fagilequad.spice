* fagilequad top level

.include tank_inductor.spice
.include tail_transformer.spice

.subckt fagilequad vdd vss iref vtune band start lo_ip lo_in lo_qp lo_qn
xcore vdd vss iref vtune band ip in qp qn si sq tail qvco_core
xtank_i ip in vdd tank_inductor
xtank_q qp qn vdd tank_inductor
xtail si sq tail tail_transformer
xstarter vdd vss start ip in qp qn starter
xbuffer_i vdd vss ip in lo_ip lo_in lo_buffer
xbuffer_q vdd vss qp qn lo_qp lo_qn lo_buffer

* estimated wire loads, until the core is drawn
cwire_ip ip vss 15f
cwire_in in vss 15f
cwire_qp qp vss 15f
cwire_qn qn vss 15f
cwire_si si vss 10f
cwire_sq sq vss 10f
cwire_tail tail vss 10f
.ends fagilequad
