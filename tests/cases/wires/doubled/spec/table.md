| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest frequency of the highest band | at least 4.5 | 4.4 | GHz | ss | 4.4 | 4.9 | missed on the schematic |
| spread of the differential swing, as a share of its mean | at most 10 |  | % |  |  |  | not measured |
| mean reference-to-feedback edge offset in lock, before trim | at most 20 | 17 | ps | ss ndiv=18 | 9 | 17 | met on the schematic |
| bandwidth_n10 | at least 6.25, at most 12.5 | 12 | MHz | ss | 11.5 | 12 | met on the schematic |
| logic_bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| random_jitter_stretch | at most 3 | 2.8 | ps | ss | 2.8 | 2.8 | met on the schematic (stretch) |
| power | at most 20 | 12 | mW | tt ndiv=18 | 12 | 12 | met on the schematic |
