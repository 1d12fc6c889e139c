# Loop model: ITAE of the specified step at every corner

The 0.2 to 5 mA step in 1 ns at VIN 1.62 V, at each clock phase, on the model
parameterised by the `model` bench at each corner. ITAE is the integral of
(t - step) |VREG - final value| from the step to the end of the run, in V ns^2; the
final value is droop.py's mean of the last 200 ns.

Command: `make model-itae` (parameters from `build/model_corners`, written by
`signoff sim signoff/kumrel.toml model` at the five corners, VIN 1.62 V).

| Corner | Phase | Droop (mV) | Recovery (ns) | Settling (ns) | Zone exits | ITAE (V ns^2) |
|---|---|---|---|---|---|---|
| tt | 0 | 107.8 | 37.8 | 49.6 | 1 | 142.9 |
| tt | 0.25 | 124.1 | 43.7 | 137.1 | 2 | 364.1 |
| tt | 0.5 | 118.7 | 41.7 | 136.5 | 2 | 350.8 |
| tt | 0.75 | 113.2 | 39.8 | 135.9 | 2 | 338.2 |
| ss_cold | 0 | 143.3 | 52.9 | 223.8 | 2 | 949.0 |
| ss_cold | 0.25 | 165.2 | 59.1 | 264.1 | 2 | 1661.4 |
| ss_cold | 0.5 | 157.9 | 57.0 | 262.9 | 2 | 1638.8 |
| ss_cold | 0.75 | 150.6 | 55.0 | 261.8 | 2 | 1617.2 |
| ss_hot | 0 | 112.4 | 38.3 | 109.0 | 2 | 226.8 |
| ss_hot | 0.25 | 127.3 | 43.8 | 112.9 | 2 | 259.3 |
| ss_hot | 0.5 | 122.4 | 42.0 | 111.6 | 2 | 244.2 |
| ss_hot | 0.75 | 117.4 | 40.1 | 110.3 | 2 | 234.0 |
| ff_cold | 0 | 111.3 | 39.6 | 136.9 | 2 | 346.8 |
| ff_cold | 0.25 | 129.5 | 46.0 | 148.1 | 2 | 440.6 |
| ff_cold | 0.5 | 123.4 | 43.9 | 117.9 | 2 | 370.5 |
| ff_cold | 0.75 | 117.3 | 41.8 | 116.9 | 2 | 358.2 |
| ff_hot | 0 | 105.3 | 32.9 | 45.9 | 1 | 153.2 |
| ff_hot | 0.25 | 119.5 | 38.2 | 110.1 | 2 | 253.9 |
| ff_hot | 0.5 | 114.8 | 36.4 | 108.8 | 2 | 247.0 |
| ff_hot | 0.75 | 110.1 | 34.6 | 107.6 | 2 | 240.5 |

Parameter files written on tree b9b9070.

![ITAE by corner](plots/model_itae.png)

Failures: none.
