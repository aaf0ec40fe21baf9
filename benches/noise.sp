fagilequad phase noise at 1 MHz offset, .noise and Leeson estimate
.include spice/fagilequad.spice
.param t_on=1n t_off=21n vtune=0.6 band=1
.include benches/fixture.spice

* probe for the impedance of one varactor gate, open in every other analysis
igate_probe 0 xdut.xcore.ipv0 dc 0 ac 1

.save v(lo_ip) v(lo_in) v(xdut.ip) v(xdut.in) v(xdut.xcore.ipv0)

.control
* frequency and tank amplitude at vtune 0.6 V, then at 0.7 V for Kvco
tran 5p 40n 28n 5p
let tank_i = v(xdut.ip) - v(xdut.in)
let i_diff = v(lo_ip) - v(lo_in)
meas tran tank_max max tank_i
meas tran tank_min min tank_i
meas tran first when i_diff=0 rise=1
meas tran last when i_diff=0 rise=21
let f0 = 20 / (last - first)
let amplitude = (tank_max - tank_min) / 2
set f0_text = "$&f0"
set amplitude_text = "$&amplitude"

alterparam vtune = 0.7
reset
tran 5p 40n 28n 5p
let i_diff = v(lo_ip) - v(lo_in)
meas tran first_up when i_diff=0 rise=1
meas tran last_up when i_diff=0 rise=21
let f0_up = 20 / (last_up - first_up)
set f0_up_text = "$&f0_up"

* small signal at rest with iref on and start low
alterparam vtune = 0.6
alterparam iref_rest = 100u
reset
delete all
save all
op
ac lin 1 1meg 1meg
let z_gate = real(v(xdut.xcore.ipv0))
set z_gate_text = "$&z_gate"

noise v(xdut.ip, xdut.in) igate_probe lin 1 $f0_text $f0_text 1
let s_total = onoise_spectrum^2
let s_tank = onoise_r.xdut.xperiphery.xtank_i.rp^2 + onoise_r.xdut.xperiphery.xtank_i.rn^2
set s_total_text = "$&s_total"
set s_tank_text = "$&s_tank"

noise v(xdut.xcore.ipv0) igate_probe lin 1 1meg 1meg
let s_gate = onoise_spectrum^2
set s_gate_text = "$&s_gate"

echo "f0 $f0_text" > $inputdir/noise.txt
echo "f0_up $f0_up_text" >> $inputdir/noise.txt
echo "vtune_up 0.1" >> $inputdir/noise.txt
echo "amplitude $amplitude_text" >> $inputdir/noise.txt
echo "s_total $s_total_text" >> $inputdir/noise.txt
echo "s_tank $s_tank_text" >> $inputdir/noise.txt
echo "s_gate $s_gate_text" >> $inputdir/noise.txt
echo "z_gate $z_gate_text" >> $inputdir/noise.txt
quit
.endc
.end
