# qvco_core: the drawn core loses quadrature at the top of the high band

The merged extracted core runs about 3.4% above the schematic with its estimated wire loads, mostly from pre_layout = 0 on the extracted devices (see qvco_core-layout-extracted-fingers.md). With the 4 nH tank and 1.6 nH tail transformer, that moved the top of the high band (band 0, vtune 0) to a second harmonic above the tail resonance, the weakest point already recorded in qvco_core-quadrature-lock.md. The start-up bench on the extracted core with the fixed-frequency starter then settled in phase at ss_cold, band 0, vtune 0 (lag 360 degrees), and the sign-off run of `.ci/run` on commit bc5ec9c read startup_order 359.8 degrees there, quadrature 179.9 degrees at ss_cold, band 0, vtune 0.6 V, and band_toggle_order 270.0 degrees at ss_cold, band 0 (all extracted).

Two causes stacked. The fixed-frequency ring ran about 1 GHz below the tank at ss, so its kicks reached the two tanks nearly in phase once the cores grew, and the tail's antiphase pull was weakest at the band top. With the swept starter of starter-ring-sweep.md (netlisted outside the project and run with signoff sim on a configuration outside the project), the same start-up point, seed included, read 89.7 degrees.

The tank change alone did not mend it: bc5ec9c already had the 4.4 nH tank and 1.5 nH tail with the fixed-frequency starter, and its sign-off run is the failing one above. The fix is the swept starter together with the tank raised from 4 to 4.4 nH and the tail transformer lowered from 1.6 to 1.5 nH, which moves the band top about 5% lower and the tail resonance about 3% higher by the square roots of the inductances. Tried on the extracted core at the same points, with signoff sim on configurations outside the project, quadrature error at band 0, vtune 0 after start: 0.37 degrees at tt and 1.25 degrees at ff_hot with 4.4 nH, 3.77 degrees at ff_hot with 4.25 nH, which was dropped for its small margin against the 4 degree row. In the sign-off run of `.ci/run` on a clean clone of 8e1fb0a (extracted core, swept starter), startup_order reads 89.62 to 89.99 degrees, quadrature_extremes at most 0.38 degrees and band_toggle_order 89.95 to 89.99 degrees at tt, ss_cold and ff_hot.
