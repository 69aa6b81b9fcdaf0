# subring datasheet

subring is a 16 MHz, 16 uW clock oscillator for the always-on domain of a SKY130 chip. It runs open loop from a 1 uA reference current. Three current-starved inverters are biased by a cascoded mirror whose gate is fed through an RC low-pass filter, and the filter's resistor is a diode-connected NMOS pseudo-resistor that carries no DC current. The filter removes the reference's flicker noise before it reaches the ring. The ring's pull-ups, which set most of its frequency, have a second filter of the same kind on their gate, so the mirror devices' flicker noise is removed too. A buffer squares the ring's slow edges into one flip-flop clock pin, and a production test mode in SystemVerilog counts ring cycles within a tester window.

Every figure below names the run that made it and whether it comes from the extracted core, the schematic or the real-number model. The core (both filters, starving mirror and ring) is drawn, and its extracted netlist with capacitance is what sign-off simulates. The buffer, the top and the flip-flop load stay schematic, and the buffer and the top carry estimated wire loads.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `iref` | input | 1 uA reference, sourced into the pin by the chip's bias. While `en` is low the pin is pulled to `vss` and sinks the whole reference current, so the chip must switch its bias off with `en` or count that current in its standby budget |
| `en` | input | enable, active high, asynchronous |
| `byp` | input | bypass of both filters, active high. Held high for 5 us after every rise of `en` and after `vdd` first passes 1.62 V, low in normal operation |
| `clk` | output | full-swing clock into one flip-flop clock pin |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Reference current | 1 uA (the model covers 0.25 to 4 uA) |
| Reference output resistance | 1 MOhm or more |
| Load on `clk` | one `sky130_fd_sc_hd__dfxtp_1` clock pin |

## Enable and bypass

A fall of `en` takes effect while `clk` is low, so `clk` stops low after a whole high phase and no runt pulse is made. Every branch of the IP then turns off, the diode node `iref` pulls `vbn` down through its bypass switch, and `vbpd` is pulled to `vdd`, which `vbp` follows through its own bypass, a transmission gate. The reference current still flows into `iref` (pin table). Any low of `en`, however short, discharges the filter, so every rise of `en` is a cold start. The chip must hold `byp` high for 5 us after every rise of `en`, because the filter's time constant is tens of milliseconds at 27 C and the starving gate must charge through the bypass switch instead.

