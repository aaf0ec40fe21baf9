# qvco_core reference current window, attempt 2: a current-mode amplitude loop

The tail mirror's gate was moved from the iref pin to a new diode at node nbias, fed by a pMOS copy of iref at twice its value. Four nMOS detectors, their gates AC-coupled from the tank nodes through cap_cmim and biased from a replica diode, took current out of nbias as the swing grew, so the tail current fell at large swings. Each core's pair of detectors had a limit in its sources (an nMOS at a fixed multiple of the replica current), so that one core swinging alone could not satisfy the loop, and the loop kept enough current for a stopped core to regrow. The detector pulled nothing from the iref pin, so the start gate's detector kept seeing iref alone.

Each run is a probe configuration on the merged extracted core of c4e4eb0 with the loop appended to the netlist, the same lines on the schematic, by `signoff sim`. In-phase: seed 5 degrees, starter off, 150 ns. Start-up: from rest against the wrong-order seed, 150 ns. The lag and the tank swings are read over the last 10 ns, the tail current through the choke.

| Variant | ff_hot 120 uA, in-phase, band 0 vtune 0 | tt 100 uA, in-phase, band 0 vtune 0 | ss_cold 80 uA, start-up, band 1 vtune 1.2 | ss_cold 80 uA, start-up, band 1 vtune 0 |
|---|---|---|---|---|
| limit 0.7 iref a core, 4 um detectors, 74 fF coupling | 360.0 deg, 2.25 V, 6.4 mA | not run | 130 deg and moving, tanks 1.77 and 1.09 V, 4.6 mA | 90.0 deg, 1.57 V, 4.3 mA |
| limit 0.5 iref a core | 360.0 deg, 2.54 V, 7.3 mA | not run | 90.0 deg, 1.65 V, 5.1 mA | 89.9 deg, 1.78 V, 5.0 mA |
| 12 um detectors on their own bias, limit 0.7 iref | 360.0 deg, 2.2 V, 6.2 mA | not run | 38.7 deg, tanks 1.0 and 1.82 V | 90.0 deg, 1.55 V |
| 12 um detectors, 216 fF coupling, limit 0.55 iref | 360.0 deg, 2.29 V, 6.6 mA | 359.7 deg, 2.02 V, 5.6 mA | 90.0 deg, 1.53 V, 4.7 mA | not run |
| 20 um detectors, 216 fF coupling, limit 0.55 iref | 360.0 deg, 2.24 V, 6.4 mA | 6.4 deg and moving, 1.98 V, 5.5 mA | 90.1 deg, 1.51 V, 4.7 mA | not run |

The limit does its part at ss_cold: with 0.5 to 0.55 iref a core, every ss_cold point at 80 uA locked with about 5 mA of tail current. The detection is too weak and its set point too loose to cut the tail at ff_hot, where the swing reached 2.2 to 2.5 V before the detectors took enough current, and the larger detectors that cut harder at ss_cold pushed tt into phase at 100 uA. A square-law detector biased from a replica sets the swing from the replica's overdrive, which moves with corner as much as the window allows, and its gain from swing to tail current is a few at most, far from what the 4.5 to 4.8 mA window needs. The loop was not kept.

The first probes of this loop were void: their pMOS mirror and limiter devices had fingers 15 to 70 um wide, which the kit's lv MOS models clamp (a 100 um pMOS with four fingers gave 36 uA where 163 uA were due at ss_cold, see kit-wide-finger-clamp.md). The table holds only runs with fingers of 5 um or less.
