# fagilequad datasheet

fagilequad is a super-harmonic coupled quadrature LC VCO for the receive mixers of a 2.4 GHz FMCW radar chip, delivered as hard IP in IHP SG13G2. Two NMOS cross-coupled LC cores are joined at their common-source nodes through a centre-tapped tail transformer tuned to twice the oscillation frequency. The second harmonics of the cores lock in antiphase, so the fundamentals settle 90 degrees apart. A pin-enabled starter sets the sense of rotation so that I leads Q, and CMOS buffers with cross-coupled latches drive four rail-to-rail phases into the mixer loads. Two bands cover 2.13 to 2.62 GHz over vtune 0 to 1.2 V at the three sign-off corners (extracted core, the CI run named under Electrical characteristics). The quadrature error is untrimmed.

The plots in doc/plots were drawn by `make plots` from the CI run of e043423 and the FMCW record named under FMCW chirp; they were not redrawn for the final core, whose figures are in the tables.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V, -40 to 85 C |
| iref | input | 100 uA reference current into the pin; may settle at any time before start, and its removal powers the core down |
| vtune | input | 0 to 1.2 V from the loop filter; frequency falls as vtune rises |
| band | input | 1 connects the band capacitors (low range), 0 opens them (high range) |
| start | input | 1 runs the starter and, with iref present, turns the tail current on; 0 stops the starter and removes its current, and the tail stays on |
| lo_ip, lo_in, lo_qp, lo_qn | output | Rail-to-rail LO at 0, 180, 90 and 270 degrees (Q lags I), each into 100 fF |

