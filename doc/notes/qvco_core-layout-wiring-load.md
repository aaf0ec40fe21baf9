# qvco_core layout: wiring load above the estimate

The first extraction of the drawn core (signoff extract on signoff/core.toml, capacitance only) put 79 fF on each tank node, 70 fF on si and sq and 118 fF on tail, where the top level had estimated 15 fF on each tank node and 10 fF on the other three. Most of it came from the finger structure. The generator puts via1 and a metal2 column on every source and drain strip, so each drain column ran 0.31 um from two source columns over the whole finger, and ip alone saw 28.4 fF to si. In the tail mirror the same coupling gave 77 fF from tail to ntail.

The strips now carry metal1 only over the channel and drop to metal2 through a via1 just below the diffusion. A 0.6 um gap was also left between the two gate buses of each pair, because the tank sees their coupling twice over.

The varactor sections of each tank column now span the column as two 26 um mim units side by side, over three rows of the lower section's pmos or one row of the upper one's. The fixed capacitor's four units sit on the outer side of the column's lowest row, beside the band capacitor, and reach the tank spine through TopMetal1 onto the band plate, so the spine ends at the band plate. The core is 277.2 by 114.0 um (31 609 um2). Extracted at commit 0c90935 (make extracted, capacitance only), the nets read:

| Net | Total | Largest parts |
|---|---|---|
| ip, qp | 63.97 fF | 19.8 to vss, 18.3 to si or sq, 10.1 to in or qn, 5.2 to the fixed capacitor's gate, 4.0 to each varactor gate |
| in | 64.46 fF | as ip, with 0.5 fF to capbias from the bias mims and their taps on its side of the centre |
| qn | 64.43 fF | as ip, with 0.4 fF more to vss from the bias mims and their taps on its side of the centre |
| si | 49.69 fF | 18.3 to ip, 18.1 to in, 11.0 to vss, 1.1 to tail |
| sq | 50.55 fF | as si, with 1.3 fF more to vss and 0.35 fF less to tail, because sq takes the tail capacitor's bottom plate |
| tail | 82.92 fF | 43.3 to ntail, 18.8 to vss, 10.5 to iref, 6.1 to nref |
| vga | 94.88 fF | 26.1 to vtune, 19.6 to vss, 15.5 to vgb, 8.7 to iref, 5.0 to each lower varactor gate |
| vgb | 103.63 fF | 27.1 to vtune, 26.4 to vss, 15.5 to vga, 9.3 to capbias, 5.4 to each upper varactor gate |

ip and qp extract exactly equal, and in and qn differ by 0.03 fF. The two bias mims over the mirror are not mirror images, because they hold different nets and sizes, and they load in and qn differently by up to 0.5 fF a net. Every net that they touch is an AC ground at the tank frequency, so only the totals count. si and sq differ by 0.86 fF, because one of them must take the tail capacitor's bottom plate. Part of the load from each tank node to vss is Magic's fringe from the edges of the mim top plates to the substrate, counted as if the bottom plate were not below them. A lone 20 um mim reads 2.8 fF from its top plate to the substrate, and still 2.5 fF with its bottom plate grown by 1.4 um, so the plates were left at the generator's size. The drain to source coupling inside the fingers is real and is the price of the 60 um pairs and the 500 um mirror.

The halves must stay equal to within a fraction of a fF. On the schematic, 20 fF added to qp alone raised the quadrature error at the lo bench's point (tt, band 1, vtune 0.6 V) to 3.97 degrees. With the merged extracted core in the whole circuit at that point, with the top level's 15 fF estimates still in place, the quadrature error read 0.017 degrees.
