| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output_high | at least 4.5 | 4.4 | GHz | ss | 4.4 | 4.9 | missed on the schematic |
| swing_variation | at most 10 |  | % |  |  |  | not measured |
| static_phase | at most 20 | 17 | ps | ss ndiv=18 | 9 | 17 | met on the schematic |
| bandwidth_n10 | at least 6.25, at most 12.5 | 11.5 | MHz | tt | 11.5 | 11.5 | met on the schematic |
| logic_bench | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| random_jitter_stretch | at most 3 | 2.8 | ps | ss | 2.8 | 2.8 | met on the schematic (stretch) |
| power | at most 20 | 12 | mW | tt ndiv=18 | 12 | 12 | met on the schematic |
