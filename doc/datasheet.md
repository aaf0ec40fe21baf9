# fagilequad datasheet

fagilequad is a super-harmonic coupled quadrature LC VCO for the receive mixers of a 2.4 GHz FMCW radar chip, delivered as hard IP in IHP SG13G2. Two NMOS cross-coupled LC cores are joined at their common-source nodes through a centre-tapped tail transformer tuned to twice the oscillation frequency, each core's sources through a resistor bypassed at that frequency, so that the cores keep equal shares of the tail current. The second harmonics of the cores lock in antiphase, so the fundamentals settle 90 degrees apart. A pin-enabled starter sets the sense of rotation so that I leads Q, and CMOS buffers with cross-coupled latches drive four rail-to-rail phases into the mixer loads. Two bands cover 2.25 to 2.80 GHz over vtune 0 to 1.2 V at the three sign-off corners (extracted core, the CI run named under Electrical characteristics). The quadrature error is untrimmed.

The plots in doc/plots were drawn by `make fmcw plots` from the sign-off run of the CI run of d92da70 (its build/signoff folder on the clean clone, 2026-12-26), with the FMCW record named under FMCW chirp made from the same run.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V, -40 to 85 C |
| iref | input | 100 uA reference current into the pin; may settle at any time before start, and its removal stops the cores (the LO buffers stay biased). The rows hold at 100 uA; the range is given under Reference current |
| vtune | input | 0 to 1.2 V from the loop filter; frequency falls as vtune rises from 0.2 V; below 0.2 V the curve is flat and can rise slightly |
| band | input | 1 connects the band capacitors (low range), 0 opens them (high range) |
| start | input | 1 runs the starter and, with iref present, turns the tail current on; 0 stops the starter and removes its current, and the tail stays on |
| lo_ip, lo_in, lo_qp, lo_qn | output | Rail-to-rail LO at 0, 180, 90 and 270 degrees (Q lags I), each into 100 fF |

