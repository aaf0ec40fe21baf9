fagilequad peak oxide voltage on the fixed MOS capacitors and the varactors
.include spice/fagilequad.spice
.param t_on=2n t_off=22n
.include benches/fixture.spice

.save v(vtune) v(xdut.xcore.ipf) v(xdut.xcore.inf) v(xdut.xcore.ipv0) v(xdut.xcore.ipv1) v(xdut.xcore.inv0) v(xdut.xcore.inv1)

* fixed capacitors have their channel on vss; varactors have theirs on vtune
* only the I tank is probed; the Q tank is the same circuit at the same swing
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
let stress_list = vector(6)
let stress_list[0] = ip_fixed
let stress_list[1] = in_fixed
let stress_list[2] = ip_low_peak
let stress_list[3] = in_low_peak
let stress_list[4] = ip_high_peak
let stress_list[5] = in_high_peak
let fixed_peak = vecmax(stress_list[0,1])
let varactor_peak = vecmax(stress_list[2,5])
echo "fixed_oxide_v = $&fixed_peak"
echo "varactor_oxide_v = $&varactor_peak"
quit
.endc
.end
