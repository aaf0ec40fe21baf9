# qvco_core reference current window, attempt 3: a peak-detecting amplitude loop

The loop of attempt 2 judged the sum of four square-law detectors. This one compares each core's peak with a reference, and the weaker core decides.

- A 1:1 copy of the iref diode feeds a pMOS mirror, from which every current of the block is taken, so with iref absent the tail has no current. The iref pin itself gives no current to the block, and the start gate's detector sees iref alone.
- The diode at nbias, a replica of the iref diode that drives the tail mirror's gate, is fed 1.4 iref.
- Each tank node is coupled through 18 fF into a small pMOS follower. The two followers of a core share a hold node (envi, envq) that rests at the negative peak.
- An nMOS pair with both hold nodes in parallel on one side compares the higher envelope (the weaker core) with an unsignalled replica follower. A long nMOS on the pair's output, with a 20 um by 10 um MOS capacitor as the dominant pole, steals up to 1.0 iref from nbias.
- The followers' gates sit one threshold up, and the reference gate at 0.08 vdd, so the set swing rises at ss_cold and falls at ff_hot.

The block adds about 0.3 mA at 100 uA of iref and loads each tank node with 18 fF in series with a 2 fF gate.

Each run is a probe configuration on the merged extracted core of c4e4eb0 with the block appended to the netlist and the tail mirror's gate moved to nbias (the same lines on the schematic), by `signoff sim`. The in-phase seed is 5 degrees with the starter off, and the start-up runs from rest against the wrong-order seed, both for 150 ns. The lag and the swings are read over the last 10 ns, and the tail current through the choke.

| Point | iref | Lag (deg) | Tanks (V pk-pk) | Tail (mA) |
|---|---|---|---|---|
| ff_hot, band 0, vtune 0, in-phase seed | 120 uA | 270.0 | 1.27, still falling (1.34 at 80 ns) | 3.03 |
| tt, band 0, vtune 0, in-phase seed | 100 uA | 90.0 | 1.41, settled | 3.22 |
| tt, band 0, vtune 0, in-phase seed | 120 uA | 270.0 | 1.51, settled | 3.49 |
| ss_cold, band 1, vtune 0, start-up | 80 uA | 89.9 | 1.69 | 4.64 |
| ss_cold, band 1, vtune 1.2, start-up | 80 uA | 90.0 | 1.65 | 5.06 |
| ss_cold, band 1, vtune 1.2, in-phase seed | 80 uA | 90.0 | 1.66, settled | 5.09 |

A lag of 270 degrees from the in-phase seed is the other quadrature mode, which the mode rows accept, since the starter is off there. Every probe point left the in-phase state and held both cores, which neither the plain mirror nor attempts 1 and 2 did. Two iref steps were run at 60 ns, before start-up had settled, so their figures mix the two:

- ff_hot, band 0, vtune 0, iref from 100 to 120 uA: the swing went from 1.14 to 1.27 V, with one overshoot of 6.6%. It stayed within 2% from 41 ns after the step, and the tail went from 2.7 to 3.1 mA.
- ss_cold, band 1, vtune 1.2 V, iref from 100 to 80 uA: the swing went from 1.37 to 1.66 V with no overshoot, within 2% after 26 to 32 ns.

The loop is not yet the product's. Its gain is low at ff_hot, where the swing still follows iref and falls slowly over the whole run. The set point was fitted to three corners by the vdd share of the reference, and is supply-sensitive. The probes did not cover the start-up at ff_hot, the other band ends, the crossings, the tuning curve, the model and the layout. A per-core differential detector would also ignore the common-mode swing that a stopped core keeps (0.34 V pk-pk in an earlier variant, read by single-ended followers as amplitude).

Earlier variants of the same structure:

