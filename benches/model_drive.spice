* supply, pins and a sine across each tank, for the model's block simulations
* the deck sets amp (differential peak), f_drive, lag_q and vtune; iref is on
* from the operating point, and the sine rises over t_ramp

.param t_ramp=2n

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vground vss 0 0
iref vdd iref 100u

vtune_source tune_source 0 {vtune}
rtune tune_source vtune 1k
vband_source band 0 {band * vdd}

* the inductors carry the supply and the common mode; each sine is floating
* across its tank, and 1 ohm keeps it from forming a loop with the inductor
xtank_i ip in vdd tank_inductor
xtank_q qp qn vdd tank_inductor
bdrive_i drive_ip in v = 'amp * (time < t_ramp ? 0.5 - 0.5 * cos(pi * time / t_ramp) : 1) * sin(2 * pi * f_drive * time)'
rdrive_i drive_ip ip 1
bdrive_q drive_qp qn v = 'amp * (time < t_ramp ? 0.5 - 0.5 * cos(pi * time / t_ramp) : 1) * sin(2 * pi * f_drive * time - pi * lag_q / 180)'
rdrive_q drive_qp qp 1
