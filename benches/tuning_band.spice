* fagilequad tuning curve of one band, every point from its own operating point
* body of the tuning bench: scripts/tuning.tcl writes one deck a band that
* includes the corner's header, the cells, the top level and this file, and
* sets band and band_value; the two bands run side by side as two ngspice processes
.param t_on=1n t_off=21n vtune=0
.include fixture.spice
* iref settled before start, as in operation, so that the tail follows
* start by the core's own driver delay and every point settles in time
.param iref_rest=100u

.save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)

.control
set wr_singlescale
set wr_vecnames

* each point: new operating point with iref settled, starter pulse from 1
* to 21 ns, 17 ns settle behind the core's tail turn-on, 12 ns read
foreach vtune_value 0.0 0.2 0.4 0.6 0.8 1.0 1.2
  alterparam vtune = $vtune_value
  reset
  tran 5p 50n 38n 5p
  let i_diff = v(lo_ip) - v(lo_in)
  let q_diff = v(lo_qp) - v(lo_qn)
  wrdata $inputdir/tuning_b{$band_value}_v{$vtune_value}.dat i_diff q_diff
  echo "point band $band_value vtune $vtune_value done"
  destroy all
end

quit
.endc
