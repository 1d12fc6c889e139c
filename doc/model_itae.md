# Loop model: ITAE of the specified step at every corner

The 0.2 to 5 mA step in 1 ns at VIN 1.62 V, at each clock phase, on the model
parameterised by the `model` bench at each corner. ITAE is the integral of
(t - step) |VREG - final value| from the step to the end of the run, in V ns^2; the
final value is droop.py's mean of the last 200 ns.

Command: `make model-itae` (parameters from `build/model_corners`, written by
`signoff sim signoff/kumrel.toml model` at the five corners, VIN 1.62 V).

| Corner | Phase | Droop (mV) | Recovery (ns) | Settling (ns) | Zone exits | ITAE (V ns^2) |
|---|---|---|---|---|---|---|
| tt | 0 | 105.1 | 37.2 | 48.1 | 1 | 95.3 |
| tt | 0.25 | 121.4 | 43.2 | 136.3 | 2 | 338.4 |
| tt | 0.5 | 115.9 | 41.3 | 135.2 | 2 | 326.9 |
| tt | 0.75 | 110.5 | 39.3 | 50.0 | 1 | 106.7 |
| ss_cold | 0 | 142.7 | 52.8 | 150.8 | 2 | 658.4 |
| ss_cold | 0.25 | 164.6 | 58.9 | 216.5 | 2 | 1498.9 |
| ss_cold | 0.5 | 157.3 | 56.9 | 215.4 | 2 | 1476.3 |
| ss_cold | 0.75 | 150.0 | 54.8 | 214.3 | 2 | 1454.8 |
| ss_hot | 0 | 108.0 | 37.4 | 46.6 | 1 | 84.5 |
| ss_hot | 0.25 | 122.9 | 43.1 | 111.0 | 2 | 250.4 |
| ss_hot | 0.5 | 117.9 | 41.3 | 109.8 | 2 | 239.2 |
| ss_hot | 0.75 | 112.9 | 39.4 | 98.6 | 2 | 180.2 |
| ff_cold | 0 | 109.4 | 39.3 | 116.1 | 2 | 353.5 |
| ff_cold | 0.25 | 127.6 | 45.6 | 119.0 | 2 | 386.7 |
| ff_cold | 0.5 | 121.5 | 43.5 | 118.1 | 2 | 374.8 |
| ff_cold | 0.75 | 115.5 | 41.4 | 117.1 | 2 | 363.7 |
| ff_hot | 0 | 100.3 | 31.7 | 42.9 | 1 | 66.1 |
| ff_hot | 0.25 | 114.3 | 37.5 | 109.3 | 2 | 243.2 |
| ff_hot | 0.5 | 109.6 | 35.7 | 108.2 | 2 | 234.2 |
| ff_hot | 0.75 | 104.9 | 33.8 | 44.7 | 1 | 74.4 |

Parameter files written on tree 8c2d6bd.

![ITAE by corner](plots/model_itae.png)

Failures: none.
