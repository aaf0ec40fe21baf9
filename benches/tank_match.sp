fagilequad tank match: the core with its starter, buffers and loads, each tank driven
.include spice/tank_inductor.spice
.include spice/tail_transformer.spice
.include spice/tail_choke.spice
.param amp=1.0 lag_q=90 f_drive='band > 0.5 ? 2.30e9 : 2.45e9'
.include benches/model_drive.spice

* the current into each tank port, core and loads together
vsense_ip ip port_ip 0
vsense_in in port_in 0
vsense_qp qp port_qp 0
vsense_qn qn port_qn 0
* the core's tail on from the operating point, the starter off
vcore_start core_start 0 {vdd}
xcore vdd vss iref vtune band core_start port_ip port_in port_qp port_qn si sq tail qvco_core
xtail si sq centre tail_transformer
xchoke centre tail tail_choke
vstart start 0 0
xstarter vdd vss start port_ip port_in port_qp port_qn starter
xbuffer_i vdd vss port_ip port_in lo_ip lo_in lo_buffer
xbuffer_q vdd vss port_qp port_qn lo_qp lo_qn lo_buffer
cload_ip lo_ip vss 100f
cload_in lo_in vss 100f
cload_qp lo_qp vss 100f
cload_qn lo_qn vss 100f

.save v(ip) v(in) v(qp) v(qn) i(vsense_ip) i(vsense_in) i(vsense_qp) i(vsense_qn)

.control
set wr_singlescale
set wr_vecnames
tran 5p 30n 20n 5p
let v_i = v(ip) - v(in)
let v_q = v(qp) - v(qn)
let i_i = (i(vsense_ip) - i(vsense_in)) / 2
let i_q = (i(vsense_qp) - i(vsense_qn)) / 2
wrdata $inputdir/tank.dat v_i v_q i_i i_q
quit
.endc
.end
