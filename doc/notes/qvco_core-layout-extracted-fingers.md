# qvco_core layout: every finger extracted as a device

Magic extracts each finger as its own transistor, so the extracted core holds 1464 device lines, 1371 of them MOS fingers, where the schematic has 25 transistors. Simulated as it is, that netlist made core_alone 45 times slower than the schematic, and the whole-circuit benches could not have run on it in CI.

`make extracted` therefore asks signoff for Magic's own netlist (build/extracted/magic/qvco_core.spice) and merges it with scripts/merge_fingers.tcl into build/extracted/qvco_core_merged.spice, which signoff/core.toml names as the core's extracted netlist. Fingers with the same model, gate, bulk, length, finger width and other parameters, whose drain and source are the same two nets, become one device whose w, ng, junction areas and perimeters are the sums. A finger drawn the other way round adds its source area and perimeter to the merged device's drain, so that every junction stays on its own net. Every other line, capacitors, resistors and lone devices included, is written as extracted. The 1371 fingers of the present layout merge into 31 devices, of which six are the dummies at the ends of the mirror and pair rows. signoff's pex check accepts the merged netlist (it matches the schematic and holds all 1835 fF of Magic's wiring).

Note that with the extracted key set, `signoff extract` writes the project's netlist, not Magic's. make extracted sets the configuration's merged entry empty (`-D merged=`) so that the merge always starts from Magic's netlist.

## Cost and frequency

core_alone at tt, run with signoff sim on signoff/core.toml at commit 0c90935, one thread:

| Netlist | Wall time | f | Swing |
|---|---|---|---|
| schematic (--schematic) | 9.0 s | 2.3796 GHz | 1.873 V |
| Magic's, every finger a device (-D merged=) | 404.9 s | 2.3346 GHz | 1.834 V |
| merged | 35.3 s | 2.4191 GHz | 1.915 V |

The merged netlist costs four times the schematic. About half of its time goes to the 752 extracted capacitors and the nodes that they add. Run by hand with ngspice outside the project, the same deck took 14.7 s of analysis time without any capacitor line, against 29.8 s with them. The lo bench of the whole circuit with the merged core (a configuration outside the project that adds the core's layout key to signoff/fagilequad.toml, tt, band 1) took 104 s and read 2.4282 GHz and a quadrature error of 0.017 degrees.

The three netlists disagree on frequency by more than the wiring explains. The merged devices have the schematic's finger width and count for the varactors and fixed capacitors, so they differ from the schematic's devices mainly in pre_layout = 0, which Magic writes and which takes the model's allowance for gate overlap and charge length away. The merged netlist with pre_layout = 1 on every device read 2.2927 GHz (the same deck run by hand), 3.7% below the schematic. That difference holds the extracted wiring and the pair, band switch and mirror, which are drawn with other fingers than the schematic's. pre_layout = 0 raises the frequency by 5.5% from there. Magic's own netlist reads 3.5% below the merged one. The likely cause, not measured apart on this layout, is that the kit's model divides the outer fringe capacitance (cfrw) by ng, so a finger extracted with ng = 1 carries the fringe of a whole device. In an earlier ac run at tt outside the project, sixty 3.5 um varactor fingers read 247 fF at 2.4 GHz against 206 fF for the same pmos as one device with ng = 60.
