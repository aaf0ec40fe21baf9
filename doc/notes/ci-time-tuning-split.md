# CI over 30 minutes on 8 cores: the tuning bench ran its 14 points in one process

`.ci/run` on a clean clone of 0c3654b with all 8 cores took 1955 s, over the 30 minutes that CI must keep to. In that run the spec group of signoff/fagilequad.toml took 1528 s, and its three tuning runs were the long pole: signoff starts benches in the order of the rows, so the tuning runs began at 422 s, after the lo, startup and mismatch runs, and took 688 to 1098 s each, 14 points of 40 ns in one ngspice process. The rest of the group had ended by 1148 s, so for the last 380 s only the three tuning runs were left on 8 cores.

The points cannot be shortened (doc/notes/tuning-point-settling.md). The tuning bench is now a command bench, scripts/tuning.tcl, that writes one deck a band from the corner's header, the cells that signoff supplies, the top level and the body benches/tuning_band.spice, and runs the two as single-threaded ngspice processes side by side; the figures come from the same reduction (lofigures.tcl tuning) of the same fourteen files. The same points, steps and windows are kept: `signoff sim signoff/fagilequad.toml tuning --corner tt` (held to two cores) gave f_min 2.15193 GHz, f_max 2.58667 GHz, overlap 198.474 MHz, Kvco ratio 1.50977 and settle 376.02 ppm, the same digits as the tuning run at tt of the clean-clone CI of 0c3654b, in 11.7 minutes of wall time and 21.3 CPU-minutes.
