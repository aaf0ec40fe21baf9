# model: one drive point for every vtune read up to 0.53% off

The first model bench drove each tank of the core at one swing and one frequency for all seven vtune points of a band: the swing at which the fitted conductance of the core and its loads balances the inductor's loss at vtune 0.6 V, and the frequency of that point. `signoff sim signoff/fagilequad.toml model --corner tt` (extracted core, working tree after commit 31d579d) read freq_error_pct = 0.52976, worst in band 0 at vtune 0.2 V (model 2.5870 GHz, transistors 2.5734 GHz). The model read high between vtune 0.2 and 0.4 V and low at the ends, where the transistors oscillate up to 6% away from the drive frequency and at a few per cent more or less swing.

The varactor's large-signal capacitance depends on the swing and, through its gate network, a little on the frequency, and both are steepest in the low part of the range. The bench now runs the seven points twice: the first pass at the band's swing and frequency gives each point its own resonance and, from its own conductance, its own swing, and the second pass drives each point there. The fit takes the second pass. Run on the same tt header and cells with a scratch script (block simulations and the model only, compared with the tuning points of the CI run of f894b23), the worst point read 0.209% (band 0, vtune 0.8 V), against the 0.5% aimed for, and the CI run of e043423 then read 0.2098% at tt, 0.3183% at ss_cold and 0.1319% at ff_hot. The second pass adds fourteen core-only block runs of 30 ns, about 10 s each.
