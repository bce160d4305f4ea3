| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tank frequency at mid-tune | at least 2.35, at most 2.5 | 2.31 | GHz | ss_hot | 2.31 | 2.48 | missed |
| Time to 0.6 Vpp differential | at most 50 | 21.5 | ns | ss_cap_low | 2.2 | 21.5 | met |
