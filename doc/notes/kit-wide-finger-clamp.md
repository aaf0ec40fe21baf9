# Kit: lv MOS fingers wider than about 10 um

A pMOS mirror of the amplitude loop probe (doc/notes/qvco_core-iref-window-attempt-2.md) gave a third of its current. In a plain deck at ss, 1.08 V and -40 C, a diode-connected sg13_lv_pmos of 40 um in four fingers carrying 65 uA drove copies into 0.5 V:

| Copy | Fingers | Current |
|---|---|---|
| 100 um | 4 (25 um each) | 35.6 uA |
| 100 um | 10 (10 um each) | 163 uA |
| 100 um | 20 (5 um each) | 167 uA |

The kit's lv MOS models clamp the finger width above 10 um, so a wider finger carries far less current than its width says, without a warning. The devices of the core, the starter and the buffers have at most 7.5 um a finger (the tail switch, 120 um in 16), read from their netlists; the probes of the loop were rerun with 5 um fingers.
