Design review of the plan
=========================

The plan was reviewed before any circuit was drawn, by reading it against the
specification and working concrete cases through it by hand. The findings below
changed the plan. A second reading added cases 7 and 8. Each row names the test
or run that now covers the finding; a row whose cover is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A starter made as a ring of four inverters has four inversions and
       latches at 1010. Both ends of a tank then get the same edge, the kick
       is common mode only, and the sense of rotation is left to numerical
       asymmetry.
     - high
     - Two-stage pseudo-differential ring of tri-state inverters with a
       crossover and cross-coupled latches, 90 degrees a stage, coupled to
       ip, qp, in and qn in that order through small MIM capacitors. Its ring
       frequency stays above half the tank frequency at every corner.
     - Bench ``starter_alone`` at tt, ss_cold and ff_hot (rows
       ``starter_ring`` and ``starter_order``): the ring ran at 2.52, 1.69
       and 3.33 GHz and its kicks reached the tanks in the order ip, qp, in,
       qn at all three, in the sign-off run of commit 4110bb8. Bench
       ``startup`` at all twelve points, and fault ``starter_reversed``,
       which that run caught.
   * - 2
     - A vtune step couples through each varactor onto its gate and decays
       with Rb(Cc+Cv). At 20 kohm that is 36 to 200 ns, longer than a
       staircase step, so tuning points read 0.1 to 0.2 V late.
     - high
     - Every tuning point starts from its own operating point (alterparam,
       reset, starter pulse, settle). The gate time constant is stated
       beside the devices in the core schematic and kept below 20 ns.
     - Bench ``tuning``: its settle figure, and the held 0.2 V step against
       the fresh point at 0.6 V (row ``tuning_held_point``, 0.1%).
   * - 3
     - With 1.2 pF of fixed MIM per node the tank is 70% MIM, the kit's MIM
       and oxide corners no longer cancel, and ss_cold and ff_hot shift
       frequency by more than 3%, which eats the coverage margin.
     - high
     - Fixed capacitance mostly as MOS capacitors in strong inversion, so
       MIM is near 30% of the tank. The core schematic carries a table of
       every capacitance per node with its corner factor.
     - Bench ``tuning`` at ss_cold and ff_hot, and at the crossings with
       swapped passive corners in doc/crossings.md (``make crossings``).
   * - 4
     - A Kvco ratio of 1.5 at tt reaches 1.8 once the C-V curve slides
       45 mV along vtune, which temperature and process alone do.
     - high
     - Varactor gate bias from a diode-connected pMOS threshold replica, so
       the curve follows |Vth|. The ratio is budgeted at 1.35 at tt. The
       replica was later replaced by the follower and divider of row 10.
     - Row ``chirp_linearity`` of bench ``tuning`` at all three corners.
   * - 5
     - A lag taken against the preceding I crossing of either edge reads 90
       in the Q-leads-I mode, and a plain average of lags around in phase
       reads about 180. The order and quadrature rows then pass falsely.
     - high
     - Lags only between rising crossings of differential I and Q, 0 to 360
       degrees, averaged on the circle. The start-up order row is locked at
       45 to 135 degrees.
     - Known-answer tests of the phase measurement (``make test``): Q lagging
       reads 90, Q leading reads 270, jitter around in phase reads near 0, a
       factor-2 frequency error and missing or garbled input are refused.
   * - 6
     - Once the core has a layout key, every bench simulates the extraction,
       the mismatch bench too, while that row is held on the schematic.
     - medium
     - The core is netlisted a second time as ``qvco_core_schematic`` with
       no layout key, and a second top level used only by the mismatch deck
       instantiates it.
     - Bench ``mismatch`` through spice/fagilequad_schematic.spice; its run
       folder's netlist holds no extracted capacitance.
   * - 7
     - With iref present and start low, a real circuit starts from noise in
       either quadrature mode within about 10 ns, before start rises; the
       starter then cannot be relied on to reverse a full-swing mode.
       Transient simulation has no device noise, so a bench that raises
       start into a quiet circuit passes falsely.
     - high
     - iref is applied with start or after it, never before, so the cores
       stay unbiased at rest (since row 28, the core's start gate keeps
       them unbiased until start whenever iref arrives). The start-up bench raises iref with start and
       first leaves both tanks ringing the wrong way round by a small seed.
     - Bench ``startup`` at all twelve points, with the wrong-order seed.
   * - 8
     - Fixed MOS capacitors with their gate on a tank node and channel at
       vss see vdd plus the swing, about 1.8 V at ff_hot, across a 1.2 V
       oxide. No row checks oxide voltage.
     - high
     - The fixed MOS capacitors are coupled to the tank through MIM
       capacitors twice their size, and their gates sit at 0.74 vdd from a
       divider, so the gate sees about two thirds of the tank swing around
       0.89 V at tt. The peak is noted beside them in the core schematic.
     - Bench ``oxide`` at every corner (row ``fixed_cap_oxide``, 1.32 V).
       The same bench shows that the lower varactor section sees up to
       1.5 V between gate and well at vtune 1.2 V (row ``varactor_oxide``),
       repaired as row 10.

