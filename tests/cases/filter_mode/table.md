| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached over all bank codes and the tuning range, with the tail filter (transistors) | at most 2.35 | 2.21 | GHz | tt iref_bias=66u | 2.18 | 2.21 | met |
| \|Gamma_dc\| / Gamma_rms for current injected at tankp, impulse injection, with the tail filter (transistors) | at most 0.1 | 0.12 |  | tt iref_bias=54u | 0.04 | 0.12 | missed |
