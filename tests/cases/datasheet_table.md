| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| endpoint INL, worst code, worst of 40 seeded mismatch samples at each corner | at most 1 | 0.6469 | LSB | ff_cold sample 3 | 0.2 | 0.6469 | met on the schematic |
| worst code, worst of 40 seeded mismatch samples at each corner | at most 0.5 | 0.4876 | LSB | ss_hot sample 2 | 0.1 | 0.4876 | met on the schematic |
| full-scale output current, 2 mA within 10 percent | at least 1.8, at most 2.2 | 2.0145 | mA | ff_cold | 1.9886 | 2.0145 | met on the schematic |
| from the latching clock edge until the differential output stays within 0.5 LSB, full-scale steps both ways | at most 20 | 2.076 | ns | ss_hot | 1.0337 | 2.076 | met on the schematic |
| mean supply current beyond the full-scale current, at 50 MS/s | at most 3 | 0.3026 | mA | ff_cold | 0.2697 | 0.3026 | met on the schematic |
| bounding box of the DAC core, 0.2 mm2 | at most 200000 |  | um2 |  |  |  | not measured |
| coherent 1.9 MHz tone (19 cycles in 500 samples at 50 MS/s), first Nyquist zone | at least 60 | 73.91 | dBc | tt | 73.91 | 73.91 | met on the schematic (stretch) |
