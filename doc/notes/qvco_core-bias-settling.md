# qvco_core: capacitor biases that waited for iref

The first whole-circuit runs read the low range about 0.5 GHz high (2.67 GHz at vtune 0.6 V in the lo bench, 2.98 GHz in the noise bench), while the core on its own bench sat near 2.40 GHz.

The gate bias of the fixed MOS capacitors and the varactor gate levels were fed from mirrors of iref. The benches apply iref together with start, so that the cores rest unbiased, and in that sequence those nodes started from zero. The MOS capacitor gates charge through 45 kohm into about 1.6 pF, about 70 ns, so the fixed capacitors were still depleted while the frequency was read. The core's own bench had iref from the start and never saw it.

The capacitor biases are now fed from vdd: a resistor divider sets the MOS capacitor gates, and the threshold replica for the upper varactor level sinks its current through an NMOS device gated from the lower divider tap. They are settled at rest, before start and iref rise. The core then draws about 0.1 mA at rest at tt (operating point with iref off, core alone).