The same holds at power-up. Where `en` is already high while the supply ramps, the enable latch never sees a fall of `en`, so only `byp` closes the bypass. The chip must then hold `byp` high for 5 us after `vdd` first passes 1.62 V. Without it `vbp` rises with `vdd` through its 2 pF and can only come down through the pseudo-resistor, and in a 40 us run at tt with `byp` low the ring gave no clock (`vbp` stayed 0.65 V above `vbpd`, which at the pseudo-resistor's few picoamperes takes about 0.6 s to recover, a figure reasoned from the sizes).

| Figure | tt | ss_cold | ff_hot | fs_hot | Source |
|---|---|---|---|---|---|
| Wake-up, `en` rising to the first `clk` edge, longest (us) | 2.16 | 2.50 | 1.81 | 1.86 | extracted core, `enable` |
| Supply current from `vdd` with `en` low (nA) | 0.33 | 0.20 | 7.5 | 12.8 | extracted core, `enable` |
| Current into `iref` with `en` low, bench reference (nA) | 1664 | 1693 | 1628 | 1673 | extracted core, `enable` |
| Narrowest `clk` high pulse around a drop of `en` (ns) | 32.7 | 39.1 | 27.4 | 34.6 | extracted core, `enable` |
| Narrowest `clk` high pulse around a glitch of `en` (ns) | 32.6 | 39.0 | 27.4 | 34.6 | extracted core, `enable_glitch` |
| `clk` pulse in progress when `en` falls 5 ns after its rise (ns) | 32.7 | 39.1 | 27.4 | 34.5 | extracted core, `runt` |
| Glitches of `en` (3 ns and 10 ns) taken, of 10 | 6 | 5 | 4 | 6 | extracted core, `enable_glitch` |
| Power-up error, 10 to 12 us after `byp` falls (%) | 0.109 | 0.142 | 0.039 | 0.279 | extracted core, `powerup` |

After every low of `en` the `vbp` filter's transmission gate carries `vbp` to `vdd`, so each wake-up starts from the same state. The first periods after the wake-up are slow (at ss_cold 230, 140 and 120 ns against 76 ns) while the starving gates settle through the bypass, and the tenth `clk` pulse comes about 3.6 us after `en` at ss_cold. A glitch of `en` that falls while `clk` is high is held off by the enable latch. One that falls while `clk` is low stops the ring and is followed by a cold start, with no runt pulse in either case. The standby currents are the means over the last 5 us of a 20 us low of `en`. The supply current is still falling there, so it is an upper bound. The current into `iref` is the bench reference's with the pin at `vss`, its 1 uA and the held current of its 1 MOhm, so a chip bias that stays on costs at least 1.8 uW while `en` is low.

## Results

Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, passives high), ff_hot (1.98 V, 70 C, passives low) and fs_hot (fs process, 1.98 V, 70 C, typical passives), at 1 uA. Extracted figures come from `signoff run signoff/subring.toml` in `make check` on a clean clone of commit d78f6db. Schematic figures come from `signoff sim signoff/subring.toml clock --schematic` on the same commit, and model figures from the `model` bench of the same run as the extracted ones.

| Figure | Limit | tt | ss_cold | ff_hot | fs_hot | Source |
|---|---|---|---|---|---|---|
| Frequency (MHz) | 14 to 18 at tt, 10 to 24 | 16.05 | 13.12 | 19.74 | 15.70 | extracted core, `clock` |
| Frequency (MHz) | | 22.73 | 18.14 | 28.40 | 22.04 | schematic, `clock` |
| Frequency (MHz) | | 16.13 | 13.14 | 19.88 | 15.82 | model, `model` |
| Frequency, mean less and plus three sigma of 30 mismatch samples (MHz) | 10 to 24 | | 11.88 | 20.86 | | extracted core, `clock` |
| Mismatch sigma/mean of frequency, 30 samples | at most 0.05 | 0.0244 | | | | extracted core, `clock` |
| Supply power (uW) | at most 16 at tt | 10.48 | 8.88 | 12.51 | 11.99 | extracted core, `clock` |
| Supply power (uW) | | 10.79 | 9.07 | 13.09 | 12.38 | schematic, `clock` |
| Buffer supply current with its flip-flop load (uA) | at most 1.0 | 0.652 | 0.385 | 1.081 (missed) | 0.904 | extracted core, `clock` |
| Clock periods per flip-flop period | 1.99 to 2.01 | 2.000 | 2.000 | 2.000 | 2.000 | extracted core, `clock` |
| Noise reduction at 10 kHz, worse path (dB) | at least 10 | 20.01 | 20.03 | 17.17 | 19.25 | extracted, `noise` |
| Noise reduction at 10 kHz, PMOS path (dB) | goal 20 | 25.14 | 24.14 | 22.97 | 23.40 | extracted, `noise` |
| Noise reduction at 10 kHz, NMOS path (dB) | goal 20 | 20.01 | 20.03 | 17.17 | 19.25 | extracted, `noise` |
| Start-up error, 10 to 12 us after enable (%) | at most 2 | 0.100 | 0.405 | 0.081 | 0.204 | extracted core, `startup` |
| V(`vbp`) - V(`vbpd`) 5 ns before `byp` falls (mV) | within 0.5 | +0.140 | -0.005 | -0.099 | +0.008 | extracted core, `startup` |
| Power-up error, 10 to 12 us after `byp` falls (%) | at most 2 | 0.109 | 0.142 | 0.039 | 0.279 | extracted core, `powerup` |
| Frequency 2 to 4 us after a supply step, against the new supply held (%) | within 1 | +0.23 | +0.99 | -0.47 | -0.48 | extracted core, `supply_step` |
| Offset on `vbn` with 1 fA of assumed gate leakage (mV) | at most 0.2 | 0.009 | 0.125 | 0.0005 | 0.0020 | extracted, `leakage` |
| Offset on `vbp` with 1 fA of assumed gate leakage (mV) | within 0.2 | -0.009 | -0.127 | -0.0005 | -0.0019 | extracted, `leakage` |
| Model against transistors, worst fresh point (%) | at most 3 | 0.34 | 0.50 | 0.50 | 0.51 | model and extracted core, `model` |
| Phase noise at 10 kHz, estimate (dBc/Hz) | | -66.0 | -63.9 | -66.0 | -65.7 | estimate, extracted core with the buffer's schematic, `phase` |

