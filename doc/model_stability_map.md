# Loop model: stability against clock rate and dead zone

We hold the loop at 0.5, 2 and 5 mA for 1.2 us and count the register's moves and the
peak-to-peak VREG over the last 400 ns; a settled loop moves no unit. The dead zone is
scaled about the 1.2 V tap with its 3:1 split (the design's 80 mV is 1.14 to 1.22 V),
and the clock period changes the comparators' and the register's edges alike. The
analog path is as measured at the corner.

Parameters: `tests/cases/model_params_tt.json`, written by `python3 model/fit.py` (bench `model`, corner tt, VIN 1.62 V, tree d088843).
Command: `make model-stability`.

| Dead zone (mV) | 400 MHz | 300 MHz | 200 MHz | 100 MHz | 50 MHz |
|---|---|---|---|---|---|
| 0 | 63 moves, 200.2 mV | 52 moves, 177.0 mV | 34 moves, 133.8 mV | 18 moves, 96.4 mV | 9 moves, 34.0 mV |
| 10 | 66 moves, 168.7 mV | 48 moves, 136.4 mV | 32 moves, 85.8 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV |
| 20 | 60 moves, 128.2 mV | 46 moves, 105.1 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV |
| 40 | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.6 mV |
| 80 | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.6 mV |
| 120 | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.6 mV |

![Stability map](plots/model_stability_map.png)

Failures: none.
