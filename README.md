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

Every figure below is from the schematic (no layout is drawn yet) and comes from the sign-off run of `.ci/run` on commit 4110bb8 of 2026-12-22. The runs of commits 0c45e94 and beba59b, whose circuit netlists are the same, gave identical figures and ended SIGNOFF OPEN, with varactor_oxide and model_agreement open in signoff/pending. `.ci/run` took 979 s of wall time on an 8-core machine in the run of beba59b. Each cell gives the least and greatest value over the row's points at that corner (both bands, and vtune 0 and 1.2 V where the row has them). The table was generated from the run's spec/values.csv by scripts/results_table.tcl. model_agreement has no bench yet and was not measured.

| Row | Unit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| lo_swing_typical | % | 104.8 to 104.9 | not run | not run | schematic |
| lo_swing | % | 104.8 to 104.9 | 107.4 to 107.5 | 103.5 to 103.6 | schematic |
| startup_time | ns | 5.735 to 9.119 | 9.496 to 10.73 | 7.808 to 10.38 | schematic |
| startup_order | deg | 89.96 to 90.08 | 89.85 to 89.96 | 89.56 to 90.82 | schematic |
| quadrature | deg | 0.005676 to 0.007888 | 0.06076 to 0.07426 | 0.0005914 to 0.004031 | schematic |
| quadrature_mismatch | deg | 0.1697 to 5.125 | not run | not run | schematic |
| power | mW | 9.656 to 9.839 | not run | not run | schematic |
| coverage_low | GHz | 2.268 | 2.249 | 2.294 | schematic |
| coverage_high | GHz | 2.661 | 2.692 | 2.633 | schematic |
| band_overlap | MHz | 142.3 | 155.2 | 117.9 | schematic |
| chirp_linearity |  | 1.62 | 1.798 | 1.483 | schematic |
| phase_noise | dBc/Hz | -117.6 | not run | not run | schematic |
| tuning_held_point | % | 0.0008894 | 0.001951 | 0.002988 | schematic |
| starter_ring | GHz | 2.518 | 1.69 | 3.328 | schematic |
| starter_order |  | 1 | 1 | 1 | schematic |
| fixed_cap_oxide | V | 1.172 to 1.229 | 1.084 to 1.147 | 1.241 to 1.289 | schematic |
| varactor_oxide | V | 0.7857 to 1.533 | 0.6925 to 1.556 | 0.884 to 1.505 | schematic |

Swing is the smallest peak-to-peak voltage at a load over the read window, overshoot included, so it can exceed 100% of vdd. The rows come from the specification except tuning_held_point, starter_ring, starter_order, fixed_cap_oxide and varactor_oxide, which are the project's own. varactor_oxide is missed at every corner and stands in signoff/pending. chirp_linearity is met with little margin (1.798 against 1.8 at ss_cold). phase_noise is a stretch row: its figure is a Leeson estimate from .noise, not a simulated spectrum. The planted fault starter_reversed, which swaps the Q kick buffers of the starter, was caught by startup_order in the same run. The starter still loses to a 10 mV wrong-order seed at ss_cold, as described in doc/notes.

## Setting up and running

The kit (IHP SG13G2 under `$PDK_ROOT`), ngspice, xschem and the sign-off tool `signoff` must be installed; `signoff` is the project's sign-off and is not part of this repository. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

```
bash .ci/run        # installs tcl, make and patch, then runs make check
make sim            # the lo bench at tt, the main job while designing
```

`make check` is what CI runs: the known-answer tests of the measurement scripts (`make test`, closing with a line 'N passed, N failed'), then `signoff run signoff/fagilequad.toml` whole, then a print of signoff/pending. It fails on SIGNOFF FAIL or ERROR. Other targets: `make netlists`, `make starter-corners` (the starter alone at the three corners) and `make cpu` (the CPU cost below).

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
| qvco_core | cells/qvco_core.sch | Both cross-coupled pairs (60 um), two AC-coupled pMOS varactor sections per node, MIM band capacitors with NMOS switches, fixed MOS capacitors coupled through MIM, the tail cap_cmim, the 1:50 tail mirror with rsil, and the bias dividers and pMOS threshold replica |
| starter | cells/starter.sch | Two-stage pseudo-differential ring of tri-state inverters with a crossover and stage latches, coupled to the tanks through 19 fF cap_cmim |
| lo_buffer | cells/lo_buffer.sch | AC-coupled self-biased input inverters, two four-inverter chains with cross-coupled latches on stages 2 and 3 |
| tank_inductor | spice/tank_inductor.spice | Lumped centre-tapped 4 nH inductor, Q of 10 at 2.45 GHz |
| tail_transformer | spice/tail_transformer.spice | Lumped centre-tapped 1.6 nH transformer, Q of 10 at 4.9 GHz |
| fagilequad | spice/fagilequad.spice | Top level with the estimated wire loads of the undrawn core |

