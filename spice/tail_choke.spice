* tail choke, lumped, Q = 10 at 4.9 GHz
* centre: transformer centre tap; tail: drain of the tail mirror

.subckt tail_choke centre tail
* a 4 nH spiral, about the size of a tank inductor; it keeps the
* drain capacitance of the 460 um mirror off the centre tap at twice the
* frequency, so the in-phase state finds no common-mode path there
lchoke centre mid 4n

* 2 pi 4.9 GHz x 4 nH / 10 = 12.3 ohm, 57 mV at the 4.6 mA tail
rchoke mid tail 12.32
.ends tail_choke
