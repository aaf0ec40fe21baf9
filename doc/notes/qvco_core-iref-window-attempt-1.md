# qvco_core reference current window, attempt 1: the centre-tap impedance

The in-phase state needs the common-mode current at twice the frequency to leave the common-source nodes, so a higher impedance at the transformer's centre tap, made resonant near 5 GHz or lossy, was tried in place of the plain 4 nH choke.

Each run is a probe configuration on the merged extracted core of c4e4eb0 with the choke changed in a copy of the periphery (ideal L, R and C in the probe only), by `signoff sim` at the point that fails first: the in-phase seed (5 degrees, starter off, 150 ns) at ff_hot, band 0, vtune 0 with iref 120 uA, and the start-up bench at ss_cold, band 1, with iref 80 uA. The lag is read at the loads over the last 10 ns.

| Centre tap | ff_hot, 120 uA, in-phase seed | ss_cold, 80 uA, start-up |
|---|---|---|
| 4 nH, with 0.26 pF and 370 ohm across it (4.9 GHz, Q about 3) | 360.0 deg | vtune 1.2: 90.1 deg; vtune 0: Q tank at 0.51 V, not locked |
| 4 nH, with 0.21 pF across it (5.5 GHz, Q 10) | 360.0 deg; the start-up from the starter drifts to 179.9 deg | vtune 1.2: 91.2 deg; vtune 0: Q tank at 0.58 V |
| 4 nH with 200, 100 or 50 ohm across it | 360.0 deg | not run |
| 6, 8, 10 or 16 nH, Q 10, some with 150 to 300 ohm across | 360.0 deg | not run |

No centre-tap network removed the in-phase state at ff_hot with 5.5 mA of tail current. The common-source nodes carry enough capacitance of their own (pair sources, the tail capacitor, wiring) to pass the common-mode current at twice the frequency whatever the choke, so the lever is the tail current, not the centre tap. Nothing was kept.
