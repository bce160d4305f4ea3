# DALO in the tuning window

This file is written by `doc/window_table.py` from the runs of `make window`. A PLL holds vtune
between 1.1 and 1.4 V, where the gain of code 3 is 170 to 365 MHz/V at tt. The window's rows
(`window_phase_noise`, `window_flicker_corner` and the stretch rows `window_isf_ratio_p` and
`_n`) run at 1.25 V in CI; this run reads the model at every corner from 0.6 to 1.6 V, which
holds the rows' ends at 1.1 and 1.4 V, and the isf bench with its own checks at 1.1, 1.25 and
1.4 V. Every block is extracted and the devices are nominal. Signoff calls a status "on the
schematic" where a bench holds the lumped inductor, which has no layout.

## The model across vtune

`signoff sim signoff/dalo.toml model --corner tt,ss_cold,ff_hot --at vtune=0.6,0.9,1.1,1.25,1.4,1.6 --samples 0`

| Corner | vtune (V) | f (GHz) | Phase noise at 1 MHz (dBc/Hz) | 1/f^3 corner (kHz) | Gamma_dc/Gamma_rms, tankp | Gamma_dc/Gamma_rms, tankn | Gamma_rms, tankp | Model error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.6 | 2.455 | -122.7 | 19.1 | 0.06 | 0.059 | 0.362 | 0.29 |
| tt | 0.9 | 2.441 | -123 | 13.2 | 0.017 | 0.017 | 0.356 | 0.27 |
| tt | 1.1 | 2.406 | -122.8 | 33.8 | 0.073 | 0.071 | 0.354 | 0.13 |
| tt | 1.25 | 2.362 | -122.9 | 39.1 | 0.26 | 0.24 | 0.361 | 0.018 |
| tt | 1.4 | 2.314 | -120.9 | 72.5 | 0.4 | 0.39 | 0.388 | 0.14 |
| tt | 1.6 | 2.267 | -121.1 | 68.2 | 0.33 | 0.32 | 0.386 | 0.29 |
| ss_cold | 0.6 | 2.393 | -124.3 | 37.4 | 0.073 | 0.08 | 0.366 | 0.35 |
| ss_cold | 0.9 | 2.389 | -124.8 | 19.7 | 0.042 | 0.049 | 0.361 | 0.35 |
| ss_cold | 1.1 | 2.371 | -124.9 | 24.3 | 0.0037 | 0.0059 | 0.357 | 0.31 |
| ss_cold | 1.25 | 2.34 | -125 | 31.5 | 0.089 | 0.085 | 0.353 | 0.14 |
| ss_cold | 1.4 | 2.296 | -124 | 62.6 | 0.31 | 0.3 | 0.368 | 0.031 |
| ss_cold | 1.6 | 2.238 | -121.4 | 87.7 | 0.44 | 0.44 | 0.415 | 0.32 |
| ff_hot | 0.6 | 2.503 | -117.4 | 77.1 | 0.32 | 0.32 | 0.395 | 0.2 |
| ff_hot | 0.9 | 2.46 | -117.9 | 77.4 | 0.19 | 0.19 | 0.388 | 0.07 |
| ff_hot | 1.1 | 2.403 | -120.6 | 55.7 | 0.013 | 0.0094 | 0.363 | 0.034 |
| ff_hot | 1.25 | 2.358 | -121.9 | 29.6 | 0.11 | 0.1 | 0.357 | 0.075 |
| ff_hot | 1.4 | 2.323 | -122.3 | 20.5 | 0.043 | 0.043 | 0.354 | 0.18 |
| ff_hot | 1.6 | 2.298 | -121.5 | 39.2 | 0.13 | 0.12 | 0.361 | 0.22 |

The rows of the model over every point above, with signoff's limits and status. A row written
for mid-tune or for 1.25 V is judged here at every vtune of the run, also outside the window.

| Row | Limit | Unit | Worst | Where | Status |
|---|---|---|---|---|---|
| Phase noise at 1 MHz, mid-tune, ISF estimate from .noise densities (model) | at most -108 | dBc/Hz | -117.38 | ff_hot vtune=0.6 | met on the schematic |
| Phase noise at 1 MHz, mid-tune, typical (model, stretch) | at most -115 | dBc/Hz | -117.38 | ff_hot vtune=0.6 | met on the schematic (stretch) |
| 1/f^3 phase-noise corner (model, stretch) | at most 200 | kHz | 87.685 | ss_cold vtune=1.6 | met on the schematic (stretch) |
| \|model frequency - transient frequency\| at mid-tune, in percent (model against transistors) | at most 1 | % | 0.35398 | ss_cold vtune=0.6 | met on the schematic |
| Phase noise at 1 MHz with vtune at 1.25 V, the tuning window's centre (review E1) (model) | at most -108 | dBc/Hz | -117.38 | ff_hot vtune=0.6 | met on the schematic |
| 1/f^3 phase-noise corner with vtune at 1.25 V (review E1) (model) | at most 200 | kHz | 87.685 | ss_cold vtune=1.6 | met on the schematic |
| \|Gamma_dc\| / Gamma_rms at tankp with vtune at 1.25 V (review E1) (model) | at most 0.1 |  | 0.44224 | ss_cold vtune=1.6 | missed on the schematic (stretch) |
| \|Gamma_dc\| / Gamma_rms at tankn with vtune at 1.25 V (review E1) (model) | at most 0.1 |  | 0.43684 | ss_cold vtune=1.6 | missed on the schematic (stretch) |

