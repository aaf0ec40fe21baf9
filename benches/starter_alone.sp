* starter alone: ring frequency, kick order and supply current into stand-in tanks


* supplies
* the tanks and the start drivers get their own sources so that vsup carries the starter alone
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vss vss 0 0
vtank vtank 0 {vdd}
vlogic vlogic 0 {vdd}

* start low for 5 ns, high for 20 ns, then low
vpulse startraw 0 pulse(0 {vdd} 5n 100p 100p 20n 100n)
xdrive1 startmid startraw vlogic 0 sg13g2_inv_1
xdrive2 start startmid vlogic 0 sg13g2_inv_1

xdut vdd vss start ip in qp qn starter

* stand-in tanks, 4 nH differential with 6.16 ohm loss and 2.1 pF per node
lip ip mip 1.333n
lin min in 1.333n
ki lip lin 0.5
rip mip vtank 3.08
rin vtank min 3.08
cip ip 0 2.1p
cin in 0 2.1p

lqp qp mqp 1.333n
lqn mqn qn 1.333n
kq lqp lqn 0.5
rqp mqp vtank 3.08
rqn vtank mqn 3.08
cqp qp 0 2.1p
cqn qn 0 2.1p

* a second starter held enabled from a forced common-mode state, which only
* the stage latches can break
vstuck start_stuck 0 {vdd}
xstuck vdd_stuck vss start_stuck ip_stuck in_stuck qp_stuck qn_stuck starter
vsup_stuck vdd_stuck 0 {vdd}
* plain rc loads, only its ring is read
rip_stuck ip_stuck vtank 300
rin_stuck in_stuck vtank 300
rqp_stuck qp_stuck vtank 300
rqn_stuck qn_stuck vtank 300
cip_stuck ip_stuck 0 2.1p
cin_stuck in_stuck 0 2.1p
cqp_stuck qp_stuck 0 2.1p
cqn_stuck qn_stuck 0 2.1p
.ic v(xstuck.ring1p)={vdd} v(xstuck.ring1n)={vdd} v(xstuck.ring2p)=0 v(xstuck.ring2n)=0

.options method=gear reltol=1e-4
.tran 2p 32n
.save v(xdut.ring1p) v(ip) v(in) v(qp) v(qn) i(vsup) v(xstuck.ring1p) v(xstuck.ring1n)

* current before the start, during the run and after the stop
.meas tran idd_before avg i(vsup) from=2n to=4.5n
.meas tran idd_on avg i(vsup) from=10n to=24n
.meas tran idd_after avg i(vsup) from=29n to=32n
.meas tran idd_off_ua param='-1e6*min(idd_before, idd_after)'
.meas tran idd_on_ua param='-1e6*idd_on'

* ring frequency over 20 periods of an internal node
.meas tran ring_span trig v(xdut.ring1p) val={vdd/2} td=8n rise=1 targ v(xdut.ring1p) val={vdd/2} td=8n rise=21
.meas tran ring_ghz param='20/ring_span*1e-9'

* kick size, differential pk-pk on the I tank, settled and at its peak while
* the ring sweeps up after start
.meas tran kick_max max par('v(ip)-v(in)') from=16n to=24n
.meas tran kick_min min par('v(ip)-v(in)') from=16n to=24n
.meas tran kick_mv param='(kick_max-kick_min)*1e3'
.meas tran sweep_max max par('v(ip)-v(in)') from=5n to=25n
.meas tran sweep_min min par('v(ip)-v(in)') from=5n to=25n
.meas tran kick_peak_mv param='(sweep_max-sweep_min)*1e3'

* common-mode escape, differential swing of the forced stage
.meas tran stuck_max max par('v(xstuck.ring1p)-v(xstuck.ring1n)') from=20n to=32n
.meas tran stuck_min min par('v(xstuck.ring1p)-v(xstuck.ring1n)') from=20n to=32n
.meas tran cm_escaped param='(stuck_max - stuck_min > vdd) ? 1 : 0'

* tank phases against ip, rising crossings of the tank centre after the tanks settle
.meas tran tank_span trig v(ip) val={vdd} td=16n rise=1 targ v(ip) val={vdd} td=16n rise=11
.meas tran lag_qp trig v(ip) val={vdd} td=16n rise=1 targ v(qp) val={vdd} td=16n rise=2
.meas tran lag_in trig v(ip) val={vdd} td=16n rise=1 targ v(in) val={vdd} td=16n rise=2
.meas tran lag_qn trig v(ip) val={vdd} td=16n rise=1 targ v(qn) val={vdd} td=16n rise=2
.meas tran ph_qp param='360*(10*lag_qp/tank_span - floor(10*lag_qp/tank_span))'
.meas tran ph_in param='360*(10*lag_in/tank_span - floor(10*lag_in/tank_span))'
.meas tran ph_qn param='360*(10*lag_qn/tank_span - floor(10*lag_qn/tank_span))'
* a stalled ring still leaves crossings at the tank centre, so order_ok also needs a 5 mV kick
.meas tran order_ok param='(kick_mv > 5) * (ph_qp > 45) * (ph_qp < 135) * (ph_in > ph_qp) * (ph_qn > ph_in)'

.end
