* the core alone with its tail transformer, each tank driven; the current
* into each tank port is read through a 0 V source
* body of the model bench: scripts/model.tcl writes the deck that includes
* the corner's header, the cells, the inductors and this file, and sets
* band and the lists vtunes, amps, lags and freqs, one entry a point
.param vtune=0.6 amp=0.8 lag_q=90 f_drive=2.45e9
.include model_drive.spice

vsense_ip ip core_ip 0
vsense_in in core_in 0
vsense_qp qp core_qp 0
vsense_qn qn core_qn 0
vstart start 0 {vdd}
xcore vdd vss iref vtune band start core_ip core_in core_qp core_qn si sq tail qvco_core
xtail si sq centre tail_transformer
xchoke centre tail tail_choke

.save v(ip) v(in) v(qp) v(qn) i(vsense_ip) i(vsense_in) i(vsense_qp) i(vsense_qn)

.control
set wr_singlescale
set wr_vecnames

* each point: new operating point, 20 ns for the bias to follow the swing,
* 10 ns read
let point = 0
repeat $count
  let point = point + 1
  set k = "$&point"
  alterparam vtune = $vtunes[$k]
  alterparam amp = $amps[$k]
  alterparam lag_q = $lags[$k]
  alterparam f_drive = $freqs[$k]
  reset
  tran 5p 30n 20n 5p
  let v_i = v(ip) - v(in)
  let v_q = v(qp) - v(qn)
  let i_i = (i(vsense_ip) - i(vsense_in)) / 2
  let i_q = (i(vsense_qp) - i(vsense_qn)) / 2
  wrdata $inputdir/{$prefix}_{$k}.dat v_i v_q i_i i_q
  echo "point $prefix $k done"
  destroy all
end

quit
.endc
