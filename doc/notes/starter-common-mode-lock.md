# starter: ring locked in a common-mode state

With tri-state inverters of 0.8/1.6 um and stage latches of 0.15/0.3 um, the ring ran for about one period after start rose. It then stopped with ring1p and ring1n both high and ring2p and ring2n both low.

The single-ended path ring1p, ring2p, ring1n, ring2n, back to ring1p contains four inversions, so it has a latched state of its own. The stage latches are the only element that makes this state unstable. A latch that is much weaker than the tri-state inverter cannot pull the two nodes of a stage apart, and the common-mode state holds.

The latch width was swept at tt from a forced common-mode start. A latch of 0.36 times the tri-state width stayed locked, 0.43 escaped, and 1.5 stalled the ring in its normal mode. The latch is set to 0.6 times the tri-state width (0.72/1.44 um against 1.2/2.4 um). From the common-mode state the ring recovers at tt, ss_cold and ff_hot.

The sweeping ring of the present cut has enables three times the input width, and its latches draw their current through the enables of the stage that drives the same node. A stronger stage holds the common-mode state more firmly, so the latch was swept again from the forced common-mode start of the starter_alone bench at all seven corners and crossings (schematic). At 0.5 times the input width the ring stayed locked at tt, ss_cold and ff_hot, at 0.55 it stayed locked at five of the seven, and at 0.6 it escaped at all seven. The latch is set to 0.65 (0.78/1.56 um against 1.2/2.4 um), which escapes at all seven and costs 4% of full speed at ss_hot against 0.6.
