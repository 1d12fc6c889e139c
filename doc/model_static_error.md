# Loop model: static error over a load sweep, and C1 to C3

The load steps by 50 uA from 0.1 to 10 mA and back, each step held 120 ns, on the model
parameterised by the `model` bench at each corner and VIN end; the static error is the
largest |VREG - 1.2 V| at the end of a hold. C1 to C3 are the architecture's no-chattering
conditions:

- C1: SAT's trip over 1.1 x (Iu + minimum share) and the full share over 1.1 x the trip
  (both at least 1; Iu at VREG 1.2 V), from the block benches' figures;
- C2: at most two zone exits after the specified step (phase 0), and no hold that ends
  with the share within 1% of full and VREG in the zone;
- C3: after one unit is shed at HI's trip with the analog path at its minimum share,
  VREG stays above 1.16 V (every unit count whose load is at most 10 mA).

Command: `make model-static` (parameters from `build/model_corners`, written by
`signoff sim signoff/kumrel.toml model` at the five corners and both VIN ends).

| Corner | VIN (V) | Static error (mV) | C1 trip / full | C2 exits, saturated holds | C3 lowest dip (V) | State |
|---|---|---|---|---|---|---|
| tt | 1.62 | 21.5 | 1.164 / 2.323 | 1, 0 | 1.1834 | met |
| ss_cold | 1.62 | 22.8 | 1.124 / 2.104 | 2, 0 | 1.1859 | met |
| ss_hot | 1.62 | 21.3 | 1.173 / 2.615 | 1, 0 | 1.1824 | met |
| ff_cold | 1.62 | 21.9 | 1.157 / 2.087 | 2, 0 | 1.1849 | met |
| ff_hot | 1.62 | 21.3 | 1.187 / 2.181 | 1, 0 | 1.1786 | met |
| tt | 1.98 | 20.5 | 1.189 / 1.424 | 2, 0 | 1.1666 | met |
| ss_cold | 1.98 | 18.7 | 1.161 / 1.531 | 2, 0 | 1.1727 | met |
| ss_hot | 1.98 | 32.8 | 1.201 / 1.582 | 1, 0 | 1.1640 | met |
| ff_cold | 1.98 | 18.8 | 1.189 / 1.367 | 2, 0 | 1.1710 | met |
| ff_hot | 1.98 | 34.2 | 1.219 / 1.352 | 2, 0 | 1.1586 | missed |

![Static error](plots/model_static_error.png)

Failures: 
- ff_hot 1.98 V: missed (see the table)
