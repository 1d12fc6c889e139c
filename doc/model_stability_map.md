# Loop model: stability against clock rate and dead zone

We hold the loop at 0.5, 2 and 5 mA for 1.2 us and count the register's moves and the
peak-to-peak VREG over the last 400 ns; a settled loop moves no unit. The dead zone is
scaled about the 1.2 V tap with its 3:1 split (the design's 80 mV is 1.14 to 1.22 V),
and the clock period changes the comparators' and the register's edges alike. The
analog path is as measured at the corner.

Parameters: `tests/cases/model_params_tt.json`, written by `python3 model/fit.py` (bench `model`, corner tt, VIN 1.62 V, tree 26de77b).
Command: `make model-stability`.

| Dead zone (mV) | 400 MHz | 300 MHz | 200 MHz | 100 MHz | 50 MHz |
|---|---|---|---|---|---|
| 0 | 69 moves, 158.6 mV | 51 moves, 123.3 mV | 35 moves, 74.3 mV | 18 moves, 98.0 mV | 9 moves, 28.3 mV |
| 10 | 63 moves, 119.9 mV | 50 moves, 112.6 mV | 30 moves, 61.5 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV |
| 20 | 60 moves, 101.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV |
| 40 | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV |
| 80 | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV |
| 120 | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV | 0 moves, 0.0 mV |

![Stability map](plots/model_stability_map.png)

Failures: none.
