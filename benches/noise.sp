fagilequad phase noise at 1 MHz offset, sensitivities from transients and .noise spectra
.include spice/fagilequad.spice
.param t_on=1n t_off=21n vtune=0.6 band=1
.param vga_probe=0 vgb_probe=0 vtune_probe=0 tail_probe=0
.include benches/fixture.spice
* iref settled before start, as in operation; with the run latch held below,
* the tail is on from the operating point, so the driver delay of the start
* gate does not reach these transients
.param iref_rest=100u

* dc probes for the sensitivities, zero unless stepped
ivga_probe 0 xdut.xcore.vga dc {vga_probe}
ivgb_probe 0 xdut.xcore.vgb dc {vgb_probe}
ivtune_probe 0 vtune dc {vtune_probe}
itail_probe xdut.tail 0 dc {tail_probe}

* ac probes for the tank and gate impedances, one at a time through alter
itank_probe xdut.in xdut.ip dc 0 ac 0
igate_vga_probe 0 xdut.xcore.ipv0 dc 0 ac 0
igate_vgb_probe 0 xdut.xcore.ipv1 dc 0 ac 0

* the run latch held set, as after a start pulse, so that the .noise point
* and the transients keep the tail current with start low; a .nodeset is
* lost when the operating point needs gmin stepping, and .ic does not reach
* .noise. The latch drives run to the same level, so the source carries no
* current at the operating point; run is a static logic node, so holding it
* leaves out only the noise of the latch's own inverter
vrun_hold xdut.xcore.run 0 {vdd}

.save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.xcore.vga) v(xdut.xcore.vgb) v(vtune)

.control
set figures = $inputdir/noise.txt
set offset = 1e6
set offset_far = 1e7
set tail_step = 250e-6
echo "offset = $offset" > $figures

* settled point
tran 5p 40n 28n 5p
let tank_i = v(xdut.ip) - v(xdut.in)
let tank_q = v(xdut.qp) - v(xdut.qn)
meas tran first_base when tank_i=0 rise=1
meas tran last_base when tank_i=0 rise=25
meas tran i_max max tank_i
meas tran i_min min tank_i
meas tran q_max max tank_q
meas tran q_min min tank_q
meas tran vga_base avg v(xdut.xcore.vga)
meas tran vgb_base avg v(xdut.xcore.vgb)
meas tran vtune_base avg v(vtune)
let f0 = 24 / (last_base - first_base)
let amplitude_i = (i_max - i_min) / 2
let amplitude_q = (q_max - q_min) / 2
set f0_text = "$&f0"
print f0 >> $figures
print amplitude_i >> $figures
print amplitude_q >> $figures
print vga_base >> $figures
print vgb_base >> $figures
print vtune_base >> $figures

* sensitivities, one probe at a time from its own operating point
* about 45 mV on vga (about 380 ohm behind the follower)
alterparam vga_probe = 120u
reset
tran 5p 40n 28n 5p
let tank_i = v(xdut.ip) - v(xdut.in)
meas tran first_vga when tank_i=0 rise=1
meas tran last_vga when tank_i=0 rise=25
meas tran vga_moved avg v(xdut.xcore.vga)
let f_vga = 24 / (last_vga - first_vga)
print f_vga >> $figures
print vga_moved >> $figures

* about 30 mV on vgb (two 1.5 kohm divider halves)
alterparam vga_probe = 0
alterparam vgb_probe = 40u
reset
tran 5p 40n 28n 5p
let tank_i = v(xdut.ip) - v(xdut.in)
meas tran first_vgb when tank_i=0 rise=1
meas tran last_vgb when tank_i=0 rise=25
meas tran vgb_moved avg v(xdut.xcore.vgb)
let f_vgb = 24 / (last_vgb - first_vgb)
print f_vgb >> $figures
print vgb_moved >> $figures

* about 30 mV on vtune through its 1 kohm source, the follower moving vga with it
alterparam vgb_probe = 0
alterparam vtune_probe = 30u
reset
tran 5p 40n 28n 5p
let tank_i = v(xdut.ip) - v(xdut.in)
meas tran first_vtune when tank_i=0 rise=1
meas tran last_vtune when tank_i=0 rise=25
meas tran vtune_moved avg v(vtune)
let f_vtune = 24 / (last_vtune - first_vtune)
print f_vtune >> $figures
print vtune_moved >> $figures

