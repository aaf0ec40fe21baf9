# qvco_core: one core took the tail current under mismatch

## Failure

The start-up bench with the kit's mismatch models, five fixed seeds, at ss_cold, band 1, vtune 1.2 V with iref settled at 100 uA and read over the last 12 and 20 ns of 300 ns, lost the order with three seeds on the merged extracted core of 5beaf97 (signoff sim of the start-up bench, 2026-12-25): the lag of Q behind I read 108.15, 23.53, 37.36, 89.36 and 41.45 degrees for seeds 1 to 5, and the smaller tank 0.939 V with seed 2. Every row without mismatch passed there, and the mismatch row runs at tt and vtune 0.6 V only.

## Cause

The two cores share one tail current through the transformer's centre tap, and the halves of the transformer are a few ohms at DC, so only the pairs divide the current. A core that draws more current swings more, and a pair with a larger swing draws more current at the same common-source voltage. Near the bottom of the low band at ss_cold, where the tank impedance is lowest and the current's margin over what keeps a core running is smallest, that loop gain reaches one, and the equal split is no longer stable: mismatch only picks which core wins. Without mismatch the halves carried 2.282 and 2.277 mA there (ngspice on the run's own deck without the mismatch sections, 80 to 100 ns). The same point at iref 80 uA had lost a core without any mismatch (the reference current window rows).

## Runs that decided it

Each run is `signoff sim` of a probe configuration on the merged extracted core of 5beaf97, with the change appended to a copy of its netlist (ideal R and C unless the line says otherwise), the start-up bench with five mismatch seeds at ss_cold, band 1, vtune 1.2 V, iref settled, 300 ns; the in-phase seed at ff_hot, band 0, vtune 0 (the top of the range, where more tail current brings the in-phase state back) and at ss_cold, band 1, vtune 1.2 V with iref at 80 uA, both without mismatch, 150 ns.

| Change | Worst quadrature error of five seeds (deg) | In-phase seed, ff_hot, top (lag, deg) | In-phase seed, ss_cold, 80 uA (lag, deg) |
|---|---|---|---|
| none | 66.47, and 52.64 and 48.55, Q lagging less than 45 deg | not run | 313.7, a tank at 0.29 V (CI run of fba60b3) |
| iref 110 uA | 6.06 | not run | not run |
| 20 ohm between each pair's sources and si or sq, 20 pF across it | 5.78 | not run | 90.07 |
| 40 ohm, 20 pF | 5.15 | not run | 90.00 |
| 30 ohm, 2, 4 or 8 pF | 7.70, 6.32, 5.69 | 89.86, 89.86, 89.87 | not run |
| 45 ohm, 2.7 pF | 6.36 | 89.87 | 89.99 |
| 60 ohm, 2 pF | 6.58 | 89.88 | 89.99 |
| 45 or 60 ohm, 1.35 pF | 8.25, 7.79 | 89.87, 89.88 | 89.99, 89.98 |
| 30 ohm from vdd to each tank's centre tap, 10 pF to vss | 7.26 | 89.43, the lag still moving 0.39 deg over 20 ns | 90.05 |

More tail current alone holds the split, but only in proportion to how far iref sits above the point where the split breaks, and the same current in band 0 is what brings the in-phase state back at ff_hot. A resistor in each core's DC path holds the split at any current: a core that takes more than its share lifts its own source. It must be bypassed at twice the frequency, where the super-harmonic coupling flows, and the bypass sets how much of the coupling survives (the quadrature error under mismatch falls from 8.3 to 5.2 degrees as it grows). At the tank centre taps instead of the sources, the in-phase seed settled more slowly at ff_hot.

## Fix

Each pair's sources now meet on their own node (si_pair, sq_pair), joined to si or sq through a 45 ohm rsil (5 by 31 um, 104 mV at 2.3 mA) with two 30 um MIM units (2.7 pF) across it. The rsil lies over the pair and a MIM unit sits on either side of it, so the core grew 16 um at its top edge, to 41399 um2. The tail capacitor, the transformer and the choke are unchanged. The start-up bench reads the pairs' gate-to-source voltage at si_pair and sq_pair.

## Figures

The spec group of `signoff run signoff/fagilequad.toml` on the netlists of 53ed3be (extracted core; the start-up rows under mismatch then ran on the start-up bench itself, with the same deck and conditions):

- The rows under mismatch met at every seed: the lag read 93.56, 83.78, 88.63, 88.84 and 85.65 degrees for seeds 1 to 5, start-up to 0.8 V within 21.73 ns, the smaller tank at least 1.416 V, the lag and the swings moving at most 0.005 degrees and 0.01% over the last 20 ns.
- With seed 2 the transformer halves carried 2.247 and 2.268 mA over 270 to 300 ns, against 1.435 and 3.066 mA on the core of 5beaf97 (ngspice on each run's own deck with the two currents measured).
- Every row met before at iref 100 uA is still met at every corner; pair_oxide reads 1.750 V (out of reach). The in-phase seed at the top of the range ended 0.08 degrees from quadrature at ff_hot (0.18 before), the worst mismatch seed at tt read 4.50 degrees against the limit of 8 (3.43 before; 4.37 in the CI run of bb05c6e, with the same circuits, a difference whose cause was not traced), power at tt 10.48 mW (10.59), chirp_linearity at most 1.552 (1.496), and the phase-noise estimate -112.40 dBc/Hz (-112.52).
- The rows at iref 80 uA at ss_cold, the start-up at 120 uA at ff_hot and the step from 100 to 80 uA now hold: the same loop had stopped a core there at 80 uA. The in-phase state at 120 uA at the top of the high band (tt and ff_hot), Q leading after a start at 80 uA at ff_hot, and the lag still moving 0.61 degrees after a step to 120 uA at ff_hot remain, listed in signoff/pending.
- signoff run of signoff/core.toml: DRC and LVS clean, core_quadrature at most 0.030 degrees, the planted spine fault caught, area 41399 um2.
