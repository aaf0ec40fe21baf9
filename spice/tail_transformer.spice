* centre-tapped tail transformer, lumped, Q = 10 at 4.9 GHz
* a, b: the two common-source nodes; ct: centre tap, fed by the tail mirror

.subckt tail_transformer a b ct
* halves of 2 nH / (2 x 1.5) with k = 0.5 give 2 nH between a and b
la a ma 0.667n
lb mb b 0.667n
kab la lb 0.5

* 2 pi 4.9 GHz x 2 nH / 10 = 6.16 ohm, split over the halves
ra ma ct 3.08
rb ct mb 3.08
.ends tail_transformer
