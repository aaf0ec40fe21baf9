# starter: ring far below the tank at ss and 1.08 V

A crossing run of the start-up bench lost the start order in 3 of 16 starts, all with the bench's 3 mV seed: ss_hot at vtune 0 in both bands and ss_bcs at vtune 0 in band 0. Repeated on the previous cut, ss_hot read 270.5 degrees in band 0 and 270.0 degrees in band 1 (startup, ss_hot, vtune 0, schematic). The ring ran at 1.65 GHz there (starter_alone, ss_hot, schematic) against a tank near 2.68 GHz in band 0, and its kicks built only 19 mV pk-pk in the stand-in tank, against 182 mV at ff_low_hot.

A tank driven that far from its own frequency follows the drive. When the cores start to grow, the share of the drive that lies in the tank's own I-leads-Q rotation is small, and its size depends on where the beat between ring and tank stands at that moment. Demodulated at the tank frequency, the failing start at ss_hot, band 0, vtune 0 carried the two rotations at about the same size once growth began (about 10 mV each at 9 ns). I and Q then rose nearly in phase, and the tail coupling pulled them into whichever mode lay nearer, here the wrong one.

The enable gates of the tri-state ring now charge through 36 kohm of rppd, so that the ring starts slowly when start rises and speeds up over the next few nanoseconds. At tt and ff its first one or two periods fall near the tank frequency (1.98 and 2.84 GHz at tt, 2.35 and 3.45 GHz at ff_wcs) before it settles at 3.7 to 5.0 GHz. At ss it rises to 2.2 GHz within 4 ns and levels at 2.44 GHz (ss_hot). These figures come from the starter_alone deck with start held for 30 ns and the ring period logged (schematic). Either way the tanks get kicks at about their own period while the cores come up, wherever they lie in the band. To bring the ring up to the tank at ss, the ring was made faster: the enables are three times the input width, the stage latches draw their current through the same enables, and each kick buffer has a small first stage. starter_alone reads 2.37 GHz at ss_hot and 4.98 GHz at ff_hot, and a kick peak of 168 mV pk-pk in the stand-in tank at ss_hot and 91 mV at ff_hot (schematic). The load on each tank node with start low is unchanged at 16.6 fF at tt (ac at 2.45 GHz, schematic). The margin against the seed at every corner and crossing is recorded in doc/starter-margin.md.

The slow start of the ring costs tolerance to iref arriving early at ss. With iref 2 ns ahead of start, the present cut loses the order at ss_hot and ss_cold in band 0 at vtune 0 (it holds 1 ns at ss_hot), where the previous cut held it at 2 ns at ss_hot and at 4 ns at ss_cold (start_sequence, band 0, vtune 0, schematic). The sequence figures of the present cut are recorded in doc/start-sequence.md.

## Attempts

Each attempt was run on the start-up bench at ss_hot, on the schematic of the whole circuit, unless another corner is named. 10 mV and 30 mV are the seed_current settings of 50 and 150 uA.

1. An ideal four-phase source in place of the starter, an exploration deck that was not kept, at band 0 and vtune 0: a fixed drive beat a 10 mV seed from 2.0 to 4.0 GHz and lost it at 1.65 and 1.8 GHz. A drive swept linearly from 1.5 to 3.5 GHz beat a 30 mV seed at band 0, vtune 0 for sweep times from 1.5 to 12 ns, and at band 1, vtune 1.2 V for 6 and 12 ns, the two that were run there. This pointed to the sweep.
2. Coupling tripled to 57 fF, with a tri-stated last kick stage and a 23 fF MIM from the kick node to vss to keep the load with start low near 16.5 fF, on a ring of 1.78 GHz: lost a 10 mV seed at band 0, vtune 0 (269.3 degrees) and a 30 mV seed at all four points.
3. Cross-coupled tank sensing, described in starter-tank-sense.md: lost the 3 mV seed.
4. Sweep with the stage latches on the supply: the latches held the ring until the ramping enables overcame them, so the ring started at 1.8 GHz at ss_hot but near 3.7 GHz at ff_wcs, above the tank (starter_alone with the ring period logged, schematic). Fed through the stage enables, the latches scale with the ring, and its first period now falls at 2.35 GHz at ff_wcs and 1.46 GHz at ss_hot.
5. Ramp through 21 kohm (rppd of 40 um), with a latch of 0.6 times the input width: beat a 30 mV seed at every corner and crossing but ff_hot, where three of four points were lost (0.8 and 269.9 degrees in band 0, 270.0 degrees in band 1 at vtune 1.2 V). The faster ring there passed the tank within the first nanosecond. 36 kohm (70 um) holds all four points at ff_hot and ss_hot with the 30 mV seed.
