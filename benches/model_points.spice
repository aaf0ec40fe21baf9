* the model at the tuning points, each from its own operating point, with
* the tuning bench's start pulse, steps and read window
* body of the model bench: scripts/model.tcl writes the deck that loads the
* compiled model, gives its fitted .model card and sets band and band_value
.param t_on=1n t_off=21n vtune=0

nmodel ip in qp qn vtune band start fagilequad
vtune_source vtune 0 {vtune}
vband_source band 0 {band * vdd}
vstart_source start 0 pwl(0 0 {t_on} 0 {t_on + 100p} {vdd} {t_off} {vdd} {t_off + 100p} 0)

* the model's tank nodes need a path to ground
rip ip 0 1meg
rin in 0 1meg
rqp qp 0 1meg
rqn qn 0 1meg

.control
set wr_singlescale
set wr_vecnames

foreach vtune_value 0.0 0.2 0.4 0.6 0.8 1.0 1.2
  alterparam vtune = $vtune_value
  reset
  tran 5p 40n 28n 5p
  let i_diff = v(ip) - v(in)
  let q_diff = v(qp) - v(qn)
  wrdata $inputdir/model_b{$band_value}_v{$vtune_value}.dat i_diff q_diff
  echo "point band $band_value vtune $vtune_value done"
  destroy all
end

quit
.endc
