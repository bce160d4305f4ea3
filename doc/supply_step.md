# DALO against supply steps

This file is written by `doc/supply_step_table.py` from the run of `make supply-steps`,
`signoff sim signoff/dalo.toml supply_step --corner tt,ss_cold,ff_hot --at vtune=1.1,1.25,1.4
--samples 0`. Every block is extracted and the devices are nominal. The bench holds vtune and
the bank code (3), steps the VCO's supply by 20 mV at 30 ns and reads the frequency over 80
periods from 20 ns after the step. Static pushing is read the same way with the supply 20 mV
higher from the start, so that the bias filter has settled at both supplies. A third run with
iref 10 % high gives the frequency's sensitivity to the tail's current, and the tail's path is
that sensitivity times the tail's current per volt of supply. The rest comes through the
capacitances that see vdd, the varactors' n-well first (doc/design_notes.md, "Supply pushing").
The tank's common mode is the mean of tankp and tankn over the reading window.

| Corner | vtune (V) | f (GHz) | Fast pushing (MHz/V) | Static pushing (MHz/V) | Fast, tail's path (MHz/V) | Fast, rest (MHz/V) | Tail current per supply, fast (mA/V) | f per tail current (MHz/mA) | V_SG per supply, fast | Common mode per supply, fast | Common mode per supply, static |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.1 | 2.3984 | 36.9 | 40.1 | -2.5 | 39.4 | 0.3 | -7.05 | 0.015 | 0.010 | 0.001 |
| tt | 1.25 | 2.3571 | 46.5 | 46.8 | 1.4 | 45.1 | 0.4 | 4.01 | 0.015 | 0.004 | -0.001 |
| tt | 1.4 | 2.3114 | 48.3 | 45.2 | 5.4 | 42.9 | 0.4 | 15.19 | 0.015 | -0.003 | -0.004 |
| ss_cold | 1.1 | 2.3639 | 38.0 | 50.9 | -3.7 | 41.7 | 0.5 | -6.91 | 0.016 | 0.027 | -0.065 |
| ss_cold | 1.25 | 2.3341 | 52.8 | 56.9 | -0.6 | 53.4 | 0.5 | -1.08 | 0.016 | 0.022 | -0.055 |
| ss_cold | 1.4 | 2.2930 | 66.0 | 49.1 | 5.5 | 60.5 | 0.6 | 9.87 | 0.016 | 0.014 | -0.040 |
| ff_hot | 1.1 | 2.3960 | 29.5 | 33.8 | -4.6 | 34.0 | 0.3 | -14.95 | 0.015 | 0.012 | 0.003 |
| ff_hot | 1.25 | 2.3537 | 28.6 | 31.0 | -2.1 | 30.7 | 0.3 | -6.84 | 0.015 | 0.009 | 0.001 |
| ff_hot | 1.4 | 2.3194 | 19.7 | 21.9 | -1.9 | 21.6 | 0.3 | -6.07 | 0.015 | 0.007 | 0.001 |
