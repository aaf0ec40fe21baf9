fagilequad start-up from rest, against a small wrong-order seed
.include spice/fagilequad.spice
.param t_on=2n t_off=42n seed_current=15u
.include benches/fixture.spice

* bench stimulus, not part of the IP: a 15 uA burst at 2.45 GHz into each
* tank before start, Q ahead of I, which leaves both tanks ringing about
* 3 mV the wrong way round when start and iref rise; that is some fifty
* times the tanks' thermal noise, which is what a real start begins from
bseed_i xdut.ip xdut.in i = 'seed_current * sin(2 * pi * 2.45e9 * time) * (time < t_on ? 1 : 0)'
bseed_q xdut.qp xdut.qn i = 'seed_current * cos(2 * pi * 2.45e9 * time) * (time < t_on ? 1 : 0)'

.save v(start) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)

.control
set wr_singlescale
set wr_vecnames
tran 5p 80n 0 5p
let tank_i = v(xdut.ip) - v(xdut.in)
let tank_q = v(xdut.qp) - v(xdut.qn)
let i_diff = v(lo_ip) - v(lo_in)
let q_diff = v(lo_qp) - v(lo_qn)
wrdata $inputdir/startup.dat v(start) tank_i tank_q i_diff q_diff
quit
.endc
.end
