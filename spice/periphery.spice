* everything around the core: lumped inductors, starter and LO buffers

.include tank_inductor.spice
.include tail_transformer.spice
.include tail_choke.spice

.subckt fagilequad_periphery vdd vss start ip in qp qn si sq tail lo_ip lo_in lo_qp lo_qn
xtank_i ip in vdd tank_inductor
xtank_q qp qn vdd tank_inductor
xtail si sq centre tail_transformer
xchoke centre tail tail_choke
xstarter vdd vss start ip in qp qn starter
xbuffer_i vdd vss ip in lo_ip lo_in lo_buffer
xbuffer_q vdd vss qp qn lo_qp lo_qn lo_buffer
.ends fagilequad_periphery
