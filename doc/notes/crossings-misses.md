# Crossings: band top at ff_wcs and fixed capacitor oxide at ss_high_cold

Outcome: the tank is now 3.9 nH with 13.38 um band plates, the fixed capacitors' gate divider 0.70 vdd, and the tail has a choke and a start gate. `make crossings` on that core (doc/crossings.md, commit 61fc7cc, extracted core) met both rows at every crossing: coverage_high reads 2.661 GHz at ff_wcs against 2.52 GHz (5.6% of margin), and fixed_cap_oxide 1.257 V at ss_high_cold against 1.32 V. The least margin of coverage_low at the crossings is 1.7% (2.341 GHz at ss_bcs against 2.38 GHz). Both cases are off signoff/pending. The record of the first run follows.

The first run of `make crossings` on the drawn core (commit 8e1fb0a, extracted core, starter and buffers from their schematics; doc/crossings.md now holds the run of 61fc7cc) met every row at every crossing but two, besides pair_oxide, which is missed at the three sign-off corners too.

## Band top at ff with wcs passives

coverage_high reads 2.4954 GHz at ff_wcs (ff, 1.32 V, 85 C, wcs passives) against the 2.52 GHz limit, while the other four crossings read 2.58 to 2.68 GHz. wcs raises the MIM capacitance, which is about a third of each tank, so the fast devices no longer make up for it at vtune 0. The bottom of the range has room: coverage_low reads at most 2.2191 GHz (ss_bcs) against 2.38 GHz.

The cause of the low top is the change to a 4.4 nH tank (note qvco_core-extracted-band-top), which lowered every frequency by about 5% to keep the top of the high band inside the second-harmonic lock of the tail. The bottom has about 7% of room, so the range as a whole could move up, but the top then comes back towards the tail resonance: with 4.25 nH and the 1.5 nH tail transformer (signoff sim on a configuration outside the project, extracted core), the quadrature error at band 0, vtune 0 rose to 3.77 degrees at ff_hot against the 4 degree row. A mend therefore needs both: less tank capacitance at vtune 0 (a smaller fixed MOS capacitor branch, which changes the layout) and a tail resonance raised with it (a smaller tail transformer), with the bottom of the low band checked for lock. It is not made in this issue, and the case stands in signoff/pending.

## Fixed capacitor gate at ss with 1.32 V and -40 C

fixed_cap_oxide reads 1.3335 V at ss_high_cold (ss, 1.32 V, -40 C, wcs passives), band 0, vtune 1.2 V, against the 1.32 V row, and at most 1.284 V at the three sign-off corners (ff_hot, sign-off run of `.ci/run` on a clean clone of 8e1fb0a). The gates of the fixed MOS capacitors sit at 0.74 vdd from a divider, so at 1.32 V they start from 0.98 V, and the row holds only while the share of the tank swing that reaches them stays under 0.34 V; at ff_hot, also at 1.32 V, it stays under that. A bias that follows vdd less than in proportion, with the trough above threshold at ss 1.08 V -40 C, would mend it; that is a change in the core's bias and its layout and is not made in this issue. The case stands in signoff/pending.
