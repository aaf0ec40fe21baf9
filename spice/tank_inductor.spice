* centre-tapped differential tank inductor, lumped, Q = 10 at 2.45 GHz
* p, n: tank ends; ct: centre tap, returned to the supply

.subckt tank_inductor p n ct
* halves of 4.4 nH / (2 x 1.5) with k = 0.5 give 4.4 nH between p and n
* 4.4 nH rather than 4 nH keeps the top of the high band inside the
* second-harmonic lock of the drawn core at ss_cold
lp p mp 1.4667n
ln mn n 1.4667n
kpn lp ln 0.5

* 2 pi 2.45 GHz x 4.4 nH / 10 = 6.77 ohm, split over the halves
rp mp ct 3.387
rn ct mn 3.387
.ends tank_inductor
