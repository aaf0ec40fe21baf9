# qvco_core: varactor sections and Kvco ratio

Splitting the varactor into two sections with gate biases 0.3 V apart did not flatten Kvco. The large-signal inversion step of one AC-coupled section (10u/0.3u pMOS, Cc = 2 Cv max, 0.5 V tank swing) is only about 0.4 V wide and sits at vtune = Vg + 0.45 V, so two bells 0.3 V apart add to a single peak. A model built from one section's large-signal C gave a Kvco ratio near 2 for that split.

Sections biased above about 0.5 V failed in a second way. At low vtune their gate is far enough above the well to accumulate, so C rises again and the frequency at vtune 0 came out below the one at 0.2 V. Every section gate must stay below about vtune + 0.3 V at the bottom of the range.

The lowest section therefore has its gate at vss, and its step cannot be centred below about 0.45 V of vtune. The 0.2 to 0.4 V step of Kvco only sees the lower flank of that step. In the transistor runs this leaves the ratio at 1.60 (band 1) and 1.81 (band 0) at tt, with sections at 0 and 0.6 V. Giving the lowest section a smaller Cc (Cc = Cv) narrowed its step and raised the ratio to about 2. The 0.6 V level is taken from a vdd/2 rhigh divider instead of a pMOS threshold replica. With the lowest gate fixed at vss, a tracking upper level would move the two sections about 0.2 V apart at ss_cold. The divider level moves with vdd only, so the two steps stay within about 0.06 V of each other.

## Attempts on the Kvco ratio

Each attempt was run on the tuning bench at tt on the schematic of the whole circuit (signoff sim, tuning bench), unless a corner is named. The limit is 1.8 in each band at every corner.

1. Sections at vss and 0.6 V from a vdd/2 divider, on the core bench: 1.60 (band 1) and 1.81 (band 0).
2. Both gate levels from pMOS threshold replicas, the low one at 0.10 V: 3.49. The low section accumulated at vtune 0, and the frequency rose from vtune 0 to 0.2 V.
3. Low level lowered to 0.04 V and both replicas made ten times stronger: 2.29.
4. Low section on vss, high level from the replica at 0.60 V: 1.82 at tt, 2.15 at ss_cold and 1.90 at ff_hot.
5. High replica level lowered, so that the upper section's accumulation edge falls on the lower section's inversion step: 1.77 at 0.51 V, 1.70 at 0.46 V, 1.61 at 0.41 V and 1.71 at 0.36 V. The 0.41 V level (RD1 of 5 um) is kept. In the sign-off run of commit beba59b it gives 1.62 at tt, 1.80 at ss_cold (1.798, inside the limit by a small margin) and 1.48 at ff_hot.
