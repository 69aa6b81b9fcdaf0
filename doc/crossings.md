# Corner crossings

The locked corners pair slow transistors with low supply, cold and high passives, and fast transistors with high supply, heat and low passives. A crossing moves one of those conditions to the other end of its range, or skews the transistors (fs, sf), so that a block which only works because its conditions move together shows up. We run the clock, noise, leakage, start-up, enable, runt, supply-step and power-up benches at every crossing with `make crossings`, which calls `signoff sim` on `crossings/crossings.toml`. It is not part of CI.

The configuration holds the specification's rows that apply at every corner (frequency, divide ratio, noise reduction, start-up error) with the specification's limits, and the project's rows. The rows bound at tt alone are left out. A run that fails or prints no figures, or a missed row, fails the target.

| Crossing | Process | Supply (V) | Temperature (C) | Passives | Moved from |
|---|---|---|---|---|---|
| ff_low_supply | ff | 1.62 | 70 | low | ff_hot, supply |
| ss_hot | ss | 1.62 | 70 | high | ss_cold, temperature |
| ff_cold | ff | 1.98 | 0 | low | ff_hot, temperature |
| ss_high_supply | ss | 1.98 | 0 | high | ss_cold, supply |
| ss_passives_low | ss | 1.62 | 0 | low | ss_cold, passives |
| ff_passives_high | ff | 1.98 | 70 | high | ff_hot, passives |
| fs_hot | fs | 1.98 | 70 | typical | skewed transistors |
| fs_cold | fs | 1.62 | 0 | typical | skewed transistors |
| sf_hot | sf | 1.98 | 70 | typical | skewed transistors |
| sf_cold | sf | 1.62 | 0 | typical | skewed transistors |

## Schematic