* 5% more tail current, drawn at the centre tap where the mirror noise enters
alterparam vtune_probe = 0
alterparam tail_probe = $tail_step
reset
tran 5p 40n 28n 5p
let tank_i = v(xdut.ip) - v(xdut.in)
meas tran first_tail when tank_i=0 rise=1
meas tran last_tail when tank_i=0 rise=25
let f_tail = 24 / (last_tail - first_tail)
print f_tail >> $figures
echo "tail_step = $tail_step" >> $figures
destroy all

* tank with no tail current, so that the pairs add no negative conductance;
* reset brings the .save list back, so every small-signal point clears it
alterparam tail_probe = 0
reset
delete all
save all
op
alter itank_probe acmag = 1
ac lin 1601 1.6g 3.2g
let z_tank = mag(v(xdut.ip) - v(xdut.in))
meas ac r_loaded max z_tank
meas ac f_resonance max_at z_tank
let z_edge = r_loaded / sqrt(2)
meas ac f_low when z_tank=z_edge rise=1
meas ac f_high when z_tank=z_edge fall=last
print r_loaded >> $figures
print f_resonance >> $figures
print f_low >> $figures
print f_high >> $figures

* small signal with the tail current flowing and start low
alterparam iref_rest = 100u
reset
delete all
save all
op
let tail_current = i(l.xdut.xperiphery.xtail.la) - i(l.xdut.xperiphery.xtail.lb)
let tail_voltage = v(xdut.xcore.ntail)
print tail_current >> $figures
print tail_voltage >> $figures

* equivalent noise current across the I tank at the oscillation frequency
alter itank_probe acmag = 1
ac lin 1 $f0_text $f0_text
let z_active = mag(v(xdut.ip) - v(xdut.in))
print z_active >> $figures
noise v(xdut.ip, xdut.in) itank_probe lin 1 $f0_text $f0_text 1
let s_tank = onoise_spectrum^2
print s_tank >> $figures

* gate resistors against their own 4kTR
alter itank_probe acmag = 0
alter igate_vga_probe acmag = 1
ac lin 1 $offset $offset
let z_gate_vga = real(v(xdut.xcore.ipv0) - v(xdut.xcore.vga))
print z_gate_vga >> $figures
alter igate_vga_probe acmag = 0
alter igate_vgb_probe acmag = 1
ac lin 1 $offset $offset
let z_gate_vgb = real(v(xdut.xcore.ipv1) - v(xdut.xcore.vgb))
print z_gate_vgb >> $figures

* spectra at the offset, each gate and bias against the varactor well on vtune
noise v(xdut.xcore.ipv0, xdut.xcore.vga) igate_vgb_probe lin 1 $offset $offset 1
let s_gate_vga = onoise_spectrum^2
print s_gate_vga >> $figures

noise v(xdut.xcore.ipv1, xdut.xcore.vgb) igate_vgb_probe lin 1 $offset $offset 1
let s_gate_vgb = onoise_spectrum^2
print s_gate_vgb >> $figures

* the 1 kohm vtune source reaches vga through the follower; its share is
* taken out here and counted once with the pin's own sensitivity
noise v(xdut.xcore.vga, vtune) igate_vgb_probe lin 1 $offset $offset 1
let s_vga = onoise_spectrum^2
let s_vga_tune = onoise_rtune^2
print s_vga >> $figures
print s_vga_tune >> $figures

noise v(xdut.xcore.vgb, vtune) igate_vgb_probe lin 1 $offset $offset 1
let s_vgb = onoise_spectrum^2
let s_vgb_tune = onoise_rtune^2
print s_vgb >> $figures
print s_vgb_tune >> $figures

noise v(vtune) igate_vgb_probe lin 1 $offset $offset 1
let s_vtune = onoise_rtune^2
print s_vtune >> $figures

* tail current through the mirror's rsil, flicker included
noise v(xdut.xcore.ntail) igate_vgb_probe lin 1 $offset $offset 1
let s_tail = onoise_spectrum^2
print s_tail >> $figures
noise v(xdut.xcore.ntail) igate_vgb_probe lin 1 $offset_far $offset_far 1
let s_tail_far = onoise_spectrum^2
print s_tail_far >> $figures
quit
.endc
.end