## The isf bench and its own checks

`signoff sim signoff/dalo.toml isf --corner tt,ss_cold,ff_hot --at vtune=1.1,1.25,1.4 --samples 0`
(also at iref 10 % either side, with the checks left out, as the row `isf_ratio_current` asks). The phase span is that of the 32 pulses, 31/32 of a cycle when the pulses land evenly.

| Corner | vtune (V) | iref (uA) | Phase span (rad) | Gamma_rms | Gamma_dc/Gamma_rms | Half pulses | Zero pulse, largest | Pulse agreement |
|---|---|---|---|---|---|---|---|---|
| tt | 1.1 | 54 | 6.31 | 0.366 | 0.041 | no value | no value | no value |
| tt | 1.1 | 60 | 6.3 | 0.366 | 0.07 | 0.069 | 0.001 | 0.00031 |
| tt | 1.1 | 66 | 6.3 | 0.364 | 0.074 | no value | no value | no value |
| tt | 1.25 | 54 | 6.28 | 0.376 | 0.17 | no value | no value | no value |
| tt | 1.25 | 60 | 6.27 | 0.377 | 0.24 | 0.24 | 0.00048 | 0.00014 |
| tt | 1.25 | 66 | 6.25 | 0.377 | 0.27 | no value | no value | no value |
| tt | 1.4 | 54 | 6.23 | 0.389 | 0.33 | no value | no value | no value |
| tt | 1.4 | 60 | 6.21 | 0.398 | 0.39 | 0.39 | 0.00058 | 0.00032 |
| tt | 1.4 | 66 | 6.2 | 0.402 | 0.41 | no value | no value | no value |
| ss_cold | 1.1 | 54 | 6.33 | 0.36 | 0.028 | no value | no value | no value |
| ss_cold | 1.1 | 60 | 6.37 | 0.36 | 0.0022 | 0.0022 | 0.00026 | 5.9e-05 |
| ss_cold | 1.1 | 66 | 6.38 | 0.36 | 0.012 | no value | no value | no value |
| ss_cold | 1.25 | 54 | 6.45 | 0.37 | 0.023 | no value | no value | no value |
| ss_cold | 1.25 | 60 | 6.37 | 0.367 | 0.09 | 0.089 | 0.0005 | 0.00026 |
| ss_cold | 1.25 | 66 | 6.3 | 0.366 | 0.13 | no value | no value | no value |
| ss_cold | 1.4 | 54 | 6.26 | 0.38 | 0.2 | no value | no value | no value |
| ss_cold | 1.4 | 60 | 6.13 | 0.385 | 0.3 | 0.3 | 0.00094 | 0.0007 |
| ss_cold | 1.4 | 66 | 6.05 | 0.389 | 0.34 | no value | no value | no value |
| ff_hot | 1.1 | 54 | 6.31 | 0.379 | 0.057 | no value | no value | no value |
| ff_hot | 1.1 | 60 | 6.32 | 0.38 | 0.0087 | 0.0087 | 0.00062 | 3.9e-05 |
| ff_hot | 1.1 | 66 | 6.32 | 0.383 | 0.038 | no value | no value | no value |
| ff_hot | 1.25 | 54 | 6.27 | 0.372 | 0.16 | no value | no value | no value |
| ff_hot | 1.25 | 60 | 6.28 | 0.371 | 0.1 | 0.1 | 0.0012 | 0.00011 |
| ff_hot | 1.25 | 66 | 6.29 | 0.371 | 0.053 | no value | no value | no value |
| ff_hot | 1.4 | 54 | 6.26 | 0.365 | 0.12 | no value | no value | no value |
| ff_hot | 1.4 | 60 | 6.27 | 0.364 | 0.041 | 0.041 | 0.00062 | 0.00031 |
| ff_hot | 1.4 | 66 | 6.28 | 0.366 | 0.01 | no value | no value | no value |

The rows of the isf bench over every point above, with signoff's limits and status. A row written
for mid-tune or for 1.25 V is judged here at every vtune of the run, also outside the window.

| Row | Limit | Unit | Worst | Where | Status |
|---|---|---|---|---|---|
| \|Gamma_dc\| / Gamma_rms for current injected at a tank node, impulse injection (extracted core) | at most 0.1 |  | 0.39006 | tt vtune=1.4 | missed on the schematic |
| \|Gamma_dc\| / Gamma_rms with the reference current 10 percent low and high (review C2) (extracted core) | at most 0.1 |  | 0.41168 | tt iref_bias=66u isf_checks=0 vtune=1.4 | missed on the schematic |
| Largest \|Gamma\| read from a zero pulse with its edges moved by T/4 (review R3) (transistors) | at most 0.005 |  | 0.0011857 | ff_hot vtune=1.25 | met on the schematic |
| Difference of Gamma_dc/Gamma_rms read with pulses of 1 and 0.5 percent of q_max (review R3) (transistors) | at most 0.02 |  | 0.00069992 | ss_cold vtune=1.4 | met on the schematic |