| Variant | ff_hot, 120 uA, in-phase seed | tt, 100 uA, in-phase seed | ss_cold, 80 uA |
|---|---|---|---|
| 0.1 vdd on the followers' gates, a short steal device, limit 0.8 iref | 89.9 deg, 1.62 V, 4.15 mA | 90.0 deg, 1.47 V, 3.37 mA | 199 deg, the Q core stopped (1.88 and 0.63 V) |
| no vdd share, steal device 8 um by 2 um | 270 deg, 1.67 V, 4.32 mA | 270 deg, 1.45 V, 3.31 mA | in-phase seed wandering 94 to 131 deg |
| the vdd share on the reference gate | 270 deg, 1.66 V, 4.34 mA | 270 deg, 1.46 V, 3.34 mA | 90.0 deg, 1.55 V, 4.7 mA |
| the same with the limit at 1.0 iref | 90 deg, 1.24 V, 2.96 mA, drifting | one core sagging to 0.78 V | band 1 vtune 0: I core down to 0.5 V at 80 to 90 ns, then 90.7 deg |

The block as last run, with the reason for each size:

```
* iref copy, 1:1 with the iref diode and its degeneration
XMCP pfeed iref ncp vss sg13_lv_nmos w=10u l=0.5u ng=2
XRCP ncp vss vss rsil w=0.50e-6 l=56.97e-6 b=0
* 100 uA reference leg; 1.4 iref full-scale feed; 10 uA legs for the nmos and follower biases
XMPD pfeed pfeed vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
XMPF nbias pfeed vdd vdd sg13_lv_pmos w=56u l=0.5u ng=12
XMPN nbn pfeed vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XMPV vbe pfeed vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
* tail gate diode, a replica of the iref diode, so the tail is 46 times its current
XMB nbias nbias nbf vss sg13_lv_nmos w=10u l=0.5u ng=2
XRB nbf nbs vss rsil w=0.50e-6 l=56.97e-6 b=0
XMSRB nbs vdd vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1
* nmos bias: comparator tail 0.2 iref, steal limit 1.0 iref, long for matching
XMNB nbn nbn vss vss sg13_lv_nmos w=2u l=1u ng=1
XMNT ptail nbn vss vss sg13_lv_nmos w=4u l=1u ng=1
XMNL slim nbn vss vss sg13_lv_nmos w=20u l=1u ng=4
* follower gates one threshold up; the reference gate at 0.08 vdd through 625k and 54k
XMVB vbe vbe vss vss sg13_lv_nmos w=4.0u l=0.5u ng=1
XRVR vdd vbr vss rhigh w=0.5e-6 l=2.298e-04 b=0
XRVB vbr vss vss rhigh w=0.5e-6 l=1.985e-05 b=0
XRVT vge vbe vss rhigh w=0.5e-6 l=1.581e-05 b=0
XCVB vge vss cap_cmim w=10e-6 l=10e-6
XCVR vbr vss cap_cmim w=10e-6 l=10e-6
* reference follower, the same device, current and load as a peak follower
XMPR vref pfeed vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XMFR vss vbr vref vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XCFR vref vss cap_cmim w=10.0e-6 l=10.0e-6
* I core negative peak: 5 uA recharge, 150 fF hold, 18 fF coupling, 100k gate bias (1.8 ns)
XMPEi envi pfeed vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XCHi envi vss cap_cmim w=10.0e-6 l=10.0e-6
XCCip ip dgip cap_cmim w=3.5e-6 l=3.5e-6
XRGip vge dgip vss rhigh w=0.5e-6 l=3.676e-05 b=0
XMPKip vss dgip envi vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XCCin in dgin cap_cmim w=3.5e-6 l=3.5e-6
XRGin vge dgin vss rhigh w=0.5e-6 l=3.676e-05 b=0
XMPKin vss dgin envi vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
* Q core, the same
XMPEq envq pfeed vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XCHq envq vss cap_cmim w=10.0e-6 l=10.0e-6
XCCqp qp dgqp cap_cmim w=3.5e-6 l=3.5e-6
XRGqp vge dgqp vss rhigh w=0.5e-6 l=3.676e-05 b=0
XMPKqp vss dgqp envq vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XCCqn qn dgqn cap_cmim w=3.5e-6 l=3.5e-6
XRGqn vge dgqn vss rhigh w=0.5e-6 l=3.676e-05 b=0
XMPKqn vss dgqn envq vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
* comparator in weak inversion, long for offset; the higher envelope wins
XMAI va envi ptail vss sg13_lv_nmos w=8.0u l=1.0u ng=2
XMAQ va envq ptail vss sg13_lv_nmos w=8.0u l=1.0u ng=2
XMAR vb vref ptail vss sg13_lv_nmos w=16.0u l=1.0u ng=4
XMLB vb vb vdd vdd sg13_lv_pmos w=40.0u l=1.0u ng=8
XMLA va vb vdd vdd sg13_lv_pmos w=40.0u l=1.0u ng=8
* dominant pole, and a long steal device that stays off at the lowest va
XMCI vss va vss vss sg13_lv_nmos w=20.0u l=10u ng=4
XMST nbias va slim vss sg13_lv_nmos w=16.0u l=2.0u ng=4
```

