qvco_core alone: tank swing with its inductors, tail transformer and stand-in loads

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vground vss 0 0

iref vdd iref 100u
vtune_source tune_source 0 0.6
rtune tune_source vtune 1k
vband_source band_low 0 0
xband band band_low vdd vss sg13g2_inv_1

* start high with iref from the operating point, so that the tail is on
vstart_source start_low 0 0
xstart start start_low vdd vss sg13g2_inv_1

xcore vdd vss iref vtune band start ip in qp qn si sq tail qvco_core
xtank_i ip in vdd tank_inductor
xtank_q qp qn vdd tank_inductor
xtail si sq centre tail_transformer
xchoke centre tail tail_choke

* buffer, starter and wires on each tank node
cload_ip ip vss 70f
cload_in in vss 70f
cload_qp qp vss 70f
cload_qn qn vss 70f

* kick: 50 uA for 200 ps across each tank, I first
ikick_i ip in pwl(0 0 0.5n 0 0.6n 50u 0.8n 50u 0.9n 0)
ikick_q qp qn pwl(0 0 0.7n 0 0.8n 50u 1.0n 50u 1.1n 0)

.save v(ip) v(in) v(qp) v(qn)

* settled window from 40 to 60 ns
.control
set wr_singlescale
set wr_vecnames
tran 5p 60n 40n 5p
let i_diff = v(ip) - v(in)
let q_diff = v(qp) - v(qn)
wrdata $inputdir/core.dat i_diff q_diff
meas tran i_max max i_diff
meas tran i_min min i_diff
meas tran q_max max q_diff
meas tran q_min min q_diff
let swing_v = min(i_max - i_min, q_max - q_min)
echo "swing_v = $&swing_v"
quit
.endc
.end
