# tuning bench: points kept at 40 ns

The tuning points were to be shortened from 40 ns (starter pulse 1 to 21 ns, read 28 to 40 ns) to 25 ns (pulse 0.5 to 10.5 ns, read 13 to 25 ns). Run as fourteen separate points at tt on the schematic before the gate resistor change, the short points read 0.06 to 0.35% higher than the 40 ns points, most at vtune 0.4 V, and the Kvco ratio of band 0 rose from 1.55 to 1.75. They had not settled.

A fresh point starts with every bias node at its operating point. As the swing builds, the nonlinear varactors pump charge into their gates, and the gate levels relax back through the gate resistors and the bias nodes behind them. A 100 ns run at vtune 0.4 V, band 0, tt (candidate netlist of the kept design before the follower was doubled) read 2.6062, 2.6043, 2.6033, 2.6026, 2.6022 and 2.6019 GHz in 8 ns windows from 30 to 80 ns. With vga, vgb and the fixed capacitor bias replaced by ideal sources in the same run, the frequency still fell from 2.6038 to 2.6016 GHz, so the gate resistors themselves take part. Halving the gate resistors (2 and 3 kohm) and doubling the follower brought the reading at 30 ns to 0.12% above its final value, from 0.17%. The tuning bench at tt now prints settle_ppm = 492, the largest change of frequency between the two halves of a 12 ns read window, at vtune 0.4 V. The points therefore stay at 40 ns, and their frequencies carry up to about 0.1% of residual settling. The held point (own row tuning_held_point) compares a fresh point with one reached 90 ns after a step and reads 0.0065% at tt (signoff sim of the held bench, schematic).

## Time step

One point (vtune 0.6 V, tt, both bands, 40 ns) was run with a maximum step of 5, 2.5 and 1.25 ps. Band 0 read 2.5258, 2.5284 and 2.5297 GHz, band 1 2.3920, 2.3944 and 2.3954 GHz. Each halving moves the frequency up by half as much as the last (0.10%, then 0.05%), so the error is first order in the step, and 5 ps reads about 0.2% low. The trapezoidal method gave 2.5285 GHz at 5 ps and 2.5297 GHz at 2.5 ps, no better. A step at which halving moves no frequency by more than 0.02% would be about 0.6 ps, eight times the cost of 5 ps, so the benches stay at 5 ps. The offset is nearly the same at every point, so it moves coverage by about 5 MHz and leaves the Kvco ratio and the band overlap almost unchanged.
