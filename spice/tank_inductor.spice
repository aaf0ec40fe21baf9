* centre-tapped differential tank inductor, lumped, Q = 10 at 2.45 GHz
* p, n: tank ends; ct: centre tap, returned to the supply

.subckt tank_inductor p n ct
* halves of 4 nH / (2 x 1.5) with k = 0.5 give 4 nH between p and n
lp p mp 1.333n
ln mn n 1.333n
kpn lp ln 0.5

* 2 pi 2.45 GHz x 4 nH / 10 = 6.16 ohm, split over the halves
rp mp ct 3.08
rn ct mn 3.08
.ends tank_inductor
