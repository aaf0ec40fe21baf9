# Kit: lv MOS fingers wider than about 10 um

A pMOS mirror of the amplitude loop probe (doc/notes/qvco_core-iref-window-attempt-2.md) gave a third of its current. In a plain deck at ss, 1.08 V and -40 C, a diode-connected sg13_lv_pmos of 40 um in four fingers carrying 65 uA drove copies into 0.5 V:

| Copy | Fingers | Current |
|---|---|---|
| 100 um | 4 (25 um each) | 35.6 uA |
| 100 um | 10 (10 um each) | 163 uA |
| 100 um | 20 (5 um each) | 167 uA |

The kit's lv MOS models clamp the finger width near 10 um, so a wider finger carries far less current than its width says, without a warning. Every device of the IP keeps its fingers at 5 um or less (the tail mirror is 460 um in 92 fingers); the probes of the loop were rerun that way.
