# Corner crossings

The locked corners pair slow transistors with low supply and cold, and fast transistors with high supply and hot. The crossings below move one condition of a corner to the other end of its range. `make crossings` runs the clock, noise and buffer benches there with `signoff sim`, on the schematic. It is not part of CI.

| Crossing | Frequency (MHz) | Power (uW) | Divide ratio | Noise reduction (dB) | Buffer current (uA) | Narrowest clk pulse (ns) | Stops, restarts |
|---|---|---|---|---|---|---|---|
| ff, 1.62 V, 70 C, passives low | 22.44 | 9.39 | 2.000 | 15.48 | 0.43 | 38.0 | yes, yes |
| ss, 1.62 V, 70 C, passives high | 12.89 | 8.61 | 2.000 | 15.40 | 0.30 | 35.8 | yes, yes |
| ff, 1.98 V, 0 C, passives low | 21.46 | 12.39 | 2.000 | 16.42 | 0.67 | 41.1 | yes, yes |
| ss, 1.98 V, 0 C, passives high | 12.44 | 11.00 | 2.000 | 16.26 | 0.47 | 37.6 | yes, yes |

Every crossing holds the rows of the locked corners (10 to 24 MHz, divide ratio 1.99 to 2.01, 10 dB noise reduction) and the project's enable rows. The reference gave 1.000 uA and the vbn offset stayed under 0.1 mV in every run.

Not run yet: passives against transistors (ss with passives low, ff with passives high), because the corner's passive setting can't be moved from the command line, and the start-up bench at the crossings.
