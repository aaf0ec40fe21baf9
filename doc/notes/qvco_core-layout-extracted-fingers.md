# qvco_core layout: every finger extracted as a device

Magic extracts each finger as its own transistor, so the extracted core holds 1068 MOS instances where the schematic has 26. On core_alone at tt the extracted core took 363 s against 8.8 s for the schematic, and the three corners of signoff/core.toml took 12.5 minutes of wall time on two cores. The lo bench of the whole circuit with the extracted core took 14.9 minutes for one point at tt, against about 70 s on the schematic, and every bench of signoff/fagilequad.toml will slow down in the same way once the core's layout key is set there.

The split also moves the frequency. The kit's model divides the outer fringe capacitance (cfrw) by ng, so a finger extracted with ng = 1 carries the fringe of a whole device. Sixty 3.5 um fingers of the lower varactor read 247 fF at 2.4 GHz, against 206 fF for the same pmos as one device with ng = 60 (an ac run at tt outside the project, gate at 0.41 V, well at 0.6 V, both with pre_layout = 0). Magic also sets pre_layout = 0, which drops the model's allowance for overlap and gate length that the schematic gets.

A netlist with parallel fingers merged into one device each (ng the finger count, width and junction areas summed, pre_layout = 0) was tried outside the project. It ran core_alone at tt in 47 s and read 2.408 GHz, against 2.329 GHz for Magic's netlist and 2.378 GHz for the schematic. Whether signoff should simulate such a netlist (its extracted key) is not decided, and the merged netlist has not been through signoff's match.
