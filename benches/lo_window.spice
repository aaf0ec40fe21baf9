* settled window: 12 ns, about 29 periods, with the starter off since t_off
* iref is drawn from vdd in the fixture, so its 0.12 mW is counted in the power

.save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(supply) i(vsupply)

.control
set wr_singlescale
set wr_vecnames
tran 5p 100n 88n 5p
let i_diff = v(lo_ip) - v(lo_in)
let q_diff = v(lo_qp) - v(lo_qn)
wrdata $inputdir/lo.dat i_diff q_diff v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)

let supply_power = -v(supply) * i(vsupply)
meas tran power_avg avg supply_power from=88n to=100n
let power_mw = power_avg * 1e3
echo "power_mw = $&power_mw"
quit
.endc
