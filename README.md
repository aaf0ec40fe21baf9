# fagilequad

fagilequad is a super-harmonic coupled quadrature LC VCO for the receive mixers of a 2.4 GHz FMCW radar chip, delivered as hard IP in IHP SG13G2. Two NMOS cross-coupled LC cores run near 2.45 GHz. Their common-source nodes are joined through a centre-tapped tail transformer tuned to twice the oscillation frequency, so the second harmonics lock in antiphase and the fundamentals settle 90 degrees apart. Each pair reaches its common-source node through a resistor bypassed at twice the frequency, so that the two cores keep equal shares of the tail current. A pin-enabled starter sets the sense of rotation so that I leads Q, and CMOS buffers with cross-coupled latches drive four rail-to-rail phases into the mixer loads. Quadrature error is untrimmed.

```
                 vdd                                vdd
                  |                                  |
          tank_inductor (I)                  tank_inductor (Q)
            ip        in                       qp        qn
   +--------+---------+------------------------+---------+--------+
   | qvco_core   I pair, varactors,        Q pair, varactors,     |
   |             band and fixed caps       band and fixed caps    |
   |             si_pair -R||C- si    sq -R||C- sq_pair           |
   |                 si ---- tail_transformer ---- sq             |
   |                       tail <- mirror <- iref                 |
   |             vtune -> varactor wells    band -> band switches |
   +--------+---------+------------------------+---------+--------+
            |         |                        |         |
   starter (start): kicks ip, qp, in, qn in that order
   lo_buffer (I): ip, in -> lo_ip, lo_in    lo_buffer (Q): qp, qn -> lo_qp, lo_qn
```

## Results

The datasheet (doc/datasheet.md) is the reference manual of the IP: ports, operation and start sequence, the electrical table with limits and margins, the model, the FMCW chirp, the crossings and the misses, with its plots in doc/plots (`make plots`).

The table below comes from the sign-off run of `.ci/run` on a clean clone of commit d92da70 (2026-12-26, empty HOME, 8 cores, with a copy of the lock beside the clone). It printed 249 passed, 0 failed for make test, SIGNOFF PASS for signoff/core.toml (area 41399 um2, DRC, LVS and extraction passed, core_quadrature met, faults 1 of 1) and SIGNOFF OPEN for signoff/fagilequad.toml: spec 68 of 73 items passed, faults 2 of 2, and every item that failed stood in signoff/pending, which .ci/run printed. .ci/run exited 0. The run took 2443 s of wall time and 290.1 CPU-minutes for make check. The table was generated from the run's spec/values.csv by scripts/results_table.tcl. Each cell gives the least and greatest value over the row's points at that corner (both bands, and vtune 0 and 1.2 V where the row has them). A row held at one corner reads 'not run' at the others.

The From column gives the view that each bench ran on. signoff words a row 'on the schematic' whenever any cell of its bench is simulated from its schematic, and its spec-group note names those cells (sg13g2_inv_1, starter, lo_buffer). Every whole-circuit bench simulates the starter, the buffers and the pin inverters from their SPICE netlists, so the label is true and is no fault of the tool. The view of the core was read from each run folder's cells.spice: the runs of lo, startup, tuning, held, band_toggle, inphase, noise, model and tank_match hold the core marked as extracted by the project, the 20 mismatch runs hold qvco_core_schematic, and starter_alone holds no core. model_agreement compares the model with the extracted core.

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