The model's frequency is F0 (1 + KV (VDD - 1.8 V)) at the corner's supply, with the fitted parameters below. The schematic of the core carries no estimated wire loads, because LVS of the drawn core does not accept ideal capacitors. The ring's load capacitors are sized with the drawn wiring, so the schematic alone runs about 40 % fast (38 % at ss_cold), and only the extracted core is signed off. The buffer draws 1.081 uA at ff_hot against its 1.0 uA budget. Most of it charges the buffer's own nets, and the attempts to lower it are in the design notes.

## Route on `out`

Until the top is drawn, the top's schematic carries 4 fF of estimated route capacitance on `out`, from the core to the buffer. The ring's third node is a timing node, so this route sets frequency. At tt frequency falls by about 0.73 % per fF of route (16.05 MHz at 4 fF, 14.64 MHz at 16 fF), and `freq_typ` allows at most 24 fF in all (14.04 MHz at tt), from `signoff sim signoff/subring.toml clock --corner tt --at route_out=4f,16f,20f,24f` on the extracted core with the buffer as it is now. The mismatch rows were not run at that load.

## Clock output

| Figure | Limit | tt | ss_cold | ff_hot | fs_hot | Source |
|---|---|---|---|---|---|---|
| `clk` duty, high (%) | goal 45 to 55 | 52.6 | 51.3 | 54.4 | 54.5 | extracted core, `clock` |
| Narrowest low phase, share of the period (%) | at least 40 | 47.4 | 48.7 | 45.6 | 45.5 | extracted core, `clock` |
| Narrowest high pulse (ns) | at least 25 | 32.6 | 39.0 | 27.4 | 34.5 | extracted core, `enable`, `enable_glitch`, `runt` |
| `clk` rise, 10 to 90 % (ns) | | 0.178 | 0.284 | 0.140 | 0.160 | extracted core, `enable` |
| `clk` fall, 90 to 10 % (ns) | | 0.121 | 0.141 | 0.122 | 0.127 | extracted core, `enable` |

The edges are measured into the flip-flop load on its own supply. The duty is set in the buffer, where the pull-up on `front` (a third of a PMOS unit) decides how soon `clk` falls after the ring's `out` falls. Every high pulse must last 25 ns, which is 49 % of the period at 19.7 MHz, so the duty is centred near 55 % at the fast corners. Under mismatch at ff_hot (30 samples of the clock bench, 3 to 5 us) the duty spans 51.2 to 57.1 %. At the crossings it spans 42.4 % (sf, 1.62 V, 0 C) to 54.5 %, and the low phase stays at 45.5 % or more of the period.

## Crossings