Review of the core repairs
--------------------------

The landing of the schematic core was read again with its netlists, the
fixture, the benches and their waveforms, and the crossings and mismatch
seeds were run again. Rows 9 to 18 are the repairs that followed. The change
of the varactor bias network (row 10) changed the plan's architecture, so it
was read by one more reviewer who got only the specification, the plan and a
description of the change; rows 19 to 26 are that reading. Unless a row
says otherwise, its figures are from the sign-off run of ``.ci/run`` on a clean clone of commit 8e1fb0a (two cores), with the
core simulated from its merged extracted netlist and the starter, buffers and
pin inverters from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - At ss, 1.08 V and 85 C the plain ring ran at 1.65 GHz, about 1 GHz
       below the tank, built only 19 mV pk-pk in a stand-in tank and lost
       to the 3 mV wrong-order seed in 3 of 16 crossing starts.
     - high
     - The ring's enables charge through 36 kohm of rppd, so the ring
       starts slowly and sweeps up through the tank band after start; the
       stage latches take their current through the enables (notes
       starter-ring-sweep and starter-seed-authority).
     - Rows ``startup_order`` at tt, ss_cold and ff_hot and
       ``startup_order_slow_hot`` (ss_cold at 85 C), both bands, vtune 0
       and 1.2 V, with the 3 mV seed; fault ``starter_reversed``. The
       margin against 3, 10 and 30 mV seeds at every corner and crossing is
       in doc/starter-margin.md (``make seed-margin``, schematic core,
       commit a18bc79): at least 30 mV everywhere.
   * - 10
     - The lower varactor section saw 1.556 V from gate to well at
       ss_cold, band 0, vtune 1.2 V, against the 1.32 V row.
     - high
     - Section A's gate follows vtune from an nMOS source follower (vga),
       section B's from a 1.5 kohm rppd divider of vdd (vgb); both sections
       coupled through MIM about their own size (note
       qvco_core-varactor-oxide, ten attempts).
     - Row ``varactor_oxide`` at every corner, both bands, vtune 0 and
       1.2 V (at most 1.07 V; 1.11 V at the crossings), and bench ``oxide`` in doc/crossings.md.
   * - 11
     - The cross-coupled pairs had no oxide check.
     - medium
     - Row ``pair_oxide`` built (gate to source, drain and bulk, peak over
       a settled window). Gate to bulk is vdd plus the swing and is missed;
       three attempts are in note qvco_core-pair-gate-oxide.
     - Row ``pair_oxide`` (1.80 V at ff_hot, band 0, vtune 0), listed in signoff/pending with its
       best figure.
   * - 12
     - chirp_linearity read 1.798 at ss_cold and 1.813 at ss with bcs
       passives.
     - high
     - The new varactor network of row 10 flattens the C-V step (aim 1.6
       at every corner and crossing).
     - Row ``chirp_linearity`` (1.41 to 1.51 at the three corners, at most 1.55 at the crossings) and bench ``tuning`` in
       doc/crossings.md.
   * - 13
     - The worst of ten mismatch seeds read 5.12 degrees, 3.5 degrees rms,
       so about 2% of parts would exceed 8 degrees.
     - medium
     - The LO buffer stages are sized for steep edges (note
       lo_buffer-delay-spread); the split per block is in note
       qvco_core-mismatch-split.
     - Row ``quadrature_mismatch`` (ten seeds, tt, schematic core through
       ``qvco_core_schematic``): worst seed 2.60 degrees; 1.49 degrees rms at the loads, 1.72 at the tanks, 1.03 from the buffers (signoff sim of the mismatch bench at commit fa83a7f).
   * - 14
     - The chirp changes band while oscillating, and no bench did so.
     - medium
     - Bench ``band_toggle``: the band pin changes at 40 ns, the figures are
       read 28 ns later.
     - Rows ``band_toggle_order`` and ``band_toggle_quadrature`` at every
       corner, from both bands.
   * - 15
     - iref rising before start biases the cores before the starter acts.
     - medium
     - Measured outside CI by ``make start-sequence``
       (doc/start-sequence.md); the tolerated lead and ramp are stated in
       the README's operation section.
     - Superseded by row 28: the core now gates its own tail current.
   * - 16
     - The quadrature row held vtune 0.6 V only, and the band top is the
       weakest point of the tail resonance. On the extracted core with the
       fixed-frequency starter the top of the high band settled in phase at
       ss_cold (note qvco_core-extracted-band-top).
     - high
     - Swept starter (row 9), tank 4.4 nH and tail transformer 1.5 nH.
     - Row ``quadrature_extremes`` (bench ``startup``, read 26 ns after the
       starter stopped) at every corner: at most 0.38 degrees; 1.52 degrees at the crossings.
   * - 17
     - The crossings were run by hand only.
     - medium
     - ``make crossings`` runs starter_alone, startup, tuning and lo (oxide
       at commit 8e1fb0a, since read from startup) at ss_hot, ff_low_hot,
       ss_bcs, ff_wcs and ss_high_cold.
     - doc/crossings.md, with its commit; misses there are listed in
       signoff/pending or held by an own row.
   * - 18
     - CI took 1993 s; the tuning bench, 15 points in one process, was
       the long pole.
     - medium
     - The held point has its own bench; tuning points stay at 40 ns after
       the settling and time-step check of note tuning-point-settling. The
       two bands of the tuning bench run side by side, the drawn core's
       floating metal is folded into the capacitance around it, the oxide
       peaks come from the startup runs, and the starter fault reruns
       starter_order (note ci-time-tuning-split).
     - ``.ci/run`` on a clean clone of 31d579d with an empty HOME and 8
       cores: 1001 s of wall time and 116.4 CPU-minutes for make check.
   * - 19
     - The upper varactor level vgb came from a 15 kohm divider with 1.2 pF,
       18 ns, longer than the gate time constant it feeds.
     - medium
     - Divider of two 1.5 kohm rppd (0.4 mA) with 28 um MIM decoupling.
     - Row ``tuning_held_point`` and the bench ``tuning`` settle figure.
   * - 20
     - The varactor gate resistors (2 and 3 kohm) load the tank and lower
       its Q by an estimated 12 to 20%.
     - low
     - None: swing and start-up keep their margins with it.
     - Rows ``lo_swing`` and ``startup_time`` at every corner.
   * - 21
     - Kvco is about 300 MHz/V, twice the plan's 150 MHz/V, which the
       PLL's loop filter and the bias resistors' FM noise must allow for.
     - medium
     - None in the core: the range rows need it. The noise bench includes
       the gate resistors' FM noise in its estimate.
     - Bench ``noise``: kvco_mhz_per_v 384.9 at tt, band 1, vtune 0.6 V
       (signoff sim at dd537ba, extracted core); stretch row
       ``phase_noise``.
   * - 22
     - Mismatch spread beyond the 2.7 degree rms aim.
     - medium
     - As row 13.
     - Row ``quadrature_mismatch``; note qvco_core-mismatch-split.
   * - 23
     - Section A's gate settles with about 0.1% of frequency left after a
       fresh point.
     - low
     - Points kept at 40 ns; the residue is stated.
     - Note tuning-point-settling; row ``tuning_held_point``.
   * - 24
     - vgb follows vdd while the varactor threshold rises cold, so ss at
       1.32 V and -40 C shifts the C-V curve the other way.
     - medium
     - Crossing ss_high_cold added.
     - doc/crossings.md.
   * - 25
     - The fixed MOS capacitor gate reaches 1.27 V at ff_hot, above the
       1.25 V design target, though within the 1.32 V row.
     - low
     - None; the row holds.
     - Row ``fixed_cap_oxide`` at every corner.
   * - 26
     - By the reviewer's hand estimate, the phase noise at 1 MHz is near
       -114 dBc/Hz once the gate resistors' FM noise is counted.
     - low
     - None; it is a stretch row.
     - Stretch row ``phase_noise``; the estimate was rebuilt in row 31.

