fagilequad start-up from rest, against a small wrong-order seed, and the peak oxide voltages after it
.include spice/fagilequad.spice
.param t_on=2n t_off=42n seed_current=15u t_stop=80n
.csparam t_stop={t_stop}
.include benches/fixture.spice

* the run latch starts reset, as it is with iref absent at power-up; with
* iref on at the operating point the latch could rest either way
.nodeset v(xdut.xcore.run)=0 v(xdut.xcore.run_b)=1.0

* bench stimulus, not part of the IP: a 15 uA burst at 2.45 GHz into each
* tank before start, Q ahead of I, which leaves both tanks ringing about
* 3 mV the wrong way round when start and iref rise; that is some fifty
* times the tanks' thermal noise, which is what a real start begins from
bseed_i xdut.ip xdut.in i = 'seed_current * sin(2 * pi * 2.45e9 * time) * (time < t_on ? 1 : 0)'
bseed_q xdut.qp xdut.qn i = 'seed_current * cos(2 * pi * 2.45e9 * time) * (time < t_on ? 1 : 0)'

.save v(start) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
.save v(vtune) v(xdut.xcore.si_pair) v(xdut.xcore.sq_pair)
.save v(xdut.xcore.ipf) v(xdut.xcore.inf) v(xdut.xcore.ipv0) v(xdut.xcore.ipv1) v(xdut.xcore.inv0) v(xdut.xcore.inv1)

.control
set wr_singlescale
set wr_vecnames
tran 5p $&t_stop 0 5p
let tank_i = v(xdut.ip) - v(xdut.in)
let tank_q = v(xdut.qp) - v(xdut.qn)
let i_diff = v(lo_ip) - v(lo_in)
let q_diff = v(lo_qp) - v(lo_qn)
wrdata $inputdir/startup.dat v(start) tank_i tank_q i_diff q_diff

* peak oxide voltages over 50 to 80 ns, 8 ns after the starter stopped
* fixed capacitors have their channel on vss, varactors theirs on vtune
* only the I tank's capacitors are probed, the Q tank is the same circuit at the same swing
* each pair device has its gate on the other tank node, its drain on its own and its source on
* si_pair or sq_pair, the common source ahead of the degeneration resistor
meas tran ip_fixed max v(xdut.xcore.ipf) from=50n to=80n
meas tran in_fixed max v(xdut.xcore.inf) from=50n to=80n
let ip_low = abs(v(xdut.xcore.ipv0) - v(vtune))
let in_low = abs(v(xdut.xcore.inv0) - v(vtune))
let ip_high = abs(v(xdut.xcore.ipv1) - v(vtune))
let in_high = abs(v(xdut.xcore.inv1) - v(vtune))
meas tran ip_low_peak max ip_low from=50n to=80n
meas tran in_low_peak max in_low from=50n to=80n
meas tran ip_high_peak max ip_high from=50n to=80n
meas tran in_high_peak max in_high from=50n to=80n

* pair: gate to drain is the tank's differential swing, gate to bulk the gate itself
let i_gd = abs(v(xdut.ip) - v(xdut.in))
let q_gd = abs(v(xdut.qp) - v(xdut.qn))
let i1_gs = abs(v(xdut.in) - v(xdut.xcore.si_pair))
let i2_gs = abs(v(xdut.ip) - v(xdut.xcore.si_pair))
let q1_gs = abs(v(xdut.qn) - v(xdut.xcore.sq_pair))
let q2_gs = abs(v(xdut.qp) - v(xdut.xcore.sq_pair))
meas tran i_gd_peak max i_gd from=50n to=80n
meas tran q_gd_peak max q_gd from=50n to=80n
meas tran i1_gs_peak max i1_gs from=50n to=80n
meas tran i2_gs_peak max i2_gs from=50n to=80n
meas tran q1_gs_peak max q1_gs from=50n to=80n
meas tran q2_gs_peak max q2_gs from=50n to=80n
meas tran ip_gb_peak max v(xdut.ip) from=50n to=80n
meas tran in_gb_peak max v(xdut.in) from=50n to=80n
meas tran qp_gb_peak max v(xdut.qp) from=50n to=80n
meas tran qn_gb_peak max v(xdut.qn) from=50n to=80n

let stress_list = vector(16)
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
