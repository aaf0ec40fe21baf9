# Time-step check: trapezoidal integration for the whole-circuit benches

The CI run of eed649a took 3390 s for the spec group of signoff/fagilequad.toml, over the 30 minutes that CI aims at on 8 cores. Every bench ran with `method=gear reltol=1e-4` and 5 ps steps, a choice that no run had checked.

One tuning point (band 1, vtune 0.6 V, tt, extracted core, the held bench's fresh deck of commit ddbebcd, 50 ns, frequency over 25 periods from 38 ns) was run by hand with ngspice 45, four runs side by side on an idle 8-core machine:

| Method | reltol | Step | Frequency (GHz) | Against the finest | Time (s) |
|---|---|---|---|---|---|
| gear | 1e-4 | 5 ps | 2.44024 | -0.13% | 46 |
| gear | 3e-4 | 5 ps | 2.43860 | -0.20% | 45 |
| gear | 1e-3 | 5 ps | 2.43793 | -0.22% | 27 |
| gear | 1e-4 | 10 ps | 2.43986 | -0.14% | 48 |
| gear | 1e-5 | 5 ps | 2.44289 | -0.02% | 111 |
| gear | 1e-4 | 2 ps | 2.44271 | -0.03% | 82 |
| gear | 1e-3 | 2 ps | 2.44271 | -0.03% | 73 |
| trap | 1e-4 | 5 ps | 2.44242 | -0.04% | 35 |
| trap | 1e-3 | 5 ps | 2.44216 | -0.05% | 35 |
| trap | 1e-4 | 10 ps | 2.44163 | -0.07% | 38 |
| trap | 1e-3 | 10 ps | 2.43829 | -0.21% | 20 |
| trap | 1e-5 | 2 ps | 2.44339 | (finest) | 84 |

Cause: gear damps and lags an oscillation by an amount that grows with the step; at 5 ps, 1/80 of a period, it read the frequency 0.13% low, as large as the 0.1% limit of tuning_held_point (which compares two runs, so most of it cancels there). Trapezoidal integration keeps the amplitude and reads within 0.04% of the finest run at 5 ps.

Fix: both configurations in signoff/ run `method=trap reltol=1e-4` at 5 ps, 23% less time than gear for one point, and closer to the converged figure. signoff sim at tt on the working tree of ddbebcd with trap: tuning_held_point 0.0451% (gear: 0.0446%), mode_unique_top and mode_unique_bottom 0.103 and 0.008 degrees (gear, dd537ba: 0.093 and 0.010). The starter's own bench keeps its gear line, since its rows read edges, not frequency.
