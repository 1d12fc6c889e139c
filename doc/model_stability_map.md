# Loop model: stability against clock rate and dead zone

We hold the loop at 0.5, 2 and 5 mA for 1.2 us and count the register's moves and the
peak-to-peak VREG over the last 400 ns; a settled loop moves no unit. The dead zone is
scaled about the 1.2 V tap with its 3:1 split (the design's 80 mV is 1.14 to 1.22 V),
and the clock period changes the comparators' and the register's edges alike. The
analog path is as measured at the corner.

Parameters: `tests/cases/model_params_tt.json`, written by `python3 model/fit.py` (bench `model`, corner tt, VIN 1.62 V, tree ea7661b-dirty).
Command: `make model-stability`.

| Dead zone (mV) | 400 MHz | 300 MHz | 200 MHz | 100 MHz | 50 MHz |
|---|---|---|---|---|---|
| 0 | 78 moves, 112.0 mV | 60 moves, 105.8 mV | 44 moves, 71.8 mV | 25 moves, 39.1 mV | 12 moves, 28.6 mV |
| 10 | 74 moves, 99.8 mV | 54 moves, 75.7 mV | 39 moves, 53.3 mV | 15 moves, 22.5 mV | 0 moves, 0.0 mV |
| 20 | 73 moves, 95.5 mV | 47 moves, 54.1 mV | 32 moves, 39.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV |
| 40 | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV |
| 80 | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV |
| 120 | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV |

![Stability map](plots/model_stability_map.png)

Failures: none.
