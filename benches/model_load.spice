* the starter, held off, and the two buffers with their mixer loads, each
* tank driven; the current into the tank ports is read through a 0 V source
* body of the model bench, written around as model_core.spice is
.param vtune=0.6 amp=0.8 lag_q=90 f_drive=2.45e9
.include model_drive.spice

vsense_ip ip load_ip 0
vsense_in in load_in 0
vsense_qp qp load_qp 0
vsense_qn qn load_qn 0
vstart start 0 0
xstarter vdd vss start load_ip load_in load_qp load_qn starter
xbuffer_i vdd vss load_ip load_in lo_ip lo_in lo_buffer
xbuffer_q vdd vss load_qp load_qn lo_qp lo_qn lo_buffer
cload_ip lo_ip vss 100f
cload_in lo_in vss 100f
cload_qp lo_qp vss 100f
cload_qn lo_qn vss 100f

.save v(ip) v(in) v(qp) v(qn) i(vsense_ip) i(vsense_in) i(vsense_qp) i(vsense_qn)

.control
set wr_singlescale
set wr_vecnames

let point = 0
repeat $count
  let point = point + 1
  set k = "$&point"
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