## The same block on the project's in-phase and start-up benches at the CI corners

Run on 2026-12-25 with the working tree at 35e203a: the block above appended to the merged extracted core (build/extracted/qvco_core_merged.spice from `make extracted`) and to the core's schematic netlist, the tail mirror's gate moved to nbias in both, by `signoff sim` of a probe copy of signoff/fagilequad.toml that names those two netlists, `--corner tt,ss_cold,ff_hot`, benches inphase and startup, every row of each. The probe configuration and netlists lay in build/probe and are not committed. `--corner` moves every row to the three corners, so the row startup_order_slow_hot ran at 85 C with each corner's models and supply.

The in-phase bench held at all twelve points (the four rows' points at three corners): every lag ended within 0.41 degrees of 90 or 270, settled, with both tanks at 0.86 V or more; the smallest tank was ff_hot, band 1, vtune 1.2 at 80 uA (0.86 V, against 1.00 V at 100 uA there).

The start-up bench did not. Read from the run folders' post.log (last 12 ns for the lag, last 20 ns for the movements, of 80 ns, or 90 and 110 ns for the iref rows):

| Point | Corner | iref | Read |
|---|---|---|---|
| band 1, vtune 1.2 | ff_hot | 100 uA | 0.8 V reached at 75.0 ns, quadrature error 11.29 deg, smaller tank 0.71 V; the present core meets startup_time and quadrature_extremes here |
| band 1, vtune 1.2 | ff_hot | 80 uA | one tank at 0.043 V, lag 188.8 deg: a core stopped |
| band 1, vtune 1.2, iref 100 to 80 uA | ff_hot | | quadrature error 21.18 deg, smaller tank 0.51 V |
| band 0, vtune 0 | ss_cold | 120 uA | swing still moving 8.2% over the last 20 ns of 90 |
| band 0, vtune 0, 85 C | tt | 100 uA | smaller tank 0.56 V, quadrature error 11.30 deg, no start to 0.8 V |
| band 0 and 1, both vtune ends | tt, ss_cold | 100 uA | swings still moving 3 to 25% over 60 to 80 ns |

Cause, as far as these runs show it (no run isolated it): the set swing falls at ff_hot, as the reference gate's share of vdd and the followers' thresholds were fitted to make it, and with temperature (tt at 85 C above); in band 1 at vtune 1.2 V, where the tank impedance is lowest, the set point at ff_hot appears to lie below the swing at which the two cores share the tail, so the loop starves one core: the failure of the plain mirror at ss_cold moved to ff_hot. The swings still moving at 80 ns fit the dominant pole (a 20 um by 10 um MOS capacitor driven by weak-inversion currents); the loop's time constant was not measured. The block as probed is therefore not the fix. What it needs, from these runs: a set point that does not fall at ff_hot and with temperature (a swing reference from a replica of the detector rather than a share of vdd), a floor on the tail at the current that keeps both cores running in band 1, and a loop that settles within some 30 ns of the starter stopping, with its step overshoot held to the issue's 10%. None of these was built or run.
