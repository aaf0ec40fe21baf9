fagilequad start order when iref is settled before start or ramps slowly, against a wrong-order seed
.include spice/fagilequad.spice
.param t_on=22n t_off=82n t_stop=100n seed_current=15u
.include benches/fixture.spice

* the run latch starts reset, as it is with iref absent at power-up
.nodeset v(xdut.xcore.run)=0 v(xdut.xcore.run_b)=1.0

* bench stimulus, not part of the IP: the same wrong-order burst as the
* start-up bench, ending when start rises, so that the cores find both
* tanks ringing the wrong way round as soon as the mirror is released
bseed_i xdut.ip xdut.in i = 'seed_current * sin(2 * pi * 2.45e9 * time) * (time < t_on ? 1 : 0)'
bseed_q xdut.qp xdut.qn i = 'seed_current * cos(2 * pi * 2.45e9 * time) * (time < t_on ? 1 : 0)'

.save v(start) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
.tran 5p {t_stop} 0 5p

.control
set wr_singlescale
set wr_vecnames
run
let tank_i = v(xdut.ip) - v(xdut.in)
let tank_q = v(xdut.qp) - v(xdut.qn)
let i_diff = v(lo_ip) - v(lo_in)
let q_diff = v(lo_qp) - v(lo_qn)
wrdata $inputdir/startup.dat v(start) tank_i tank_q i_diff q_diff
quit
.endc
.end
