fagilequad peak oxide voltage on the fixed MOS capacitors, the varactors and the cross-coupled pairs
.include spice/fagilequad.spice
.param t_on=2n t_off=22n
.include benches/fixture.spice

.save v(vtune) v(xdut.ip) v(xdut.in) v(xdut.si) v(xdut.qp) v(xdut.qn) v(xdut.sq)
.save v(xdut.xcore.ipf) v(xdut.xcore.inf) v(xdut.xcore.ipv0) v(xdut.xcore.ipv1) v(xdut.xcore.inv0) v(xdut.xcore.inv1)

* fixed capacitors have their channel on vss, varactors theirs on vtune
* only the I tank's capacitors are probed, the Q tank is the same circuit at the same swing
* each pair device has its gate on the other tank node, its drain on its own and its source on si or sq
.control
tran 5p 50n 30n 5p
meas tran ip_fixed max v(xdut.xcore.ipf)
meas tran in_fixed max v(xdut.xcore.inf)
let ip_low = abs(v(xdut.xcore.ipv0) - v(vtune))
let in_low = abs(v(xdut.xcore.inv0) - v(vtune))
let ip_high = abs(v(xdut.xcore.ipv1) - v(vtune))
let in_high = abs(v(xdut.xcore.inv1) - v(vtune))
meas tran ip_low_peak max ip_low
meas tran in_low_peak max in_low
meas tran ip_high_peak max ip_high
meas tran in_high_peak max in_high

* pair: gate to drain is the tank's differential swing, gate to bulk the gate itself
let i_gd = abs(v(xdut.ip) - v(xdut.in))
let q_gd = abs(v(xdut.qp) - v(xdut.qn))
let i1_gs = abs(v(xdut.in) - v(xdut.si))
let i2_gs = abs(v(xdut.ip) - v(xdut.si))
let q1_gs = abs(v(xdut.qn) - v(xdut.sq))
let q2_gs = abs(v(xdut.qp) - v(xdut.sq))
meas tran i_gd_peak max i_gd
meas tran q_gd_peak max q_gd
meas tran i1_gs_peak max i1_gs
meas tran i2_gs_peak max i2_gs
meas tran q1_gs_peak max q1_gs
meas tran q2_gs_peak max q2_gs
meas tran ip_gb_peak max v(xdut.ip)
meas tran in_gb_peak max v(xdut.in)
meas tran qp_gb_peak max v(xdut.qp)
meas tran qn_gb_peak max v(xdut.qn)

let stress_list = vector(20)
let stress_list[0] = ip_fixed
let stress_list[1] = in_fixed
let stress_list[2] = ip_low_peak
let stress_list[3] = in_low_peak
let stress_list[4] = ip_high_peak
let stress_list[5] = in_high_peak
let stress_list[6] = i_gd_peak
let stress_list[7] = q_gd_peak
let stress_list[8] = i1_gs_peak
let stress_list[9] = i2_gs_peak
let stress_list[10] = q1_gs_peak
let stress_list[11] = q2_gs_peak
let stress_list[12] = ip_gb_peak
let stress_list[13] = in_gb_peak
let stress_list[14] = qp_gb_peak
let stress_list[15] = qn_gb_peak
let fixed_peak = vecmax(stress_list[0,1])
let varactor_peak = vecmax(stress_list[2,5])
let pair_peak = vecmax(stress_list[6,15])
let pair_gd = vecmax(stress_list[6,7])
let pair_gs = vecmax(stress_list[8,11])
let pair_gb = vecmax(stress_list[12,15])
echo "fixed_oxide_v = $&fixed_peak"
echo "varactor_oxide_v = $&varactor_peak"
echo "pair_oxide_v = $&pair_peak"
echo "pair_gate_drain_v = $&pair_gd"
echo "pair_gate_source_v = $&pair_gs"
echo "pair_gate_bulk_v = $&pair_gb"
quit
.endc
.end
