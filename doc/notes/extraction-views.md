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

`make views` ran the core alone at the four band ends at tt and ff_hot on each view, at a359a86 with the working tree's uncommitted changes, none of them in the core, its inductors or its tail network at the time. Its record, Frequency across extraction views, holds every point. At tt, band 0, vtune 0 V:

| View | What differs from the merged view | Frequency |
|---|---|---|
| Merged (signs off) | | 2.5821 GHz |
| Schematic | no wiring, pre_layout = 1, the schematic's own finger counts | 2.5563 GHz |
| Magic per finger | the fringe of ng single fingers | 2.4659 GHz |
| Merged with pre_layout = 1 | overlap and charge length restored | 2.4312 GHz |

The views spread by 4.9 to 6.2% over the eight points. The merged netlist reads highest everywhere, and the merged netlist with pre_layout = 1 lowest.

## The view the project believes

The merged netlist with pre_layout = 1 is taken as the best estimate of the drawn core's frequency. Magic does not extract the overlap and fringe that pre_layout = 0 removes, so the signed-off view lacks a fifth to a quarter of each varactor's capacitance and reads high. With pre_layout = 1 the allowance is back, and only the metal-beside-poly part of Magic's coupling can be counted twice, so this estimate errs a little low. The signed-off view is the upper bound of the frequency.

The per-finger view is not believed. It holds the same wiring and the same pre_layout as the merged one, and its extra capacitance comes only from the model's cfrw convention applied to single fingers, whereas the merged devices carry the finger count that was drawn.

Coverage must therefore hold in every view. In the record the low end keeps 8.9 to 14.2% of margin in every view at both corners, but the high end (band 0, vtune 0 V) misses 2.52 GHz in the believed view by 3.53% at tt and 4.71% at ff_hot, and keeps only 0.87% at ff_hot in the signed-off view. Note that ff_hot reads below tt at the top of the range in every view.