Swing is the smallest peak-to-peak voltage at a load over the read window, overshoot included, so it can exceed 100% of vdd. The rows lo_swing_typical, lo_swing, startup_time, startup_order, quadrature, quadrature_mismatch, power, coverage_low, coverage_high, band_overlap, chirp_linearity, model_agreement and phase_noise are the specification's; every other row is the project's own. Every row is met at iref 100 uA but pair_oxide, which carries out_of_reach with three recorded attempts (gate to bulk is vdd plus the swing); gate to source and gate to drain read at most 1.001 and 0.939 V at 100 uA and 1.079 and 1.031 V at 120 uA. The start-up under mismatch at ss_cold, band 1, vtune 1.2 V (startup_mismatch_*, five seeds) reads the lag between 84.92 and 95.18 degrees with both tanks at 1.440 V or more. Three rows at the ends of the reference current window are missed: at 120 uA the in-phase state holds at the top of the high band at tt and ff_hot (mode_unique_iref_high, 89.87 and 89.97 degrees from quadrature), a step from 100 to 120 uA leaves the lag moving 0.62 degrees over 20 ns at ff_hot (iref_step_up_settled, with 2.24 degrees of quadrature error), and at 80 uA a start at ff_hot in band 1 at vtune 1.2 V ends with Q leading (startup_iref_low_order and startup_iref_low_quadrature). They stand in signoff/pending. model_agreement is met at every corner, at most 0.22% (ss_cold). phase_noise is a stretch row and an estimate (doc/notes/phase-noise-estimate.md), not a simulated spectrum: -112.40 dBc/Hz against the specification's -112 dBc/Hz, which leaves out the noise of the degeneration resistors. The planted faults were caught in the same run: starter_reversed by starter_order, qp_kick_cap_wide by tank_match, and qp_spine_low_metal by core_quadrature in the run of signoff/core.toml.

The crossings (ss and ff at 1.08 V and 85 C, ss with bcs passives, ff with wcs passives, ss at 1.32 V and -40 C) are recorded in doc/crossings.md from `make crossings` on commit 53ed3be (extracted core, before the band plates moved 0.38 um in d92da70): at iref 100 uA every row was met there but pair_oxide (1.771 V at ss_high_cold), with coverage_low at 2.348 GHz at ss with bcs passives (1.4% inside 2.38 GHz), coverage_high at 2.663 GHz at ff with wcs passives and fixed_cap_oxide at most 1.247 V. At the ends of the reference current window the in-phase state held at 120 uA at ff_low_hot and ff_wcs, a start at 80 uA ended with Q leading at ff_low_hot, a step to 120 uA left the lag moving 0.80 degrees over 20 ns there, and at ss_bcs the core stayed off at 80 uA; signoff/pending lists them with their figures. The extraction views (`make views`, doc/views.md, commit 53ed3be) meet coverage in every view at tt and ff_hot, the least margin 1.60% at the band top at ff_hot in the merged view with pre_layout = 1; doc/notes/extraction-views.md says which view the project believes and why.

## Setting up and running

The kit (IHP SG13G2 under `$PDK_ROOT`), ngspice, xschem, Magic, netgen, KLayout, OpenVAF and the sign-off tool `signoff` must be installed; `signoff` is the project's sign-off and is not part of this repository. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

```
bash .ci/run        # installs tcl, make and patch, then runs make check
make sim            # the lo bench at tt, the main job while designing
```

