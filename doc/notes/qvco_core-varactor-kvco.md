# qvco_core: varactor sections and Kvco ratio

Splitting the varactor into two sections with gate biases 0.3 V apart did not flatten Kvco. The large-signal inversion step of one AC-coupled section (10u/0.3u pMOS, Cc = 2 Cv max, 0.5 V tank swing) is only about 0.4 V wide and sits at vtune = Vg + 0.45 V, so two bells 0.3 V apart add to a single peak. A model built from one section's large-signal C gave a Kvco ratio near 2 for that split.

Sections biased above about 0.5 V failed in a second way. At low vtune their gate is far enough above the well to accumulate, so C rises again and the frequency at vtune 0 came out below the one at 0.2 V. Every section gate must stay below about vtune + 0.3 V at the bottom of the range.

The lowest section therefore has its gate at vss, and its step cannot be centred below about 0.45 V of vtune. The 0.2 to 0.4 V step of Kvco only sees the lower flank of that step. In the transistor runs this leaves the ratio at 1.60 (band 1) and 1.81 (band 0) at tt, with sections at 0 and 0.6 V. Giving the lowest section a smaller Cc (Cc = Cv) narrowed its step and raised the ratio to about 2. The 0.6 V level is taken from a vdd/2 rhigh divider instead of a pMOS threshold replica. With the lowest gate fixed at vss, a tracking upper level would move the two sections about 0.2 V apart at ss_cold. The divider level moves with vdd only, so the two steps stay within about 0.06 V of each other.
