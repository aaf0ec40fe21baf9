fagilequad in-phase seed: both tanks start 5 degrees from in phase with the starter off
.include spice/fagilequad.spice
.param t_on=1u t_off=2u seed_current=15u
.include benches/fixture.spice
.param iref_rest=100u

* the run latch set, as after a start pulse, while start stays low: the
* tail current flows at the operating point and the starter never runs;
* .ic holds the latch through the operating point and lets go at time 0
* (a .nodeset is lost when the operating point needs gmin stepping)
.ic v(xdut.xcore.run)={vdd} v(xdut.xcore.run_b)=0

* bench stimulus, not part of the IP: 15 uA at 2.45 GHz into each tank for
* 2 ns, Q lagging I by 5 degrees, a few millivolts of ring near the in-phase
* state from which the coupling alone must reach quadrature; a 20 degree
* seed lay outside the basin of a weakly stable in-phase state
.param seed_deg=5 t_stop=150n
.csparam t_stop={t_stop}
bseed_i xdut.ip xdut.in i = 'seed_current * sin(2 * pi * 2.45e9 * time) * (time < 2n ? 1 : 0)'
bseed_q xdut.qp xdut.qn i = 'seed_current * sin(2 * pi * 2.45e9 * time - seed_deg * pi / 180) * (time < 2n ? 1 : 0)'

.save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)

.control
set wr_singlescale
set wr_vecnames
tran 5p $&t_stop 0 5p
let tank_i = v(xdut.ip) - v(xdut.in)
let tank_q = v(xdut.qp) - v(xdut.qn)
let i_diff = v(lo_ip) - v(lo_in)
let q_diff = v(lo_qp) - v(lo_qn)
wrdata $inputdir/inphase.dat i_diff q_diff tank_i tank_q
quit
.endc
.end
