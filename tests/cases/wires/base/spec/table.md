| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest frequency of the highest band | at least 4.5 | 4.7 | GHz | ss | 4.7 | 5.1 | met on the schematic |
| spread of the differential swing, as a share of its mean | at most 10 | 6 | % | ff | 4 | 6 | met on the schematic |
| pushing | at most 0.2 | 0.1 | %/% | tt | 0.1 | 0.1 | met on the schematic |
| mean reference-to-feedback edge offset in lock, before trim | at most 20 | 16 | ps | ss ndiv=18 | 8 | 16 | met on the schematic |
| bandwidth_n10 | at least 6.25, at most 12.5 | 7 | MHz | ss | 7 | 9 | met on the schematic |
| logic_bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| random_jitter_stretch | at most 3 | 2.5 | ps | ss | 2.5 | 2.5 | met on the schematic (stretch) |