The drawn core (qvco_core: both pairs with their source degeneration, the varactors, band switches, fixed capacitors, tail capacitor, tail mirror with its tail switch, the iref detector and start latch, and the bias) measures 41399 um2 (figure qvco_core.area_um2 of the signoff/core.toml run in the CI run named under Electrical characteristics). The two tank inductors (3.9 nH), the tail transformer (1.5 nH) and the tail choke (4 nH, from the transformer's centre tap to the tail mirror) are lumped models with a Q of 10, outside the drawn core. The starter and the buffers are schematics. Each band capacitor's metal5 plate keeps 0.6 um from the fixed capacitor's plate beside it, as rule M5.f asks of two plates wider than 10 um; neither signoff's DRC nor the kit's KLayout deck reported that space when it was 0.22 um, and no check of the project reads the rule. The records made outside CI that this datasheet quotes (Start sequence, Reference current window, Crossings) come from commits before d92da70, which moved each band plate 0.38 um towards its tank axis for that rule, and were not run again.

![qvco_core layout](qvco_core_layout.png)

## Operation

With vdd present, the capacitor biases settle at rest. iref may be applied at any time before start and left on: the core detects it, but its tail switch stays open and the cores stay unbiased until start rises. A rising start with iref present sets the core's run latch, which closes the tail switch, and the starter seeds the I-leads-Q mode. If start rises before iref, the latch sets as soon as iref reaches about half its value while start is still high. In either order, start is held high for at least 60 ns after the latch sets, that is after iref arrives where iref comes after start. When start falls the starter stops and draws no current, while the latch keeps the tail on. To stop the cores, remove iref: after it is removed the latch resets and the tail turns off. The schematic estimates that delay at 50 to 100 ns; a run outside the project's benches exceeded it at ss_cold, and no bench of the project measures the delay. The self-biased input inverters of both LO buffers stay biased without iref and keep drawing supply current. The next start needs iref and a new start pulse. band and vtune may change while the circuit oscillates, which is how the chirp is made.

With iref at its value from time 0, the order holds at every sign-off corner in both bands (rows startup_order_iref_settled_top and startup_order_iref_settled_bottom: 89.89 to 90.00 degrees in the run named under Electrical characteristics, extracted core). The project's Start sequence record holds `make start-sequence` on commit c2ce3a0 (extracted core, before the band plates moved 0.38 um in d92da70): with iref settled 200 ns ahead of start the order held at 89.7 to 90.4 degrees, and with iref ramping over 200 ns under a high start at 89.8 to 90.1 degrees, at every corner and crossing, band 0 at vtune 0 and band 1 at vtune 1.2 V. The first cut of the start gate, whose tail switch turned on in 0.3 ns, had lost the order with iref settled 200 ns ahead at three ss corners; the tail switch's driver is weak, so that the tail follows start by some 10 ns (design note qvco_core: the start order depended on when iref arrived). At the ends of the reference current range (the Start sequence record at iref 80 and 120 uA, `make start-sequence` on commit 8faeaa5, extracted core, band 1 at vtune 1.2 V for 80 uA and band 0 at vtune 0 for 120 uA) the order held in 30 of its 32 runs; at ss 1.08 V -40 C with bcs passives and 80 uA no start was made, because the start gate's iref detector does not trip there. See Reference current.

![start-up](plots/startup.png)

## Reference current

The tail mirror copies iref at 1:46, so the tail current follows iref one for one. Each core's share of it is held by a 45 ohm rsil in its source, bypassed by 2.7 pF of MIM so that the second harmonic still passes: a core that takes more than its share lifts its own source. Every row but pair_oxide (out of reach, see Misses) is met at iref 100 uA, including the start-up under mismatch at ss_cold (five seeds, band 1, vtune 1.2 V: the lag between 84.92 and 95.18 degrees, both tanks at 1.440 V or more). The table below gives the rows at 80 and 120 uA and of a 20% step while running, from the run named under Electrical characteristics, and the project's Reference current window record (`make iref-window` on commit c2ce3a0, extracted core) gives the in-phase seed and the start-up at 80, 100 and 120 uA at all four band ends. Three cases miss at the CI corners: at 120 uA the in-phase state holds at the top of the high band at tt and ff_hot, a step from 100 to 120 uA at ff_hot leaves the lag moving 0.62 degrees over 20 ns, and at 80 uA a start at ff_hot in band 1 at vtune 1.2 V ends with Q leading. At the crossings the in-phase state holds at 120 uA at ff 1.08 V 85 C and at ff 1.32 V 85 C with wcs passives, a start at 80 uA at ff 1.08 V 85 C ends with Q leading and a step to 120 uA there leaves the lag moving 0.80 degrees over 20 ns, and at ss 1.08 V -40 C with bcs passives the core stays off at 80 uA, because the start gate's iref detector does not trip (the Crossings record, `make crossings` on commit 53ed3be, and the Reference current window record of the crossing corners, `make iref-window` on commit c2ce3a0, both extracted core). The IP therefore needs its reference close to 100 uA; an untrimmed bandgap over rppd (about 10%) does not meet that.

| Case (extracted core) | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| in-phase seed, 120 uA, band 0, vtune 0 | distance from quadrature (deg) | 89.87 | 0.19 | 89.97 |
| in-phase seed, 80 uA, band 1, vtune 1.2 V | distance from quadrature (deg), smaller tank (V) | 0.003, 1.24 | 0.001, 1.14 | 0.011, 1.29 |
| start-up, 120 uA, band 0, vtune 0 | lag (deg), movement over 20 ns (deg) | 89.77, 0.07 | 89.83, 0.009 | 89.20, 0.34 |
| start-up, 80 uA, band 1, vtune 1.2 V | lag (deg), start-up time (ns) | 90.00, 37.1 | 90.00, 33.3 | 269.99, 45.7 |
| iref 100 to 120 uA at 45 ns, band 0, vtune 0 | quadrature error (deg), movement over 20 ns (deg) | 0.26, 0.03 | 0.18, 0.0006 | 2.24, 0.62 |
| iref 100 to 80 uA at 45 ns, band 1, vtune 1.2 V | quadrature error (deg), smaller tank (V) | 0.002, 1.24 | 0.0007, 1.14 | 0.02, 1.29 |

The other cells meet their rows (4 degrees, 0.5 degrees over 20 ns, 0.8 V, 60 ns).

Supply power at tt, 1.2 V, 27 C, band 0, vtune 0.6 V, starter off: 9.45 mW at 80 uA, 10.48 mW at 100 uA and 11.49 mW at 120 uA (rows power and power_iref_high in the run named above; the 80 uA point by `signoff sim` of the lo bench at tt with iref_on at 80 uA on commit c2ce3a0, extracted core).

## Electrical characteristics

The tables of this section come from the sign-off run of `.ci/run` on a clean clone of commit d92da70, 2026-12-26, with an empty HOME on an 8-core machine (2443 s of wall time, 290.1 CPU-minutes for make check; 249 tests passed; SIGNOFF PASS for signoff/core.toml; SIGNOFF OPEN for signoff/fagilequad.toml, spec 68 of 73 items passed, every item that failed standing in signoff/pending). Both tables were generated from that run by scripts/datasheet_table.tcl and scripts/results_table.tcl. The core is simulated from its extracted layout with its floating metal folded into the capacitance around it, and the starter, buffers and pin inverters from their schematics; the mismatch row is held on the schematic core, and the starter rows on the starter alone. signoff labels every row 'on the schematic', so the view was read from each run folder's cells.spice. model_agreement compares the model with the extracted core.

The first table gives each row's limit, its worst value over the three corners (tt; ss_cold at ss, 1.08 V, -40 C with wcs passives; ff_hot at ff, 1.32 V, 85 C with bcs passives) and its margin. A negative margin is a miss.

| Row | Limit | Worst | At | Margin | Verdict | From |
|---|---|---|---|---|---|---|
| lo_swing_typical | at least 90 % | 107.2 % | tt band=1 vtune=0.6 | 17.2 % | pass | extracted core |
| lo_swing | at least 90 % | 105.3 % | ff_hot band=0 vtune=0.6 | 15.3 % | pass | extracted core |
| startup_time | at most 60 ns | 31.77 ns | ff_hot band=1 vtune=1.2 | 28.2 ns | pass | extracted core |
| startup_order | at least 45, at most 135 deg | 89.87 deg | ff_hot band=0 vtune=0 | 44.9 deg | pass | extracted core |
| quadrature | at most 4 deg | 0.03029 deg | ss_cold band=0 vtune=0.6 | 3.97 deg | pass | extracted core |
| quadrature_mismatch | at most 8 deg | 4.37 deg | tt band=0 vtune=0.6 sample 2 | 3.63 deg | pass | schematic core |
| power | at most 18 mW | 10.48 mW | tt band=0 vtune=0.6 | 7.52 mW | pass | extracted core |
| coverage_low | at most 2.38 GHz | 2.301 GHz | ff_hot | 0.0791 GHz | pass | extracted core |
| coverage_high | at least 2.52 GHz | 2.728 GHz | ff_hot | 0.208 GHz | pass | extracted core |
| band_overlap | at least 20 MHz | 178.7 MHz | ff_hot | 159 MHz | pass | extracted core |
| chirp_linearity | at most 1.8 | 1.552 | ff_hot | 0.248 | pass | extracted core |
| model_agreement | at most 1 % | 0.215 % | ss_cold | 0.785 % | pass | model against extracted core |
| tuning_held_point | at most 0.1 % | 0.06465 % | ss_cold | 0.0354 % | pass | extracted core |
| starter_ring | at least 1.31 GHz | 2.432 GHz | ss_cold | 1.12 GHz | pass | starter alone, schematic |
| starter_order | at least 1 | 1 | tt | 0 | pass | starter alone, schematic |
| fixed_cap_oxide | at most 1.32 V | 1.203 V | ff_hot band=0 vtune=0 | 0.117 V | pass | extracted core |
| varactor_oxide | at most 1.32 V | 1.046 V | ss_cold band=0 vtune=1.2 | 0.274 V | pass | extracted core |
| pair_oxide | at most 1.32 V | 1.75 V | ff_hot band=0 vtune=0 | -0.43 V | fail | extracted core |
| pair_gate_source | at most 1.32 V | 1.001 V | ss_cold band=0 vtune=0 | 0.319 V | pass | extracted core |
| pair_gate_drain | at most 1.32 V | 0.9388 V | ss_cold band=0 vtune=0 | 0.381 V | pass | extracted core |
| quadrature_extremes | at most 4 deg | 0.127 deg | ff_hot band=0 vtune=0 | 3.87 deg | pass | extracted core |
| band_toggle_order | at least 45, at most 135 deg | 89.97 deg | ss_cold band=1 vtune=0.6 | 45 deg | pass | extracted core |
| band_toggle_quadrature | at most 4 deg | 0.03013 deg | ss_cold band=1 vtune=0.6 | 3.97 deg | pass | extracted core |
| startup_order_slow_hot | at least 45, at most 135 deg | 89.93 deg | ss_cold band=0 temp=85 vtune=0 | 44.9 deg | pass | extracted core |
| startup_order_iref_settled_top | at least 45, at most 135 deg | 89.89 deg | ss_cold band=0 iref_rest=0.0001 vtune=0 | 44.9 deg | pass | extracted core |
| startup_order_iref_settled_bottom | at least 45, at most 135 deg | 89.98 deg | ff_hot band=1 iref_rest=0.0001 vtune=1.2 | 45 deg | pass | extracted core |
| mode_unique_top | at most 4 deg | 0.1138 deg | ss_cold band=0 vtune=0 | 3.89 deg | pass | extracted core |
| mode_unique_top_settled | at most 0.5 deg | 0.003843 deg | ss_cold band=0 vtune=0 | 0.496 deg | pass | extracted core |
| mode_unique_top_swing_settled | at most 2 % | 0.007274 % | ss_cold band=0 vtune=0 | 1.99 % | pass | extracted core |
| mode_unique_top_tank_swing | at least 0.8 V | 1.793 V | ff_hot band=0 vtune=0 | 0.993 V | pass | extracted core |
| mode_unique_bottom | at most 4 deg | 0.01866 deg | ff_hot band=1 vtune=1.2 | 3.98 deg | pass | extracted core |
| mode_unique_bottom_settled | at most 0.5 deg | 0.01255 deg | tt band=1 vtune=1.2 | 0.487 deg | pass | extracted core |
| mode_unique_bottom_swing_settled | at most 2 % | 0.01138 % | ff_hot band=1 vtune=1.2 | 1.99 % | pass | extracted core |
| mode_unique_bottom_tank_swing | at least 0.8 V | 1.457 V | ss_cold band=1 vtune=1.2 | 0.657 V | pass | extracted core |
| mode_unique_iref_high | at most 4 deg | 89.97 deg | ff_hot band=0 iref_rest=0.00012 vtune=0 | -86 deg | fail | extracted core |
| mode_unique_iref_high_settled | at most 0.5 deg | 0.0004038 deg | ss_cold band=0 iref_rest=0.00012 vtune=0 | 0.5 deg | pass | extracted core |
| mode_unique_iref_high_swing_settled | at most 2 % | 0.004431 % | ss_cold band=0 iref_rest=0.00012 vtune=0 | 2 % | pass | extracted core |
| mode_unique_iref_high_tank_swing | at least 0.8 V | 2.035 V | tt band=0 iref_rest=0.00012 vtune=0 | 1.24 V | pass | extracted core |
| mode_unique_iref_low | at most 4 deg | 0.01135 deg | ff_hot band=1 iref_rest=8e-05 vtune=1.2 | 3.99 deg | pass | extracted core |
| mode_unique_iref_low_settled | at most 0.5 deg | 0.0009401 deg | tt band=1 iref_rest=8e-05 vtune=1.2 | 0.499 deg | pass | extracted core |
| mode_unique_iref_low_swing_settled | at most 2 % | 0.001591 % | ss_cold band=1 iref_rest=8e-05 vtune=1.2 | 2 % | pass | extracted core |
| mode_unique_iref_low_tank_swing | at least 0.8 V | 1.138 V | ss_cold band=1 iref_rest=8e-05 vtune=1.2 | 0.338 V | pass | extracted core |
| startup_iref_high_order | at least 45, at most 135 deg | 89.2 deg | ff_hot band=0 iref_on=0.00012 t_stop=9e-08 vtune=0 | 44.2 deg | pass | extracted core |
| startup_iref_high_time | at most 60 ns | 21.65 ns | ss_cold band=0 iref_on=0.00012 t_stop=9e-08 vtune=0 | 38.4 ns | pass | extracted core |
| startup_iref_high_quadrature | at most 4 deg | 0.8042 deg | ff_hot band=0 iref_on=0.00012 t_stop=9e-08 vtune=0 | 3.2 deg | pass | extracted core |
| startup_iref_high_settled | at most 0.5 deg | 0.3383 deg | ff_hot band=0 iref_on=0.00012 t_stop=9e-08 vtune=0 | 0.162 deg | pass | extracted core |
| startup_iref_high_swing_settled | at most 2 % | 0.008252 % | ff_hot band=0 iref_on=0.00012 t_stop=9e-08 vtune=0 | 1.99 % | pass | extracted core |
| startup_iref_high_tank_swing | at least 0.8 V | 1.996 V | ff_hot band=0 iref_on=0.00012 t_stop=9e-08 vtune=0 | 1.2 V | pass | extracted core |
| pair_gate_source_iref_high | at most 1.32 V | 1.079 V | ss_cold band=0 iref_on=0.00012 t_stop=9e-08 vtune=0 | 0.241 V | pass | extracted core |
| pair_gate_drain_iref_high | at most 1.32 V | 1.031 V | ss_cold band=0 iref_on=0.00012 t_stop=9e-08 vtune=0 | 0.289 V | pass | extracted core |
| startup_iref_low_order | at least 45, at most 135 deg | 270 deg | ff_hot band=1 iref_on=8e-05 t_stop=9e-08 vtune=1.2 | -135 deg | fail | extracted core |
| startup_iref_low_time | at most 60 ns | 45.74 ns | ff_hot band=1 iref_on=8e-05 t_stop=9e-08 vtune=1.2 | 14.3 ns | pass | extracted core |
| startup_iref_low_quadrature | at most 4 deg | 180 deg | ff_hot band=1 iref_on=8e-05 t_stop=9e-08 vtune=1.2 | -176 deg | fail | extracted core |
| startup_iref_low_settled | at most 0.5 deg | 0.1569 deg | ff_hot band=1 iref_on=8e-05 t_stop=9e-08 vtune=1.2 | 0.343 deg | pass | extracted core |
| startup_iref_low_swing_settled | at most 2 % | 0.02533 % | ff_hot band=1 iref_on=8e-05 t_stop=9e-08 vtune=1.2 | 1.97 % | pass | extracted core |
| startup_iref_low_tank_swing | at least 0.8 V | 1.138 V | ss_cold band=1 iref_on=8e-05 t_stop=9e-08 vtune=1.2 | 0.338 V | pass | extracted core |
| pair_gate_source_iref_low | at most 1.32 V | 0.8392 V | ss_cold band=1 iref_on=8e-05 t_stop=9e-08 vtune=1.2 | 0.481 V | pass | extracted core |
| pair_gate_drain_iref_low | at most 1.32 V | 0.6478 V | ff_hot band=1 iref_on=8e-05 t_stop=9e-08 vtune=1.2 | 0.672 V | pass | extracted core |
| iref_step_up_quadrature | at most 4 deg | 2.236 deg | ff_hot band=0 iref_step=2e-05 t_iref_step=4.5e-08 t_stop=1.1e-07 vtune=0 | 1.76 deg | pass | extracted core |
| iref_step_up_settled | at most 0.5 deg | 0.6229 deg | ff_hot band=0 iref_step=2e-05 t_iref_step=4.5e-08 t_stop=1.1e-07 vtune=0 | -0.123 deg | fail | extracted core |
| iref_step_up_swing_settled | at most 2 % | 0.01918 % | ff_hot band=0 iref_step=2e-05 t_iref_step=4.5e-08 t_stop=1.1e-07 vtune=0 | 1.98 % | pass | extracted core |
| iref_step_up_tank_swing | at least 0.8 V | 1.996 V | ff_hot band=0 iref_step=2e-05 t_iref_step=4.5e-08 t_stop=1.1e-07 vtune=0 | 1.2 V | pass | extracted core |
| iref_step_down_quadrature | at most 4 deg | 0.01934 deg | ff_hot band=1 iref_step=-2e-05 t_iref_step=4.5e-08 t_stop=1.1e-07 vtune=1.2 | 3.98 deg | pass | extracted core |
| iref_step_down_settled | at most 0.5 deg | 0.005088 deg | ff_hot band=1 iref_step=-2e-05 t_iref_step=4.5e-08 t_stop=1.1e-07 vtune=1.2 | 0.495 deg | pass | extracted core |
| iref_step_down_swing_settled | at most 2 % | 0.003699 % | ss_cold band=1 iref_step=-2e-05 t_iref_step=4.5e-08 t_stop=1.1e-07 vtune=1.2 | 2 % | pass | extracted core |
| iref_step_down_tank_swing | at least 0.8 V | 1.138 V | ss_cold band=1 iref_step=-2e-05 t_iref_step=4.5e-08 t_stop=1.1e-07 vtune=1.2 | 0.338 V | pass | extracted core |
| power_iref_high | at most 18 mW | 11.49 mW | tt band=0 iref_on=0.00012 vtune=0.6 | 6.51 mW | pass | extracted core |
| tank_match | at most 0.1 % | 0.002059 % | ff_hot band=0 vtune=0.6 | 0.0979 % | pass | extracted core |
| startup_mismatch_order | at least 45, at most 135 deg | 95.18 deg | ss_cold band=1 iref_rest=0.0001 t_stop=3e-07 vtune=1.2 sample 1 | 39.8 deg | pass | extracted core |
| startup_mismatch_time | at most 60 ns | 21 ns | ss_cold band=1 iref_rest=0.0001 t_stop=3e-07 vtune=1.2 sample 5 | 39 ns | pass | extracted core |
| startup_mismatch_tank_swing | at least 0.8 V | 1.44 V | ss_cold band=1 iref_rest=0.0001 t_stop=3e-07 vtune=1.2 sample 1 | 0.64 V | pass | extracted core |
| startup_mismatch_settled | at most 0.5 deg | 0.003174 deg | ss_cold band=1 iref_rest=0.0001 t_stop=3e-07 vtune=1.2 sample 3 | 0.497 deg | pass | extracted core |
| startup_mismatch_swing_settled | at most 2 % | 0.01038 % | ss_cold band=1 iref_rest=0.0001 t_stop=3e-07 vtune=1.2 sample 4 | 1.99 % | pass | extracted core |

The second table gives the least and greatest value at each corner over the row's points (both bands, and vtune 0 and 1.2 V where the row has them).

| Row | Unit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| lo_swing_typical | % | 107.2 | not run | not run | extracted core |
| lo_swing | % | 107.2 | 109.3 to 109.5 | 105.3 | extracted core |
| startup_time | ns | 22.45 to 28.32 | 23.59 to 27.03 | 24.81 to 31.77 | extracted core |
| startup_order | deg | 89.94 to 89.99 | 89.89 to 89.98 | 89.87 to 89.98 | extracted core |
| quadrature | deg | 0.003793 to 0.01444 | 0.01711 to 0.03029 | 0.01262 to 0.0252 | extracted core |
| quadrature_mismatch | deg | 0.2138 to 4.37 | not run | not run | schematic core |
| power | mW | 10.25 to 10.48 | not run | not run | extracted core |
| coverage_low | GHz | 2.275 | 2.254 | 2.301 | extracted core |
| coverage_high | GHz | 2.763 | 2.803 | 2.728 | extracted core |
| band_overlap | MHz | 202.6 | 220.5 | 178.7 | extracted core |
| chirp_linearity |  | 1.429 | 1.386 | 1.552 | extracted core |
| model_agreement | % | 0.1666 | 0.215 | 0.171 | model against extracted core |
| phase_noise | dBc/Hz | -112.4 | not run | not run | extracted core |
| tuning_held_point | % | 0.04453 | 0.06465 | 0.009842 | extracted core |
| starter_ring | GHz | 3.7 | 2.432 | 4.981 | starter alone, schematic |
| starter_order |  | 1 | 1 | 1 | starter alone, schematic |
| fixed_cap_oxide | V | 1.092 to 1.134 | 1.004 to 1.059 | 1.164 to 1.203 | extracted core |
| varactor_oxide | V | 0.9316 to 1.045 | 0.8705 to 1.046 | 0.9866 to 1.043 | extracted core |
| pair_oxide | V | 1.564 to 1.626 | 1.424 to 1.501 | 1.69 to 1.75 | extracted core |
| pair_gate_source | V | 0.8854 to 0.974 | 0.9005 to 1.001 | 0.8667 to 0.9507 | extracted core |
| pair_gate_drain | V | 0.7657 to 0.9164 | 0.7291 to 0.9388 | 0.7724 to 0.8969 | extracted core |
| quadrature_extremes | deg | 0.008214 to 0.06278 | 0.01597 to 0.1145 | 0.02023 to 0.127 | extracted core |
| band_toggle_order | deg | 89.99 to 90.01 | 89.97 to 89.98 | 89.97 to 89.99 | extracted core |
| band_toggle_quadrature | deg | 0.00563 to 0.0111 | 0.01737 to 0.03013 | 0.01217 to 0.02499 | extracted core |
| startup_order_slow_hot | deg | not run | 89.93 to 89.99 | not run | extracted core |
| startup_order_iref_settled_top | deg | 89.94 | 89.89 | 89.91 | extracted core |
| startup_order_iref_settled_bottom | deg | 90 | 89.98 | 89.98 | extracted core |
| mode_unique_top | deg | 0.07576 | 0.1138 | 0.08287 | extracted core |
| mode_unique_top_settled | deg | 3.592e-05 | 0.003843 | 0.0007916 | extracted core |
| mode_unique_top_swing_settled | % | 3.734e-06 | 0.007274 | 3.461e-05 | extracted core |
| mode_unique_top_tank_swing | V | 1.832 | 1.876 | 1.793 | extracted core |
| mode_unique_bottom | deg | 0.009875 | 0.01581 | 0.01866 | extracted core |
| mode_unique_bottom_settled | deg | 0.01255 | 0.00108 | 0.001163 | extracted core |
| mode_unique_bottom_swing_settled | % | 0.0009406 | 0.003808 | 0.01138 | extracted core |
| mode_unique_bottom_tank_swing | V | 1.531 | 1.457 | 1.544 | extracted core |
| mode_unique_iref_high | deg | 89.87 | 0.1921 | 89.97 | extracted core |
| mode_unique_iref_high_settled | deg | 0.0001246 | 0.0004038 | 0.0003484 | extracted core |
| mode_unique_iref_high_swing_settled | % | 0.001673 | 0.004431 | 0.002413 | extracted core |
| mode_unique_iref_high_tank_swing | V | 2.035 | 2.06 | 2.037 | extracted core |
| mode_unique_iref_low | deg | 0.00273 | 0.0009869 | 0.01135 | extracted core |
| mode_unique_iref_low_settled | deg | 0.0009401 | 6.456e-05 | 4.572e-05 | extracted core |
| mode_unique_iref_low_swing_settled | % | 0.001074 | 0.001591 | 0.0001577 | extracted core |
| mode_unique_iref_low_tank_swing | V | 1.239 | 1.138 | 1.292 | extracted core |
| startup_iref_high_order | deg | 89.77 | 89.83 | 89.2 | extracted core |
| startup_iref_high_time | ns | 19.82 | 21.65 | 20.7 | extracted core |
| startup_iref_high_quadrature | deg | 0.2254 | 0.1746 | 0.8042 | extracted core |
| startup_iref_high_settled | deg | 0.07417 | 0.009093 | 0.3383 | extracted core |
| startup_iref_high_swing_settled | % | 0.006795 | 0.005842 | 0.008252 | extracted core |
| startup_iref_high_tank_swing | V | 2.027 | 2.06 | 1.996 | extracted core |
| pair_gate_source_iref_high | V | 1.061 | 1.079 | 1.044 | extracted core |
| pair_gate_drain_iref_high | V | 1.014 | 1.031 | 0.9988 | extracted core |
| startup_iref_low_order | deg | 90 | 90 | 270 | extracted core |
| startup_iref_low_time | ns | 37.11 | 33.34 | 45.74 | extracted core |
| startup_iref_low_quadrature | deg | 0.002376 | 0.0006134 | 180 | extracted core |
| startup_iref_low_settled | deg | 0.001582 | 0.001988 | 0.1569 | extracted core |
| startup_iref_low_swing_settled | % | 0.009837 | 0.01774 | 0.02533 | extracted core |
| startup_iref_low_tank_swing | V | 1.239 | 1.138 | 1.292 | extracted core |
| pair_gate_source_iref_low | V | 0.8053 | 0.8392 | 0.7769 | extracted core |
| pair_gate_drain_iref_low | V | 0.6197 | 0.5696 | 0.6478 | extracted core |
| iref_step_up_quadrature | deg | 0.2638 | 0.175 | 2.236 | extracted core |
| iref_step_up_settled | deg | 0.02886 | 0.0006013 | 0.6229 | extracted core |
| iref_step_up_swing_settled | % | 0.01282 | 0.002572 | 0.01918 | extracted core |
| iref_step_up_tank_swing | V | 2.027 | 2.06 | 1.996 | extracted core |
| iref_step_down_quadrature | deg | 0.002403 | 0.0007394 | 0.01934 | extracted core |
| iref_step_down_settled | deg | 0.001676 | 0.0001783 | 0.005088 | extracted core |
| iref_step_down_swing_settled | % | 0.0007154 | 0.003699 | 0.001038 | extracted core |
| iref_step_down_tank_swing | V | 1.239 | 1.138 | 1.292 | extracted core |
| power_iref_high | mW | 11.49 | not run | not run | extracted core |
| tank_match | % | 0.001501 to 0.00178 | 0.0006684 to 0.00159 | 0.001456 to 0.002059 | extracted core |
| startup_mismatch_order | deg | not run | 84.92 to 95.18 | not run | extracted core |
| startup_mismatch_time | ns | not run | 20.66 to 21 | not run | extracted core |
| startup_mismatch_tank_swing | V | not run | 1.44 to 1.477 | not run | extracted core |
| startup_mismatch_settled | deg | not run | 0.0001307 to 0.003174 | not run | extracted core |
| startup_mismatch_swing_settled | % | not run | 0.0005383 to 0.01038 | not run | extracted core |

Swing is the smallest peak-to-peak voltage at a load over the read window, overshoot included, so it can exceed 100% of vdd. Power is the supply power with the buffers and loads, the starter off. The rows lo_swing_typical, lo_swing, startup_time, startup_order, quadrature, quadrature_mismatch, power, coverage_low, coverage_high, band_overlap, chirp_linearity, model_agreement and phase_noise are the specification's; every other row is the project's own.

The phase noise is an estimate, not a simulation: ngspice has no periodic noise analysis, so the figure of -112.40 dBc/Hz at 1 MHz (tt, band 1, vtune 0.6 V, the run named above) comes from .noise at 1 MHz with flicker, frequency sensitivities measured by short transients, and the tank's loaded Q (design note Phase-noise estimate at 1 MHz). It is a stretch row and gates nothing.

## Tuning

![tuning curves](plots/tuning.png)

![Kvco](plots/kvco.png)

The tuning curves are the fourteen points of the tuning bench, each from its own operating point with iref settled, read from 38 to 50 ns, 17 ns after a 20 ns starter pulse (extracted core, the run named above). Kvco is the difference between adjacent points. chirp_linearity takes the largest over the smallest Kvco between 0.2 and 1.0 V in each band. Between vtune 0 and 0.2 V the curve flattens (Kvco plot), so the range 0 to 0.2 V is not meant for chirps.

## Quadrature

The quadrature error is untrimmed. On the extracted core, in the run named above, it is at most 0.030 degrees at vtune 0.6 V and 0.13 degrees at the ends of the tuning range. Over the ten fixed mismatch seeds at tt on the schematic core, both bands, it reads at most 4.37 degrees (band 0, seed 2) against the 8 degree limit. With five mismatch seeds at ss_cold, band 1, vtune 1.2 V on the extracted core, read 300 ns after start, the lag of Q behind I lies between 84.92 and 95.18 degrees (rows startup_mismatch_*, held to 45 to 135 degrees and both tanks at 0.8 V); the specification's 4 degrees applies at vtune 0.6 V. The split of that spread between the cores and the buffers is recorded in the design note Quadrature under mismatch, split per block, on an earlier core. These figures assume two identical tank inductors: a mismatch between them adds quadrature error, most at the top of the high band, about 1.1 degrees per 0.1% at tt and 1.9 at ss_cold by the model estimate in the review of the plan (made for a capacitance gradient, which detunes a tank as the same fraction of inductance does); no bench of the project measures it. Draw the two inductors as mirror images with identical surroundings.

![mismatch seeds](plots/mismatch.png)

## Model

model/fagilequad.va, compiled by OpenVAF (`make model`), holds two resonators, each an inductance with its series loss, a capacitance that depends on vtune and band, and a nonlinear negative conductance, coupled through a second-harmonic term. The model bench fits every parameter at each corner from block simulations of the extracted core and its loads: the inductor's impedance, the tank's conductance against swing at vtune 0.6 V, the coupling from the conductance at quadrature against in phase, fitted in each band at vtune 0, 0.6 and 1.2 V and interpolated quadratically in vtune between them, and the tank capacitance at each of the fourteen tuning points, driven at that point's own swing and frequency. The fit never uses the whole circuit's frequency. The model then runs at the fourteen points beside the transistors.

| Corner | Worst frequency error (%) | f_min model / transistors (GHz) | f_max model / transistors (GHz) | Kvco ratio model / transistors | Fitted swing, band 0 / 1 (V) |
|---|---|---|---|---|---|
| tt | 0.167 | 2.2759 / 2.2749 | 2.7585 / 2.7629 | 1.374 / 1.429 | 0.943 / 0.864 |
| ss_cold | 0.215 | 2.2553 / 2.2542 | 2.8016 / 2.8035 | 1.525 / 1.386 | 0.923 / 0.827 |
| ff_hot | 0.171 | 2.3004 / 2.3009 | 2.7237 / 2.7283 | 1.576 / 1.552 | 0.946 / 0.875 |

The fitted second-harmonic coupling at each point (mS/V², the model bench's coupling figures in the run named above, extracted core) is below. It is weakest at the top of the range (band 0, vtune 0), where the in-phase state held in the design before the tail choke, and at ff_hot it nearly vanishes there. The model was not run from an in-phase seed, so whether it predicts that state's stability point by point has not been checked; the transistors hold rows mode_unique_top and mode_unique_bottom at every corner.

| Corner | Band 0, vtune 0 | Band 0, 0.6 V | Band 0, 1.2 V | Band 1, vtune 0 | Band 1, 0.6 V | Band 1, 1.2 V |
|---|---|---|---|---|---|---|
| tt | 0.173 | 0.386 | 0.499 | 0.506 | 0.654 | 0.835 |
| ss_cold | 0.340 | 0.376 | 0.653 | 0.821 | 0.760 | 1.195 |
| ff_hot | 0.044 | 0.291 | 0.336 | 0.271 | 0.487 | 0.584 |

The model's frequency is within 0.22% of the extracted transistors at every point and corner, inside the 1% of model_agreement. Its Kvco ratio differs from the transistors' by up to 0.14, because a ratio of differences magnifies point errors of a few tenths of a per cent; chirp_linearity is therefore judged on the transistors only.

## FMCW chirp

`make fmcw` ran a 10 us chirp on the model, vtune from 0.2 to 1.0 V, in each band at each corner, with the model cards fitted in the CI run of d92da70 on a clean clone (its build/signoff folder); the record is FMCW chirp on the model, generated with scripts/fmcw.tcl at d92da70, and the plot below was drawn from the same run. These figures come from the model. The residual is the frequency's distance from the least-squares straight line over the ramp; it is the curvature of the tuning curve, which a radar's chirp linearisation must take out.

| Corner | Band | Span (MHz) | Slope (MHz/us) | Worst residual (MHz) | RMS residual (MHz) | Worst, share of span (%) |
|---|---|---|---|---|---|---|
| tt | 0 | 292.2 | -31.17 | 7.80 | 3.05 | 2.670 |
| tt | 1 | 257.3 | -27.28 | 10.53 | 3.85 | 4.093 |
| ss_cold | 0 | 323.1 | -34.33 | 18.53 | 5.48 | 5.736 |
| ss_cold | 1 | 286.7 | -30.59 | 14.53 | 3.96 | 5.069 |
| ff_hot | 0 | 241.6 | -25.33 | 13.51 | 5.86 | 5.592 |
| ff_hot | 1 | 212.0 | -22.03 | 13.21 | 6.13 | 6.233 |

![FMCW residual](plots/fmcw.png)

## Crossings

`make crossings` ran on commit 53ed3be (extracted core, before the band plates moved 0.38 um in d92da70), recorded in the project's Crossings record, at ss 1.08 V 85 C and ff 1.08 V 85 C with wcs and bcs passives, ss 1.08 V -40 C with bcs passives, ff 1.32 V 85 C with wcs passives and ss 1.32 V -40 C with wcs passives. At iref 100 uA every row was met there but pair_oxide (1.771 V at ss 1.32 V -40 C); the rows at iref 80 and 120 uA and of the iref steps missed as given under Reference current, and power at 120 uA read at most 13.90 mW (ff 1.32 V 85 C). The start order held between 89.89 and 90.01 degrees in every start at 100 uA, the quadrature error at the ends of the range stayed within 0.11 degrees, the in-phase seed ended within 0.11 degrees of quadrature (rows mode_unique_top and mode_unique_bottom, seeded 5 degrees from in phase and read settled at 150 ns), coverage read 2.348 GHz at the bottom (ss with bcs passives, 1.4% inside 2.38 GHz) and 2.663 GHz at the top (ff with wcs passives), fixed_cap_oxide at most 1.247 V and startup_time at most 41.5 ns.

## Misses

- pair_oxide: the cross-coupled pairs see 1.750 V from gate to bulk at ff_hot (band 0, vtune 0), against 1.32 V (the run named under Electrical characteristics), and 1.771 V at ss 1.32 V -40 C (make crossings at 53ed3be). Each gate sits on the other tank node, centred on vdd, so gate to bulk is vdd plus the swing whatever the sizing. The row carries out_of_reach with its three attempts (design notes qvco_core: pair oxide, attempts 1 to 3). While the gate is that high the channel is inverted and screens the bulk, so the oxide sees gate to source and gate to drain, which are held on their own rows and read at most 1.001 and 0.939 V at 100 uA and 1.079 and 1.031 V at 120 uA (the same run).
- The reference current window: every row holds at iref 100 uA, but at 120 uA the in-phase state holds at the top of the high band at tt and ff_hot, a step from 100 to 120 uA at ff_hot leaves the lag moving, and at 80 uA a start at ff_hot in band 1 at vtune 1.2 V ends with Q leading; at the crossings the same happens at ff 1.08 V 85 C and ff 1.32 V 85 C, and at ss 1.08 V -40 C with bcs passives the core stays off at 80 uA; see Reference current. Three attempts on the in-phase state are recorded in the design notes qvco_core: the reference current window, attempts 1 to 3; the third, an amplitude loop, is not built into the core.
- The phase-noise figure is an estimate from .noise and measured sensitivities, not a simulated spectrum (stretch row).
- The model was not run from an in-phase seed (see Model).
