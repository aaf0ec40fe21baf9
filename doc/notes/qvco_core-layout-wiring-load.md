# qvco_core layout: wiring load above the estimate

The first extraction of the drawn core (signoff extract on signoff/core.toml, capacitance only) put 79 fF on each tank node, 70 fF on si and sq and 118 fF on tail, where the top level had estimated 15 fF on each tank node and 10 fF on the other three. Most of it came from the finger structure. The generator puts via1 and a metal2 column on every source and drain strip, so each drain column ran 0.31 um from two source columns over the whole finger, and ip alone saw 28.4 fF to si. In the tail mirror the same coupling gave 77 fF from tail to ntail.

The strips now carry metal1 only over the channel and drop to metal2 through a via1 just below the diffusion. A 0.6 um gap was also left between the two gate buses of each pair, because the tank sees their coupling twice over. In the extraction of the committed layout this gives:

| Net | Total | Largest parts |
|---|---|---|
| ip, qp | 67.1 fF | 24.0 to vss, 18.3 to si or sq, 10.6 to in or qn, 12.8 to the bottom plates of its own capacitors |
| in, qn | 67.6 fF | as ip, with 0.5 fF more from the bus order of the pair |
| si | 49.0 fF | 18.3 to ip, 17.9 to in, 10.7 to vss |
| sq | 49.9 fF | as si, with 0.9 fF more to vss from its topvia1 onto the tail capacitor's bottom plate |
| tail | 79.6 fF | 43.4 to ntail, 15.9 to vss, 10.5 to iref |

The I and Q halves extract exactly equal. About 20 fF of the 24 fF from each tank node to vss is Magic's fringe from the edges of the mim top plates to the substrate, counted as if the bottom plate were not below them. A lone 20 um mim reads 2.8 fF from its top plate to the substrate, and still 2.5 fF with its bottom plate grown by 1.4 um, so the plates were left at the generator's size. The drain to source coupling inside the fingers is real and is the price of the 60 um pairs and the 500 um mirror.

With the extracted core in the whole circuit (lo at tt, band 1, vtune 0.6 V, with the top level's 15 fF estimates still in place) the quadrature error read 0.027 degrees. The halves must stay equal to within a few fF, though. On the schematic, 20 fF added to qp alone raised the quadrature error at the same point to 3.97 degrees.

On the core alone (core_alone at tt, with 70 fF per node standing in for buffer, starter and wires) the extracted core ran at 2.329 GHz against 2.378 GHz on the schematic, 2.1% lower. Part of that difference comes from the way the fingers are extracted, described in qvco_core-layout-extracted-fingers.md.