The drawn core (qvco_core: both pairs, the varactors, band switches, fixed capacitors, tail capacitor, tail mirror with its tail switch, the iref detector and start latch, and the bias) measures 36388 um2 (figure qvco_core.area_um2 of the signoff/core.toml run in the CI run of 0e56c53). The two tank inductors (3.9 nH), the tail transformer (1.5 nH) and the tail choke (4 nH, from the transformer's centre tap to the tail mirror) are lumped models with a Q of 10, outside the drawn core. The starter and the buffers are schematics.

![qvco_core layout](qvco_core_layout.png)

## Operation

With vdd present, the capacitor biases settle at rest. iref may be applied at any time before start and left on: the core detects it, but its tail switch stays open and the cores stay unbiased until start rises. A rising start with iref present sets the core's run latch, which closes the tail switch, and the starter seeds the I-leads-Q mode; start is held high for at least 60 ns after that. When start falls the starter stops and draws no current, while the latch keeps the tail on. If start rises before iref, the latch sets as soon as iref reaches about half its value while start is still high. To power down, remove iref: the latch resets within 50 to 100 ns (the figure noted beside the detector in the schematic; no bench checks it) and the tail turns off; the next start needs iref and a new start pulse. band and vtune may change while the circuit oscillates, which is how the chirp is made.

With iref at its value from time 0, the order holds at every sign-off corner in both bands (rows startup_order_iref_settled_top and startup_order_iref_settled_bottom: 89.86 to 89.99 degrees in signoff sim of the startup bench at b3f0c05 at tt, ss_cold and ff_hot, extracted core, and met at the same corners in the CI run of eed649a, whose core is the final one). The project's Start sequence record holds `make start-sequence` on the first cut of the start gate (commit dd537ba, extracted core): a 200 ns iref ramp under a high start held the order at every corner and crossing, and so did iref 2 ns ahead of start, but iref settled 200 ns ahead lost it at ss_cold, ss 1.08 V 85 C and ss with bcs passives in band 0 at vtune 0. The tail switch's driver was then made weak, so that the tail follows start by some 10 ns; on the final core the failing case held the order at 89.19 to 90.05 degrees at all eight corners and crossings (signoff sim of the same bench, commit cebccac, extracted core), and so did the 200 ns ramp (89.18 to 90.01 degrees); band 1 was not run again, so the record is not yet of the final core (design note qvco_core: the start order depended on when iref arrived).

![start-up](plots/startup.png)

## Electrical characteristics

The tables of this section still come from the sign-off run of `.ci/run` on a clean clone of commit e043423, 2026-12-23, with an empty HOME on an 8-core machine (1499 s of wall time, 185.3 CPU-minutes), before the 3.9 nH tank, the tail choke, the 1:46 mirror, the start gate and the 0.70 vdd capacitor bias; they do not describe the final core. The CI run of the final core (0e56c53) had not finished when this was committed. The core is simulated from its extracted layout with its floating metal folded into the capacitance around it, and the starter, buffers and pin inverters from their schematics; the mismatch row is held on the schematic core, and the starter rows on the starter alone. signoff labels every row 'on the schematic', so the view was read from each run folder's cells.spice. model_agreement compares the model with the extracted core.

The first table gives each row's limit, its worst value over the three corners (tt; ss_cold at ss, 1.08 V, -40 C with wcs passives; ff_hot at ff, 1.32 V, 85 C with bcs passives) and its margin. A negative margin is a miss.

| Row | Limit | Worst | At | Margin | Verdict | From |
|---|---|---|---|---|---|---|
| lo_swing_typical | at least 90 % | 107.2 % | tt band=0 vtune=0.6 | 17.2 % | pass | extracted core |
| lo_swing | at least 90 % | 105.3 % | ff_hot band=1 vtune=0.6 | 15.3 % | pass | extracted core |
| startup_time | at most 60 ns | 8.739 ns | tt band=1 vtune=1.2 | 51.3 ns | pass | extracted core |
| startup_order | at least 45, at most 135 deg | 89.61 deg | ff_hot band=0 vtune=0 | 44.6 deg | pass | extracted core |
| quadrature | at most 4 deg | 0.04394 deg | ss_cold band=0 vtune=0.6 | 3.96 deg | pass | extracted core |
| quadrature_mismatch | at most 8 deg | 2.6 deg | tt band=0 vtune=0.6 sample 7 | 5.4 deg | pass | schematic core |
| power | at most 18 mW | 10.86 mW | tt band=0 vtune=0.6 | 7.14 mW | pass | extracted core |
| coverage_low | at most 2.38 GHz | 2.176 GHz | ff_hot | 0.204 GHz | pass | extracted core |
| coverage_high | at least 2.52 GHz | 2.557 GHz | ff_hot | 0.0372 GHz | pass | extracted core |
| band_overlap | at least 20 MHz | 174.9 MHz | ff_hot | 155 MHz | pass | extracted core |
| chirp_linearity | at most 1.8 | 1.514 | ff_hot | 0.286 | pass | extracted core |
| model_agreement | at most 1 % | 0.3183 % | ss_cold | 0.682 % | pass | model against extracted core |
| tuning_held_point | at most 0.1 % | 0.05886 % | ss_cold | 0.0411 % | pass | extracted core |
| starter_ring | at least 1.31 GHz | 2.432 GHz | ss_cold | 1.12 GHz | pass | starter alone, schematic |
| starter_order | at least 1 | 1 | tt | 0 | pass | starter alone, schematic |
| fixed_cap_oxide | at most 1.32 V | 1.284 V | ff_hot band=0 vtune=0 | 0.0362 V | pass | extracted core |
| varactor_oxide | at most 1.32 V | 1.07 V | ss_cold band=0 vtune=1.2 | 0.25 V | pass | extracted core |
| pair_oxide | at most 1.32 V | 1.8 V | ff_hot band=0 vtune=0 | -0.48 V | fail | extracted core |
| quadrature_extremes | at most 4 deg | 0.3947 deg | ff_hot band=0 vtune=0 | 3.61 deg | pass | extracted core |
| band_toggle_order | at least 45, at most 135 deg | 89.95 deg | ss_cold band=1 vtune=0.6 | 45 deg | pass | extracted core |
| band_toggle_quadrature | at most 4 deg | 0.0469 deg | ss_cold band=1 vtune=0.6 | 3.95 deg | pass | extracted core |
| startup_order_slow_hot | at least 45, at most 135 deg | 88.48 deg | ss_cold band=0 temp=85 vtune=0 | 43.5 deg | pass | extracted core |
| tank_match | at most 0.1 % | 0.002829 % | tt band=0 vtune=0.6 | 0.0972 % | pass | extracted core |

The second table gives the least and greatest value at each corner over the row's points (both bands, and vtune 0 and 1.2 V where the row has them).

| Row | Unit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| lo_swing_typical | % | 107.2 | not run | not run | extracted core |
| lo_swing | % | 107.2 | 109.5 | 105.3 | extracted core |
| startup_time | ns | 6.274 to 8.739 | 6.455 to 7.812 | 6.601 to 8.646 | extracted core |
| startup_order | deg | 89.65 to 89.98 | 89.78 to 89.99 | 89.61 to 89.97 | extracted core |
| quadrature | deg | 0.004346 to 0.009741 | 0.03061 to 0.04394 | 0.02816 to 0.03032 | extracted core |
| quadrature_mismatch | deg | 0.4322 to 2.6 | not run | not run | schematic core |
| power | mW | 10.66 to 10.86 | not run | not run | extracted core |
| coverage_low | GHz | 2.152 | 2.133 | 2.176 | extracted core |
| coverage_high | GHz | 2.587 | 2.624 | 2.557 | extracted core |
| band_overlap | MHz | 198.5 | 217.8 | 174.9 | extracted core |
| chirp_linearity |  | 1.51 | 1.414 | 1.514 | extracted core |
| model_agreement | % | 0.2098 | 0.3183 | 0.1319 | model against extracted core |
| phase_noise | dBc/Hz | -119.7 | not run | not run | extracted core |
| tuning_held_point | % | 0.04839 | 0.05886 | 0.01934 | extracted core |
| starter_ring | GHz | 3.7 | 2.432 | 4.981 | starter alone, schematic |
| starter_order |  | 1 | 1 | 1 | starter alone, schematic |
| fixed_cap_oxide | V | 1.177 to 1.213 | 1.087 to 1.133 | 1.248 to 1.284 | extracted core |
| varactor_oxide | V | 0.9761 to 1.067 | 0.9166 to 1.07 | 1.029 to 1.061 | extracted core |
| pair_oxide | V | 1.622 to 1.676 | 1.484 to 1.549 | 1.745 to 1.8 | extracted core |
| quadrature_extremes | deg | 0.01661 to 0.3475 | 0.009283 to 0.2197 | 0.03108 to 0.3947 | extracted core |
| band_toggle_order | deg | 89.99 | 89.95 to 89.97 | 89.97 | extracted core |
| band_toggle_quadrature | deg | 0.006082 to 0.0099 | 0.02813 to 0.0469 | 0.02767 to 0.02838 | extracted core |
| startup_order_slow_hot | deg | not run | 88.48 to 89.98 | not run | extracted core |
| tank_match | % | 0.001507 to 0.002829 | 0.001942 to 0.002327 | 0.002141 to 0.002373 | extracted core |

Swing is the smallest peak-to-peak voltage at a load over the read window, overshoot included, so it can exceed 100% of vdd. Power is the supply power with the buffers and loads, the starter off. The rows come from the specification except tuning_held_point, starter_ring, starter_order, fixed_cap_oxide, varactor_oxide, pair_oxide, quadrature_extremes, band_toggle_order, band_toggle_quadrature, startup_order_slow_hot and tank_match, which are the project's own.

The phase noise is an estimate, not a simulation: ngspice has no periodic noise analysis, so the figure of -112.52 dBc/Hz at 1 MHz (signoff sim at tt on dd537ba) (tt, band 1, vtune 0.6 V) comes from .noise at 1 MHz with flicker, frequency sensitivities measured by short transients, and the tank's loaded Q (design note Phase-noise estimate at 1 MHz). It is a stretch row and gates nothing.

## Tuning

![tuning curves](plots/tuning.png)

![Kvco](plots/kvco.png)

The tuning curves are the fourteen points of the tuning bench, each from its own operating point with iref settled, read from 38 to 50 ns, 17 ns after a 20 ns starter pulse (extracted core, the run named above). Kvco is the difference between adjacent points. chirp_linearity takes the largest over the smallest Kvco between 0.2 and 1.0 V in each band. Between vtune 0 and 0.2 V the curve flattens (Kvco plot), so the range 0 to 0.2 V is not meant for chirps.

## Quadrature

The quadrature error is untrimmed. On the extracted core, in the run named above, it is at most 0.044 degrees at vtune 0.6 V and 0.39 degrees at the ends of the tuning range. Over the ten fixed mismatch seeds at tt on the schematic core, both bands, it reads 1.49 degrees rms and 2.60 degrees in the worst seed (band 0, seed 7), against the 8 degree limit. The split of that spread between the cores and the buffers is recorded in the design note Quadrature under mismatch, split per block.

![mismatch seeds](plots/mismatch.png)

## Model

model/fagilequad.va, compiled by OpenVAF (`make model`), holds two resonators, each an inductance with its series loss, a capacitance that depends on vtune and band, and a nonlinear negative conductance, coupled through a second-harmonic term. The model bench fits every parameter at each corner from block simulations of the extracted core and its loads: the inductor's impedance, the tank's conductance against swing at vtune 0.6 V, the coupling from the conductance at quadrature against in phase, fitted in each band at vtune 0, 0.6 and 1.2 V and interpolated quadratically in vtune between them, and the tank capacitance at each of the fourteen tuning points, driven at that point's own swing and frequency. The fit never uses the whole circuit's frequency. The model then runs at the fourteen points beside the transistors.

| Corner | Worst frequency error (%) | f_min model / transistors (GHz) | f_max model / transistors (GHz) | Kvco ratio model / transistors | Fitted swing, band 0 / 1 (V) |
|---|---|---|---|---|---|
| tt | 0.210 | 2.1543 / 2.1519 | 2.5844 / 2.5867 | 1.362 / 1.510 | 1.029 / 0.970 |
| ss_cold | 0.318 | 2.1361 / 2.1328 | 2.6228 / 2.6236 | 1.539 / 1.414 | 1.013 / 0.942 |
| ff_hot | 0.132 | 2.1769 / 2.1757 | 2.5540 / 2.5572 | 1.480 / 1.514 | 1.020 / 0.969 |

The fitted second-harmonic coupling at each point (mS/V², the model bench's coupling figures, signoff sim of the model bench at tt on dd537ba, extracted core) is below. It is weakest at the top of the range (band 0, vtune 0), where the in-phase state held in the design before the tail choke. The model was not run from an in-phase seed, so whether it predicts that state's stability point by point has not been checked.

| Corner | Band 0, vtune 0 | Band 0, 0.6 V | Band 0, 1.2 V | Band 1, vtune 0 | Band 1, 0.6 V | Band 1, 1.2 V |
|---|---|---|---|---|---|---|
| tt | 0.166 | 0.429 | 0.557 | 0.532 | 0.703 | 0.910 |

The model's frequency is within 0.32% of the extracted transistors at every point and corner, inside the 1% of model_agreement. Its Kvco ratio differs from the transistors' by up to 0.15, because a ratio of differences magnifies point errors of a few tenths of a per cent; chirp_linearity is therefore judged on the transistors only.

## FMCW chirp

`make fmcw` last ran a 10 us chirp on the model, vtune from 0.2 to 1.0 V, in each band at each corner, with the model cards fitted in the CI run of e043423, before the 3.9 nH tank, the tail choke and the start gate; the record is FMCW chirp on the model, generated with scripts/fmcw.tcl at commit d01faa0. It was not run again on the model fitted in the run named above, so the table below describes the earlier design. These figures come from the model. The residual is the frequency's distance from the least-squares straight line over the ramp; it is the curvature of the tuning curve, which a radar's chirp linearisation must take out.

| Corner | Band | Span (MHz) | Slope (MHz/us) | Worst residual (MHz) | RMS residual (MHz) | Worst, share of span (%) |
|---|---|---|---|---|---|---|
| tt | 0 | 265.8 | -28.35 | 11.51 | 3.19 | 4.330 |
| tt | 1 | 237.2 | -25.27 | 6.89 | 2.40 | 2.905 |
| ss_cold | 0 | 288.8 | -30.59 | 17.14 | 5.20 | 5.933 |
| ss_cold | 1 | 259.8 | -27.63 | 15.31 | 4.54 | 5.894 |
| ff_hot | 0 | 224.0 | -23.62 | 10.20 | 4.06 | 4.554 |
| ff_hot | 1 | 200.1 | -20.94 | 10.38 | 4.39 | 5.190 |

![FMCW residual](plots/fmcw.png)

## Crossings

`make crossings` last ran on commit 8e1fb0a, with the 4.4 nH tank, no tail choke, the 1:50 mirror and no start gate, recorded in the project's Crossings record. The start order held between 88.5 and 96.3 degrees in every start there, and the quadrature error at the ends of the range stayed within 1.52 degrees; coverage_high read 2.4954 GHz at ff 1.32 V 85 C with wcs passives, against 2.52 GHz, and fixed_cap_oxide 1.3335 V at ss 1.32 V -40 C, against 1.32 V. The core has changed since in tank, tail and bias, and the crossings, now with the in-phase seed bench among them, have not been run on it; they stand in signoff/pending.

## Misses

- pair_oxide: the cross-coupled pairs see 1.80 V from gate to bulk at ff_hot (band 0, vtune 0), against 1.32 V. Each gate sits on the other tank node, centred on vdd, so gate to bulk is vdd plus the swing; gate to source reads at most 1.09 V and gate to drain 1.04 V. Three attempts are recorded in the design note qvco_core: pair gates above vdd.
- At the crossings, on commit 8e1fb0a: coverage_high at ff 1.32 V 85 C with wcs passives (2.4954 GHz) and fixed_cap_oxide at ss 1.32 V -40 C with wcs passives (1.3335 V). The tank and the capacitor bias have changed since for both, and the crossings were not run again.
- The start sequence, the crossings and the extraction views were not run again on the final core, as given under Operation, Crossings and Model.
