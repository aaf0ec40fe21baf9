# Phase-noise estimate at 1 MHz

The phase noise of the locked pair is estimated as the sum of a Leeson tank term and frequency-modulation terms. ngspice has no periodic noise analysis, so every noise density comes from .noise at a DC operating point and every sensitivity from short transients of the oscillating circuit. The noise bench (benches/noise.sp) prints its raw figures into noise.txt, and scripts/phasenoise.tcl combines them. The row is a stretch row and is reported as an estimate.

## Sensitivities

Five 40 ns transients are run at the row's point (band 1, vtune 0.6 V), each from its own operating point with the usual starter pulse, and read from 28 to 40 ns over 24 periods of the I tank. The first is the reference. Each of the other four adds one DC probe current: into vga, into vgb, into the vtune pin behind its 1 kohm source, and out of the tail node (250 uA, which the pairs must then carry). The slope is the change of frequency over the change of the probed node's mean voltage in the read window, or over the probe current for the tail. Both runs of a pair carry nearly the same residual settling, so it cancels in the difference. The vtune probe moves vga through the follower as a real vtune change would, so its slope is Kvco.

## Noise densities

The densities are taken at 1 MHz with iref on and start low, so the tail current flows. Flicker is in the kit's MOS models and appears in every spectrum. What is read is the voltage that moves the varactors, the gate against its well on vtune:

| Figure | Output of .noise | Used as |
|---|---|---|
| s_vga, s_vga_tune | v(vga) - v(vtune), and its share from the 1 kohm vtune source | follower noise, shared by the four section-0 gates |
| s_vgb, s_vgb_tune | v(vgb) - v(vtune), and its vtune share | divider noise, shared by the four section-1 gates |
| s_vtune | share of the 1 kohm source in v(vtune) | vtune pin noise, with Kvco |
| s_gate_vga, s_gate_vgb | v(ipv0) - v(vga), v(ipv1) - v(vgb) | own gate resistor of one gate |
| s_tail, s_tail_far | v(ntail) at 1 and 10 MHz | tail current through the mirror's rsil |
| s_tank, z_active | v(ip) - v(in) at f0, and the tank impedance there | equivalent noise current across the I tank |

The vtune source reaches vga through the follower, so its share is taken out of the vga figure and counted once, with Kvco. The tail current noise is the ntail voltage noise times (I_tail / V_ntail)², with I_tail from the transformer branch currents at the same operating point. This reads the rsil's own noise a little high, which is negligible at 16 ohm. The gate resistors are checked against 4kT Re(Z) of the gate, and a ratio below 0.5 is refused, because a resistor that .noise treats as silent would hide the largest terms.

## Combination

The tank is measured in .ac with no tail current, so that the pairs add no negative conductance. The peak of the differential impedance gives the loaded parallel resistance R, and its 3 dB width gives the loaded Q. The noise factor is the equivalent noise current at f0 over 4kT/R. The tank term of one core is S_i R² (f0 / 2QΔf)² / A², with A the smaller of the two tank amplitudes.

Sources are then summed as follows:
- The tank and pair noise of the two locked cores is independent, so the tank term is halved.
- Each of the four gates on a bias moves the locked pair by a quarter of that bias's slope. Their own resistors add in power, which averages them by four.
- The follower, the vgb divider, the vtune pin and the tail mirror each drive every gate or both cores at once, so each is summed in amplitude over what it reaches, with no averaging.

Each frequency-noise density S_f gives S_f / (2Δf²).

## Figures at tt

Run: `signoff sim` of the noise bench at tt with the post step `tclsh scripts/phasenoise.tcl`, on commit dd537ba (3.9 nH tank, 4 nH tail choke, 1:46 mirror, start gate). The core is the merged extracted netlist (build/extracted/qvco_core_merged.spice), the starter, buffers and kit inverters are schematic. signoff's summary line calls the row "on the schematic", which is true of a whole-circuit bench with schematic cells in it. The start gate holds the tail off while start is low, so the bench holds the core's run latch set with a source on run for the whole deck (the latch drives run to the same level, so the source carries no current at the operating point).

