# qvco_core: quadrature lost at the top of the high band

With a 0.43 pF tail capacitor across si and sq, both cores locked at 90 degrees in the low band but not in the high band. There the lag of Q behind I drifted from 95 to about 140 degrees within 30 ns, and at vtune 0 it went to 175 degrees (second harmonics in phase). The small-signal tail resonance was at 4.59 GHz, below the second harmonic of the high band (4.9 to 5.3 GHz), and in oscillation the pairs add more source capacitance, so the tail resonance sits lower still. A capacitor from tail to vss made it worse, because it lowers the common-mode impedance the in-phase mode sees.

The fix was to cut the tail capacitor to a 6 um square (about 55 fF) and lower the tail transformer from 2 nH to 1.6 nH. Moving to 60 um pairs for loop gain had added enough source capacitance that a 2 nH tail was only neutrally stable at 2.62 GHz (lag creeping past 91 degrees). With 1.6 nH the lag settles back to 90 degrees from 4.56 to 5.25 GHz at the second harmonic. The top of the high band is still the weakest point (90.17 degrees after 100 ns at tt).
