# Hole sweep

Written by `make holes` (scripts/holes_record.sh) from `signoff run sweeps/holes.toml` on
commit 6e8cdcd, 2026-12-21. Every hole row at every corner, kept whatever the verdict.

Verdict: `SIGNOFF PASS holes: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults`

    CPU 94.2 min (5654.4 s): signoff run sweeps/holes.toml

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wrong pump codes over one hole charge in each of the eight ranges, on transistors | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| largest error of code x 0.4375 pC plus residual against the injected hole charge | at most 35 | 6.2602 | fC | fast_cold | 3.3659 | 6.2602 | met on the schematic |
| pump code for 3.5 pC of holes | at least 7, at most 7 | 7 |  | typ | 7 | 7 | met |
| from injection until the preamplifier residual stays within 1 % of 0.44 pC of its final value, holes | at most 2 | 1.8977 | us | slow_hot | 1.6033 | 1.8977 | met |
| residual nonlinearity at the follower from 0 to 0.44 pC of holes, as a share of 0.44 pC | at most 1 | 0.13155 | % | slow_hot | 0.037401 | 0.13155 | met on the schematic |
| ENC estimate in hole mode from .noise, 15 pF detector, 4 us CDS window, kT/C of both samples | at most 500 | 427.24 | e rms | slow_hot | 427.24 | 427.24 | met |
| firing charge after the trim search in hole mode, against 0.49 pC | at most 12 | 4.999 | fC | slow_hot sample 8 | 0.032014 | 4.999 | met |
| place of 0.49 pC between the hole firing charges of trim codes 0 (0) and 7 (1), mean and 3 sigma | at least 0, at most 1 | 0.21637 |  | slow_cold, 3sigma of 16 samples | 0.21637 | 0.4733 | met |
| largest step of the hole firing charge between adjacent trim codes | at most 20 | 11.837 | fC | slow_hot | 9.8165 | 11.837 | met |
| average power in hole mode from every supply and reference over one slot | at most 1.2 | 1.1177 | mW | typ | 1.1177 | 1.1177 | met on the schematic |
| design limit in hole mode that leaves room under 1.2 mW for layout | at most 1.17 | 1.1177 | mW | typ | 1.1177 | 1.1177 | met on the schematic |
| smaller phase margin of the preamplifier loop with pre near its hole baseline of 0.85 V | at least 45 | 46.253 | deg | slow_hot | 46.253 | 48.98 | met |
| smallest Vds - Vdsat of the preamplifier at pre = 0.85 V and 0.30 V with vbase at 0.85 V | at least 30 | 30.947 | mV | slow_hot | 30.947 | 44.521 | met |
| smallest open-loop gain of the preamplifier from 0.85 V down to 0.41 V | at least 67 | 71.186 | dB | slow_hot | 71.186 | 75.696 | met |
| pre - vbase at tick 2 with vbase at 0.85 V | at least -15, at most 15 | -10.993 | mV | slow_cold | -10.993 | -5.0371 | met on the schematic |
| pump code of the empty slot after 20 pC of holes with a 2 us reset | at most 0 | 0 |  | slow_cold | 0 | 0 | met on the schematic |
| residual of the empty slot after 20 pC of holes against the dark slot | at most 5 | 0.031134 | fC | fast_cold | 0.0065024 | 0.031134 | met on the schematic |
| error of 0.25 pC of holes in the slot after the empty one | at most 35 | 0.13355 | fC | fast_cold | 0.015522 | 0.13355 | met on the schematic |
| wrong pump codes in the first three hole slots (0.6, 0.42 and 3.5 pC) after a start from zero supplies | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| read-back error of 3.5 pC in the third hole slot after a start from zero supplies | at most 35 | 2.1622 | fC | typ | 1.8495 | 2.1622 | met on the schematic |
| wrong pump codes over six slots with a change to holes and back, each in one slot low | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| read-back error of 1.5825 pC in the first slot after each polarity change | at most 35 | 1.0201 | fC | slow_hot | 0.6557 | 1.0201 | met on the schematic |
| largest residual difference between model and transistors in hole mode, as a share of the residual range | at most 1 | 0.44598 | % | typ | 0.44598 | 0.44598 | met |