| Figure | Value | Unit |
|---|---|---|
| pn_1mhz_dbc | -112.52 | dBc/Hz |
| pn_tank_dbc (two cores) | -123.18 | dBc/Hz |
| pn_gate_dbc | -118.13 | dBc/Hz |
| pn_bias_dbc (vga, vgb, vtune) | -116.33 | dBc/Hz |
| pn_vga_dbc | -119.60 | dBc/Hz |
| pn_vgb_dbc | -142.46 | dBc/Hz |
| pn_vtune_dbc | -119.11 | dBc/Hz |
| pn_tail_dbc | -119.03 | dBc/Hz |
| loaded_q | 7.44 | |
| r_loaded_ohm | 445.2 | ohm |
| noise_factor | 3.42 | |
| amplitude_v | 0.841 | V |
| f0_ghz | 2.4414 | GHz |
| kvco_mhz_per_v | 384.9 | MHz/V |
| k_vga_mhz_per_v | 598.8 | MHz/V |
| k_vgb_mhz_per_v | 26.6 | MHz/V |
| k_tail_mhz_per_ma | 8.83 | MHz/mA |
| gate_noise_ratio | 1.001 | |
| tail_flicker_ratio | 2.05 | |

The CI run of 6908dab (same core, trapezoidal integration) read pn_1mhz_dbc at -112.52 dBc/Hz at tt as well; its other figures were not compared with this table. With each core's degeneration (53ed3be) the spec group of signoff run read -112.40 dBc/Hz, the loaded Q 5.31 and the tail sensitivity 9.44 MHz/mA.

The estimate meets the specification's -112 dBc/Hz by 0.5 dB and misses the -118 dBc/Hz design target by 5.5 dB. No term was tuned. The first run of the new method, on the 4.4 nH tank of a359a86 with its changes of the time, read -113.18 dBc/Hz; the core now runs with a smaller amplitude (0.84 against 0.93 V) and a larger Kvco (385 against 367 MHz/V). Tank, choke, mirror and gate changed together between the two runs, so the 0.7 dB is not split among them. The 1 kohm vtune source is the bench's stand-in for the loop filter, so pn_vtune_dbc belongs to the PLL's budget as much as to the IP. The tail term is as large as the gate term because the tail current moves the frequency by 8.8 MHz/mA, and the tail spectrum at 1 MHz is 2.1 times its level at 10 MHz, mostly flicker.

## What is left out

The post step prints this as its last line. The estimate does not hold the noise of the pairs and the tail folded around f0 and 2f0 beyond the measured sensitivities (no periodic noise analysis), flicker upconversion in the pairs, the noise of the degeneration resistors (since 53ed3be), which moves the tail current between the cores rather than its sum, the LO buffers' own jitter, the reference current and the supply, or the PLL. The DC slopes are applied at 1 MHz, which holds while the varactor gate time constant (below 20 ns) and the locking of the two cores are fast against 1 MHz. Only the row's point (tt, band 1, vtune 0.6 V) is run.

## Earlier estimate

The earlier bench read -119.7 dBc/Hz in the same configuration at tt (the old deck and post step, run again alongside the new one). It was optimistic for five reasons:
- It used 4 nH at the unloaded Q of 10, while the 4.4 nH tank of that time, loaded by the varactor gate resistors and everything else on its nodes, reads Q 7.2 and 459 ohm.
- It took the varactor gate noise to ground, which mixes the vtune source into it with the wrong weight, and applied Kvco to it, although the section-0 gates move the frequency by 533 MHz/V against their well.
- It counted the follower noise shared by every gate as uncorrelated, and then halved it for two cores.
- It had no flicker and no tail term, and the tail term alone is now -119.3 dBc/Hz.
- It left out the vtune source.

The bench and the post step were rewritten as described above. The inductance and Q are no longer written into the script, so a change of the tank inductor reaches the estimate through the .ac measurement.
