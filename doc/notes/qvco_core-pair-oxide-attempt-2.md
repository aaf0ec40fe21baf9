# qvco_core pair oxide, attempt 2: half the tail current

The reference current was halved to 50 uA, so 2.5 mA flowed into the tail, and the oxide bench was run at ff_hot, band 0, vtune 0 on the schematic. Gate to bulk read 1.61 V and gate to drain 0.63 V.

The swing falls with the current, but vdd alone is at the limit at ff_hot (1.32 V), so even a vanishing swing leaves gate to bulk at the row. Halving the current also costs start-up margin at ss_cold and phase noise, so it was not kept.
