# Extraction views: which frequency the project believes

The frequency that signs off is simulated on Magic's netlist of the drawn core with its parallel fingers merged. Magic writes every MOS device with pre_layout = 0. In the PDK's lv MOS parameters that shortens the overlap length lov (by 9 nm on the nMOS and 8.85 nm on the pMOS) and the charge length dlq (by 20 nm and 30 nm), which takes the gate's overlap and fringe allowance out of the device so that the extractor can put it back. The outer fringe cfrw does not depend on pre_layout on these devices (2e-16 F on the nMOS, 1e-16 F on the pMOS), but it is divided by ng. The PSP model scales cfrw by the finger width and multiplies it by the finger count, so a device drawn with ng fingers carries 1/ng of the fringe of the same width split into single-finger devices.

## What Magic puts back

The PDK's Magic extraction rules hold no capacitance between poly and diffusion. The only coupling that Magic writes between a gate and its own channel net is poly over the well or substrate beside the gate, and metal over or beside the poly. The table sets it against what the model adds to each tank device, from an ac run of the devices alone at 2.4 GHz at tt (ngspice on the PDK's tt lv MOS models, one deck outside the project, gate capacitance with drain, source and bulk on one DC source).

| Device (as merged) | Bias | pre_layout = 0 | pre_layout = 1 | Single fingers, pre_layout = 0 | Magic, gate to channel net |
|---|---|---|---|---|---|
| Varactor section A, 522/0.3 um, ng = 174 | gate 0 V, well 0 V | 515 fF | 691 fF | 619 fF | 82.9 fF |
| Varactor section A | gate 0.45 V, well 1.2 V | 1544 fF | 1878 fF | 1648 fF | 82.9 fF |
| Varactor section B, 183/0.3 um, ng = 61 | gate 0.6 V, well 0 V | 235 fF | 300 fF | 271 fF | 29.8 fF |
| Varactor section B | gate 0.6 V, well 1.2 V | 519 fF | 633 fF | 555 fF | 29.8 fF |
| Fixed capacitor, 163.9/0.5 um, ng = 55 | gate 0.89 V, channel 0 V | 916 fF | 1000 fF | 980 fF | 51.1 fF |
| Band switch, 50/0.13 um, ng = 20 | gate 1.2 V, channel 0 V | 54.9 fF | 80.8 fF | 73.8 fF | 2.7 fF (gate to drain) |

pre_layout = 1 adds 65 to 334 fF to each varactor section and 84 fF to each fixed capacitor, against 30 to 83 fF of Magic's coupling on the same nets. That coupling is poly over the field and metal over the poly, not the gate's overlap on its own diffusion, so at most part of it stands for what pre_layout = 0 takes out. The single-finger column exceeds the merged one by exactly 2 cfrw W (1 - 1/ng) with W in um, for example 104 fF on section A.

## The four views

`make views` ran the core alone at the four band ends at tt and ff_hot on each view, at commit 61fc7cc (3.9 nH tank, 13.38 um band plates, tail choke and start gate, the final core). Its record, Frequency across extraction views, holds every point. At tt, band 0, vtune 0 V:

| View | What differs from the merged view | Frequency |
|---|---|---|
| Merged (signs off) | | 2.7410 GHz |
| Schematic | no wiring, pre_layout = 1, the schematic's own finger counts | 2.7126 GHz |
| Magic per finger | the fringe of ng single fingers | 2.6125 GHz |
| Merged with pre_layout = 1 | overlap and charge length restored | 2.5753 GHz |

The views spread by 4.8 to 6.4% over the eight points. The merged netlist reads highest everywhere, and the merged netlist with pre_layout = 1 lowest. The run before, at a359a86 with the 4.4 nH tank, read 2.5821 GHz merged and 2.4312 GHz with pre_layout = 1 at the same point, and spread by 4.9 to 6.2%.

## The view the project believes

The merged netlist with pre_layout = 1 is taken as the best estimate of the drawn core's frequency. Magic does not extract the overlap and fringe that pre_layout = 0 removes, so the signed-off view lacks a fifth to a quarter of each varactor's capacitance and reads high. With pre_layout = 1 the allowance is back, and only the metal-beside-poly part of Magic's coupling can be counted twice, so this estimate errs a little low. The signed-off view is the upper bound of the frequency.

The per-finger view is not believed. It holds the same wiring and the same pre_layout as the merged one, and its extra capacitance comes only from the model's cfrw convention applied to single fingers, whereas the merged devices carry the finger count that was drawn.

Coverage must therefore hold in every view. At a359a86 the high end (band 0, vtune 0 V) missed 2.52 GHz in the believed view by 3.53% at tt and 4.71% at ff_hot. The bands were then centred on the spread: the 3.9 nH tank and the 13.38 um band plates raise the top of the range by about 6% and keep the bottom of the low band below 2.38 GHz. In the run of 61fc7cc coverage is met in every view at both corners: the least margin is 1.22% at the high end at ff_hot in the believed view (2.5508 GHz), and 3.78% at the low end at ff_hot in the signed-off view (2.2901 GHz against 2.38 GHz). ff_hot still reads below tt at the top of the range in every view. In the run of 53ed3be, with each core's degeneration drawn, the least margins are 1.60% at the high end at ff_hot in the believed view (2.5603 GHz) and 3.59% at the low end at ff_hot in the signed-off view (2.2945 GHz). The whole circuit in the signed-off view keeps at least 1.7% at every corner and crossing (coverage_low 2.341 GHz at ss_bcs, make crossings at 61fc7cc), and the views were run at tt and ff_hot only.
