# lo_buffer: delay spread under mismatch

The first cut let the I and Q buffers differ in delay by about 2.2 ps rms under mismatch, or 2.0 degrees at 2.45 GHz, against the 1.4 ps that the quadrature spread leaves to them. That figure is the spread of delay_ps from buffer_alone at tt on the schematic, 1.54 and 1.62 ps rms over two draws of 60 seeds, times the square root of 2 for two buffers.

buffer_alone first took the delay from the rising edge of outp alone. The quadrature is read at the rising zero crossing of outp minus outn, which also moves with the falling edge of the n chain, so the bench now reads that crossing, and duty_pct is the duty of the differential output.

## Cause

The spread was split by moving each mismatch parameter of each device by two sigma in turn (buffer_alone at tt, schematic). About two thirds of the variance came from the pmos channel length and most of the rest from the nmos thresholds. The kit models draw a 2 nm length error for every device, whatever its width or finger count. At 0.13 um that changes the pmos current by 2.4% per sigma, which acts like a threshold error of about 12 mV that no amount of area reduces. The devices that matter are the ones that drive the rising differential edge, MN1, MP2, MN3 and MP4 of the p chain and MP1, MN2, MP3 and MN4 of the n chain. Each of them moves the trip point of its stage against a slow input edge. With mismatch in one group of devices at a time (20 seeds), the coupling capacitor and self-bias resistor gave 0.016 ps and each latch about 0.1 ps.

## Attempts

Each attempt was judged by the same run on the eight devices that matter, in which the first cut read 1.31 ps.

1. Wider stages 3 and 4 alone (1.5 times). Stage 2 slowed, and the spread stayed at 1.31 ps with stage 3 and rose to 1.45 ps with stage 4.
2. Wider stage 2 alone (twice). The spread fell to 1.18 ps, but stage 1 slowed and the delay change for 10% less tank amplitude rose from 2.4 to 3.1 ps.
3. Longer pmos at 0.16 and 0.2 um, with widths raised to keep the drive. The length term of each device fell, but the larger gate slowed the stage ahead of it by about as much. On an intermediate sizing that read 0.96 ps, 0.2 um in stages 2 to 4 left the spread at 0.97 ps while the delay grew from 148 to 201 ps and the supply current from 1.46 to 1.92 mA.

## Fix

Every stage is now sized for steep edges instead. Stage 1 is doubled so that its fanout stays near 0.4 with a larger stage 2, stage 2 has a strong n side to keep its input small, stage 3 has equal widths to cancel the skew of stages 2 and 4 for 50% duty at each output, stage 4 is smaller, and the latches are cut to a tenth of their stages. The delay falls from 171 to 138 ps and the sensitivity run reads 0.94 ps, still 80% from the pmos length. The coupling capacitor is unchanged, so the gate now sees 0.69 of the tank swing.

| Figure | First cut | Now | Run |
|---|---|---|---|
| delay_ps spread, tt, 120 seeds | 1.58 ps | 1.01 ps | buffer_alone, schematic, seeds 1 to 60 of draws 1 and 2 |
| delay_ps spread, ss_cold, 20 seeds | 2.57 ps | 1.25 ps | buffer_alone, schematic |
| delay_ps spread, ff_hot, 20 seeds | 1.47 ps | 0.96 ps | buffer_alone, schematic |
| delay_ps at tt | 171.3 ps | 137.5 ps | buffer_alone, schematic |
| delay change for 10% less amplitude, tt | 2.42 ps | 2.41 ps | buffer_alone, schematic |
| same, ss_cold | 5.69 ps | 6.05 ps | buffer_alone, schematic |
| same, ff_hot | 1.73 ps | 1.56 ps | buffer_alone, schematic |
| idd_ma at tt | 1.42 mA | 1.60 mA | buffer_alone, schematic |
| input capacitance at the fundamental, each input | 20.8 fF | 35.4 fF | buffer_alone at tt, schematic, from the input current |
| power_mw, band 0 and 1 | 9.84, 9.66 mW | 10.26, 10.06 mW | lo at tt, schematic |
| swing_pct, band 0 and 1 | 104.8, 104.9% | 107.2, 107.2% | lo at tt, schematic |
| f_ghz, band 0 and 1 | 2.518, 2.386 GHz | 2.509, 2.379 GHz | lo at tt, schematic |
| quad_error_deg, worst of ten seeds, band 0 | 5.06 deg | 4.97 deg | mismatch at tt, schematic |
| lead_deg, rms distance from 90 over the ten seeds, band 0 | 1.96 deg | 2.22 deg | mismatch at tt, schematic |

The two buffers together now spread by 1.43 ps rms, or 1.26 degrees at 2.45 GHz, slightly above the 1.4 ps aimed at. The extra 15 fF on each tank node lowers the frequency by about 8 MHz. The delay change for less amplitude is unchanged at tt and 6% higher at ss_cold. A further step needs a still larger stage 1, which loads the tanks more. Ten seeds are too few to show the change in the whole circuit, and on the ten seeds of the mismatch bench the error at the loads rose slightly. Note also that a device whose finger count changes between odd and even gets another draw from the kit models for the same seed, so runs of two sizings compare spreads, not identical parts. The mismatch bench was run for band 0 only, and buffer_alone was run without mismatch at the four crossing corners, where swing stayed at 100% and duty within 0.05% of 50%.
