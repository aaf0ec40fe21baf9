# qvco_core pair oxide, attempt 3: AC-coupled pair gates

On a copy of the core netlist, each pair gate was coupled from the other tank node through a 20 um cap_cmim (about 0.6 pF) and biased through 27 kohm rhigh from 0.8 vdd, and the pairs were widened to 90 um for the lost loop gain. At band 0, vtune 0, tt read 1.33 V gate to bulk and 1.18 V gate to drain, and ff_hot 1.45 V and 1.24 V. At ss_cold the tanks reached only 0.27 V differential peak, because the sources sit a Vgs below the lower gate bias and the tail mirror runs out of headroom.

The gate bias would have to stay within about 0.95 to 1.05 V at every corner, high enough for the mirror's headroom at ss_cold and low enough for the oxide at ff_hot, and no vdd-derived or threshold-derived level does both. Isolated NMOS pairs with their p-well on the common-source node were not tried: the sources then carry the well's junction capacitance to the substrate, which loads the tail network that now sets the quadrature mode.
