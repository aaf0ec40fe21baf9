# qvco_core: the start order depended on when iref arrived

## Failure

doc/start-sequence.md at commit fa83a7f (extracted core, 3 mV wrong-order seed) lost the start order in band 0 at vtune 0 with iref only 1 ns ahead of start (267.0 degrees at ss_cold, 359.9 degrees at ss 1.08 V 85 C), and with iref ramping over 200 ns under a high start (268.1 and 179.5 degrees). The tail mirror followed iref directly, so the cores were biased and grew from whatever seed they held before the starter acted, or grew too slowly for the swept ring to set the mode (note starter-slow-iref-ramp). The start-up rows passed only because benches/fixture.spice raises iref in 100 ps together with start.

## Fix

The tail current is now gated inside the core, with no new pin:

- A tail switch msw (120/0.13 um, 16 fingers) sits at the foot of rtail, not in the mirror's gate, so the gate of mtail stays settled on iref and the tail turns on within a few nanoseconds of the gate. Its replica msr (2.6/0.13 um, always on) sits at the foot of rref and scales msw by the mirror's 1:46, so the two resistor feet see the same drop.
- A detector mdet mirrors the iref node into rdet; mokp sets ok once iref is near half its value (53 to 55 uA by the dc sweep recorded beside the devices, schematic, tt, ss_cold and ff_hot).
- A latch holds run = ok and (start or run). The tail switch follows run, so the tail stays off until start rises with iref present, and stays on after start falls. run comes up low at power-up (a weak pull-up beside a 2 um stack), so the operating point lands with the tail off.
- Removing iref drops ok after 50 to 100 ns (the schematic's figure for mokn and mokc), which resets the latch and turns the tail off: that is the power-down.

The same change set the fixed capacitors' gate divider to 0.70 vdd (note crossings-misses).

## Figures

- signoff sim of the startup bench at tt on the extracted core, commit dd537ba (the first cut, before the driver change below): the rows startup_order_iref_settled_top and startup_order_iref_settled_bottom (iref at 100 uA from time 0, start at 2 ns) read 89.889 and 89.991 degrees.
- The same run's startup_time reads 14.35 to 18.74 ns at tt, against 6.27 to 8.74 ns before the gate (CI run of e043423). A probe of the band 1, vtune 1.2 V deck (ngspice on the run's own deck, tt, one thread) shows why: with iref and start rising together at 2 ns, ok rises at 8.8 ns, tail_on at 11.1 ns and run at 12.1 ns, so the tail waits about 9 ns for the iref node to charge to the detector's threshold. The row's limit is 60 ns; with iref settled ahead of start, the wait is gone.
- make start-sequence at every corner and crossing: doc/start-sequence.md.

## Second failure: a tail that turned on too fast

The first cut drove the tail switch's gate from a 4 um inverter, 0.3 ns to turn on. `make start-sequence` on that cut (commit dd537ba, extracted core) held the order with iref 2 ns ahead of start and under a 200 ns ramp at every corner and crossing, but with iref settled 200 ns ahead it lost the order in band 0 at vtune 0 at ss_cold (269.8 degrees), ss 1.08 V 85 C (270.2) and ss with bcs passives (269.9). Every other corner held.

Cause: with iref settled, ok was already high, so the latch and the 0.3 ns driver turned the tail on in full almost as start rose, and at ss the cores grew before the starter's slow-starting ring had swept up to the tank band (note starter-ring-sweep). With iref 2 ns ahead, the detector was still tripping when start rose, which delayed the tail by a few nanoseconds, and the order held.

Fix: the pull-up of the tail switch's driver is a weak pMOS (0.5/1.6 um), so the switch's gate ramps and the tail follows some 10 ns after start; the pull-down stays strong, so power-down is fast. Probes on the failing decks (ngspice on the run's own decks with the driver changed in the extracted netlist, iref 200 ns ahead, band 0, vtune 0):

| Driver pull-up | Corner | tail_on at 0.5 V after start (ns) | Lag (deg) |
|---|---|---|---|
| 4/0.13 um (first cut) | ss_cold, ss 85 C | not probed; 0.3 ns is the schematic's figure for the driver | 269.8, 270.2 (make start-sequence) |
| 0.5/0.8 um | ss_cold | 5.9 | 89.8 |
| 0.5/0.8 um | ss 85 C | 7.9 | 89.9 |
| 0.5/1.6 um | ss_cold | 10.0 | 89.9 |
| 0.5/1.6 um | ss 85 C | 13.5 | 89.9 |

0.5/1.6 um was taken, the longer delay of the two that held. It lengthens start-up with iref rising together with start: startup_time reads 22.2 to 32.2 ns over tt, ss_cold and ff_hot (signoff sim of the startup bench at commit b3f0c05, extracted core), against the 60 ns limit; with iref settled ahead, 15.3 to 20.7 ns.

## A bench trap met on the way

A `.nodeset` of run and run_b was lost on the extracted core: the operating point needs dynamic gmin stepping, and the solution landed with the latch reset whatever the nodeset said (probe on the in-phase deck at tt). The in-phase bench therefore holds the latch with `.ic` through the operating point and lets it go at time 0, and the noise bench, whose `.noise` point `.ic` does not reach, holds run with a voltage source at vdd, which carries no current because the latch drives run to the same level.

signoff sim of the start_sequence bench on the final core (commit cebccac, extracted core, the configuration that make start-sequence writes), iref settled 200 ns ahead of start, band 0, vtune 0, at all eight corners and crossings, held the order at 89.19 to 90.05 degrees (ff_hot lowest), with the tanks at 0.8 V pk-pk 12.0 to 22.2 ns after start. The 200 ns iref ramp under a high start, band 0, vtune 0, held 89.18 to 90.01 degrees at the same eight corners (same bench and commit). `make start-sequence` on the final core (commit 61fc7cc, extracted core, recorded in the project's Start sequence record) then held the order at every corner and crossing in both bands: 89.8 to 90.4 degrees with iref settled 200 ns ahead of start, and 89.8 to 91.1 degrees under the 200 ns iref ramp, band 0 at vtune 0 and band 1 at vtune 1.2 V.
