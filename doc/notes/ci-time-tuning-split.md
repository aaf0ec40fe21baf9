# CI over 30 minutes on 8 cores: the tuning bench ran its 14 points in one process

`.ci/run` on a clean clone of 0c3654b with all 8 cores took 1955 s, over the 30 minutes that CI must keep to. In that run the spec group of signoff/fagilequad.toml took 1528 s, and its three tuning runs were the long pole: signoff starts benches in the order of the rows, so the tuning runs began at 422 s, after the lo, startup and mismatch runs, and took 688 to 1098 s each, 14 points of 40 ns in one ngspice process. The rest of the group had ended by 1148 s, so for the last 380 s only the three tuning runs were left on 8 cores.

The points cannot be shortened (doc/notes/tuning-point-settling.md). The tuning bench is now a command bench, scripts/tuning.tcl, that writes one deck a band from the corner's header, the cells that signoff supplies, the top level and the body benches/tuning_band.spice, and runs the two as single-threaded ngspice processes side by side; the figures come from the same reduction (lofigures.tcl tuning) of the same fourteen files. The same points, steps and windows are kept: `signoff sim signoff/fagilequad.toml tuning --corner tt` (held to two cores) gave f_min 2.15193 GHz, f_max 2.58667 GHz, overlap 198.474 MHz, Kvco ratio 1.50977 and settle 376.02 ppm, the same digits as the tuning run at tt of the clean-clone CI of 0c3654b, in 11.7 minutes of wall time and 21.3 CPU-minutes.

## Second attempt

The split alone did not bring CI within 30 minutes. `.ci/run` on a clean clone of f894b23 with all 8 cores took 2154 s and 247.1 CPU-minutes: with six tuning processes beside signoff's eight workers every run slowed, and the spec group took 1682 s. Three changes followed.

- The drawn core's extracted netlist held 54 nets of floating metal, each joined to the nets around it only by capacitors of a few aF, with signoff's 1e15 ohm to ground. They made every transient of the extracted core about 2.5 times slower than the schematic core (the lo bench at tt took 198 and 245 s against 81 s for a mismatch run of the same deck). scripts/merge_fingers.tcl now removes each such net by the star-mesh transform, which is exact for a node of capacitors, so the coupling that the metal carries stays between the nets around it. A scratch script that applies the same transform (and sums parallel capacitors, which the committed script leaves apart) gave a netlist on which a driven block simulation of the core read 0.92259 pF and -1.5841 mS per tank, against the same with the floating nets (5 ppm apart), in 7.9 s against 19.1 s. With the committed script, `signoff sim signoff/fagilequad.toml lo --corner tt` gave the same swing, quadrature error and power to every printed digit in 1 min 45 s on two cores.
- The oxide figures come from the startup runs, which have the same points (vtune 0 and 1.2 V, both bands), read over 50 to 80 ns, 8 ns after the starter stops. At tt and ff_hot, band 0, vtune 0, the startup bench read 1.21283 and 1.28385 V on the fixed capacitors, 1.00836 and 1.05807 V on the varactors and 1.67574 and 1.80033 V on the pairs, against 1.21294, 1.28406, 1.00782, 1.05764, 1.6763 and 1.80047 V from the oxide bench of the CI run of f894b23. The oxide bench and its twelve runs were removed.
- The planted fault starter_reversed is caught by starter_order on the starter_alone bench (three runs of 20 ns) in place of startup_order (twelve whole-circuit starts), since a fault reruns its row at every corner.

With the three changes, `.ci/run` on a clean clone of 31d579d with an empty HOME and all 8 cores took 1001 s of wall time and 116.4 CPU-minutes; the spec group of signoff/fagilequad.toml took 894 s and its fault 22 s, with the same verdicts as before.
