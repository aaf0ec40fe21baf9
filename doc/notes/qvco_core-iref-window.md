# qvco_core: the reference current window

The core of c4e4eb0 mirrors iref into the tail at 1:46, so the tail current follows iref one for one, and the core works only inside a narrow band of tail current. With more current the cores run voltage-limited and the in-phase state is stable again, first at the top of the high band (band 0, vtune 0). With less current the pair does not hold together at the bottom of the range at ss_cold: one core takes the tail current and the other stops, or the lag wanders.

## Runs that show it

The in-phase bench (both tanks seeded 5 degrees from in phase, starter off, 150 ns) and the start-up bench on the merged extracted core of c4e4eb0, by `signoff sim`, with only iref moved. The lag is that of Q behind I at the loads over the last 20 ns; the swing is the smaller tank's differential swing.

| Bench, point | Corner | iref | Lag (deg) | Smaller tank (V pk-pk) |
|---|---|---|---|---|
| in-phase, band 0, vtune 0 | tt | 100 uA | 89.90 | 1.85 |
| in-phase, band 0, vtune 0 | tt | 120 uA | 359.83 | 2.07 |
| in-phase, band 1, vtune 1.2 | tt | 80 uA | 91.30, still moving 0.44 deg over 20 ns | 1.24 |
| in-phase, band 0, vtune 0 | ff_hot | 120 uA | 360.0 | 2.07 |
| start-up, band 0, vtune 0 | ff_hot | 120 uA | 96.51 over 78 to 90 ns, moving 6.84 deg over 20 ns | 2.01 |
| in-phase, band 1, vtune 1.2 | ss_cold | 80 uA | 313.7 (43.7 from quadrature) | 0.29 |
| start-up, band 1, vtune 1.2 | ss_cold | 80 uA | not locked: I at 2.226 GHz, Q at 2.250 GHz | |
| start-up, band 1, vtune 1.2 | ff_hot | 80 uA | 269.99: Q leads | 1.32 |

The rows tt at 100 uA and every row at 120 and 80 uA come from the in-phase seed and start-up runs of the CI run of 406585d; the in-phase lags at 100 and 120 uA at tt and at 120 uA at ff_hot read the same there as in the earlier `signoff sim` probes of the same core. doc/iref-window.md gives all four band ends at the three CI corners.

In tail current the window is about 4.5 to 4.8 mA at ff_hot and ss_cold together. The probes behind the attempts below read the ff_hot in-phase state at 5 mA and more, tt in phase at 5.5 mA, and one core lost at ss_cold at 4.2 mA and less.

## Attempts

- Attempt 1, a resonant or lossy impedance at the transformer's centre tap (qvco_core-iref-window-attempt-1.md): no change at ff_hot.
- Attempt 2, a current-mode amplitude loop with a limit on each core's detector (qvco_core-iref-window-attempt-2.md): ss_cold held at 80 uA, ff_hot and tt still in phase at 120 uA.
- Attempt 3, a peak-detecting amplitude loop in which the weaker core sets the tail (qvco_core-iref-window-attempt-3.md): every probe point held quadrature and both cores at 80 and 120 uA, and the in-phase bench held at its twelve points at the CI corners; on the start-up bench at the CI corners it stopped a core at ff_hot, band 1, vtune 1.2 V at 80 uA, slowed the start there at 100 uA to 75 ns, and settled slower than the bench reads. It is not drawn or built into the core.

## After the degeneration

The failure at 80 uA at ss_cold was the same loop that lost a core under mismatch at 100 uA (note qvco_core-tail-share): a core that draws more swings more and draws more still. With each core's sources on a 45 ohm rsil bypassed by 2.7 pF (53ed3be), `make iref-window` at the CI corners (doc/iref-window.md, on c2ce3a0 with documents uncommitted) held the in-phase seed and the start-up at 80 uA at every band end and corner but one, with the smaller tank at 1.14 V or more; the rows at 80 uA at ss_cold, the start-up at 120 uA at ff_hot and the step to 80 uA now hold. What remains does not come from the split: the in-phase state at 120 uA at the top of the high band at tt and ff_hot, Q leading after a start at 80 uA at ff_hot in band 1 at vtune 1.2 V, and the lag still moving after a step to 120 uA at ff_hot. At the crossing corners the core stays off at 80 uA at ss with bcs passives, where the start gate's iref detector does not trip (doc/crossings.md at 53ed3be).

The rows not met stand in signoff/pending with their figures.
