* a chirp on the model: vtune held at 0.2 V while the model starts, then
* ramped to 1.0 V over t_chirp and held
* body of make fmcw: scripts/fmcw.tcl writes the deck that loads the compiled
* model, gives a corner's fitted .model card, and sets band, t_hold, t_chirp,
* band_value, stop (the end of the run) and wave, the waveform file's name
.param t_on=1n t_off=21n

nmodel ip in qp qn vtune band start fagilequad
vtune_source vtune 0 pwl(0 0.2 {t_hold} 0.2 {t_hold + t_chirp} 1.0 {t_hold + t_chirp + 40n} 1.0)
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
option interp
tran 20p $stop 50n 5p
let i_diff = v(ip) - v(in)
wrdata $inputdir/{$wave}.dat i_diff
echo "chirp band $band_value done"
quit
.endc