`make crossings CROSSINGS_VIEW=schematic`, run from 07:57 to 08:21 UTC on 25 December 2026 on the cells of 07:57 (ring load capacitors of 14 fF, the buffer's pull-up still half a PMOS unit). The figures are from the schematic, with every block as transistors and no drawn wiring.

| Crossing | Frequency (MHz) | Power (uW) | Divide ratio | Noise reduction (dB) | Filter (GOhm) | Leakage offset (mV) | Start-up error (%) |
|---|---|---|---|---|---|---|---|
| ff_low_supply | 28.65 | 9.81 | 2.000 | 14.27 | 0.477 | 0.00048 | 0.036 |
| ss_hot | 19.13 | 8.95 | 2.000 | 15.08 | 1.66 | 0.0016 | 0.022 |
| ff_cold | 28.16 | 13.16 | 2.000 | 16.42 | 25.6 | 0.025 | 0.026 |
| ss_high_supply | 18.59 | 11.56 | 2.000 | 16.27 | 126 | 0.12 | 0.047 |
| ss_passives_low | 23.79 | 8.97 | 2.000 | 16.20 | 126 | 0.12 | 0.004 |
| ff_passives_high | 22.66 | 13.60 | 2.000 | 14.29 | 0.477 | 0.00048 | 0.011 |
| fs_hot | 22.53 | 13.01 | 2.000 | 15.34 | 2.09 | 0.0021 | 0.007 |
| fs_cold | 20.96 | 9.03 | 2.000 | 16.37 | 171 | 0.17 | 0.022 |
| sf_hot | 26.07 | 13.03 | 2.000 | 13.97 | 0.374 | 0.00037 | 0.024 |
| sf_cold | 23.79 | 9.15 | 2.000 | 16.30 | 18.8 | 0.019 | 0.008 |

| Crossing | Narrowest clk high (ns) | Of the running high time (%) | Stops, restarts | Wake-up (us) | Standby, `en` low and `byp` high (nA) | Duty (%) | clk rise (ns) | Glitches taken, narrowest (ns) |
|---|---|---|---|---|---|---|---|---|
| ff_low_supply | 14.9 | 99.9 | yes, yes | 1.30 | 5.5 | 42.6 | 0.071 | 2 of 4, 10 |
| ss_hot | 23.1 | 99.8 | yes, yes | 1.53 | 0.25 | 44.2 | 0.098 | 2 of 4, 3 |
| ff_cold | 16.7 | 99.9 | yes, yes | 1.37 | 0.66 | 47.0 | 0.058 | 4 of 4, 3 |
| ss_high_supply | 25.1 | 99.2 | yes, yes | 1.59 | 0.25 | 47.1 | 0.076 | 3 of 4, 3 |
| ss_passives_low | 18.7 | 99.6 | yes, yes | 1.59 | 0.17 | 44.7 | 0.093 | 2 of 4, 10 |
| ff_passives_high | 21.0 | 100.0 | yes, yes | 1.31 | 7.6 | 47.6 | 0.061 | 3 of 4, 3 |
| fs_hot | 21.5 | 100.0 | yes, yes | 1.35 | 13 | 48.5 | 0.064 | 2 of 4, 3 |
| fs_cold | 20.8 | 100.0 | yes, yes | 1.44 | 0.36 | 43.6 | 0.071 | 3 of 4, 3 |
| sf_hot | 18.5 | 100.0 | yes, yes | 1.46 | 0.80 | 48.1 | 0.077 | 4 of 4, 3 |
| sf_cold | 18.8 | 99.4 | yes, yes | 1.53 | 0.22 | 45.0 | 0.103 | 3 of 4, 3 |

Two rows are missed on the schematic:

- Frequency leaves 10 to 24 MHz at ff_low_supply (28.65 MHz), ff_cold (28.16 MHz) and sf_hot (26.07 MHz). The ring's load capacitors are sized to give 16 MHz together with the drawn wiring, which the schematic does not have. The locked corners read 22.91 (tt), 18.27 (ss_cold) and 29.69 MHz (ff_hot) on the same schematic, so frequency is judged on the extracted run below.
- The narrowest clk high pulse (`enable_no_runt`, at least 25 ns) is missed at every crossing but ss_high_supply. Each narrowest pulse is the running clock's own high time to within 1 %, so no runt was seen. The 25 ns bound is 40 % of a 16 MHz period, and at a duty of 45 % it can only hold below about 18 MHz.

Everything else holds at every crossing. The divide ratio is 2.000, the noise reduction is at least 13.97 dB (sf_hot), the start-up error at most 0.047 %, and the leakage offset at most 0.17 mV against 0.2 mV (fs_cold, where the filter is 171 GOhm). The bench reference gave 1.000 uA and the vbn offset stayed under 0.004 mV in every run, fs and sf included. clk stopped low after every drop of `en` and restarted after every rise.

## Extracted core

The core (filter, starving mirror and ring) is simulated from its drawn layout with extracted capacitance. The buffer and the flip-flop load are still schematic, so `signoff` labels the whole-circuit rows as schematic. The noise and leakage benches hold the core alone and are wholly extracted. Frequency and power are from `signoff sim crossings/crossings.toml clock enable --samples 0`, run from 09:58 to 10:07 UTC on the cells of this revision, with the buffer's pull-up at a quarter of a PMOS unit. The enable figures are from `signoff sim crossings/crossings.toml enable --samples 0`, run from 12:38 to 12:54 UTC with the enable bench that tries each glitch width at four phases. Noise, filter and leakage come from `make crossings CROSSINGS_VIEW=extracted`, run from 08:34 to 09:00 UTC on the same core, and the start-up error from that run too, when the buffer's pull-up was still half a unit.

| Crossing | Frequency (MHz) | Power (uW) | Divide ratio | Noise reduction (dB) | Filter (GOhm) | Leakage offset (mV) | Start-up error (%), half-unit pull-up |
|---|---|---|---|---|---|---|---|
| ff_low_supply | 19.75 | 9.53 | 2.000 | 14.31 | 0.47 | 0.00047 | 0.166 |
| ss_hot | 14.01 | 8.80 | 2.000 | 15.09 | 1.58 | 0.0016 | 0.086 |
| ff_cold | 18.93 | 12.66 | 2.000 | 16.41 | 25.6 | 0.026 | 0.275 |
| ss_high_supply | 13.56 | 11.26 | 2.000 | 16.26 | 126 | 0.13 | 0.149 |
| ss_passives_low | 16.27 | 8.75 | 2.000 | 16.20 | 126 | 0.12 | 0.098 |
| ff_passives_high | 16.42 | 13.41 | 2.000 | 14.33 | 0.47 | 0.00047 | 0.333 |
| fs_hot | 15.82 | 12.72 | 2.000 | 15.35 | 1.97 | 0.002 | 0.104 |
| fs_cold | 14.80 | 8.85 | 2.000 | 16.37 | 170 | 0.17 | 0.111 |
| sf_hot | 18.25 | 12.65 | 2.000 | 14.02 | 0.37 | 0.00036 | 0.171 |
| sf_cold | 16.88 | 8.96 | 2.000 | 16.30 | 18.8 | 0.019 | 0.099 |

| Crossing | Narrowest clk high (ns) | Stops, restarts | Wake-up (us) | Standby, `en` low and `byp` high (nA) | Duty (%) | clk rise (ns) | clk fall (ns) | Glitches taken of 8, narrowest (ns) | Fewest glitches of a width while clk is low |
|---|---|---|---|---|---|---|---|---|---|
| ff_low_supply | 29.3 | yes, yes | 1.53 | 5.4 | 57.9 | 0.073 | 0.062 | 4, 3 | 2 |
| ss_hot | 38.9 | yes, yes | 1.83 | 0.29 | 55.4 | 0.098 | 0.080 | 5, 3 | 2 |
| ff_cold | 30.4 | yes, yes | 1.61 | 0.74 | 57.9 | 0.059 | 0.052 | 3, 3 | 1 |
| ss_high_supply | 41.3 | yes, yes | 1.92 | 0.29 | 57.1 | 0.077 | 0.062 | 4, 3 | 2 |
| ss_passives_low | 32.1 | yes, yes | 1.92 | 0.19 | 53.3 | 0.095 | 0.068 | 4, 3 | 2 |
| ff_passives_high | 35.8 | yes, yes | 1.53 | 7.7 | 59.0 | 0.062 | 0.060 | 4, 3 | 1 |
| fs_hot | 37.7 | yes, yes | 1.61 | 13 | 59.8 | 0.066 | 0.063 | 4, 3 | 2 |
| fs_cold | 34.9 | yes, yes | 1.74 | 0.4 | 52.3 | 0.073 | 0.066 | 5, 3 | 2 |
| sf_hot | 33.0 | yes, yes | 1.71 | 0.91 | 60.8 | 0.079 | 0.061 | 4, 3 | 1 |
| sf_cold | 30.8 | yes, yes | 1.81 | 0.25 | 52.8 | 0.105 | 0.064 | 4, 3 | 1 |

On the extracted core every row holds at every crossing. Frequency stays within 10 to 24 MHz (13.56 MHz at ss_high_supply to 19.75 MHz at ff_low_supply), the start-up error is at most 0.33 % (ff_passives_high) against 2 %, the noise reduction is at least 14.02 dB (sf_hot) and the leakage offset at most 0.17 mV (fs_cold). The narrowest clk high pulse is at least 29.3 ns (ff_low_supply) against 25 ns. With the half-unit pull-up it had missed at ff_low_supply (22.5 ns) and ff_cold (23.8 ns), each the running clock's own high time, which led to the quarter-unit pull-up (`doc/design_notes.md`). Every glitch width fell at least once while clk was low at every crossing, where it was taken and the clock restarted.

## Extracted core with the pull-up filter

`signoff sim crossings/crossings.toml noise leakage --samples 0` on the core with the pull-up filter drawn (ring loads still 2.5 um square, which neither bench depends on). The noise and leakage benches hold the core alone.

| Crossing | PMOS path reduction (dB) | NMOS path reduction (dB) | `vbn` filter (GOhm) | `vbp` filter (GOhm) | `vbn` offset (mV) | `vbp` offset (mV) |
|---|---|---|---|---|---|---|
| ff_low_supply | 22.91 | 17.14 | 0.470 | 0.467 | 0.00047 | -0.00049 |
| ss_hot | 22.38 | 18.89 | 1.58 | 1.55 | 0.0016 | -0.0016 |
| ff_cold | 26.84 | 20.38 | 25.6 | 25.7 | 0.025 | -0.026 |
| ss_high_supply | 24.28 | 20.16 | 126 | 127 | 0.126 | -0.129 |
| ss_passives_low | 24.14 | 20.04 | 126 | 127 | 0.125 | -0.130 |
| ff_passives_high | 22.96 | 17.18 | 0.470 | 0.467 | 0.00047 | -0.00049 |
| fs_hot | 23.41 | 19.26 | 1.97 | 1.92 | 0.0019 | -0.0020 |
| fs_cold | 24.87 | 20.13 | 170 | 173 | 0.169 | -0.173 |
| sf_hot | 21.40 | 16.67 | 0.370 | 0.368 | 0.00037 | -0.00038 |
| sf_cold | 26.02 | 20.27 | 18.8 | 18.8 | 0.019 | -0.019 |

Every row of the two benches holds at every crossing: the worse path's reduction is at least 16.67 dB (sf_hot) against 10 dB, and both offsets stay within 0.2 mV (0.173 mV on `vbp` at fs_cold). The stretch row `noise_reduction_n_goal` (20 dB on the NMOS path) is missed at five crossings, as at ff_hot. The other benches were not run at the crossings with the pull-up filter.

## Whole circuit with the pull-up filter

`signoff sim crossings/crossings.toml clock startup enable enable_glitch runt --samples 0` on commit 2e973ee (pull-up filter, estimated wire loads, ring loads 2.45 um square), extracted core with the buffer, top and flip-flop load as schematics.

| Crossing | Frequency (MHz) | Power (uW) | Buffer (uA) | Start-up error (%) | Narrowest clk high, drops (ns) | Stops, restarts (drops) | Restarts (glitches) | `runt` pulse (ns) | Duty (%) |
|---|---|---|---|---|---|---|---|---|---|
| ff_low_supply | 19.42 | 9.60 | 0.71 | 0.48 | 33.4 | yes, yes | yes | 33.4 | 65.7 |
| ss_hot | 13.93 | 9.00 | 0.48 | 0.34 | 44.8 | yes, yes | yes | 44.7 | 62.6 |
| ff_cold | 18.61 | 12.29 | 0.94 | 0.011 | 35.9 | yes, yes | yes | 35.9 | 67.2 |
| ss_high_supply | 13.50 | 11.42 | 0.64 | 0.092 | 48.2 | yes, yes | yes | 48.2 | 65.2 |
| ss_passives_low | 16.08 | 9.03 | 0.47 | 0.023 | 38.2 | yes, yes | yes | 38.1 | 61.3 |
| ff_passives_high | 16.31 | 12.36 | 1.002 | 0.43 | 41.6 | yes, yes | yes | 41.5 | 67.9 |
| fs_hot | 15.83 | 12.08 | 0.93 | **82.1** | 43.7 | **no, no** | yes | 43.7 | 69.8 |
| fs_cold | 14.81 | 9.12 | 0.48 | **78.1** | 40.4 | **no, no** | **no** | 40.3 | 60.3 |
| sf_hot | 17.99 | 12.11 | 0.92 | 0.048 | 38.9 | yes, yes | yes | 38.9 | 70.0 |
| sf_cold | 16.76 | 9.24 | 0.49 | 0.27 | 35.5 | yes, yes | yes | 35.4 | 59.5 |

Every glitch width fell at least once while clk was low at every crossing. Frequency, divide ratio and every pulse-width row hold everywhere. Three kinds of row miss:

- At both fs crossings a cold start fails. When `byp` falls 5 us after `en`, `vbp` still sits 170 mV (fs_cold) above `vbpd`, and the ring then runs at 2.8 to 3.2 MHz. The enable rows that count stops and restarts fail there too. The cause is the pull-up filter's NMOS bypass switch, whose gate drive is only the PMOS diode's VSG, 0.47 to 0.57 V at fs (`doc/design_notes.md`). It stood in `signoff/pending` until the transmission gate of the next section.
- The buffer draws 1.002 uA at ff_passives_high, as at ff_hot (pending).

## Every bench with the transmission gate

`make crossings CROSSINGS_JOBS=8` on commit 494d330, from 23:44 to 00:01 UTC on 25 and 26 December 2026: the `vbp` bypass as a transmission gate, the shielded filter nodes, the buffer with its duty centred, and the supply-step and power-up benches. Extracted core with the buffer, top and flip-flop load as schematics (the noise and leakage benches hold the core alone). fs_hot is also a corner of `signoff/subring.toml` now.

| Crossing | Frequency (MHz) | Power (uW) | Buffer (uA) | Duty (%) | Low phase (%) | Start-up error (%) | `vbp` - `vbpd` at release (mV) | Power-up error (%) | Supply-step error (%) |
|---|---|---|---|---|---|---|---|---|---|
| ff_low_supply | 19.46 | 9.60 | 0.708 | 49.6 | 50.4 | 0.108 | -0.123 | 0.075 | +0.49 |
| ss_hot | 13.84 | 8.97 | 0.467 | 49.7 | 50.2 | 0.390 | +0.038 | 0.145 | +0.66 |
| ff_cold | 18.74 | 12.26 | 0.928 | 52.4 | 47.6 | 0.129 | +0.071 | 0.188 | -0.64 |
| ss_high_supply | 13.42 | 11.40 | 0.639 | 53.7 | 46.3 | 0.119 | +0.045 | 0.041 | **-1.01** |
| ss_passives_low | 15.95 | 8.98 | 0.449 | 46.1 | 53.9 | 0.225 | +0.156 | 0.339 | +0.79 |
| ff_passives_high | 16.39 | 12.31 | 0.978 | 53.1 | 46.9 | 0.004 | -0.097 | 0.103 | -0.33 |
| fs_hot | 15.70 | 11.99 | 0.904 | 54.5 | 45.5 | 0.204 | +0.008 | 0.279 | -0.48 |
| fs_cold | 14.63 | 9.07 | 0.463 | 49.7 | 50.3 | 0.058 | +0.312 | 0.052 | +0.80 |
| sf_hot | 18.04 | 12.06 | 0.898 | 53.6 | 46.4 | 0.000 | +0.070 | 0.040 | -0.77 |
| sf_cold | 16.67 | 9.20 | 0.470 | 42.4 | 57.6 | 0.116 | +0.014 | 0.308 | **+1.13** |

| Crossing | Narrowest clk high, drops (ns) | Narrowest, glitches (ns) | `runt` pulse (ns) | Wake-up (us) | Fewest glitches of a width while clk is low | Worse noise path (dB) | `vbn` offset (mV) | `vbp` offset (mV) |
|---|---|---|---|---|---|---|---|---|
| ff_low_supply | 25.5 | 25.3 | 25.3 | 1.81 | 3 | 17.12 | 0.0005 | -0.0005 |
| ss_hot | 35.9 | 35.9 | 35.9 | 2.28 | 3 | 18.88 | 0.0016 | -0.0015 |
| ff_cold | 27.9 | 27.9 | 27.8 | 2.01 | 3 | 20.38 | 0.0254 | -0.0258 |
| ss_high_supply | 40.0 | 39.9 | 40.0 | 2.47 | 2 | 20.16 | 0.1250 | -0.1310 |
| ss_passives_low | 28.9 | 28.7 | 28.9 | 2.48 | 3 | 20.03 | 0.1245 | -0.1271 |
| ff_passives_high | 32.3 | 32.3 | 32.3 | 1.83 | 2 | 17.17 | 0.0005 | -0.0005 |
| fs_hot | 34.6 | 34.6 | 34.5 | 1.86 | 2 | 19.25 | 0.0020 | -0.0019 |
| fs_cold | 34.0 | 33.9 | 33.9 | 2.09 | 2 | 20.13 | 0.1682 | -0.1758 |
| sf_hot | 29.7 | 29.7 | 29.7 | 2.20 | 2 | 16.65 | 0.0004 | -0.0004 |
| sf_cold | 25.4 | 25.4 | 25.4 | 2.41 | 3 | 20.26 | 0.0186 | -0.0191 |

Every glitch run stopped and restarted the clock, and every drop of `en` stopped it low and restarted it, at every crossing. Every row holds at every crossing except the supply step at two of them:

- The `supply_step` row (within 1 %) is missed at sf_cold (+1.13 %) and ss_high_supply (-1.01 %), both at 0 C. It stood in `signoff/pending` until the drawn macro met it (next section). At the four corners of `signoff/subring.toml` the row holds.
- Both fs crossings now start. The start-up error is 0.058 % at fs_cold and 0.204 % at fs_hot, and `vbp` is within 0.32 mV of `vbpd` when `byp` falls.
- The 25 ns pulse rows keep the least margin at ff_low_supply (25.25 ns, the `runt` pulse) and sf_cold (25.41 ns), the running clock's own high time at 1.62 V.
- The buffer's current is at most 0.978 uA (ff_passives_high), under its 1.0 uA row at every crossing.
- Two stretch rows miss at some crossings: the NMOS path's 20 dB noise goal at five (16.65 dB at sf_hot), as before, and the 45 to 55 % duty goal at one (42.4 % at sf_cold).

## The drawn macro

`make crossings CROSSINGS_JOBS=8` on commit cebbc01, from 03:28 to 03:48 UTC on 26 December 2026: the whole macro drawn (core, buffer and the top's routes) with the buffer resized for its drawn wiring. The whole-circuit benches simulate the extracted macro with only the flip-flop load as a schematic, and the noise and leakage benches hold the extracted core alone. The buffer's current was not run at the crossings, because its bench is not among those that `make crossings` runs.

| Crossing | Frequency (MHz) | Power (uW) | Duty (%) | Low phase (%) | Start-up error (%) | `vbp` - `vbpd` at release (mV) | Power-up error (%) | Supply-step error (%) |
|---|---|---|---|---|---|---|---|---|
| ff_low_supply | 18.58 | 10.28 | 48.3 | 51.7 | 0.089 | +0.147 | 0.080 | +0.53 |
| ss_hot | 13.29 | 9.44 | 49.7 | 50.3 | 0.245 | +0.163 | 0.003 | +0.92 |
| ff_cold | 17.97 | 13.41 | 50.9 | 49.1 | 0.053 | +0.029 | 0.159 | -0.64 |
| ss_high_supply | 13.04 | 12.22 | 52.1 | 47.9 | 0.126 | +0.069 | 0.017 | -0.73 |
| ss_passives_low | 15.27 | 9.49 | 49.0 | 51.0 | 0.222 | +0.035 | 0.070 | +0.90 |
| ff_passives_high | 15.83 | 13.53 | 51.4 | 48.6 | 0.048 | -0.036 | 0.124 | -0.59 |
| fs_hot | 15.14 | 13.09 | 53.0 | 47.0 | 0.219 | -0.083 | 0.146 | -0.70 |
| fs_cold | 14.04 | 9.57 | 50.9 | 49.1 | 0.076 | +0.316 | 0.177 | +0.61 |
| sf_hot | 17.31 | 13.15 | 52.6 | 47.4 | 0.156 | -0.007 | 0.040 | -0.69 |
| sf_cold | 15.95 | 9.73 | 46.0 | 54.0 | 0.231 | -0.010 | 0.146 | +0.99 |

| Crossing | Narrowest clk high, drops (ns) | Narrowest, glitches (ns) | `runt` pulse (ns) | Wake-up (us) | Fewest glitches of a width while clk is low | Worse noise path (dB) | `vbn` offset (mV) | `vbp` offset (mV) |
|---|---|---|---|---|---|---|---|---|
| ff_low_supply | 25.8 | 25.8 | 25.7 | 1.85 | 2 | 17.12 | 0.0005 | -0.0005 |
| ss_hot | 37.4 | 37.4 | 37.4 | 2.32 | 3 | 18.88 | 0.0016 | -0.0015 |
| ff_cold | 28.3 | 28.2 | 28.2 | 2.04 | 2 | 20.38 | 0.0254 | -0.0258 |
| ss_high_supply | 40.0 | 39.9 | 40.0 | 2.51 | 2 | 20.16 | 0.1250 | -0.1310 |
| ss_passives_low | 32.1 | 32.0 | 32.1 | 2.52 | 3 | 20.03 | 0.1245 | -0.1271 |
| ff_passives_high | 32.3 | 32.3 | 32.3 | 1.86 | 2 | 17.17 | 0.0005 | -0.0005 |
| fs_hot | 34.9 | 34.9 | 34.8 | 1.89 | 2 | 19.25 | 0.0020 | -0.0019 |
| fs_cold | 36.2 | 36.1 | 36.1 | 2.13 | 3 | 20.13 | 0.1682 | -0.1758 |
| sf_hot | 30.4 | 30.4 | 30.4 | 2.23 | 3 | 16.65 | 0.0004 | -0.0004 |
| sf_cold | 28.8 | 28.8 | 28.8 | 2.45 | 3 | 20.26 | 0.0186 | -0.0191 |

Every glitch run stopped and restarted the clock, and every drop of `en` stopped it low and restarted it, at every crossing. Every row holds at every crossing:

- The `supply_step` row (within 1 %) now holds at sf_cold, but by only 0.009 % (+0.991 %), and at ss_high_supply with -0.73 %. The resized buffer loads `vbp` differently (`doc/design_notes.md`, "Macro drawn around the core").
- The 25 ns pulse rows keep the least margin at ff_low_supply (25.74 ns, the `runt` pulse), the running clock's own high time at 1.62 V.
- The duty goal (45 to 55 %) is met at every crossing, at least 46.0 % at sf_cold.
- The NMOS path's 20 dB noise goal is still missed at five crossings (16.65 dB at sf_hot), since the core is unchanged.

## The drawn macro with the trim

`make crossings CROSSINGS_JOBS=7` on commit c095111, from 09:22 to 09:50 UTC on 26 December 2026: the macro with the seven-bit trim drawn, at trim code 64, with the `vcn` branch at 0.5 uA and the 1 pF `vbn` capacitor. The benches and views are those of the previous section.

| Crossing | Frequency (MHz) | Power (uW) | Duty (%) | Low phase (%) | Start-up error (%) | `vbp` - `vbpd` at release (mV) | Power-up error (%) | Supply-step error (%) |
|---|---|---|---|---|---|---|---|---|
| ff_low_supply | 19.40 | 11.21 | 48.2 | 51.8 | 0.040 | +0.062 | 0.276 | +0.66 |
| ss_hot | 12.45 | 9.70 | 49.9 | 50.1 | 0.261 | +0.398 | 0.279 | +0.66 |
| ff_cold | 19.07 | 14.68 | 51.6 | 48.4 | 0.423 | +0.035 | 0.580 | -0.38 |
| ss_high_supply | 12.42 | 12.65 | 52.1 | 47.9 | 0.009 | +0.088 | 0.284 | -0.60 |
| ss_passives_low | 14.59 | 9.84 | 49.5 | 50.4 | 0.106 | +0.077 | 0.285 | +0.88 |
| ff_passives_high | 16.64 | 14.71 | 52.0 | 48.0 | 0.127 | +0.061 | 0.578 | -0.43 |
| fs_hot | 14.21 | 13.30 | 52.7 | 47.3 | 0.417 | -0.008 | 0.391 | -0.66 |
| fs_cold | 13.20 | 9.82 | 51.2 | 48.8 | 0.110 | +0.020 | 0.433 | +0.81 |
| sf_hot | 18.13 | 14.37 | 53.0 | 47.0 | 0.143 | +0.022 | 0.212 | -0.84 |
| sf_cold | 17.19 | 10.82 | 44.9 | 55.1 | 0.272 | -0.003 | 0.678 | +0.82 |

| Crossing | Narrowest clk high, drops (ns) | Narrowest, glitches (ns) | `runt` pulse (ns) | Wake-up (us) | Fewest glitches of a width while clk is low | Worse noise path (dB) | `vbn` offset (mV) | `vbp` offset (mV) |
|---|---|---|---|---|---|---|---|---|
| ff_low_supply | 24.6 | 24.6 | 24.6 | 2.02 | 2 | 16.74 | 0.0005 | -0.0005 |
| ss_hot | 40.1 | 40.1 | 40.0 | 2.57 | 3 | 18.32 | 0.0016 | -0.0015 |
| ff_cold | 27.1 | 27.0 | 26.9 | 2.20 | 2 | 20.17 | 0.0255 | -0.0265 |
| ss_high_supply | 41.9 | 41.9 | 41.9 | 2.77 | 2 | 19.71 | 0.1247 | -0.1324 |
| ss_passives_low | 33.9 | 33.8 | 34.0 | 2.78 | 2 | 19.52 | 0.1252 | -0.1283 |
| ff_passives_high | 31.3 | 31.2 | 31.1 | 2.02 | 3 | 16.80 | 0.0005 | -0.0005 |
| fs_hot | 37.1 | 37.0 | 36.9 | 2.14 | 2 | 18.69 | 0.0019 | -0.0019 |
| fs_cold | 38.8 | 38.8 | 38.7 | 2.40 | 3 | 19.53 | 0.1703 | -0.1754 |
| sf_hot | 29.2 | 29.2 | 29.2 | 2.37 | 3 | 16.29 | 0.0004 | -0.0004 |
| sf_cold | 26.1 | 26.1 | 26.1 | 2.58 | 2 | 20.07 | 0.0185 | -0.0193 |

Every glitch run stopped and restarted the clock, and every drop of `en` stopped it low and restarted it, at every crossing. The supply-step row now holds at every crossing, by the least margin at ss_passives_low (+0.88 %). Rows missed:

- The 25 ns pulse rows (`enable_no_runt`, `enable_glitch_no_runt` and `runt_high`) at ff_low_supply, with 24.55 to 24.57 ns. The narrow trim shares raise code 64's current at the ff process (`doc/design_notes.md`, "Trim divider and its mismatch"), so the ring there runs at 19.40 MHz against 18.58 MHz before, and the running clock's own high time at 1.62 V fell from 25.7 to 24.6 ns. It stands in `signoff/pending`. Trimmed to 16 MHz, a part's period is 62.5 ns, so at the duty measured there its high pulse would be near 31 ns, a figure reasoned and not run.
- The stretch goals: the duty (45 to 55 %) at sf_cold with 44.9 %, and the NMOS path's 20 dB noise goal at eight crossings (16.29 dB at sf_hot).

## Notes on the enable figures

- The standby current is the supply current over the last 5 us of a 20 us low of `en` with `byp` held high through the low. It is still falling there, roughly as 1/t, so it bounds the settled leakage with `byp` high from above. The figures do not bound the current with `byp` low, which at ff_hot and fs_hot is higher (datasheet, "Enable and bypass").
- A glitch that falls while clk is high is held off by the enable latch and does not restart the ring. A glitch counts as taken when clk then misses two periods. In the schematic runs each width (3 ns and 10 ns) was tried twice, the second half a nominal period later after the rise before it, and where the narrowest glitch taken is 10 ns both 3 ns glitches fell while clk was high. In the extracted runs each width is tried at four phases a quarter of the nominal 62.5 ns apart (five phases a fifth apart since the glitch bench was split), each after an identical restart.
- The wake-up time runs from the rise of `en` to the first clk rising edge, with `byp` held high as the chip holds it.

## Not run

- Mismatch at the crossings.
- The model bench at the crossings. It fits the model at the four corners of `signoff/subring.toml` only.
