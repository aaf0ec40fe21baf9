* centre-tapped tail transformer, lumped, Q = 10 at 4.9 GHz
* a, b: the two common-source nodes; ct: centre tap, fed by the tail mirror

.subckt tail_transformer a b ct
* halves of 1.5 nH / (2 x 1.5) with k = 0.5 give 1.5 nH between a and b
* 1.5 nH rather than 2 nH: the source capacitance of the 60 um pairs and
* the drawn core's wiring pull a larger tail below the second harmonic of
* the high band
la a ma 0.5n
lb mb b 0.5n
kab la lb 0.5

* 2 pi 4.9 GHz x 1.5 nH / 10 = 4.62 ohm, split over the halves
ra ma ct 2.309
rb ct mb 2.309
.ends tail_transformer
