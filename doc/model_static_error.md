# Loop model: static error over a load sweep, and C1 to C3

The load steps by 50 uA from 0.1 to 10 mA and back, each step held 120 ns, on the model
parameterised by the `model` bench at each corner and VIN end; the static error is the
largest |VREG - 1.2 V| at the end of a hold. C1 to C3 are the architecture's no-chattering
conditions:

- C1: SAT's trip over 1.1 x (Ih + minimum share) and the full share over 1.1 x the trip
  (both at least 1; Ih, the half unit's current and so SAT's step, at VREG 1.2 V), from
  the block benches' figures;
- C2: at most two zone exits after the specified step (phase 0), and no hold that ends
  with the share within 1% of full and VREG in the zone;
- C3: after HI's first shed (half a unit) at its trip with the analog path at its minimum share,
  VREG stays above 1.16 V (every unit count whose load is at most 10 mA).

Command: `make model-static` (parameters from `build/model_corners`, written by
`signoff sim signoff/kumrel.toml model` at the five corners and both VIN ends).

| Corner | VIN (V) | Static error (mV) | C1 trip / full | C2 exits, saturated holds | C3 lowest dip (V) | State |
|---|---|---|---|---|---|---|
| tt | 1.62 | 21.9 | 1.282 / 4.217 | 1, 0 | 1.1882 | met |
| ss_cold | 1.62 | 23.0 | 1.198 / 3.952 | 2, 0 | 1.1886 | met |
| ss_hot | 1.62 | 22.4 | 1.217 / 5.044 | 2, 0 | 1.1914 | met |
| ff_cold | 1.62 | 21.9 | 1.366 / 3.531 | 2, 0 | 1.1882 | met |
| ff_hot | 1.62 | 21.9 | 1.327 / 3.900 | 1, 0 | 1.1886 | met |
| tt | 1.98 | 20.8 | 1.329 / 2.548 | 2, 0 | 1.1784 | met |
| ss_cold | 1.98 | 20.3 | 1.259 / 2.826 | 2, 0 | 1.1807 | met |
| ss_hot | 1.98 | 20.7 | 1.275 / 2.983 | 2, 0 | 1.1808 | met |
| ff_cold | 1.98 | 21.3 | 1.396 / 2.328 | 2, 0 | 1.1800 | met |
| ff_hot | 1.98 | 21.5 | 1.381 / 2.385 | 2, 0 | 1.1769 | met |

Parameter files written on tree b9b9070.

![Static error](plots/model_static_error.png)

Failures: none.