The benches were also run at ten corner crossings outside CI (`make crossings` on commit 494d330, results in `doc/crossings.md`), with the `vbp` bypass as a transmission gate, the shielded filter nodes and the buffer with its duty centred. Every row holds at every crossing except the supply step at two. Frequency spans 13.42 MHz (ss at 1.98 V) to 19.46 MHz (ff at 1.62 V), the start-up error is at most 0.39 % (ss at 70 C), the power-up error at most 0.34 %, the worse noise path's reduction at least 16.65 dB (sf at 70 C) and both leakage offsets within 0.176 mV (fs at 0 C). Both fs crossings start, where the NMOS bypass switch alone had failed (78 and 82 %). The narrowest `clk` high pulse is 25.25 ns (ff at 1.62 V) against 25 ns. The supply step misses its 1 % at sf, 1.62 V, 0 C (+1.13 %) and ss, 1.98 V, 0 C (-1.01 %), which is listed as open.

## Model

`model/subring_model.sv` gives

f = F0 (Ibias / 1 uA)^A (1 + KV (VDD - 1.8 V))

with a real `ibias`, a real `vdd` and an `en` input that starts and stops `clk` as the circuit does (stopped low, first edge after the wake-up time). The `model` bench runs the whole circuit with the extracted core at 0.5, 1 and 2 uA at the corner's supply and at 1 uA at 0.1 V either side within 1.62 to 1.98 V, fits F0, A and KV, and runs the model in Icarus. It then compares the model's frequency, timed from its `clk` edges, with fresh transistor runs at 0.7 and 1.4 uA at the corner's supply and 0.1 V either side. `make model CORNER=tt IREF=1.2e-6 VDD=1.7` prints the model's frequency at one point.

The parameters come from the `model` bench in `make check`, fitted on the extracted core.

| Parameter | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| F0 (MHz) | 16.126 | 13.268 | 19.792 | 15.674 |
| A | 0.877 | 0.909 | 0.860 | 0.866 |
| KV (1/V) | 0.072 | 0.053 | 0.024 | 0.051 |
| Worst error over the fresh runs (%) | 0.34 | 0.50 | 0.50 | 0.51 |

The supply moves frequency only about 1 % over 0.2 V, because the ring is starved by cascoded sources. A KV of the wrong sign would therefore still fall within the 3 % row, so the bench also checks that the model's frequency moves with supply the same way as the transistors' at both fresh currents (`model_supply_sign`).

![Frequency against bias and supply](model_curves.png)

## Test mode

`rtl/subring_fcheck.sv` checks the frequency of `clk` on chip without an external counter. A rising edge of `start` while idle opens a gate of `WINDOW` cycles of the tester clock `tck`. The gate is synchronised into the ring clock domain (`rclk`, wired to `clk`), where ring cycles are counted, saturating at 65535. The count returns with the measurement's parity bit through a toggle synchroniser and is compared with `lim_lo` and `lim_hi`. `done` rises about `WINDOW` + 16 `tck` cycles after `start`. A `start` while busy, or held high, is ignored.

| Port | Direction | Function |
|---|---|---|
| `tck` | input | tester clock |
| `rst_n` | input | asynchronous reset, active low, released synchronously in each domain |
| `start` | input | a rising edge while idle starts one measurement (`tck` domain) |
| `lim_lo[15:0]`, `lim_hi[15:0]` | input | limit words, held static from `start` to `done` |
| `rclk` | input | ring clock from `clk` |
| `count[15:0]` | output | ring cycles in the last window, 0 after a time-out |
| `done` | output | the result is valid (`tck` domain), low from `start` until the result |
| `pass` | output | `done` and `lim_lo <= count <= lim_hi`, low after a time-out |

| Parameter | Default | Function |
|---|---|---|
| `WINDOW` | 4096 | `tck` cycles the gate is open |
| `TIMEOUT` | 64 | `tck` cycles the ring gets to answer after the window, and to leave reset before it |

A dead or stalled ring must not hang the tester. If no answer with the current parity arrives within `TIMEOUT` cycles after the window closes, `done` rises with `pass` low and `count` at 0. The ring domain is then reset without its clock, and the parity and return bits are cleared, so nothing of that measurement reaches the next one. `TIMEOUT` must exceed four `rclk` periods plus three `tck` cycles at the lowest frequency that can pass (about 20 cycles at 10 MHz with a 50 MHz `tck`).

