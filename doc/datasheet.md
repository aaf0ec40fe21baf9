# fagilequad datasheet

fagilequad is a super-harmonic coupled quadrature LC VCO for the receive mixers of a 2.4 GHz FMCW radar chip, delivered as hard IP in IHP SG13G2. Two NMOS cross-coupled LC cores are joined at their common-source nodes through a centre-tapped tail transformer tuned to twice the oscillation frequency. The second harmonics of the cores lock in antiphase, so the fundamentals settle 90 degrees apart. A pin-enabled starter sets the sense of rotation so that I leads Q, and CMOS buffers with cross-coupled latches drive four rail-to-rail phases into the mixer loads. Two bands cover 2.25 to 2.80 GHz over vtune 0 to 1.2 V at the three sign-off corners (extracted core, the CI run named under Electrical characteristics). The quadrature error is untrimmed.

The plots in doc/plots were drawn by `make plots` from the sign-off run of the CI run of 6908dab (its build/signoff folder) and the FMCW record named under FMCW chirp.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V, -40 to 85 C |
| iref | input | 100 uA reference current into the pin; may settle at any time before start, and its removal powers the core down. The rows hold at 100 uA; the range is given under Reference current |
| vtune | input | 0 to 1.2 V from the loop filter; frequency falls as vtune rises |
| band | input | 1 connects the band capacitors (low range), 0 opens them (high range) |
| start | input | 1 runs the starter and, with iref present, turns the tail current on; 0 stops the starter and removes its current, and the tail stays on |
| lo_ip, lo_in, lo_qp, lo_qn | output | Rail-to-rail LO at 0, 180, 90 and 270 degrees (Q lags I), each into 100 fF |

