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
     - Bench ``tuning`` at ss_cold and ff_hot. The crossings with swapped
       passive corners are not run yet (listed in signoff/pending).
   * - 4
     - A Kvco ratio of 1.5 at tt reaches 1.8 once the C-V curve slides
       45 mV along vtune, which temperature and process alone do.
     - high
     - Varactor gate bias from a diode-connected pMOS threshold replica, so
       the curve follows |Vth|. The ratio is budgeted at 1.35 at tt.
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
     - Not built yet: the core has no layout. Listed in signoff/pending.
   * - 7
     - With iref present and start low, a real circuit starts from noise in
       either quadrature mode within about 10 ns, before start rises; the
       starter then cannot be relied on to reverse a full-swing mode.
       Transient simulation has no device noise, so a bench that raises
       start into a quiet circuit passes falsely.
     - high
     - iref is applied with start or after it, never before, so the cores
       stay unbiased at rest. The start-up bench raises iref with start and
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
       1.5 V between gate and well at vtune 1.2 V (row ``varactor_oxide``,
       listed in signoff/pending).
