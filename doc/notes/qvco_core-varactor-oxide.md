# qvco_core: lower varactor section over its oxide rating

The oxide bench read 1.53 to 1.56 V between gate and well of the lower varactor section at vtune 1.2 V, against the project's 1.32 V row (sign-off run of commit beba59b, worst at ss_cold, band 0). The section had its gate on vss through 6.5 kohm and its well on vtune, so at the top of the range the oxide saw the whole 1.2 V of vtune plus about 0.33 V of gate swing.

With a fixed gate level, a section's gate-to-well voltage spans all 1.2 V of vtune. Keeping it within about plus or minus 1 V, swing included, puts every fixed level between about 0.25 and 0.9 V, and then no inversion step can sit below vtune 0.6 V, where the chirp's lower half needs one. A large-signal sweep of one AC-coupled 100/0.3 um section (gate swing from a 0.52 V tank, tt) showed the inversion step centred about 0.4 V above the gate level and about 2a + 0.2 V wide for a gate swing a.

The lower section's gate now follows vtune through an nMOS source follower (24/2 um, drain on vdd, 650 ohm rppd to vss, node vga). Below vtune 0.3 V the follower is off and vga sits at vss, so the section's step starts where it did. Above that vga rises with vtune less one Vgs, which compresses the section's gate-to-well voltage to about 0.78 V DC at vtune 1.2 V. The follower draws no current from vtune. The upper section's gate moved from the pMOS replica to 0.5 vdd from an rhigh divider.

## Attempts

Each attempt is a candidate netlist made from the schematic with the listed sizes, run as fourteen whole-circuit points (both bands, vtune 0 to 1.2 V, each 40 ns from its own operating point, as in the tuning bench) with signoff sim at tt. "Ratio" is the Kvco ratio of band 0 and band 1, "peak" the highest gate-to-well voltage of either section.

| # | Change | Ratio, band 0 / 1 | Peak |
|---|---|---|---|
| 1 | lower gate on a follower with a 54 kohm load and 4.7 pF on vga, 522/0.3 um with 2 x 21.8 um mim; upper 183/0.3 um, 2 x 26 um mim, gate at 0.54 vdd | 1.53 / not run | 0.99 V |
| 2 | upper gate at 0.50 vdd | 1.52 / 1.43 | 0.99 V |
| 3 | upper gate at 0.45 vdd | 1.54 / 1.47 | 1.01 V |
| 4 | as 2, follower ten times stronger (12/2 um, 1.3 kohm), no capacitor on vga | 1.44 / 1.38 | 1.00 V |
| 5 | as 4, lower coupling 2 x 26 um | 1.37 / 1.43 | 1.03 V |
| 6 | as 4 with both sections at 0.65 of their size | 1.73 / 1.43 | 1.02 V |
| 7 | as 5, fixed capacitor branch 0.72 of its size | 1.48 / 1.38 (ss_cold 1.49 / 1.46, ff_hot 1.51 / 1.47) | 1.05 V |
| 8 | as 7, fixed branch 0.88 of that again | 1.55 / 1.37 | 1.05 V |
| 9 | as 8, gate resistors 2 and 3 kohm instead of 4 and 5 | 1.44 / 1.40 | 1.05 V |
| 10 | as 9, follower 24/2 um into 650 ohm (kept) | 1.40 (tuning bench, worse band) | 1.05 V |

Attempt 1's 54 kohm load left vga with a 140 to 250 ns time constant through the gates' own capacitance, far above the 20 ns that the plan allows for the gate bias, so attempt 4 made the follower strong instead of decoupling vga. Attempt 6 re-centred the bands with less varactor, but the lower end of the tuning curve then flattened. Attempts 9 and 10 were taken for settling (see tuning-point-settling.md). In the kept design the oxide bench reads 1.05 V at tt (signoff sim of the oxide bench, vtune 1.2 V, band 0, schematic).
