# qvco_core: pair gates above vdd

Each pair device has its gate on the other tank node, its drain on its own, its source on si or sq and its bulk on vss. Gate to drain is the tank's differential swing and gate to source stays near it, both within the 1.65 V VGS rating of the kit's SG13G2 Process Specification (section 2.1, at 125 C). Gate to bulk is the tank node itself, centred on vdd because the inductor centre taps return to the supply, so its peak is vdd plus the single-ended swing. At ff_hot (vdd 1.32 V) that exceeds the row's 1.32 V at any swing. When the gate is at its peak the device is strongly on and its channel sits between source and drain, so the oxide itself sees about the gate-to-source voltage. The row holds the terminal voltage nonetheless, and it stays as it is.

Three attempts were made, each recorded in its own note: the circuit as built (qvco_core pair oxide, attempt 1), half the tail current (attempt 2) and AC-coupled pair gates (attempt 3). None reaches 1.32 V gate to bulk at every corner, so the row is listed as missed with its best figure, and out_of_reach is requested for it.