### Limits for 16 MHz

The count is f x `WINDOW` / f_tck, within one count. With `tck` at 50 MHz and `WINDOW` = 4096 the window is 81.92 us, so 16 MHz reads 1310 or 1311, 14 MHz 1146.9 and 18 MHz 1474.6.

- To reject every part outside 14 to 18 MHz, set `lim_lo` = 1148 and `lim_hi` = 1473 (one count inside each end).
- To accept every part inside 14 to 18 MHz, set 1146 and 1475.

The margin is one count, 0.076 % at 16 MHz, plus the tester clock's own tolerance. A longer window improves it, as long as the highest frequency times the window stays below 65535 counts.

### Verification

| Run | Result |
|---|---|
| `logic` bench (Icarus, on the model's clock): counts inside, below, above and at both limits, dead ring, two time-outs followed by a ring that restarts mid-window, `rst_n` mid-measurement, `start` while busy | 0 of 92 checks failed |
| Reset test: every output checked for X or Z at every `tck` cycle, with a running and a dead ring | 0 of 21515 checks failed |
| `flow` bench: ORFS on sky130hd, `rclk` 40 MHz and `tck` 50 MHz asynchronous, 5 % derate | setup slack 11.70 ns (slow) and 15.08 ns (fast), hold slack 0.198 ns and 0.146 ns, no routing or antenna violation |

The flow times the cells at the kit's nearest views, ss at 100 C and 1.60 V and ff at -40 C and 1.95 V, which bracket the supply and temperature range except the last 0.03 V of supply at the fast end. Both corners read the flow's one nominal parasitic extraction.

## Phase noise (estimate)

ngspice has no periodic noise analysis, so the phase noise below is an estimate from `.noise` of the held ring. It covers the noise that reaches the ring through its starving currents, from the reference, the two filters and the mirrors. We compare the filters in against the filters bypassed (`byp` high), which is how the ring would run without the pseudo-resistors.

| Corner | Weight of the pull-ups (`sens_p`) | Weight of the NMOS pairs (`sens_n`) | Filtered (dBc/Hz) | Bypassed (dBc/Hz) | Benefit (dB) | Filtered, fully correlated bound (dBc/Hz) | Path correlation, filtered |
|---|---|---|---|---|---|---|---|
| tt | +1.398 | -0.443 | -66.0 | -44.3 | 21.7 | -62.2 | 0.25 |
| ss_cold | +1.550 | -0.597 | -63.9 | -43.9 | 20.0 | -59.6 | 0.32 |
| ff_hot | +1.186 | -0.275 | -66.0 | -45.4 | 20.6 | -62.9 | 0.18 |
| fs_hot | +1.339 | -0.391 | -65.7 | -45.0 | 20.6 | -62.0 | 0.29 |

All figures are estimates at 10 kHz offset from a 16 MHz carrier, by `model/phase_noise.py` from the `phase` bench in `make check`, on the extracted core with the buffer's schematic as the ring's load. The goal for the benefit is 18 dB (`phase_noise_benefit_goal`, a stretch row).

![Starving-current noise](noise_spectrum.png)

The `phase` bench holds the ring nets at mid-swing through bench resistors, so that both starving paths stay saturated. It takes the noise spectra of the two starving pin currents (`vddr` for the PMOS path, `vssr` for the NMOS path) and of their difference, from 10 Hz to 10 MHz at five points a decade, with the filters in and bypassed. It then opens the resistors and runs the free ring four times with `byp` high, with `vddr` 3 mV below and above `vdd` (which moves only the pull-ups' current) and `vssr` 3 mV above and below ground (which moves only the NMOS starving current). Each path's weight is the change of ln f over the change of ln I between its two steps, with the currents of the held ring. `model/phase_noise.py` turns this into the estimate as follows:

- Each pin carries three stages, so the mean stage current of a path has a ninth of the pin's noise power and a third of its DC current.
- The fractional frequency noise is wp^2 Sp/Ip^2 + wn^2 Sn/In^2 + 2 wp wn Re(Spn)/(Ip In), with the measured weights wp and wn and the cross spectrum Spn, which the difference spectrum gives.
- L(fm) = 10 log10(S_f(fm) / (2 fm^2)), where S_f is the frequency noise in Hz^2/Hz.

The ring is limited by its rise. A node ramps up on the pull-up current from a floor near 0.1 V, and more pull-up current both steepens the ramp and lifts the floor, so frequency moves more than in proportion to it (wp of 1.2 to 1.5). More NMOS current pulls the floor lower, so frequency falls as it grows (wn of -0.3 to -0.6). The negative weight cancels part of the noise that both paths share through `vbn`. The fully correlated bound, (|wp| sqrt(Sp)/Ip + |wn| sqrt(Sn)/In)^2, reads 3.1 to 4.3 dB above the filtered estimate, because with both filters in the paths are only 18 to 32 % correlated at 10 kHz.

The estimate rests on these assumptions:

- The small-signal noise of the held ring stands for the running ring. Cyclostationary noise and the ring devices' own noise are not included.
- The weights are taken on the running ring with 3 mV steps, so they hold for small, slow changes of each path's current.
- The carrier is 16 MHz at every corner. At another carrier f0 every figure moves by 20 log10(f0 / 16 MHz).

## Start-up

After `en` rises the chip holds `byp` high for 5 us, so the starving gates charge through the bypass switches and not through the pseudo-resistors. The figure gives the frequency of `clk`, period by period, from the `startup` bench at tt on the extracted core, with the buffer and the flip-flop load as schematics.

![Start-up at tt](startup.png)

- The first `clk` periods, about 2.2 us after `en` rises, run at 4.4 MHz. The frequency then climbs without overshoot as the starving gates settle (`vbpd` and `vbp` come down from `vdd` on the sink's 1 uA), and it is within 0.2 % of its final value from 5.05 us.
- From 4.5 to 5 us and from 5.5 to 6 us the mean frequency rises by 0.24 %, from 16.014 to 16.052 MHz, the end of that settling and the step at the release of `byp` together.
- From 10 to 12 us after enable the ring runs at 16.067 MHz against 16.051 MHz in a run from the operating point, an error of 0.100 % (limit 2 %). The largest error is 0.405 % at ss_cold, where about 0.3 % of settling is left when `byp` falls.

The plot comes from `make datasheet-plots`, whose start-up run at tt gives the same figures as the `startup` bench in `make check`.

## Layout

The core is drawn by `layout/core.py` with Magic's sky130 device generators. Its bounding box is 109.9 by 76.9 um (8446 um2), and `signoff run signoff/core.toml` passes DRC, LVS and extraction on it. Each filter's pseudo-resistor, NMOS bypass switch and dummy sit in a p-well on the filter's diode node (`iref` or `vbpd`) over a deep n-well, inside a guard ring. The `vbn` filter's n-well ring is tied to `vdd`, and the `vbp` filter's ring is tied to `vbpd` and holds the PMOS half of its transmission gate. The pull-up filter's two 1 pF PMOS-gate capacitors sit in a tapped n-well of their own beside the `vbn` capacitor, and their n-well also reaches under the `vbp` tracks. `vbp` runs between `vdd` shield tracks over `vdd` metal, and `vbn` between `vss` and `iref`, so that a supply step moves the filter nodes as little as the routing allows (`supply_step` row).

![subring_core layout](layout.png)

## Plots

The PNGs are generated by `doc/plots.py` (`make datasheet-plots`) from fresh bench runs under `build/datasheet/`, and the layout picture by `make layout-png`. They are not part of CI.
