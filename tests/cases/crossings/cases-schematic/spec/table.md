| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise at 100 kHz | at most 10 | 9.5 | nV/rtHz | tt temp=85 | 6 | 9.5 | met on the schematic |
| Phase margin | at least 55 | 58 | deg | ss temp=-40 | 58 | 80 | met on the schematic |
| Gain at 1 kHz | at least 19.9, at most 20.1 | 20.08 | dB | tt temp=85 | 19.93 | 20.08 | met on the schematic |
| THD | at most -60 | -58 | dBc | tt temp=85 | -70 | -58 | missed on the schematic |
| THD, stretch target | at most -70 | -58 | dBc | tt temp=85 | -70 | -58 | missed on the schematic (stretch) |
