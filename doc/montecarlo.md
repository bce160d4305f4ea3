# Start-up over mismatch at 1.6 V, slow

This file is written by `doc/montecarlo_table.py` from the run of `make montecarlo`,
`signoff sim signoff/dalo.toml startup --corner ss_cold --at temp=-20,85 --samples 300`.
Each sample draws every device's mismatch with its own fixed seed, at ss with res and cap high,
1.6 V, at -20 and 85 C. The VCO is simulated with every drawn block extracted. A sample has
started once the tank reaches 0.6 Vpp differential, and the specification's limit is 50 ns.
The row `startup_mismatch` of CI runs seeds 1 to 30 of the same draw.

| Temperature | Samples | Seeds | Shortest | Median | Mean | Sigma | Longest | Worst sample (seed) | Over the limit |
|---|---|---|---|---|---|---|---|---|---|
| -20 C | 300 | 1 to 300 | 7.38 ns | 8.28 ns | 8.37 ns | 0.54 ns | 11.08 ns | 149 (149) | 0 |
| 85 C | 300 | 1 to 300 | 4.15 ns | 4.46 ns | 4.46 ns | 0.11 ns | 4.73 ns | 26 (26) | 0 |

## Distribution

| Start-up time | -20 C | 85 C |
|---|---|---|
| 0 to 5 ns | 0 | 300 |
| 5 to 10 ns | 296 | 0 |
| 10 to 15 ns | 4 | 0 |
| 15 to 20 ns | 0 | 0 |
| 20 to 25 ns | 0 | 0 |
| 25 to 30 ns | 0 | 0 |
| 30 to 40 ns | 0 | 0 |
| 40 to 50 ns | 0 | 0 |
| over 50 ns | 0 | 0 |

The worst sample is sample 149 at -20 C (seed 149), which starts in 11.08 ns.
