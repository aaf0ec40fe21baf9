# qvco_core: pair gates above vdd

The oxide bench now probes the cross-coupled pairs. Each pair device has its gate on the other tank node, its drain on its own and its source on si or sq, and its bulk on vss. Gate to drain is the tank's differential swing and reads at most 1.03 V, and gate to source at most 1.09 V, at tt, ss_cold and ff_hot in both bands at vtune 0 and 1.2 V (signoff sim of the oxide bench on the schematic). Gate to bulk is the tank node itself, centred on vdd because the inductor centre taps return to the supply, and reads 1.61 to 1.67 V at tt and up to 1.79 V at ff_hot (band 0, vtune 0), against the 1.32 V row.

With the gates DC-coupled to the tank nodes, the gate-to-bulk peak is vdd plus the single-ended swing, so at ff_hot (vdd 1.32 V) it exceeds 1.32 V at any swing. When the gate is at its peak the device is strongly on and its channel sits between source and drain, so the oxide itself sees about the gate-to-source voltage. The row holds the terminal voltage nonetheless.

A fix needs the pair gates off the tank's common mode, for example coupled through capacitors and biased below vdd. The drain then swings against a lower gate, so gate to drain grows by the difference, and the source nodes fall with the gate bias, which takes headroom from the tail mirror at ss_cold.

## Attempts

1. The circuit as built (sign-off benches at tt, ss_cold and ff_hot, schematic): 1.79 V, listed in signoff/pending.
