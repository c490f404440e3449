| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output_high | at least 4.5 | 4.7 | GHz | ss | 4.7 | 5.1 | met on the schematic |
| swing_variation | at most 10 | 6 | % | ff | 4 | 6 | met on the schematic |
| pushing | at most 0.2 | 0.1 | %/% | tt | 0.1 | 0.1 | met on the schematic |
| static_phase | at most 20 | 16 | ps | ss ndiv=18 | 8 | 16 | met on the schematic |
| bandwidth_n10 | at least 6.25, at most 12.5 | 9 | MHz | tt | 9 | 9 | met on the schematic |
| logic_bench | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| random_jitter_stretch | at most 3 | 2.5 | ps | ss | 2.5 | 2.5 | met on the schematic (stretch) |