`make check` is what CI runs: the known-answer tests of the measurement scripts (`make test`, closing with a line 'N passed, N failed'), the netlists, the layout and its merged extraction, then `signoff run signoff/core.toml` (the drawn core: DRC, LVS, capacitance extraction and the core's own row) and `signoff run signoff/fagilequad.toml` (the whole circuit on the extracted core), each whole, then a print of signoff/pending. Both configurations run even when the first fails, and the worse status wins. `.ci/run` prints its wall time and the CPU time of make check.

| Target | What it does |
|---|---|
| `make netlists` | the three schematics to build/netlist, and the core a second time as qvco_core_schematic |
| `make layout` | layout/qvco_core.tcl in Magic, then the GDS to build/layout |
| `make extracted` | Magic's capacitance-only netlist of the core through signoff extract, its parallel fingers merged and its floating metal folded into the capacitance between the nets around it by scripts/merge_fingers.tcl |
| `make layout-png` | doc/qvco_core_layout.png from the GDS, with the klayout module of $PYTHON_EXE |
| `make core-signoff` | signoff run of signoff/core.toml alone |
| `make signoff` | signoff run of signoff/fagilequad.toml alone |
| `make test` | the known-answer tests of the scripts |
| `make starter-corners` | the starter alone at tt, ss_cold and ff_hot |
| `make buffer-corners` | one LO buffer alone at tt, ss_cold and ff_hot |
| `make crossings` | the shortest benches of each block (starter_alone, startup, tuning, lo, inphase) at the five crossing corners, recorded in doc/crossings.md |
| `make seed-margin` | the largest wrong-order seed that the starter beats at every corner and crossing, recorded in doc/starter-margin.md |
| `make start-sequence` | the start order with iref settled 200 ns ahead of start and under a 200 ns iref ramp, at every corner and crossing, recorded in doc/start-sequence.md |
| `make iref-window` | the in-phase and start-up benches at iref 80, 100 and 120 uA at the four band ends, at every corner and crossing (or at the corners given to scripts/irefwindow.tcl), recorded in doc/iref-window.md |
| `make views` | the core alone at its four band ends at tt and ff_hot on the schematic, Magic's per-finger netlist, the merged netlist and the merged netlist with pre_layout = 1, recorded in doc/views.md |
| `make cpu` | the CPU cost of the lo bench at tt |
| `make model` | model/fagilequad.va compiled by OpenVAF to build/model/fagilequad.osdi |
| `make fmcw` | after a sign-off run, a 10 us chirp on the model fitted at each corner in each band, recorded in doc/fmcw.md |
| `make plots` | the datasheet's plots in doc/plots from the sign-off run and the FMCW records, with gnuplot (Debian package gnuplot-nox) |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |
| iref | input | 100 uA reference current into the pin; may settle at any time before start, and its removal stops the cores (the LO buffers stay biased). Every row holds at 100 uA; the rows at 80 and 120 uA are not all met yet (see Operation) |
| vtune | input | 0 to 1.2 V from the loop filter; frequency falls as vtune rises from 0.2 V; below 0.2 V the curve is flat and can rise slightly |
| band | input | 1 connects the band capacitors (low range), 0 opens them (high range) |
| start | input | 1 runs the starter and, with iref present, turns the tail current on; 0 stops the starter and removes its current, and the tail stays on |
| lo_ip, lo_in, lo_qp, lo_qn | output | Rail-to-rail LO at 0, 180, 90 and 270 degrees (Q lags I), each into 100 fF |

## Blocks

| Block | Source | Contents |
|---|---|---|
| qvco_core | cells/qvco_core.sch, layout/qvco_core.tcl | Both cross-coupled pairs (60 um), each with its sources on si or sq through a 45 ohm rsil bypassed by two 30 um MIM units (2.7 pF), two AC-coupled pMOS varactor sections per node with their wells on vtune, MIM band capacitors with NMOS switches, fixed MOS capacitors coupled through MIM, the tail cap_cmim, the 1:46 tail mirror with its tail switch, the iref detector and start latch that gate it, the vga source follower and the vgb divider |
| starter | cells/starter.sch | Two-stage pseudo-differential ring of tri-state inverters with a crossover and stage latches, whose enables charge through 36 kohm rppd so that the ring sweeps up through the tank band after start; coupled to the tanks through 19 fF cap_cmim |
| lo_buffer | cells/lo_buffer.sch | AC-coupled self-biased input inverters, two four-inverter chains with cross-coupled latches on stages 2 and 3 |
| tank_inductor | spice/tank_inductor.spice | Lumped centre-tapped 3.9 nH inductor, Q of 10 at 2.45 GHz |
| tail_transformer | spice/tail_transformer.spice | Lumped centre-tapped 1.5 nH transformer, Q of 10 at 4.9 GHz |
| tail_choke | spice/tail_choke.spice | Lumped 4 nH choke, Q of 10 at 4.9 GHz, from the transformer's centre tap to the tail mirror, so that the in-phase state finds no common-mode path at twice the frequency |
| fagilequad_periphery | spice/periphery.spice | The two tank inductors, the tail transformer and choke, the starter and both buffers |
| fagilequad | spice/fagilequad.spice | Top level: qvco_core and the periphery, for every bench but mismatch |
| fagilequad (schematic core) | spice/fagilequad_schematic.spice | The same top level with qvco_core_schematic and the core's wire loads from its extraction, for the mismatch bench alone |

The schematics are netlisted by `make netlists` into build/netlist. Only sg13_lv devices and the kit's resistors and capacitors are used inside the IP. The inductors have no kit model and stay lumped outside the core. The quadrature figures assume two identical tank inductors: a mismatch between them adds quadrature error, most at the top of the high band, about 1.1 degrees per 0.1% at tt and 1.9 at ss_cold by the model estimate in the review of the plan (made for a capacitance gradient, which detunes a tank as the same fraction of inductance does); no bench of the project measures it. Draw the two inductors as mirror images with identical surroundings.

The core is drawn by layout/qvco_core.tcl, a Magic script for this cell alone that places the kit's device generators. The I and Q halves mirror each other about the vertical axis, with the tail mirror, the bias and the start gate (tail switch on the left of the centre, detector and latch on the right) on that axis; each pair is interdigitated in common centroid with dummies, its degeneration rsil lies above it and a MIM unit of the bypass on either side, and tank, common-source and tail nets leave on the top edge in mirror-equal pairs. The core measures 41399 um2 (the figure qvco_core.area_um2 of signoff/core.toml in the CI run named under Results); the degeneration added 16 um at the top edge, 5011 um2. doc/qvco_core_layout.png is drawn from the GDS by scripts/layout_png.py. DRC, LVS and the capacitance-only extraction are signoff's own checks in signoff/core.toml, and the traps met on the way are in doc/notes/qvco_core-layout-*.md. Each band capacitor's metal5 plate is placed 0.6 um off the fixed capacitor's plate beside it, as rule M5.f asks of two plates wider than 10 um; neither signoff's DRC nor the kit's KLayout deck reported that space when it was 0.22 um, and no check of the project reads the rule. The records made outside CI (crossings, extraction views, start sequence, reference current window, starter margin) come from commits before d92da70, which moved each band plate 0.38 um towards its tank axis for that rule, and were not run again.

![qvco_core layout](doc/qvco_core_layout.png)

## Operation

With vdd present, the capacitor biases (fixed MOS capacitor gates, the vgb level, band plate bias) are fed from vdd and settle at rest. iref may be applied at any time before start and left on: the core's detector sees it, but the tail switch at the foot of the tail mirror stays open and the cores stay unbiased until start rises. A rising start with iref present sets the core's run latch, which closes the tail switch, and the starter seeds the I-leads-Q mode. If start rises before iref, the latch sets as soon as iref reaches about half its value while start is still high. In either order, start is held high for at least 60 ns after the latch sets, that is after iref arrives where iref comes after start. When start falls the starter stops and draws no current, while the latch keeps the tail on. To stop the cores, remove iref: after it is removed the latch resets and the tail turns off. The schematic estimates that delay at 50 to 100 ns; a run outside the project's benches exceeded it at ss_cold, and no bench of the project measures the delay. The self-biased input inverters of both LO buffers stay biased without iref and keep drawing supply current. The next start needs iref again and then a new start pulse. The latch is sized to come up reset when vdd rises with start low, and the operating point of the start-up benches lands there; the in-phase and noise benches hold it set.

The rows startup_order_iref_settled_top and startup_order_iref_settled_bottom hold the order with iref at its value from time 0 at every CI corner, and the tuning, held and noise benches now settle iref before start. `make start-sequence` (doc/start-sequence.md, commit c2ce3a0, extracted core) held the order at every corner and crossing in both bands, band 0 at vtune 0 and band 1 at vtune 1.2 V: 89.7 to 90.4 degrees with iref settled 200 ns ahead of start, and 89.8 to 90.1 degrees with iref ramping over 200 ns under a high start. The first cut of the start gate (dd537ba), whose tail switch turned on in 0.3 ns, had lost the order with iref 200 ns ahead at three ss corners; the tail switch's driver was then made weak, so that the tail follows start by some 10 ns (doc/notes/qvco_core-start-gate.md). At the ends of the reference current range (doc/start-sequence-iref-ends.md, commit 8faeaa5) the order held in every run but at ss_bcs at 80 uA, where no start is made because the start gate's iref detector does not trip. The in-phase state, in which both cores run with no quadrature, is made unstable by the tail choke and the 1:46 mirror (doc/notes/qvco_core-in-phase-state.md): the rows mode_unique_top and mode_unique_bottom seed both tanks 5 degrees from in phase with the starter off and require the lag to end within 4 degrees of 90 or 270 degrees after 150 ns, settled and with both tanks swinging. A seed 20 degrees off, as the bench first used, lay outside the basin of a weakly stable in-phase state.

The reference current sets the tail one for one through the 1:46 mirror. Each core's share of it is held by its own 45 ohm degeneration, bypassed at twice the frequency: without it, a core that drew more current swung more and drew more still, and near the bottom of the low band at ss_cold one core took most of the tail under mismatch at 100 uA and without mismatch at 80 uA (doc/notes/qvco_core-tail-share.md). The rows startup_mismatch_* hold the start-up with five mismatch seeds at ss_cold, band 1, vtune 1.2 V. `make iref-window` at the CI corners (doc/iref-window.md, commit c2ce3a0) holds the in-phase seed and the start-up at 80, 100 and 120 uA at all four band ends but in three runs: at 120 uA the in-phase state is stable at the top of the high band at tt and ff_hot, and at 80 uA a start at ff_hot in band 1 at vtune 1.2 V ends with Q leading. At the crossing corners (doc/iref-window-crossings.md at c2ce3a0, doc/crossings.md at 53ed3be) the in-phase state holds at 120 uA at ff_low_hot and ff_wcs, a start at 80 uA at ff_low_hot ends with Q leading, and at ss_bcs the core stays off at 80 uA, because the start gate's iref detector does not trip there (ok at 0.07 V in a probe of the in-phase run at band 1, vtune 1.2 V). The rows at 80 and 120 uA, and the rows of an iref step of 20% while running, are held in CI and those not met stand in signoff/pending. An amplitude loop is recorded as the third attempt on the in-phase state (doc/notes/qvco_core-iref-window-attempt-3.md); it is not part of the core. Until those cases are mended, iref must stay close to 100 uA.

The varactor wells follow vtune. Section A of each node (522/0.3 um) has its gate through 2 kohm rppd on vga, the source of an nMOS follower whose gate is vtune and whose load is 650 ohm of rppd: by the schematic's operating point vga stays near 0 V below vtune 0.3 V and rises to about 0.45 V at vtune 1.2 V at tt, so that section A's gate-to-well voltage stays within the oxide rating at the top of the range. Section B (183/0.3 um) has its gate through 3 kohm rppd on vgb, half of vdd from a divider of two 1.5 kohm rppd with 28 um MIM decoupling. Each section is coupled to the tank through two 26 um MIM units. The gate time constants, worked out from the sizes, are about 8 ns and are stated beside the devices. band and vtune may change while oscillating, which is how the chirp is made; the band_toggle bench changes band while running at every corner.

## Verification

Benches are plain ngspice decks in benches/ around the top level. Supply, pins and loads come from benches/fixture.spice: vdd through 0.5 ohm, vtune through 1 kohm, band and start through two sg13g2_inv_1 each, iref from a 100 uA source that rises with start unless the deck sets iref_rest (iref at its value from time 0) or iref_lead, and 100 fF on each output. Waveforms are reduced by scripts/lofigures.tcl, whose known-answer tests run with `make test`.

| Bench | Figures | Conditions |
|---|---|---|
| lo | swing_pct, quad_error_deg, power_mw, f_ghz | vtune 0.6 V, both bands, start from 2 to 42 ns, read from 68 to 80 ns |
| mismatch | quad_error_deg | as lo, ten fixed seeds at tt, with the core from its schematic (spice/fagilequad_schematic.spice) |
| startup | t_swing_ns, lead_deg, quad_error_deg, lag_drift_deg, swing_drift_pct, tank_swing_v, fixed_oxide_v, varactor_oxide_v, pair_oxide_v, pair_gate_source_v, pair_gate_drain_v | vtune 0 and 1.2 V, both bands, a 3 mV wrong-order seed on both tanks before start (about fifty times their thermal noise); quadrature read over the last 12 ns of 80, 26 ns after the starter stopped; peak oxide voltages over 50 to 80 ns; also at ss_cold with 85 C; run to 90 ns with iref at 120 uA (band 0, vtune 0) and 80 uA (band 1, vtune 1.2 V); run to 110 ns with iref stepped by 20 uA at 45 ns, up at band 0 vtune 0 and down at band 1 vtune 1.2 V; gate to source is read at the pairs' own sources (si_pair, sq_pair) |
| startup_mismatch | as startup | the same deck with the kit's mismatch models, five fixed seeds, at ss_cold, band 1, vtune 1.2 V with iref settled, run to 300 ns and read over its last 12 and 20 ns |
| model | freq_error_pct, the model's and the transistors' f_min, f_max and Kvco ratio | a command bench (scripts/model.tcl): block simulations of the core and of its loads, the fit (model/fit.tcl), the model at the fourteen tuning points and the same points on the transistors |
| tank_match | mismatch_pct, the capacitance and conductance of each tank | the core with its starter and buffers, each tank driven at 1 V in quadrature at vtune 0.6 V, both bands, the capacitance that the model is fitted from |
| tuning | f_min_ghz, f_max_ghz, overlap_mhz, kvco_ratio, settle_ppm | 7 vtune points in each band, each 50 ns from its own operating point with iref settled, read from 38 to 50 ns; a command bench (scripts/tuning.tcl) that runs the body benches/tuning_band.spice as two single-threaded ngspice runs side by side, one a band |
| held | held_error_pct | the low-range point at vtune 0.6 V fresh (as a tuning point), and reached by a held 0.2 V step and read 90 ns later |
| band_toggle | lead_deg, quad_error_deg | the band pin changes at 40 ns while oscillating, in both directions, read 28 ns later |
| noise | pn_1mhz_dbc (stretch) | five 40 ns transients for df/dI_tail and df/dV of vga, vgb and vtune, an .ac run for the loaded tank Q, and .noise at 1 MHz with flicker at the operating point with the tail on; scripts/phasenoise.tcl sums the shared bias sources coherently and prints what the estimate leaves out |
| inphase | lead_deg, mode_distance_deg, lag_drift_deg, swing_drift_pct, tank_swing_v | both tanks seeded 5 degrees from in phase for 2 ns with the starter off and the run latch set, band 0 vtune 0 and band 1 vtune 1.2 V at 100 uA, band 0 vtune 0 at 120 uA and band 1 vtune 1.2 V at 80 uA, read over the last 20 ns of 150 |
| starter_alone | ring_ghz, order_ok | starter into stand-in tanks (4 nH, 2.1 pF per node, the tank of the first cut) |
| buffer_alone | swing_pct, duty_pct, delay_ps, idd_ma | one buffer from a 2.45 GHz sine through 300 ohm into 100 fF; no row reads it (`make buffer-corners`) |
| core_alone | quad_error_deg | the extracted core with its lumped inductors and no starter or buffers, in signoff/core.toml, row core_quadrature at 1 degree, the layout's share of the quadrature budget |
| start_sequence | lead_deg, t_swing_ns | outside CI: iref settled 200 ns ahead of start, and a 200 ns iref ramp under a high start, at every corner and crossing, band 0 at vtune 0 and band 1 at vtune 1.2 V (`make start-sequence`) |

The planted faults are tests/faults/starter_reversed.patch (the Q kick buffers of the starter take the other ring output, caught by starter_order) tests/faults/qp_spine_low_metal.patch (the qp tank spine of the layout drawn on a lower metal than its mirror image, which passes DRC and LVS and is caught by core_quadrature) and tests/faults/qp_kick_cap_wide.patch (the starter's kick capacitor on qp drawn at twice the side of its siblings, which detunes the Q tank that the model is fitted from, caught by tank_match).

A row of the in-phase seed, of the reference current window or of an iref step is read once settled. lag_drift_deg and swing_drift_pct give how far the lag at the loads and each tank's mean swing move over the last 20 ns, taken as twice the change between its two halves, and rows hold them to 0.5 degrees and 2%. tank_swing_v is the smallest per-cycle differential swing of either tank over the same 20 ns, held to 0.8 V pk-pk, because a dying core can read near 90 degrees at the loads where the buffers square up a small tank.

Phase is taken between rising zero crossings of differential I and Q at the loads, as the lag of the next Q crossing in each I period, from 0 to 360 degrees, averaged on the circle over at least 20 cycles. lead_deg reads 90 in the I-leads-Q mode and 270 in the other one, and quad_error_deg is its distance from 90 degrees.

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase-noise figure is an estimate: the noise at the nodes that move the frequency (the tail current, vga, vgb, vtune), taken from .noise at 1 MHz with flicker, times the frequency sensitivities measured by transients, plus the tank's own noise from its loaded Q (doc/notes/phase-noise-estimate.md). It is labelled so, and scripts/phasenoise.tcl prints what it leaves out.

A whole-circuit transient costs 1.31 CPU-minutes per 100 ns simulated at tt on the schematic core, measured by `make cpu` at commit 4110bb8 on the lo bench with gear integration; it was not measured again. Since 61fc7cc every bench runs with trapezoidal integration, which read one tuning point within 0.04% of the finest step in 23% less time than gear (doc/notes/time-step-check.md). The whole of make check used 290.1 CPU-minutes and 2443 s of wall time on 8 cores in the run of d92da70 named under Results, of which the spec group of signoff/fagilequad.toml took 2234 s; the run was 643 s over the 30 minutes aimed at, and ci_time stands in signoff/pending. The CI run of bb05c6e, whose layout differs only in the place of the band plates, took 224.7 CPU-minutes and 1895 s, and the landing CI of 62c0b64 passed in 1703 s. The five startup_mismatch runs took some 280 s each in the run of d92da70 against at most about 216 s in that of bb05c6e (file times of their run folders). `signoff sim signoff/fagilequad.toml lo --corner tt` run on both layouts side by side on one machine took 6.3 CPU-minutes of user time on the layout of 0b49b19 and 5.8 on that of d92da70, so the rise is not traced to the layout; its cause was not found. The run of fba60b3, before the degeneration and the rows startup_mismatch_* (five 300 ns runs at ss_cold, at most about 18 CPU-minutes, judged by the file times of their run folders), had taken 183.0 CPU-minutes and 1489 s. The tuning and model benches share their transistor points within a run (doc/notes/ci-time-shared-tuning-points.md). It was not run on two cores since 8e1fb0a; 290.1 CPU-minutes on two cores would take some 145 minutes of simulation, over the 120-minute limit of a CI run.

## Open items

Every row not yet met and every part not yet built is listed in signoff/pending, which `make check` prints after the sign-off run. The design review of the plan and the cases found since are in doc/design_review.rst, and the design failures met on the way are in doc/notes/.
