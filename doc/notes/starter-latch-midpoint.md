# starter: operating point at the latch midpoint

The first cut had no reset devices. With start low, the bench still drew 90 uA from the starter supply before start was ever raised.

Every stage latch of the starter is symmetric, and with the tri-state inverters disabled nothing favours either state. The DC solution found the midpoint of all four latches, with the ring nodes near 0.6 V and both devices of every latch inverter conducting. A noiseless transient never leaves that point. Every run that starts from the operating point would see the same.

A reset device now holds every ring node while start is low (an NMOS to vss on ring1p and ring2p, a PMOS to vdd on ring1n and ring2n). The reset state agrees with the latches, so no current flows. The devices are sized to override the latches when start falls mid-swing. In eight stop phases over one ring period the current returned to leakage at tt, ss_cold and ff_hot. The reset also makes every start follow the same path.

Since the stage latches draw their current through the stage enables, they are unpowered once start is low, and the reset devices alone hold the ring nodes. The current still returns to leakage in eight stop phases 50 ps apart at tt, ss_cold and ff_hot (starter_alone with the stop moved, schematic), and the held ring nodes keep the kick buffers at full logic levels.
