# Loop model: ITAE of the specified step at every corner

The 0.2 to 5 mA step in 1 ns at VIN 1.62 V, at each clock phase, on the model
parameterised by the `model` bench at each corner. ITAE is the integral of
(t - step) |VREG - final value| from the step to the end of the run, in V ns^2; the
final value is droop.py's mean of the last 200 ns.

Command: `make model-itae` (parameters from `build/model_corners`, written by
`signoff sim signoff/kumrel.toml model` at the five corners, VIN 1.62 V).

| Corner | Phase | Droop (mV) | Recovery (ns) | Settling (ns) | Zone exits | ITAE (V ns^2) |
|---|---|---|---|---|---|---|
| tt | 0 | 105.1 | 37.2 | 48.1 | 1 | 95.2 |
| tt | 0.25 | 121.3 | 43.2 | 96.3 | 2 | 208.5 |
| tt | 0.5 | 115.9 | 41.3 | 95.3 | 2 | 198.5 |
| tt | 0.75 | 110.5 | 39.3 | 50.0 | 1 | 106.6 |
| ss_cold | 0 | 142.7 | 52.8 | 117.6 | 2 | 357.4 |
| ss_cold | 0.25 | 164.6 | 58.9 | 166.7 | 2 | 760.1 |
| ss_cold | 0.5 | 157.3 | 56.9 | 165.7 | 2 | 742.2 |
| ss_cold | 0.75 | 150.0 | 54.8 | 164.7 | 2 | 725.4 |
| ss_hot | 0 | 108.0 | 37.4 | 46.6 | 1 | 84.5 |
| ss_hot | 0.25 | 122.9 | 43.1 | 96.5 | 2 | 210.3 |
| ss_hot | 0.5 | 117.9 | 41.3 | 95.3 | 2 | 199.9 |
| ss_hot | 0.75 | 113.0 | 39.4 | 84.7 | 2 | 147.0 |
| ff_cold | 0 | 109.4 | 39.3 | 94.5 | 2 | 183.9 |
| ff_cold | 0.25 | 127.5 | 45.6 | 97.0 | 2 | 212.6 |
| ff_cold | 0.5 | 121.5 | 43.5 | 96.2 | 2 | 202.2 |
| ff_cold | 0.75 | 115.5 | 41.4 | 95.4 | 2 | 192.7 |
| ff_hot | 0 | 100.2 | 31.7 | 42.9 | 1 | 66.1 |
| ff_hot | 0.25 | 114.3 | 37.5 | 90.1 | 2 | 180.4 |
| ff_hot | 0.5 | 109.6 | 35.7 | 89.0 | 2 | 172.4 |
| ff_hot | 0.75 | 104.9 | 33.8 | 44.7 | 1 | 74.4 |

![ITAE by corner](plots/model_itae.png)

Failures: none.
