# Quadrature under mismatch, split per block

The review of the schematic core read a worst seed of 5.12 degrees (band 0, seed 7) and a spread of 3.5 degrees rms in the lag of Q behind I at the loads, so about 2% of parts would exceed the 8 degree limit. Split at the tank nodes, the cores gave about 2.8 degrees rms and the two buffers about 2.1 degrees rms, and the buffers alone gave up to 4 degrees in one seed.

The buffers were the part to size: their delay under mismatch spreads with the input inverters' switching threshold divided by the slope of the tank swing, and the first stages were small. Sized for steep edges (note lo_buffer-delay-spread), their own delay spread fell by a third on the buffer_alone bench.

After the change, signoff sim of the mismatch bench at tt, ten fixed seeds, vtune 0.6 V, both bands, commit fa83a7f, core from its schematic through qvco_core_schematic (run folders outside the repository), reads over the 20 runs:

| Lag of Q behind I, minus 90 degrees | rms | largest |
|---|---|---|
| at the loads (whole circuit) | 1.49 deg | -2.60 deg (band 0, seed 7) |
| at the tank nodes (cores) | 1.72 deg | -2.88 deg (band 0, seed 2) |
| buffers (loads minus tanks) | 1.03 deg | -2.10 deg (band 0, seed 3) |

The cores and the buffers partly cancel in this set of seeds, so the loads spread less than the cores alone. The spread at the loads is within the 2.7 degree rms aim, and the worst seed, 2.60 degrees, is a third of the 8 degree limit. The cores' share is now the larger one; it is not split further by device here.
