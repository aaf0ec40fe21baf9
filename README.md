# fagilequad

fagilequad is a super-harmonic coupled quadrature LC VCO for the receive mixers of a 2.4 GHz FMCW radar chip, delivered as hard IP in IHP SG13G2. Two NMOS cross-coupled LC cores run near 2.45 GHz. Their common-source nodes are joined through a centre-tapped tail transformer tuned to twice the oscillation frequency, so the second harmonics lock in antiphase and the fundamentals settle 90 degrees apart. A pin-enabled starter sets the sense of rotation so that I leads Q, and CMOS buffers with cross-coupled latches drive four rail-to-rail phases into the mixer loads. Quadrature error is untrimmed.

```
                 vdd                                vdd
                  |                                  |
          tank_inductor (I)                  tank_inductor (Q)
            ip        in                       qp        qn
   +--------+---------+------------------------+---------+--------+
   | qvco_core   I pair, varactors,        Q pair, varactors,     |
   |             band and fixed caps       band and fixed caps    |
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

Every figure below comes from the sign-off run of `.ci/run` on a clean clone of commit e043423, 2026-12-23, with an empty HOME on an 8-core machine: it ended SIGNOFF OPEN with pair_oxide open in signoff/pending, and signoff/core.toml ended SIGNOFF PASS. It took 1499 s of wall time, and make check used 185.3 CPU-minutes in all, as .ci/run printed. Later commits change the FMCW script's waveform names, documents, plots, signoff/pending and the tank match row's description, and share one run-log check between the tuning and model scripts; `.ci/run` on a clean clone of 45b056b, the same way, printed the same values to every digit in values.csv, the same verdicts, 1356 s of wall time and 166.1 CPU-minutes. The table was generated from the run's spec/values.csv by scripts/results_table.tcl. Each cell gives the least and greatest value over the row's points at that corner (both bands, and vtune 0 and 1.2 V where the row has them).

The From column gives the view that each bench ran on. signoff writes 'schematic' in the netlist column of values.csv for every row of this configuration, although the core is simulated from its merged extracted netlist; the view was therefore read from each run folder's cells.spice: the runs of lo, startup, tuning, held, band_toggle, noise, model and tank_match hold the core marked as extracted by the project, the 20 mismatch runs hold qvco_core_schematic, and starter_alone holds no core. The starter, buffers and pin inverters are schematic in every run. model_agreement compares the model with the extracted core.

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

Swing is the smallest peak-to-peak voltage at a load over the read window, overshoot included, so it can exceed 100% of vdd. The rows come from the specification except tuning_held_point, starter_ring, starter_order, fixed_cap_oxide, varactor_oxide, pair_oxide, quadrature_extremes, band_toggle_order, band_toggle_quadrature, startup_order_slow_hot and tank_match, which are the project's own. pair_oxide is missed at every corner (gate to bulk, vdd plus the swing) and stands in signoff/pending with three recorded attempts. model_agreement is met at every corner, at most 0.32% (ss_cold). phase_noise is a stretch row: its figure is a Leeson estimate from .noise, not a simulated spectrum. The planted faults starter_reversed and qp_kick_cap_wide were caught in the same run, by starter_order and by tank_match (0.14 to 0.41% against 0.1%), and qp_spine_low_metal by core_quadrature in the run of signoff/core.toml (the core alone, extracted: core_quadrature met, DRC, LVS and extraction passed).

The crossings (ss and ff at 1.08 V and 85 C, ss with bcs passives, ff with wcs passives, ss at 1.32 V and -40 C) are recorded in doc/crossings.md from `make crossings` on commit 8e1fb0a, whose extracted core still held its floating metal (folded since, which moved a driven tank's capacitance by 5 ppm) and whose oxide figures came from an oxide bench of their own. Two rows are missed there and listed in signoff/pending: coverage_high at ff_wcs (2.4954 GHz) and fixed_cap_oxide at ss_high_cold (1.3335 V); see doc/notes/crossings-misses.md.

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
| `make crossings` | the shortest benches of each block at the five crossing corners, recorded in doc/crossings.md |
| `make seed-margin` | the largest wrong-order seed that the starter beats at every corner and crossing, recorded in doc/starter-margin.md |
| `make start-sequence` | the start order with iref ahead of start and under a slow iref ramp, recorded in doc/start-sequence.md |
| `make cpu` | the CPU cost of the lo bench at tt |
| `make model` | model/fagilequad.va compiled by OpenVAF to build/model/fagilequad.osdi |
| `make fmcw` | after a sign-off run, a 10 us chirp on the model fitted at each corner in each band, recorded in doc/fmcw.md |
| `make plots` | the datasheet's plots in doc/plots from the sign-off run and the FMCW records, with gnuplot (Debian package gnuplot-nox) |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |
| iref | input | 100 uA reference current into the pin, applied with or after start |
| vtune | input | 0 to 1.2 V from the loop filter; frequency falls as vtune rises |
| band | input | 1 connects the band capacitors (low range), 0 opens them (high range) |
| start | input | 1 runs the starter, 0 stops it and removes its current |
| lo_ip, lo_in, lo_qp, lo_qn | output | Rail-to-rail LO at 0, 180, 90 and 270 degrees (Q lags I), each into 100 fF |

## Blocks

| Block | Source | Contents |
|---|---|---|
| qvco_core | cells/qvco_core.sch, layout/qvco_core.tcl | Both cross-coupled pairs (60 um), two AC-coupled pMOS varactor sections per node with their wells on vtune, MIM band capacitors with NMOS switches, fixed MOS capacitors coupled through MIM, the tail cap_cmim, the 1:50 tail mirror, the vga source follower and the vgb divider |
| starter | cells/starter.sch | Two-stage pseudo-differential ring of tri-state inverters with a crossover and stage latches, whose enables charge through 36 kohm rppd so that the ring sweeps up through the tank band after start; coupled to the tanks through 19 fF cap_cmim |
| lo_buffer | cells/lo_buffer.sch | AC-coupled self-biased input inverters, two four-inverter chains with cross-coupled latches on stages 2 and 3 |
| tank_inductor | spice/tank_inductor.spice | Lumped centre-tapped 4.4 nH inductor, Q of 10 at 2.45 GHz |
| tail_transformer | spice/tail_transformer.spice | Lumped centre-tapped 1.5 nH transformer, Q of 10 at 4.9 GHz |
| fagilequad_periphery | spice/periphery.spice | The two tank inductors, the tail transformer, the starter and both buffers |
| fagilequad | spice/fagilequad.spice | Top level: qvco_core and the periphery, for every bench but mismatch |
| fagilequad (schematic core) | spice/fagilequad_schematic.spice | The same top level with qvco_core_schematic and the core's wire loads from its extraction, for the mismatch bench alone |

The schematics are netlisted by `make netlists` into build/netlist. Only sg13_lv devices and the kit's resistors and capacitors are used inside the IP. The two inductors have no kit model and stay lumped outside the core.

The core is drawn by layout/qvco_core.tcl, a Magic script for this cell alone that places the kit's device generators. The I and Q halves mirror each other about the vertical axis, with the tail mirror and the bias on that axis; each pair is interdigitated in common centroid with dummies, and tank, common-source and tail nets leave on the top edge in mirror-equal pairs. The core measures 31609 um2 (signoff run of signoff/core.toml, the figure qvco_core.area_um2). doc/qvco_core_layout.png is drawn from the GDS by scripts/layout_png.py. DRC, LVS and the capacitance-only extraction are signoff's own checks in signoff/core.toml, and the traps met on the way are in doc/notes/qvco_core-layout-*.md.

![qvco_core layout](doc/qvco_core_layout.png)

## Operation

With vdd present and iref and start low, the cores are unbiased and the circuit rests. The capacitor biases (fixed MOS capacitor gates, the vgb level, band plate bias) are fed from vdd, so they are settled at rest. Start and iref are raised together and start is held high for at least 60 ns after iref has settled. The starter then seeds the I-leads-Q mode, which persists after start falls because both quadrature modes are stable.

The start sequence was measured outside CI by `make start-sequence` (doc/start-sequence.md, commit fa83a7f, extracted core, 3 mV wrong-order seed). iref must not lead start. At tt the order holds with iref up to 4 ns ahead of start (band 0, vtune 0) and 6 ns (band 1, vtune 1.2 V), but at ss_cold and at ss 1.08 V 85 C a lead of 1 ns already loses it in band 0 at vtune 0, so the tolerated skew is zero: the chip's controller must raise iref together with start or after it. iref must also reach its value quickly: with iref ramping over 200 ns under a high start, the order holds at tt in both bands and at ss in band 1 at vtune 1.2 V, but is lost at ss_cold (268.1 degrees) and at ss 1.08 V 85 C (179.5 degrees) in band 0 at vtune 0. A slow iref is a case that this cut does not tolerate; it is listed in signoff/pending.

The varactor wells follow vtune. Section A of each node (522/0.3 um) has its gate through 2 kohm rppd on vga, the source of an nMOS follower whose gate is vtune and whose load is 650 ohm of rppd: by the schematic's operating point vga stays near 0 V below vtune 0.3 V and rises to about 0.45 V at vtune 1.2 V at tt, so that section A's gate-to-well voltage stays within the oxide rating at the top of the range. Section B (183/0.3 um) has its gate through 3 kohm rppd on vgb, half of vdd from a divider of two 1.5 kohm rppd with 28 um MIM decoupling. Each section is coupled to the tank through two 26 um MIM units. The gate time constants, worked out from the sizes, are about 8 ns and are stated beside the devices. band and vtune may change while oscillating, which is how the chirp is made; the band_toggle bench changes band while running at every corner.

## Verification

Benches are plain ngspice decks in benches/ around the top level. Supply, pins and loads come from benches/fixture.spice: vdd through 0.5 ohm, vtune through 1 kohm, band and start through two sg13g2_inv_1 each, iref from a 100 uA source that rises with start, and 100 fF on each output. Waveforms are reduced by scripts/lofigures.tcl, whose known-answer tests run with `make test`.

| Bench | Figures | Conditions |
|---|---|---|
| lo | swing_pct, quad_error_deg, power_mw, f_ghz | vtune 0.6 V, both bands, start from 2 to 42 ns, read from 68 to 80 ns |
| mismatch | quad_error_deg | as lo, ten fixed seeds at tt, with the core from its schematic (spice/fagilequad_schematic.spice) |
| startup | t_swing_ns, lead_deg, quad_error_deg, fixed_oxide_v, varactor_oxide_v, pair_oxide_v | vtune 0 and 1.2 V, both bands, a 3 mV wrong-order seed on both tanks before start (about fifty times their thermal noise); quadrature read 26 ns after the starter stopped; peak oxide voltages over 50 to 80 ns; also at ss_cold with 85 C |
| model | freq_error_pct, the model's and the transistors' f_min, f_max and Kvco ratio | a command bench (scripts/model.tcl): block simulations of the core and of its loads, the fit (model/fit.tcl), the model at the fourteen tuning points and the same points on the transistors |
| tank_match | mismatch_pct, the capacitance and conductance of each tank | the core with its starter and buffers, each tank driven at 1 V in quadrature at vtune 0.6 V, both bands, the capacitance that the model is fitted from |
| tuning | f_min_ghz, f_max_ghz, overlap_mhz, kvco_ratio, settle_ppm | 7 vtune points in each band, each 40 ns from its own operating point; a command bench (scripts/tuning.tcl) that runs the body benches/tuning_band.spice as two single-threaded ngspice runs side by side, one a band |
| held | held_error_pct | the low-range point at vtune 0.6 V fresh, and reached by a held 0.2 V step and read 90 ns later |
| band_toggle | lead_deg, quad_error_deg | the band pin changes at 40 ns while oscillating, in both directions, read 28 ns later |
| noise | pn_1mhz_dbc (stretch) | .noise at rest with iref on, then a Leeson estimate with the varactor bias resistors' FM noise |
| starter_alone | ring_ghz, order_ok | starter into stand-in tanks (4 nH, 2.1 pF per node, the tank of the first cut) |
| buffer_alone | swing_pct, duty_pct, delay_ps, idd_ma | one buffer from a 2.45 GHz sine through 300 ohm into 100 fF; no row reads it (`make buffer-corners`) |
| core_alone | quad_error_deg | the extracted core with its lumped inductors and no starter or buffers, in signoff/core.toml, row core_quadrature at 1 degree, the layout's share of the quadrature budget |
| start_sequence | lead_deg, t_swing_ns | outside CI: iref ahead of start, and a 200 ns iref ramp under a high start (`make start-sequence`) |

The planted faults are tests/faults/starter_reversed.patch (the Q kick buffers of the starter take the other ring output, caught by starter_order) tests/faults/qp_spine_low_metal.patch (the qp tank spine of the layout drawn on a lower metal than its mirror image, which passes DRC and LVS and is caught by core_quadrature) and tests/faults/qp_kick_cap_wide.patch (the starter's kick capacitor on qp drawn at twice the side of its siblings, which detunes the Q tank that the model is fitted from, caught by tank_match).

Phase is taken between rising zero crossings of differential I and Q at the loads, as the lag of the next Q crossing in each I period, from 0 to 360 degrees, averaged on the circle over at least 20 cycles. lead_deg reads 90 in the I-leads-Q mode and 270 in the other one, and quad_error_deg is its distance from 90 degrees.

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase-noise figure is an estimate from .noise and a Leeson fit, and is labelled so.

A whole-circuit transient costs 1.31 CPU-minutes per 100 ns simulated at tt on the schematic core, measured by `make cpu` at commit 4110bb8 on the lo bench (two runs of 100 ns, 157 CPU-seconds in all, signoff's own start-up included), against the 1.5 CPU-minutes that the plan allows; it was not measured again on the extracted core. The whole of make check used 185.3 CPU-minutes in the run named under Results, of which the spec group of signoff/fagilequad.toml took 1360 s and its two faults 68 s of wall time on 8 cores. On two cores, CI of commit 8e1fb0a took 6109 s and 201.2 CPU-minutes, before the floating metal of the drawn core was folded (doc/notes/ci-time-tuning-split.md); it was not run on two cores since.

## Open items

Every row not yet met and every part not yet built is listed in signoff/pending, which `make check` prints after the sign-off run. The design review of the plan and the cases found since are in doc/design_review.rst, and the design failures met on the way are in doc/notes/.
