# qvco_core pair oxide, attempt 1: the circuit as built

The oxide bench probes every terminal pair of the cross-coupled devices after the starter stopped (signoff sim of the startup bench on the schematic, tt, ss_cold and ff_hot, both bands at vtune 0 and 1.2 V). Gate to drain read at most 1.03 V and gate to source at most 1.09 V. Gate to bulk read 1.61 to 1.67 V at tt and up to 1.79 V at ff_hot (band 0, vtune 0), against the 1.32 V row.

The gate-to-bulk peak is vdd plus the single-ended swing. No sizing of the pair changes the vdd part, so the row cannot be met with the gates DC-coupled to tank nodes that sit at vdd.
