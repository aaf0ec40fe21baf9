# starter: cross-coupled tank sensing too slow at ss

Four self-biased tri-state inverters were added beside the ring, each coupled from one tank node through 19 fF and driving a node of the other tank through 19 fF (qp from ip, qn from in, ip from qn, in from qp). At zero delay this current adds gain to the I-leads-Q rotation and damping to the other one, at the tank's own frequency.

At ss_hot the path from the I tank to the Q kick had a gain of only 0.7 at 2.68 GHz with about 90 degrees of lag (startup, ss_hot, band 0, vtune 0, schematic, demodulated at the tank frequency), set by the inverter's transconductance against its own 19 fF load at 1.08 V. The injected current was then almost purely reactive, and the start order was lost to the 3 mV seed (270.1 degrees), where the same ring without the sensing inverters held it. The inverters were removed.
