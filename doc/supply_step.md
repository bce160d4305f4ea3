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
| tt | 1.1 | 2.4059 | 36.2 | 39.7 | -2.2 | 38.4 | 0.3 | -7.06 | 0.014 | -0.007 | -0.005 |
| tt | 1.25 | 2.3617 | 46.1 | 47.4 | 0.8 | 45.3 | 0.3 | 2.65 | 0.014 | -0.007 | -0.004 |
| tt | 1.4 | 2.3138 | 47.1 | 45.0 | 4.6 | 42.4 | 0.3 | 14.80 | 0.014 | -0.007 | -0.003 |
| ss_cold | 1.1 | 2.3712 | 37.0 | 48.1 | -2.6 | 39.6 | 0.5 | -5.25 | 0.016 | -0.002 | 0.003 |
| ss_cold | 1.25 | 2.3400 | 51.6 | 63.6 | -1.5 | 53.1 | 0.5 | -3.06 | 0.016 | -0.003 | 0.007 |
| ss_cold | 1.4 | 2.2956 | 64.6 | 56.5 | 4.1 | 60.4 | 0.5 | 8.41 | 0.016 | -0.003 | 0.007 |
| ff_hot | 1.1 | 2.4035 | 30.3 | 34.5 | -4.4 | 34.7 | 0.3 | -15.94 | 0.014 | 0.006 | 0.000 |
| ff_hot | 1.25 | 2.3582 | 28.8 | 31.2 | -2.1 | 30.8 | 0.3 | -7.64 | 0.014 | 0.006 | 0.000 |
| ff_hot | 1.4 | 2.3230 | 19.1 | 21.4 | -2.1 | 21.2 | 0.3 | -7.60 | 0.014 | 0.005 | 0.001 |
