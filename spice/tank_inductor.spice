* centre-tapped differential tank inductor, lumped, Q = 10 at 2.45 GHz
* p, n: tank ends; ct: centre tap, returned to the supply

.subckt tank_inductor p n ct
* halves of 3.9 nH / (2 x 1.5) with k = 0.5 give 3.9 nH between p and n
* 3.9 nH rather than 4 nH keeps the top of the high band above 2.52 GHz on
* the merged netlist with pre_layout = 1 at ff_hot (doc/views.md)
lp p mp 1.3n
ln mn n 1.3n
kpn lp ln 0.5

* 2 pi 2.45 GHz x 3.9 nH / 10 = 6.00 ohm, split over the halves
rp mp ct 3.002
rn ct mn 3.002
.ends tank_inductor
