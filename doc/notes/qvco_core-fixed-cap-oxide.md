# qvco_core: fixed MOS capacitor gates over 1.32 V at ff_hot

Once the gate bias of the fixed MOS capacitors was moved to vdd (a rhigh resistor into an NMOS diode), the oxide bench read 1.36 V peak at ff_hot, band 0, over the 1.32 V row. The gate sees about two thirds of the tank swing through the coupling MIM, and the diode level rose from 0.89 V at tt to 1.03 V at ff_hot, because the higher supply and the lower bcs resistance both raised its current.

The diode was replaced by a plain rhigh divider at 0.74 vdd (0.80, 0.89 and 0.97 V at ss_cold, tt and ff_hot). The peak is now 1.29 V at ff_hot in the sign-off run, and the gate still stays above threshold at the ss_cold trough.

Later, the crossing ss 1.32 V -40 C with wcs passives read 1.3335 V at 0.74 vdd (note crossings-misses), since the divider follows the supply up. The divider is now 0.70 vdd (rbc 12.6 um of rhigh): 0.84 V at tt by the schematic's note. fixed_cap_oxide read at most 1.206 V over tt, ss_cold and ff_hot (signoff sim of the startup bench at b3f0c05, extracted core). The trough at ss_cold and the crossing at ss 1.32 V -40 C were not run again; the crossing stands in signoff/pending.