Review of the landing of a359a86
--------------------------------

The landing of a359a86 was read again with its schematics, the layout script,
the benches, the measurement and model scripts and the records, and short
probes were run on the extracted core of its sign-off run. Rows 27 to 34 are
the findings and their repairs; each row names the run behind its figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - With the starter off and both tanks seeded 17 degrees from in phase,
       the cores pulled into phase at the top of the range (band 0, vtune 0)
       at tt, ss_cold and ff_hot and stayed there at full swing: no
       quadrature at all. Every bench started from the starter's placement,
       so no row saw it.
     - high
     - A 4 nH choke between the transformer's centre tap and the tail
       mirror, and the mirror at 1:46 (4.6 mA), so that the common-mode
       current at twice the frequency finds no path and the cores no
       longer run voltage-limited; the 3.9 nH tank (row 29) lowers the tank
       impedance as well (note qvco_core-in-phase-state, with the runs that
       decided it). The model's coupling is fitted at vtune 0, 0.6 and
       1.2 V in each band.
     - Rows ``mode_unique_top`` and ``mode_unique_bottom`` (bench
       ``inphase``) at every CI corner. In the CI run of 6908dab the lag
       ended 0.103, 0.124 and 0.243 degrees from quadrature at the top of
       the range (tt, ss_cold, ff_hot) and 0.008, 0.532 and 0.036 degrees
       at the bottom. ``make crossings`` at 61fc7cc ran the bench at
       every crossing: at most 0.257 degrees; at 73e1eaf (doc/crossings.md),
       with the 5-degree seed read settled at 150 ns, at most 0.222
       degrees.
   * - 28
     - The start order held only when iref rose within a nanosecond of
       start: 1 ns of lead lost it at ss_cold and ss 1.08 V 85 C, and so
       did a 200 ns iref ramp under a high start.
     - high
     - A tail switch at the foot of the mirror's resistor, held open until
       start rises with iref present and kept closed after start falls by a
       latch on an iref detector, and turned on through a weak driver so
       that the starter's ring reaches the tank band first; no new pin
       (note qvco_core-start-gate, which records the fast driver that lost
       the order at ss with iref settled 200 ns ahead).
     - Rows ``startup_order_iref_settled_top`` and
       ``startup_order_iref_settled_bottom`` at every CI corner: 89.86 to
       89.99 degrees in the CI run of 6908dab. doc/start-sequence.md
       (``make start-sequence`` at 61fc7cc, every corner and crossing,
       band 0 at vtune 0 and band 1 at vtune 1.2 V): 89.8 to 90.4 degrees
       with iref settled 200 ns ahead of start, 89.8 to 91.1 degrees with
       iref ramping over 200 ns under a high start.
   * - 29
     - The band top rested on the view that reads highest: Magic's merged
       netlist with pre_layout = 0 read 5 to 6% above the same netlist with
       pre_layout = 1, and coverage_high kept 1.5% at ff_hot and was missed
       at ff 1.32 V 85 C with wcs passives.
     - high
     - ``make views`` runs the core alone at its band ends on four views;
       the note extraction-views says which view the project believes. The
       tank is 3.9 nH and the band plates 13.38 um, which raise the top of
       the range at tt from 2.587 GHz (CI run of e043423) to 2.758 GHz
       (signoff sim of the tuning bench at dd537ba), about the 5 to 6%
       spread that the views showed.
     - Rows ``coverage_low`` and ``coverage_high`` at every CI corner:
       2.269 and 2.760 GHz at tt in the CI run of 6908dab. doc/views.md
       (``make views`` at 61fc7cc): coverage met in every view at tt and
       ff_hot, the least margin 1.22% (pre_layout = 1, ff_hot, band top),
       3.78% in the signed-off merged view. ``make crossings`` at 61fc7cc
       and again at 73e1eaf (doc/crossings.md): 1.7% of margin at the low end (2.341 GHz, ss with bcs passives).
   * - 30
     - CI ended after 6 s on a machine without gnuplot: the plot test
       needs it and .ci/run did not install it.
     - medium
     - .ci/run installs gnuplot-nox with tcl, make and patch.
     - ``.ci/run`` on a clean clone of 6908dab with an empty HOME, on a
       machine from which gnuplot-nox had been removed: exit 0 after
       1299 s, 208 tests passed and 0 failed, gnuplot-nox installed by
       .ci/run.
   * - 31
     - The phase-noise estimate was optimistic by construction: .noise at
       rest, varactor noise to ground, no flicker, shared bias noise
       counted as uncorrelated and halved, and an unloaded Q of 10.
     - medium
     - Measured sensitivities (five short transients), .noise at 1 MHz
       with flicker and the tail on, shared sources summed coherently, the
       loaded Q from an .ac run; the estimate prints what it leaves out
       (note phase-noise-estimate).
     - Stretch row ``phase_noise``: -112.52 dBc/Hz at tt in the CI run of
       6908dab. Known-answer tests in tests/phasenoise.test.
   * - 32
     - fixed_cap_oxide read 1.3335 V at ss 1.32 V -40 C with wcs passives.
     - medium
     - The fixed capacitors' gate divider at 0.70 vdd instead of 0.74 vdd.
     - Row ``fixed_cap_oxide`` at every CI corner: at most 1.206 V in the
       CI run of 6908dab. ``make crossings`` at 61fc7cc and at 73e1eaf
       (doc/crossings.md), which include the crossing that missed: at most
       1.257 V.
   * - 33
     - pair_oxide holds gate to bulk, which for an NMOS pair with its centre
       taps at vdd is vdd plus the swing whatever the sizing.
     - medium
     - Three attempts, each in its own note
       (qvco_core-pair-oxide-attempt-1 to -3); the row and its limit stay.
     - Row ``pair_oxide``, missed: 1.754 V at ff_hot, band 0, vtune 0 in
       the CI run of 6908dab, and 1.786 V at ss 1.32 V -40 C in ``make
       crossings`` at 61fc7cc and at 73e1eaf (doc/crossings.md); listed in signoff/pending with its best
       figure.
   * - 34
     - signoff/pending listed the 'on the schematic' wording of the
       whole-circuit rows as a fault of the tool, but each such bench does
       simulate the starter, buffers and pin inverters from their
       schematics, as signoff's spec-group note says.
     - low
     - The entry was taken off signoff/pending; the README's Results
       section says which view of the core each bench ran, read from each
       run folder's cells.spice.
     - README, Results.
   * - 35
     - Found while repairing rows 27 to 33: the spec group of
       signoff/fagilequad.toml took 3390 s in the CI run of eed649a, and
       its benches ran gear integration at a 5 ps step, which read a
       tuning point 0.13% below the finest step, as large as the 0.1%
       limit of tuning_held_point.
     - low
     - Trapezoidal integration with reltol 1e-4 in both signoff files
       (note time-step-check, a one-point table of method, reltol and
       step): 0.04% below the finest step and 23% less time.
     - CI run of 6908dab: spec group 1175 s, 1299 s of wall time and
       159.4 CPU-minutes on 8 cores, against 1357 s and 164.5
       CPU-minutes for a359a86.
   * - 36
     - The reference current moved alone to 120 uA: both tanks seeded near
       in phase stayed in phase at the top of the high band at tt and
       ff_hot, and a start-up at ff_hot slid off quadrature after the
       starter stopped. The tail follows iref at 1:46, and with more current
       the cores run voltage-limited.
     - high
     - Not fixed. Three attempts, each in its own note
       (qvco_core-iref-window-attempt-1 to -3): a centre-tap impedance, a
       current-mode amplitude loop, and a peak-detecting amplitude loop that
       held the in-phase bench at the CI corners but, on the start-up
       bench, stopped a core at ff_hot in band 1 at 80 uA; it is not built
       into the core.
     - Rows ``mode_unique_iref_high`` and ``startup_iref_high_*`` with
       their settled and tank-swing rows, missed at ff_hot (and
       mode_unique_iref_high at tt) in the CI run named in the README;
       ``make iref-window`` (doc/iref-window.md at the CI corners,
       doc/iref-window-crossings.md at the crossing corners); ``make
       crossings`` (doc/crossings.md) and ``make start-sequence`` at 80
       and 120 uA (doc/start-sequence-iref-ends.md), both run at 73e1eaf:
       the rows missed at ff_low_hot, the start order lost at ff_hot and
       ff_low_hot; listed in signoff/pending.
   * - 37
     - The reference current moved alone to 80 uA: at ss_cold one core
       took the tail current and the other stopped, or the pair did not
       lock, in band 1 and at the bottom of band 0; the start order was
       lost at band 1, vtune 1.2 V.
     - high
     - Not fixed; the same three attempts as row 36.
     - Rows ``mode_unique_iref_low`` and ``startup_iref_low_*`` with their
       settled and tank-swing rows, missed at ss_cold; ``make
       iref-window`` (both records of row 36); ``make crossings`` and
       ``make start-sequence`` at 80 uA at 73e1eaf (the oscillation
       stopped at ss_bcs; Q led at ss_cold and ss_high_cold with iref
       settled ahead of start); listed in signoff/pending.
   * - 38
     - iref stepped from 100 to 120 uA while running at band 0, vtune 0:
       the lag slid towards the in-phase state at ff_hot, and at tt it was
       still moving 90 ns after the step, where a lag read over one window
       would pass a 4 degree row.
     - high
     - Not fixed (row 36). Every new row is read once settled: the lag
       and each tank's swing must move less than 0.5 degrees and 2% over
       the last 20 ns.
     - Rows ``iref_step_up_*``, missed at ff_hot, and at ff_low_hot in
       ``make crossings`` at 73e1eaf (doc/crossings.md); the settled reads of
       scripts/lofigures.tcl and their known-answer tests
       (tests/lomeas.test, settled-*); listed in signoff/pending.
   * - 39
     - iref stepped from 100 to 80 uA while running at band 1, vtune
       1.2 V: at ss_cold one core died, while the buffers, which square
       up a small tank, could still read near 90 degrees at the loads.
     - high
     - Not fixed (row 37). Every new row reads both tanks at least 0.8 V
       pk-pk as well as the lag.
     - Rows ``iref_step_down_*``, missed at ss_cold, and at ss_bcs and
       ss_high_cold in ``make crossings`` at 73e1eaf (doc/crossings.md);
       the tank-swing read
       and its tests (settled-dead-tank, startup-tank-lost); listed in
       signoff/pending.
   * - 40
     - The in-phase seed of 20 degrees lay outside the basin of a weakly
       stable in-phase state, and the bench read one 12 ns window at
       100 ns, so a state near the edge passed.
     - medium
     - The in-phase bench seeds 5 degrees from in phase and runs 150 ns;
       its rows read the last 20 ns, settled, with both tanks swinging.
     - Rows ``mode_unique_top`` and ``mode_unique_bottom`` with their
       ``_settled``, ``_swing_settled`` and ``_tank_swing`` rows at every
       corner, met in the CI run named in the README.
   * - 41
     - pair_oxide can never be met: gate to bulk is vdd plus the swing,
       whatever the sizing. While the gate is that high the channel is
       inverted and screens the bulk, so the oxide sees gate to source and
       gate to drain, which no row held.
     - medium
     - pair_oxide carries ``out_of_reach`` with its three attempts in
       signoff/fagilequad.toml; gate to source and gate to drain get their
       own rows at 1.32 V, at every corner and at both iref ends.
     - Rows ``pair_gate_source``, ``pair_gate_drain``,
       ``pair_gate_source_iref_high`` and ``_low``,
       ``pair_gate_drain_iref_high`` and ``_low``; pair_oxide stays in
       signoff/pending as unmet.
   * - 42
     - Found while probing an amplitude loop: a pMOS of 100 um in four
       fingers gave a third of its current at ss_cold; the kit's lv MOS
       models clamp fingers wider than about 10 um without a warning.
     - medium
     - Every device keeps its fingers at 10 um or less (note
       kit-wide-finger-clamp); the probes were run again with 5 um fingers.
     - Note kit-wide-finger-clamp; no row. The netlists of the three cells,
       read device by device, have at most 7.5 um a finger (the tail
       switch).
   * - 43
     - CI took 2043 s of wall time and 254.3 CPU-minutes on 8 cores in the
       run of 406585d, over the 30 minutes aimed at: the tuning bench and
       the model bench each ran the same fourteen tuning points on the
       transistors at every corner.
     - low
     - Within one signoff run the first of the two benches to reach a
       corner runs the points and the other copies their logs and
       waveforms, keyed by the md5 sum of the decks' inputs with comment
       lines left out (note ci-time-shared-tuning-points).
     - Tests share-* in tests/tuning.test; ``signoff sim`` of the tuning
       and model benches at tt on d872f10 read the same figures as
       without sharing. CI run of 16111fb: 1807 s and 220.0 CPU-minutes,
       7 s over the 30 minutes; CI run of fba60b3, the same rows: 1489 s
       and 183.0 CPU-minutes.
   * - 44
     - Mismatch at ss_cold, band 1, vtune 1.2 V: one core took most of the
       shared tail current, and Q lagged I by 24 degrees.
     - high
     - 45 ohm rsil per core, bypassed by 2.7 pF (note
       qvco_core-tail-share).
     - Rows ``startup_mismatch_*``, five seeds.
   * - 45
     - The README and the datasheet misled on power-down time and what it
       leaves on, tuning sense below 0.2 V, the start hold after a late iref,
       and tank inductor matching.
     - medium
     - Worded in both documents.
     - No bench; documents only.
   * - 46
     - Each band capacitor's metal5 plate stood 0.22 um off the fixed
       capacitor's plate, where rules M5.e and M5.f ask 0.24 and 0.6 um;
       neither signoff's DRC nor the kit's KLayout deck reported it.
     - medium
     - The band plate is placed 0.6 um off the fixed plate (note
       qvco_core-layout-generator-traps).
     - No check of the project; a KLayout script run by hand finds no
       metal2 to metal5 space under either rule. CI run of d92da70.