The schematics are netlisted by `make netlists` into build/netlist. Only sg13_lv devices and the kit's resistors and capacitors are used inside the IP. The two inductors have no kit model and stay lumped outside the core.

## Operation

With vdd present and iref and start low, the cores are unbiased and the circuit rests. The capacitor biases (fixed MOS capacitor gates, varactor gate level, band plate bias) are fed from vdd, so they are settled at rest. Start and iref are raised together and start is held high for at least 60 ns. The starter then seeds the I-leads-Q mode, which persists after start falls because both quadrature modes are stable. iref must never be applied before start. A biased core would start from noise in either mode, in about 10 ns by estimate (transient runs have no device noise), and the starter cannot be relied on to reverse a full-swing mode.

The varactor wells follow vtune. The lower varactor section has its gate on vss through 6.5 kohm, the upper one on a pMOS threshold replica at about 0.41 V at tt. That level puts the upper section's accumulation edge over the lower section's inversion step, which flattens Kvco. The gate time constant Rb(Cc+Cv), as stated beside the devices, is 15 ns for the lower section and 12 ns for the upper one, and the held tuning point confirms that readings are settled. band and vtune may change while oscillating, which is how the chirp is made.

## Verification

Benches are plain ngspice decks in benches/ around the top level. Supply, pins and loads come from benches/fixture.spice: vdd through 0.5 ohm, vtune through 1 kohm, band and start through two sg13g2_inv_1 each, iref from a 100 uA source that rises with start, and 100 fF on each output. Waveforms are reduced by scripts/lofigures.tcl, whose known-answer tests run with `make test`.

| Bench | Figures | Conditions |
|---|---|---|
| lo | swing_pct, quad_error_deg, power_mw, f_ghz | vtune 0.6 V, both bands, read 88 to 100 ns after start rose at 2 ns and fell at 62 ns |
| mismatch | quad_error_deg | as lo, ten fixed seeds at tt |
| startup | t_swing_ns, lead_deg | vtune 0 and 1.2 V, both bands, a 3 mV wrong-order seed on both tanks before start (about fifty times their thermal noise) |
| tuning | f_min_ghz, f_max_ghz, overlap_mhz, kvco_ratio, held_error_pct, settle_ppm | 7 vtune points in each band, each from its own operating point, and one held 0.2 V step |
| noise | pn_1mhz_dbc (stretch) | .noise at rest with iref on, then a Leeson estimate with the varactor bias resistors' FM noise |
| oxide | fixed_oxide_v, varactor_oxide_v | vtune 0 and 1.2 V, both bands |
| starter_alone | ring_ghz, order_ok | starter into stand-in tanks |

Phase is taken between rising zero crossings of differential I and Q at the loads, as the lag of the next Q crossing in each I period, from 0 to 360 degrees, averaged on the circle over at least 20 cycles. lead_deg reads 90 in the I-leads-Q mode and 270 in the other one, and quad_error_deg is its distance from 90 degrees.

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase-noise figure is an estimate from .noise and a Leeson fit, and is labelled so.

A whole-circuit transient costs 1.31 CPU-minutes per 100 ns simulated at tt, measured by `make cpu` at commit 4110bb8 on the lo bench (two runs of 100 ns, 157 CPU-seconds in all, signoff's own start-up included), against the 1.5 CPU-minutes that the plan allows.

## Open items

Every row not yet met and every part not yet built is listed in signoff/pending, which `make check` prints after the sign-off run. The design review of the plan and the cases found since are in doc/design_review.rst, and the design failures met on the way are in doc/notes/.
