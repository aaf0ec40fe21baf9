# qvco_core: the in-phase state

Seeded 17 degrees from in phase with the starter off, the first drawn core pulled into phase at band 0, vtune 0 at tt, ss_cold and ss 85 C and stayed there at full swing. The starter's placement at 90 degrees is stable as well, so every bench that starts from the starter missed it.

## Cause

The in-phase state needs the common-mode current at twice the frequency to leave the common-source nodes. The tail transformer's centre tap went straight to the drain of the 500 um tail mirror, whose capacitance gave that current a path, and the state held wherever the cores ran voltage-limited: at high tank impedance (the top of the range, a larger inductor) and at high tail current. The position of the tail resonance did not decide it.

## Runs that decided it

Each run is the in-phase seed deck (15 uA for 2 ns into each tank, Q lagging I by 20 degrees, start low, iref on), on the merged extracted core of a359a86 with the lumped parts changed in the deck and a 4.0 nH tank, read as the lag of the tank voltages over 85 to 100 ns. A tail current of 80 or 90 uA stands for a smaller mirror, since the mirror is 1:50.

| Change at band 0, vtune 0 | Corner | Lag (deg) |
|---|---|---|
| none (1.5 nH transformer, k = 0.5) | tt | 359.9 |
| transformer 0.6, 0.8, 1.0, 1.2 or 2.5 nH, or k = 0.2 or 0.8 | tt | 359.7 to 359.9 |
| 100 pF on vtune, vga, vgb and capbias or vdd, or no starter | tt | 359.9 |
| 5 pF from the tail node to vss, or 12 to 100 ohm with 5 pF | tt, ff_hot | 359.9 |
| mirror split onto si and sq, centre tap open | tt, ss_cold, ff_hot | 359.9 |
| 5 nH choke in the centre-tap feed, Q 10 | tt, ss_cold | 89.8, 90.0 |
| 5 nH choke | ff_hot | 3.3 |
| 10 nH choke, Q 30 or Q 3 | ff_hot | 0.7, 89.8 |
| tail current 70 uA, no choke | tt, ss_cold, ff_hot | 89.8, 89.6, 89.9 |
| tail current 70 uA, no choke | ss 85 C | 359.6 |
| tail current 140 uA, no choke | ff_hot | 360.0 |
| tail current 80 uA, 5 nH choke | all eight corners and crossings | 89.9 to 90.0 |
| tail current 90 uA, 4 nH choke | ff_hot, ff_wcs, ss_hot | 89.8, 89.9, 90.0 |
| tail current 92 uA, 4 nH choke, 3.9 nH tank | ff_hot, ff_wcs | 89.7, 89.8 |
| the same at band 1, vtune 1.2 V | ss_cold, ss_hot | 90.0, 90.0 |

A choke or a lower current alone leaves a corner in phase. Together they make the state unstable everywhere, but the current cannot fall far: at band 1, vtune 1.2 V and ss_cold, 80 uA held the quadrature mode at 99.0 degrees, 90 uA at 90.2 and 100 uA at 90.0.

## Fix

The centre tap is fed through a 4 nH choke (lumped, Q 10 at 4.9 GHz), and the tail mirror is 1:46, 4.6 mA at 100 uA of iref. The 3.9 nH tank that centres the bands lowers the tank impedance as well. The mode_unique rows hold the result at both band ends at every CI corner; `make crossings` carries the in-phase bench to the crossings.

## On the final core

With the start gate in the core the in-phase bench holds the core's run latch set (`.ic` through the operating point), since the tail is off while start is low. signoff sim of the in-phase bench at tt on dd537ba (extracted core): the lag ended 0.093 degrees from quadrature at band 0, vtune 0 and 0.010 degrees at band 1, vtune 1.2 V. The rows mode_unique_top and mode_unique_bottom run at every CI corner; `make crossings` includes the bench but was not run on this core.