The drawn core (qvco_core: both pairs, the varactors, band switches, fixed capacitors, tail capacitor, tail mirror with its tail switch, the iref detector and start latch, and the bias) measures 36388 um2 (figure qvco_core.area_um2 of the signoff/core.toml run in the CI run of 6908dab). The two tank inductors (3.9 nH), the tail transformer (1.5 nH) and the tail choke (4 nH, from the transformer's centre tap to the tail mirror) are lumped models with a Q of 10, outside the drawn core. The starter and the buffers are schematics.

![qvco_core layout](qvco_core_layout.png)

## Operation

With vdd present, the capacitor biases settle at rest. iref may be applied at any time before start and left on: the core detects it, but its tail switch stays open and the cores stay unbiased until start rises. A rising start with iref present sets the core's run latch, which closes the tail switch, and the starter seeds the I-leads-Q mode; start is held high for at least 60 ns after that. When start falls the starter stops and draws no current, while the latch keeps the tail on. If start rises before iref, the latch sets as soon as iref reaches about half its value while start is still high. To power down, remove iref: the latch resets within 50 to 100 ns (the figure noted beside the detector in the schematic; no bench checks it) and the tail turns off; the next start needs iref and a new start pulse. band and vtune may change while the circuit oscillates, which is how the chirp is made.

With iref at its value from time 0, the order holds at every sign-off corner in both bands (rows startup_order_iref_settled_top and startup_order_iref_settled_bottom: 89.86 to 89.99 degrees in the CI run of 6908dab, extracted core). The project's Start sequence record holds `make start-sequence` on the final core (commit 61fc7cc, extracted core): with iref settled 200 ns ahead of start the order held at 89.8 to 90.4 degrees, and with iref ramping over 200 ns under a high start at 89.8 to 91.1 degrees, at every corner and crossing, band 0 at vtune 0 and band 1 at vtune 1.2 V. The first cut of the start gate, whose tail switch turned on in 0.3 ns, had lost the order with iref settled 200 ns ahead at three ss corners; the tail switch's driver is weak, so that the tail follows start by some 10 ns (design note qvco_core: the start order depended on when iref arrived).

![start-up](plots/startup.png)

## Reference current

The tail mirror copies iref at 1:46, so the tail current follows iref one for one, and the core holds one quadrature mode with both cores running only inside a narrow band of tail current. Every row is met at iref 100 uA. The range that the rows at 80 and 120 uA establish is given in the table below, from the run named under Electrical characteristics; the project's Reference current window record gives the in-phase seed and the start-up at 80, 100 and 120 uA at all four band ends. Until the amplitude loop of the design notes is part of the core, the IP needs its reference close to 100 uA, which an untrimmed bandgap over rppd (about 10%) does not meet.

IREF_TABLE

## Electrical characteristics

The tables of this section come from the sign-off run of `.ci/run` on a clean clone of commit 6908dab, 2026-12-24, with an empty HOME on an 8-core machine from which gnuplot-nox had been removed first (1299 s of wall time, 159.4 CPU-minutes for make check). The core is simulated from its extracted layout with its floating metal folded into the capacitance around it, and the starter, buffers and pin inverters from their schematics; the mismatch row is held on the schematic core, and the starter rows on the starter alone. signoff labels every row 'on the schematic', so the view was read from each run folder's cells.spice. model_agreement compares the model with the extracted core.

The first table gives each row's limit, its worst value over the three corners (tt; ss_cold at ss, 1.08 V, -40 C with wcs passives; ff_hot at ff, 1.32 V, 85 C with bcs passives) and its margin. A negative margin is a miss.

| Row | Limit | Worst | At | Margin | Verdict | From |
|---|---|---|---|---|---|---|
| lo_swing_typical | at least 90 % | 107.1 % | tt band=0 vtune=0.6 | 17.1 % | pass | extracted core |
| lo_swing | at least 90 % | 105.3 % | ff_hot band=1 vtune=0.6 | 15.3 % | pass | extracted core |
| startup_time | at most 60 ns | 31.43 ns | ff_hot band=1 vtune=1.2 | 28.6 ns | pass | extracted core |
| startup_order | at least 45, at most 135 deg | 89.75 deg | ss_cold band=1 vtune=1.2 | 44.8 deg | pass | extracted core |
| quadrature | at most 4 deg | 0.03458 deg | ff_hot band=0 vtune=0.6 | 3.97 deg | pass | extracted core |
| quadrature_mismatch | at most 8 deg | 3.425 deg | tt band=0 vtune=0.6 sample 8 | 4.58 deg | pass | schematic core |
| power | at most 18 mW | 10.59 mW | tt band=0 vtune=0.6 | 7.41 mW | pass | extracted core |
| coverage_low | at most 2.38 GHz | 2.296 GHz | ff_hot | 0.0839 GHz | pass | extracted core |
| coverage_high | at least 2.52 GHz | 2.727 GHz | ff_hot | 0.207 GHz | pass | extracted core |
| band_overlap | at least 20 MHz | 177.8 MHz | ff_hot | 158 MHz | pass | extracted core |
| chirp_linearity | at most 1.8 | 1.496 | ff_hot | 0.304 | pass | extracted core |
| model_agreement | at most 1 % | 0.2615 % | ss_cold | 0.738 % | pass | model against extracted core |
| tuning_held_point | at most 0.1 % | 0.0656 % | ss_cold | 0.0344 % | pass | extracted core |
| starter_ring | at least 1.31 GHz | 2.432 GHz | ss_cold | 1.12 GHz | pass | starter alone, schematic |
| starter_order | at least 1 | 1 | tt | 0 | pass | starter alone, schematic |
| fixed_cap_oxide | at most 1.32 V | 1.206 V | ff_hot band=0 vtune=0 | 0.114 V | pass | extracted core |
| varactor_oxide | at most 1.32 V | 1.053 V | ss_cold band=0 vtune=1.2 | 0.267 V | pass | extracted core |
| pair_oxide | at most 1.32 V | 1.754 V | ff_hot band=0 vtune=0 | -0.434 V | fail | extracted core |
| quadrature_extremes | at most 4 deg | 0.2463 deg | ss_cold band=1 vtune=1.2 | 3.75 deg | pass | extracted core |
| band_toggle_order | at least 45, at most 135 deg | 89.96 deg | ff_hot band=1 vtune=0.6 | 45 deg | pass | extracted core |
| band_toggle_quadrature | at most 4 deg | 0.03614 deg | ff_hot band=1 vtune=0.6 | 3.96 deg | pass | extracted core |
| startup_order_slow_hot | at least 45, at most 135 deg | 89.9 deg | ss_cold band=0 temp=85 vtune=0 | 44.9 deg | pass | extracted core |
| startup_order_iref_settled_top | at least 45, at most 135 deg | 89.86 deg | ff_hot band=0 iref_rest=0.0001 vtune=0 | 44.9 deg | pass | extracted core |
| startup_order_iref_settled_bottom | at least 45, at most 135 deg | 89.91 deg | ss_cold band=1 iref_rest=0.0001 vtune=1.2 | 44.9 deg | pass | extracted core |
| mode_unique_top | at most 4 deg | 0.2432 deg | ff_hot band=0 vtune=0 | 3.76 deg | pass | extracted core |
| mode_unique_bottom | at most 4 deg | 0.5318 deg | ss_cold band=1 vtune=1.2 | 3.47 deg | pass | extracted core |
| tank_match | at most 0.1 % | 0.002303 % | ff_hot band=0 vtune=0.6 | 0.0977 % | pass | extracted core |

The second table gives the least and greatest value at each corner over the row's points (both bands, and vtune 0 and 1.2 V where the row has them).

| Row | Unit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| lo_swing_typical | % | 107.1 | not run | not run | extracted core |
| lo_swing | % | 107.1 | 109.3 to 109.5 | 105.3 to 105.4 | extracted core |
| startup_time | ns | 22.13 to 27.96 | 23.3 to 26.71 | 24.5 to 31.43 | extracted core |
| startup_order | deg | 89.89 to 89.99 | 89.75 to 89.95 | 89.85 to 89.97 | extracted core |
| quadrature | deg | 0.001733 to 0.006428 | 0.005591 to 0.03395 | 0.0263 to 0.03458 | extracted core |
| quadrature_mismatch | deg | 0.3271 to 3.425 | not run | not run | schematic core |
| power | mW | 10.35 to 10.59 | not run | not run | extracted core |
| coverage_low | GHz | 2.269 | 2.247 | 2.296 | extracted core |
| coverage_high | GHz | 2.76 | 2.799 | 2.727 | extracted core |
| band_overlap | MHz | 200.9 | 217.7 | 177.8 | extracted core |
| chirp_linearity |  | 1.394 | 1.372 | 1.496 | extracted core |
| model_agreement | % | 0.2044 | 0.2615 | 0.1762 | model against extracted core |
| phase_noise | dBc/Hz | -112.5 | not run | not run | extracted core |
| tuning_held_point | % | 0.04509 | 0.0656 | 0.01067 | extracted core |
| starter_ring | GHz | 3.7 | 2.432 | 4.981 | starter alone, schematic |
| starter_order |  | 1 | 1 | 1 | starter alone, schematic |
| fixed_cap_oxide | V | 1.101 to 1.137 | 1.014 to 1.063 | 1.171 to 1.206 | extracted core |
| varactor_oxide | V | 0.9384 to 1.051 | 0.8783 to 1.053 | 0.992 to 1.047 | extracted core |
| pair_oxide | V | 1.577 to 1.631 | 1.44 to 1.508 | 1.7 to 1.754 | extracted core |
| quadrature_extremes | deg | 0.005973 to 0.1069 | 0.04563 to 0.2463 | 0.03329 to 0.1473 | extracted core |
| band_toggle_order | deg | 89.99 to 90 | 89.97 to 89.99 | 89.96 to 89.98 | extracted core |
| band_toggle_quadrature | deg | 0.003965 to 0.005209 | 0.005069 to 0.03279 | 0.02182 to 0.03614 | extracted core |
| startup_order_slow_hot | deg | not run | 89.9 to 90 | not run | extracted core |
| startup_order_iref_settled_top | deg | 89.9 | 89.87 | 89.86 | extracted core |
| startup_order_iref_settled_bottom | deg | 89.99 | 89.91 | 89.96 | extracted core |
| mode_unique_top | deg | 0.103 | 0.1238 | 0.2432 | extracted core |
| mode_unique_bottom | deg | 0.007899 | 0.5318 | 0.03585 | extracted core |
| tank_match | % | 0.002138 to 0.002175 | 0.002061 to 0.002092 | 0.0008934 to 0.002303 | extracted core |

Swing is the smallest peak-to-peak voltage at a load over the read window, overshoot included, so it can exceed 100% of vdd. Power is the supply power with the buffers and loads, the starter off. The rows come from the specification except tuning_held_point, starter_ring, starter_order, fixed_cap_oxide, varactor_oxide, pair_oxide, quadrature_extremes, band_toggle_order, band_toggle_quadrature, startup_order_slow_hot, startup_order_iref_settled_top, startup_order_iref_settled_bottom, mode_unique_top, mode_unique_bottom and tank_match, which are the project's own.

The phase noise is an estimate, not a simulation: ngspice has no periodic noise analysis, so the figure of -112.52 dBc/Hz at 1 MHz (tt, band 1, vtune 0.6 V, the CI run of 6908dab) comes from .noise at 1 MHz with flicker, frequency sensitivities measured by short transients, and the tank's loaded Q (design note Phase-noise estimate at 1 MHz). It is a stretch row and gates nothing.

## Tuning

![tuning curves](plots/tuning.png)

![Kvco](plots/kvco.png)

The tuning curves are the fourteen points of the tuning bench, each from its own operating point with iref settled, read from 38 to 50 ns, 17 ns after a 20 ns starter pulse (extracted core, the run named above). Kvco is the difference between adjacent points. chirp_linearity takes the largest over the smallest Kvco between 0.2 and 1.0 V in each band. Between vtune 0 and 0.2 V the curve flattens (Kvco plot), so the range 0 to 0.2 V is not meant for chirps.

## Quadrature

The quadrature error is untrimmed. On the extracted core, in the run named above, it is at most 0.035 degrees at vtune 0.6 V and 0.25 degrees at the ends of the tuning range. Over the ten fixed mismatch seeds at tt on the schematic core, both bands, it reads at most 3.43 degrees (band 0, seed 8) against the 8 degree limit. The split of that spread between the cores and the buffers is recorded in the design note Quadrature under mismatch, split per block, on an earlier core.

![mismatch seeds](plots/mismatch.png)

## Model

model/fagilequad.va, compiled by OpenVAF (`make model`), holds two resonators, each an inductance with its series loss, a capacitance that depends on vtune and band, and a nonlinear negative conductance, coupled through a second-harmonic term. The model bench fits every parameter at each corner from block simulations of the extracted core and its loads: the inductor's impedance, the tank's conductance against swing at vtune 0.6 V, the coupling from the conductance at quadrature against in phase, fitted in each band at vtune 0, 0.6 and 1.2 V and interpolated quadratically in vtune between them, and the tank capacitance at each of the fourteen tuning points, driven at that point's own swing and frequency. The fit never uses the whole circuit's frequency. The model then runs at the fourteen points beside the transistors.

| Corner | Worst frequency error (%) | f_min model / transistors (GHz) | f_max model / transistors (GHz) | Kvco ratio model / transistors | Fitted swing, band 0 / 1 (V) |
|---|---|---|---|---|---|
| tt | 0.204 | 2.2701 / 2.2685 | 2.7555 / 2.7597 | 1.330 / 1.394 | 0.958 / 0.881 |
| ss_cold | 0.262 | 2.2489 / 2.2471 | 2.7974 / 2.7993 | 1.509 / 1.372 | 0.937 / 0.843 |
| ff_hot | 0.176 | 2.2962 / 2.2961 | 2.7223 / 2.7271 | 1.536 / 1.496 | 0.960 / 0.890 |

The fitted second-harmonic coupling at each point (mS/V², the model bench's coupling figures in the CI run of 6908dab, extracted core) is below. It is weakest at the top of the range (band 0, vtune 0), where the in-phase state held in the design before the tail choke, and at ff_hot it nearly vanishes there. The model was not run from an in-phase seed, so whether it predicts that state's stability point by point has not been checked; the transistors hold rows mode_unique_top and mode_unique_bottom at every corner.

| Corner | Band 0, vtune 0 | Band 0, 0.6 V | Band 0, 1.2 V | Band 1, vtune 0 | Band 1, 0.6 V | Band 1, 1.2 V |
|---|---|---|---|---|---|---|
| tt | 0.160 | 0.417 | 0.539 | 0.512 | 0.684 | 0.887 |
| ss_cold | 0.339 | 0.393 | 0.687 | 0.829 | 0.762 | 1.223 |
| ff_hot | 0.026 | 0.326 | 0.373 | 0.274 | 0.530 | 0.641 |

The model's frequency is within 0.27% of the extracted transistors at every point and corner, inside the 1% of model_agreement. Its Kvco ratio differs from the transistors' by up to 0.14, because a ratio of differences magnifies point errors of a few tenths of a per cent; chirp_linearity is therefore judged on the transistors only.

## FMCW chirp

`make fmcw` ran a 10 us chirp on the model, vtune from 0.2 to 1.0 V, in each band at each corner, with the model cards fitted in the CI run of b0d1767 on a clean clone (its build/signoff folder); the record is FMCW chirp on the model, generated with scripts/fmcw.tcl at b0d1767. The same command on the model cards of the CI run of 6908dab, with uncommitted changes in the working tree, had printed the same table to the last digit, and the plot below was drawn from that earlier run. These figures come from the model. The residual is the frequency's distance from the least-squares straight line over the ramp; it is the curvature of the tuning curve, which a radar's chirp linearisation must take out.

| Corner | Band | Span (MHz) | Slope (MHz/us) | Worst residual (MHz) | RMS residual (MHz) | Worst, share of span (%) |
|---|---|---|---|---|---|---|
| tt | 0 | 289.5 | -30.86 | 8.52 | 2.85 | 2.942 |
| tt | 1 | 255.6 | -27.08 | 9.41 | 3.38 | 3.683 |
| ss_cold | 0 | 320.1 | -33.96 | 18.01 | 5.36 | 5.626 |
| ss_cold | 1 | 284.7 | -30.34 | 14.69 | 4.05 | 5.158 |
| ff_hot | 0 | 241.4 | -25.28 | 12.47 | 5.27 | 5.165 |
| ff_hot | 1 | 211.5 | -21.99 | 12.37 | 5.63 | 5.848 |

![FMCW residual](plots/fmcw.png)

## Crossings

`make crossings` ran on commit 61fc7cc (the final core with the signoff configuration of 6908dab, extracted core), recorded in the project's Crossings record, at ss 1.08 V 85 C and ff 1.08 V 85 C with wcs and bcs passives, ss 1.08 V -40 C with bcs passives, ff 1.32 V 85 C with wcs passives and ss 1.32 V -40 C with wcs passives. Every row was met there but pair_oxide (1.786 V at ss 1.32 V -40 C). The start order held between 89.71 and 90.03 degrees in every start, the quadrature error at the ends of the range stayed within 0.29 degrees, the in-phase seed ended within 0.26 degrees of quadrature (rows mode_unique_top and mode_unique_bottom), coverage read 2.341 GHz at the bottom (ss with bcs passives, 1.7% inside 2.38 GHz) and 2.661 GHz at the top (ff with wcs passives), fixed_cap_oxide at most 1.257 V and startup_time at most 41.4 ns.

## Misses

- pair_oxide: the cross-coupled pairs see PAIR_OXIDE from gate to bulk at ff_hot (band 0, vtune 0), against 1.32 V (CI run of 406585d), and 1.79 V at ss 1.32 V -40 C (make crossings at 61fc7cc). Each gate sits on the other tank node, centred on vdd, so gate to bulk is vdd plus the swing whatever the sizing. The row carries out_of_reach with its three attempts (design notes qvco_core: pair oxide, attempts 1 to 3). While the gate is that high the channel is inverted and screens the bulk, so the oxide sees gate to source and gate to drain, which are held on their own rows and read at most PAIR_GS and PAIR_GD.
- The reference current window: every row holds at iref 100 uA, but the rows at 80 and 120 uA and the rows of a 20% iref step while running are missed at ff_hot (the in-phase state at the top of the high band) and at ss_cold (one core stops at the bottom of the range); see Reference current. Three attempts are recorded in the design notes qvco_core: the reference current window, attempts 1 to 3; the third, an amplitude loop, held quadrature at the points it was probed at but is not yet built into the core.
- The phase-noise figure is an estimate from .noise and measured sensitivities, not a simulated spectrum (stretch row).
- The model was not run from an in-phase seed (see Model).
