fagilequad low-range point at vtune 0.6 V, fresh and reached by a held step
.include spice/fagilequad.spice
.param t_on=1n t_off=21n vtune=0.6 band=1
.include benches/fixture.spice
* iref settled before start, as in operation, so that the tail follows
* start by the core's own driver delay and every point settles in time
.param iref_rest=100u

.save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)

.control
set wr_singlescale
set wr_vecnames

* from its own operating point, as in the tuning bench
tran 5p 50n 38n 5p
let i_diff = v(lo_ip) - v(lo_in)
let q_diff = v(lo_qp) - v(lo_qn)
wrdata $inputdir/held_fresh.dat i_diff q_diff
destroy all

* reached by a 0.2 V step at 30 ns while oscillating, read 90 ns later,
* about six varactor gate time constants
alterparam vtune = 0.4
alterparam vtune_step = 0.2
alterparam t_step = 30n
reset
tran 5p 132n 120n 5p
let i_diff = v(lo_ip) - v(lo_in)
let q_diff = v(lo_qp) - v(lo_qn)
wrdata $inputdir/held_step.dat i_diff q_diff
quit
.endc
.end
