* settled window: 12 ns, about 29 periods, 26 ns after the starter stopped
* iref is drawn from vdd in the fixture, so its 0.12 mW is counted in the power

.save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(supply) i(vsupply)
.save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)

.control
set wr_singlescale
set wr_vecnames
tran 5p 80n 68n 5p
let i_diff = v(lo_ip) - v(lo_in)
let q_diff = v(lo_qp) - v(lo_qn)
let tank_i = v(xdut.ip) - v(xdut.in)
let tank_q = v(xdut.qp) - v(xdut.qn)
wrdata $inputdir/lo.dat i_diff q_diff v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) tank_i tank_q

let supply_power = -v(supply) * i(vsupply)
meas tran power_avg avg supply_power from=68n to=80n
let power_mw = power_avg * 1e3
echo "power_mw = $&power_mw"
quit
.endc
