# Loop model: the limit cycle with no dead zone

With LO and HI both at MID's threshold the clocked loop cannot rest between two unit
counts, so it cycles. We hold 2 mA for 2 us and read the last 1 us: the amplitude is
VREG's peak-to-peak and the period is the mean spacing of its upward crossings of its
own mean. The hybrid keeps the analog path; the digital-only case drops it.

Parameters: `tests/cases/model_params_tt.json`, written by `python3 model/fit.py` (bench `model`, corner tt, VIN 1.62 V, tree d088843).
Command: `make model-limit-cycle`.

| Case | Amplitude (mV) | Period (ns) | Register moves a microsecond |
|---|---|---|---|
| hybrid, no dead zone | 115.89 | 135.0 | 87 |
| digital only, no dead zone | 211.81 | 205.0 | 87 |

The plot shows the first 200 ns of the window.

![Limit cycle](plots/model_limit_cycle.png)

Failures: none.
