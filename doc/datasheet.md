# subring datasheet

subring is a 16 MHz, 16 uW clock oscillator for the always-on domain of a SKY130 chip. It runs open loop from a 1 uA reference current. Three current-starved inverters are biased by a cascoded mirror whose gate is fed through an RC low-pass filter, and the filter's resistor is a diode-connected NMOS pseudo-resistor that carries no DC current. The filter removes the reference's flicker noise before it reaches the ring. The ring's pull-ups, which set most of its frequency, have a second filter of the same kind on their gate, so the mirror devices' flicker noise is removed too. A seven-bit trim on `trim[6:0]` scales the current that the pull-ups copy, so a chip can be trimmed to 16 MHz at test. A buffer squares the ring's slow edges into one flip-flop clock pin, and a production test mode in SystemVerilog counts ring cycles within a tester window.

Every figure below names the run that made it and whether it comes from the extracted macro, the extracted core, the schematic or the real-number model. The whole macro (core, buffer and the routes between them) is drawn, and its extracted netlist with capacitance is what sign-off simulates, with only the flip-flop load, a kit cell, as a schematic.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `iref` | input | 1 uA reference, sourced into the pin by the chip's bias. While `en` is low the pin is pulled to `vss` and sinks the whole reference current, so the chip must switch its bias off with `en` or count that current in its standby budget |
| `en` | input | enable, active high, asynchronous |
| `byp` | input | bypass of both filters, active high. Held high for 5 us after every rise of `en` and after `vdd` first passes 1.62 V, low in normal operation |
| `trim[6:0]` | input | frequency trim, `vdd` levels, static. The code scales the current that the pull-ups copy, from 0.8 to 1.197 uA in steps of 3.125 nA, and frequency rises with it. Code 64 (`trim[6]` high, the rest low) gives the untrimmed frequency, and every row of the specification is judged there. Every code change moves the bias, so the chip holds `byp` high for 5 us after each change, as after a rise of `en` |
| `clk` | output | full-swing clock into one flip-flop clock pin |

The macro is 115.14 by 105.235 um in its LEF (`build/layout/subring.lef`, written by `make layout`), with pins placed as below, from its lower left corner (um). Every other metal up to metal 4 is an obstruction.

| Pin | Layer | Edge | Shape |
|---|---|---|---|
| `byp` | metal 3 | bottom | x 2.40 to 2.82, from the edge up 35.1 |
| `iref` | metal 3 | bottom | x 6.40 to 6.82, from the edge up 37.6 |
| `trim[6]` to `trim[0]` | metal 3 | bottom | 0.42 wide at a pitch of 1.33, `trim[6]` at x 21.34 to `trim[0]` at x 29.32, from the edge up 0.9 to 5.4 |
| `vss` | metal 4 | right | strap, x 54.61 to the edge, y 74.38 to 75.98 |
| `en` | metal 3 | right | y 87.23 to 87.65, x 106.10 to the edge |
| `clk` | metal 3 | right | y 93.16 to 93.58, x 106.10 to the edge |
| `vdd` | metal 4 | left and right | strap across the macro, y 103.28 to 105.08 |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Reference current | 1 uA. The model is fitted from 0.5 to 2 uA and checked at 0.7 and 1.4 uA. `make model` accepts 0.25 to 4 uA, but outside 0.5 to 2 uA it is not checked, and at 4 uA at ss_cold the macro gives no clock (the `clock` deck on the extracted macro with a 4 uA reference, run by hand outside the benches) |
| Reference output resistance | 1 MOhm or more |
| Load on `clk` | one `sky130_fd_sc_hd__dfxtp_1` clock pin |

## Enable and bypass

A fall of `en` takes effect while `clk` is low, so `clk` stops low after a whole high phase and no runt pulse is made. Every branch of the IP then turns off, the diode node `iref` pulls `vbn` down through its bypass switch, and `vbpd` is pulled to `vdd`, which `vbp` follows through its own bypass, a transmission gate. The reference current still flows into `iref` (pin table). Any low of `en`, however short, discharges the filter, so every rise of `en` is a cold start. The chip must hold `byp` high for 5 us after every rise of `en`, because the filter's time constant is tens of milliseconds at 27 C and the starving gate must charge through the bypass switch instead.

The same holds at power-up. Where `en` is already high while the supply ramps, the enable latch never sees a fall of `en`, so only `byp` closes the bypass. The chip must then hold `byp` high for 5 us after `vdd` first passes 1.62 V. Without it `vbp` rises with `vdd` through its 2 pF and can only come down through the pseudo-resistor, and in a 40 us run at tt with `byp` low the ring gave no clock (`vbp` stayed 0.65 V above `vbpd`, which at the pseudo-resistor's few picoamperes takes about 0.6 s to recover, a figure reasoned from the sizes).

| Figure | tt | ss_cold | ff_hot | fs_hot | Source |
|---|---|---|---|---|---|
| Wake-up, `en` rising to the first `clk` edge, longest (us) | 2.40 | 2.80 | 2.00 | 2.14 | extracted macro, `enable` |
| Supply current from `vdd` with `en` low and `byp` high (nA) | 0.68 | 0.57 | 9.8 | 16.5 | extracted macro, `enable` |
| Current into `iref` with `en` low, bench reference (nA) | 1664 | 1693 | 1628 | 1673 | extracted macro, `enable` |
| Narrowest `clk` high pulse around a drop of `en` (ns) | 33.0 | 44.9 | 27.4 | 37.1 | extracted macro, `enable` |
| Narrowest `clk` high pulse around a glitch of `en` (ns) | 33.0 | 44.8 | 27.3 | 37.0 | extracted macro, `enable_glitch` |
| `clk` pulse in progress when `en` falls 5 ns after its rise (ns) | 32.9 | 44.8 | 27.2 | 36.9 | extracted macro, `runt` |
| Glitches of `en` (3 ns and 10 ns) taken, of 10 | 6 | 6 | 7 | 4 | extracted macro, `enable_glitch` |
| Power-up error, 10 to 12 us after `byp` falls (%) | 0.493 | 0.042 | 0.182 | 0.391 | extracted macro, `powerup` |

After every low of `en` the `vbp` filter's transmission gate carries `vbp` to `vdd`, so each wake-up starts from the same state. The first periods after the wake-up are slow (at ss_cold 234, 148 and 124 ns against 80 ns) while the starving gates settle through the bypass, and the tenth `clk` pulse comes about 3.6 us after `en` at ss_cold. A glitch of `en` that falls while `clk` is high is held off by the enable latch. One that falls while `clk` is low stops the ring and is followed by a cold start, with no runt pulse in either case. The standby currents are the means over the last 5 us of a 20 us low of `en` with `byp` held high through the low. The supply current is still falling there, so it is an upper bound for `byp` high. With `byp` low the supply current at ff_hot and fs_hot is higher than these figures (a DC operating point of the extracted macro, run by hand outside the benches), which do not bound it. The current into `iref` is the bench reference's with the pin at `vss`, its 1 uA and the held current of its 1 MOhm, so a chip bias that stays on costs at least 1.8 uW while `en` is low.

## Results

Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, passives high), ff_hot (1.98 V, 70 C, passives low) and fs_hot (fs process, 1.98 V, 70 C, typical passives), at 1 uA. Every row is judged at trim code 64. Extracted figures come from `signoff run signoff/subring.toml` in `make check` on a clean clone of commit c095111. Schematic figures come from `signoff sim signoff/subring.toml clock --schematic` on commit c095111, with no wire load at all, and model figures from the `model` bench of the same run as the extracted ones.

| Figure | Limit | tt | ss_cold | ff_hot | fs_hot | Source |
|---|---|---|---|---|---|---|
| Frequency (MHz) | 14 to 18 at tt, 10 to 24 | 15.49 | 11.93 | 19.67 | 14.21 | extracted macro, `clock` |
| Frequency (MHz) | | 23.53 | 17.99 | 31.45 | 21.93 | schematic, `clock` |
| Frequency (MHz) | | 15.54 | 12.09 | 19.70 | 14.16 | model, `model` |
| Frequency, mean less and plus three sigma of 30 mismatch samples (MHz) | 10 to 24 | | 10.98 | 20.77 | | extracted macro, `clock` |
| Mismatch sigma/mean of frequency, 30 samples | at most 0.05 | 0.0220 | | | | extracted macro, `clock` |
| Supply power (uW) | at most 16 at tt | 11.91 | 9.67 | 15.05 | 13.30 | extracted macro, `clock` |
| Supply power (uW) | | 11.27 | 9.26 | 13.97 | 12.50 | schematic, `clock` |
| Buffer supply current with its flip-flop load (uA) | at most 1.0 | 1.052 (missed) | 0.618 | 1.819 (missed) | 1.387 (missed) | extracted core and buffer, `buffer` |
| Clock periods per flip-flop period | 1.99 to 2.01 | 2.000 | 2.000 | 2.000 | 2.000 | extracted macro, `clock` |
| Noise reduction at 10 kHz, worse path (dB) | at least 10 | 19.68 | 19.52 | 16.80 | 18.69 | extracted core, `noise` |
| Noise reduction at 10 kHz, PMOS path (dB) | goal 20 | 24.96 | 24.20 | 22.83 | 23.77 | extracted core, `noise` |
| Noise reduction at 10 kHz, NMOS path (dB) | goal 20 | 19.68 | 19.52 | 16.80 | 18.69 | extracted core, `noise` |
| Start-up error, 10 to 12 us after enable (%) | at most 2 | 0.068 | 0.434 | 0.097 | 0.417 | extracted macro, `startup` |
| V(`vbp`) - V(`vbpd`) 5 ns before `byp` falls (mV) | within 0.5 | -0.010 | -0.167 | -0.106 | -0.008 | extracted macro, `startup` |
| Power-up error, 10 to 12 us after `byp` falls (%) | at most 2 | 0.493 | 0.042 | 0.182 | 0.391 | extracted macro, `powerup` |
| Frequency 2 to 4 us after a supply step, against the new supply held (%) | within 1 | +0.42 | +0.54 | -0.64 | -0.66 | extracted macro, `supply_step` |
| Offset on `vbn` with 1 fA of assumed gate leakage (mV) | at most 0.2 | 0.009 | 0.125 | 0.0005 | 0.0019 | extracted core, `leakage` |
| Offset on `vbp` with 1 fA of assumed gate leakage (mV) | within 0.2 | -0.009 | -0.128 | -0.0005 | -0.0019 | extracted core, `leakage` |
| Model against transistors, worst fresh point (%) | at most 3 | 0.39 | 0.42 | 0.44 | 0.48 | model and extracted macro, `model` |
| Phase noise at 10 kHz, estimate (dBc/Hz) | | -65.4 | -64.0 | -65.2 | -66.1 | estimate, extracted core and buffer, `phase` |

The model's frequency is F0 (1 + KV (VDD - 1.8 V)) at the corner's supply, with the fitted parameters below. No drawn cell's schematic carries an estimated wire load, because LVS does not accept ideal capacitors. The ring's load capacitors are sized with the drawn wiring, so the schematic alone runs 51 to 60 % fast, and only the extracted macro is signed off. The buffer draws 1.819 uA at ff_hot against its 1.0 uA budget. Most of it charges the buffer's own drawn nets, and the attempts to lower it are in the design notes.

## Trim

The code on `trim[6:0]` sets the current of the PMOS diode branch, which the ring's pull-ups copy: 0.8 uA fixed and the code times 3.125 nA, so 0.8 to 1.197 uA. Frequency goes as that current to a power of 1.4 to 1.8, because the ring is limited by its rise, so one code step is 0.2 to 0.7 % of frequency. Code 64 gives the untrimmed frequency, and every row of the specification is judged there. A chip is trimmed once at test, at 27 C and 1.8 V, by a search for the code nearest its target with `byp` held high for 5 us after each code change, and then keeps its code.

The current comes from eight equal shares of 50 nA on `vbn`, switched in their drains to the diode branch or to a dump line. Four switch as bit 6, two as bit 5 and one as bit 4, and the eighth feeds a four-bit M-2M ladder on `vcn` for bits 3 to 0. The shares always conduct, so the load on `vbn` does not depend on the code, and no switch touches `vbn` or `vbp`. The switches leak under 0.2 % of a step into the diode branch at ff_hot.

The `trim` bench runs the extracted macro at each corner's process at 27 C and 1.8 V (ss_cold with high passives, ff_hot with low ones). It searches for the code nearest 16 MHz from bit 6 down and compares the code found with its neighbours, then runs that code again at the corner's own temperature and supply.

| Figure | Limit | tt | ss_cold | ff_hot | fs_hot | Source |
|---|---|---|---|---|---|---|
| Code nearest 16 MHz | 32 to 96 at tt | 71 | 119 | 30 | 100 | extracted macro, `trim` |
| Frequency at that code (MHz) | | 16.037 | 16.000 | 16.000 | 16.000 | extracted macro, `trim` |
| Trimmed error against 16 MHz (%) | at most 1, goal 0.5 | 0.229 | 0.003 | 0.002 | 0.002 | extracted macro, `trim` |
| Drift at the corner's own temperature and supply (%) | goal within 2 | 0 | -0.39 | +4.17 (missed) | +2.52 (missed) | extracted macro, `trim` |
| Frequency at code 64 (MHz) | | 15.489 | 12.326 | 19.086 | 13.660 | extracted macro, `trim` |
| Frequency at code 0 over code 64 | at most 0.78 | 0.732 | 0.760 | 0.711 | 0.765 | extracted macro, `trim` |
| Frequency at code 127 over code 64 | at least 1.28 | 1.357 | 1.348 | 1.358 | 1.321 | extracted macro, `trim` |
| Step from code 31 to 32 (%) | 0 to 1 | 0.544 | 0.449 | 0.564 | 0.322 | extracted macro, `trim` |
| Step from code 63 to 64 (%) | 0 to 1 | 0.378 | 0.468 | 0.394 | 0.412 | extracted macro, `trim` |
| Step from code 95 to 96 (%) | 0 to 1 | 0.430 | 0.529 | 0.504 | 0.431 | extracted macro, `trim` |
| Supply power at code 127 (uW) | at most 16 at tt | 13.47 | 12.40 | 14.65 | 12.73 | extracted macro, `trim` |
| Start-up error at code 0 (%) | at most 2 | 0.300 | 0.759 | 0.378 | 0.861 | extracted macro, `startup` |
| Start-up error at code 127 (%) | at most 2 | 0.057 | 0.111 | 0.190 | 0.623 | extracted macro, `startup` |

Every code was run at the tt, ss and ff processes at 27 C and 1.8 V by `make trim-sweep` on commit 556a388 (`doc/trim_sweep.md`, 804 runs, none failed). Frequency rises with the code at every step of all three processes, and the largest gap between neighbouring codes is 0.680 % at tt (codes 125 to 126), 0.688 % at ss (123 to 124) and 0.711 % at ff (43 to 44), against the 1 % that the trim needs. Supply power at tt goes from 10.42 uW at code 0 through 11.91 uW at code 64 to 13.47 uW at code 127, and from 11.03 to 14.65 uW at ff.

![Frequency against trim code at the tt, ss and ff processes](trim_sweep.png)

Under mismatch the major carries are wider. In 30 fixed-seed samples at tt the step from code 63 to 64 has a mean of 0.38 % and a sigma of 0.55 %, and exceeds 1 % in 4 samples (at most 1.67 %) and goes down in others (at least -1.08 %). The carries 31/32 and 95/96 exceed 1 % in 2 and 3 samples, 15/16, 47/48 and 79/80 in 1, 1 and 2, and 111/112 in none. A part whose target falls in such a gap is trimmed to within 0.84 % at worst, against 0.5 % for a part without one. The spread comes from the three binary-weighted groups of shares, whose 50 nA devices of 7.6 um2 differ by about 1.7 % each (one sigma, from a DC Monte Carlo run of 40 copies). A thermometer code for bits 6 to 4 about halved it in that Monte Carlo run, at the cost of a decoder (`doc/design_notes.md`, "Trim divider and its mismatch").

The drift is the ring's own temperature and supply coefficient, +4.17 % from 27 C and 1.8 V to 70 C and 1.98 V at the ff process, which a one-point trim does not remove. A drift within 2 % at every corner, as a general-purpose microcontroller's factory-trimmed RC oscillator holds, is missed at ff_hot and fs_hot.

The ss process needs code 119 of 127, because its code 64 runs at 12.33 MHz at 27 C and 1.8 V. Its top code gives 16.62 MHz, so a part at the ss process that runs more than 3.7 % slower than the nominal part there, about 1.7 sigma of the mismatch spread at tt, cannot be trimmed up to 16 MHz. The shares are narrow devices in another model bin than the input diode and the fixed sink. The kit's process corners move that bin further, by 3 to 4 % of the branch's current at code 64, which lowers code 64's frequency at the ss and fs processes by about 5 % and raises it at ff by as much (`doc/design_notes.md`, "Trim divider and its mismatch").

## Routes in the macro

The top draws the route from the ring's `out` to the buffer's input, about 51 um of metal 2 that passes under the bias columns on metal 1 beneath a `vdd` plate. It adds 5.64 fF to `out`, whose extracted wiring is 17.76 fF in all (8.20 fF inside the core and 3.92 fF inside the buffer). `out` is a timing node of the ring, so frequency moves by about 1 % per fF there. The route to `enq` adds 4.28 fF. `out` couples less than 0.2 fF to `vbp` and `vbpd` (`signoff extract signoff/macro.toml subring` on commit 0843215).

## Clock output

| Figure | Limit | tt | ss_cold | ff_hot | fs_hot | Source |
|---|---|---|---|---|---|---|
| `clk` duty, high (%) | goal 45 to 55 | 51.1 | 53.5 | 53.8 | 52.7 | extracted macro, `clock` |
| Narrowest low phase, share of the period (%) | at least 40 | 48.8 | 46.5 | 46.2 | 47.3 | extracted macro, `clock` |
| Narrowest high pulse (ns) | at least 25 | 32.9 | 44.8 | 27.2 | 36.9 | extracted macro, `enable`, `enable_glitch`, `runt` |
| `clk` rise, 10 to 90 % (ns) | | 0.370 | 0.557 | 0.309 | 0.350 | extracted macro, `enable` |
| `clk` fall, 90 to 10 % (ns) | | 0.240 | 0.307 | 0.232 | 0.246 | extracted macro, `enable` |

The edges are measured into the flip-flop load on its own supply, through the macro's drawn `clk` wiring. The duty is set in the buffer, where the pull-up on `front` (0.43 of a PMOS unit) decides how soon `clk` falls after the ring's `out` falls, and the `s` inverter's 20 um P side limit how late `clk` rises. Every high pulse must last 25 ns, which is 49 % of the period at 19.7 MHz. Under mismatch (30 samples of the `clock` bench, timed from 2.5 to 3.5 us) the duty spans 50.4 to 57.2 % at ss_cold and 49.7 to 57.3 % at ff_hot, and the low phase stays at 42.8 % and 42.7 % or more of the period.

## Crossings

The benches were also run at ten corner crossings outside CI (`make crossings` on commit c095111, results in `doc/crossings.md`), on the drawn macro with the trim at code 64. Frequency spans 12.42 MHz (ss at 1.98 V) to 19.40 MHz (ff at 1.62 V), the start-up error is at most 0.42 % (ff at 0 C), the power-up error at most 0.68 % (sf at 0 C), the supply step at most +0.88 % (ss with low passives), the worse noise path's reduction at least 16.29 dB (sf at 70 C) and both leakage offsets within 0.176 mV (fs at 0 C). Every row holds except the three 25 ns pulse rows at ff, 1.62 V, 70 C, where the narrowest `clk` high pulse is 24.55 ns: the narrow trim shares raise code 64's frequency at the ff process by about 5 %, which took the high phase below 25 ns there. It stands in `signoff/pending`.

## Model

`model/subring_model.sv` gives

f = F0 (Ibias / 1 uA)^A (1 + KV (VDD - 1.8 V))

with a real `ibias`, a real `vdd` and an `en` input that starts and stops `clk` as the circuit does (stopped low, first edge after the wake-up time). The `model` bench runs the extracted macro at 0.5, 1 and 2 uA at the corner's supply and at 1 uA at 0.1 V either side within 1.62 to 1.98 V, fits F0, A and KV, and runs the model in Icarus. It then compares the model's frequency, timed from its `clk` edges, with fresh transistor runs at 0.7 and 1.4 uA at the corner's supply and 0.1 V either side. `make model CORNER=tt IREF=1.2e-6 VDD=1.7` prints the model's frequency at one point.

The parameters come from the `model` bench in `make check`, fitted on the extracted macro.

| Parameter | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| F0 (MHz) | 15.536 | 12.086 | 19.697 | 14.160 |
| A | 0.853 | 0.903 | 0.840 | 0.885 |
| KV (1/V) | 0.081 | 0.064 | 0.023 | 0.052 |
| Worst error over the fresh runs (%) | 0.39 | 0.42 | 0.44 | 0.48 |

The supply moves frequency by only 0.5 to 1.6 % over 0.2 V (KV above), because the ring is starved by cascoded sources. A KV of the wrong sign would therefore still fall within the 3 % row, so the bench also checks that the model's frequency moves with supply the same way as the transistors' at both fresh currents (`model_supply_sign`).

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
| tt | +1.484 | -0.555 | -65.4 | -44.7 | 20.8 | -61.0 | 0.33 |
| ss_cold | +1.621 | -0.659 | -64.0 | -43.9 | 20.0 | -59.0 | 0.41 |
| ff_hot | +1.261 | -0.377 | -65.2 | -45.7 | 19.5 | -61.5 | 0.22 |
| fs_hot | +1.355 | -0.436 | -66.1 | -45.1 | 20.9 | -61.6 | 0.38 |

All figures are estimates at 10 kHz offset from a 16 MHz carrier, by `model/phase_noise.py` from the `phase` bench in `make check`, on the extracted core with the extracted buffer and the top's route capacitance as the ring's load. The goal for the benefit is 18 dB (`phase_noise_benefit_goal`, a stretch row).

![Starving-current noise](noise_spectrum.png)

The `phase` bench holds the ring nets at mid-swing through bench resistors, so that both starving paths stay saturated. It takes the noise spectra of the two starving pin currents (`vddr` for the PMOS path, `vssr` for the NMOS path) and of their difference, from 10 Hz to 10 MHz at five points a decade, with the filters in and bypassed. It then opens the resistors and runs the free ring four times with `byp` high, with `vddr` 3 mV below and above `vdd` (which moves only the pull-ups' current) and `vssr` 3 mV above and below ground (which moves only the NMOS starving current). Each path's weight is the change of ln f over the change of ln I between its two steps, with the currents of the held ring. `model/phase_noise.py` turns this into the estimate as follows:

- Each pin carries three stages, so the mean stage current of a path has a ninth of the pin's noise power and a third of its DC current.
- The fractional frequency noise is wp^2 Sp/Ip^2 + wn^2 Sn/In^2 + 2 wp wn Re(Spn)/(Ip In), with the measured weights wp and wn and the cross spectrum Spn, which the difference spectrum gives.
- L(fm) = 10 log10(S_f(fm) / (2 fm^2)), where S_f is the frequency noise in Hz^2/Hz.

The ring is limited by its rise. A node ramps up on the pull-up current from a floor near 0.1 V, and more pull-up current both steepens the ramp and lifts the floor, so frequency moves more than in proportion to it (wp of 1.3 to 1.6). More NMOS current pulls the floor lower, so frequency falls as it grows (wn of -0.4 to -0.7). The negative weight cancels part of the noise that both paths share through `vbn`. The fully correlated bound, (|wp| sqrt(Sp)/Ip + |wn| sqrt(Sn)/In)^2, reads 3.7 to 5.0 dB above the filtered estimate, because with both filters in the paths are only 22 to 41 % correlated at 10 kHz.

The estimate rests on these assumptions:

- The small-signal noise of the held ring stands for the running ring. Cyclostationary noise and the ring devices' own noise are not included.
- The weights are taken on the running ring with 3 mV steps, so they hold for small, slow changes of each path's current.
- The carrier is 16 MHz at every corner. At another carrier f0 every figure moves by 20 log10(f0 / 16 MHz).

## Start-up

After `en` rises the chip holds `byp` high for 5 us, so the starving gates charge through the bypass switches and not through the pseudo-resistors. The figure gives the frequency of `clk`, period by period, from the `startup` bench at tt on the extracted macro, with the flip-flop load as a schematic.

![Start-up at tt](startup.png)

- The first `clk` periods, about 2.4 us after `en` rises, run at 4.4 MHz. The frequency then climbs without overshoot as the starving gates settle (`vcn` comes up first, then `vbpd` and `vbp` come down from `vdd` on the diode branch's 1 uA), and it is within 0.2 % of its final value from about 5.0 us after `en`.
- From 4.5 to 5 us and from 5.5 to 6 us of the run (`en` rises at 0.5 us and `byp` falls at 5.5 us) the mean frequency rises by 2.0 %, from 15.12 to 15.42 MHz, most of it the end of that settling. The trim's gates on `vbn` and `vcn` made this settling later than before (`doc/design_notes.md`, "Wake-up and supply step with the trim drawn").
- From 10 to 12 us after enable the ring runs at 15.428 MHz against 15.438 MHz in a run from the operating point, an error of 0.068 % (limit 2 %). The largest error at code 64 is 0.434 % at ss_cold (11.880 MHz against 11.932 MHz), and at the trim's end codes 0.861 % (fs_hot, code 0).

The plot comes from `make datasheet-plots`, whose start-up run at tt gives the same figures as the `startup` bench in `make check`.

## Layout

![subring macro layout](layout.png)

The macro is drawn by `layout/top.py`, which places the core (`layout/core.py`) and the buffer (`layout/buf.py`), both built with Magic's sky130 device generators, and draws the routes, the supply straps and the pins. Its bounding box is that of the core, 115.1 by 105.2 um (12117 um2), because the buffer (30.8 by 20.0 um) fills an empty corner beside the core's PMOS array. The trim's rows lie under the core's own, and its eight shares stand on end because each is 18 um long. `signoff run signoff/macro.toml` passes DRC, LVS, extraction and the LEF check on the macro and on the buffer alone, and `signoff run signoff/core.toml` on the core.

- Each filter's pseudo-resistor, NMOS bypass switch and dummy sit in a p-well on the filter's diode node (`iref` or `vbpd`) over a deep n-well, inside a guard ring. The `vbn` filter's n-well ring is tied to `vdd`, and the `vbp` filter's ring is tied to `vbpd` and holds the PMOS half of its transmission gate.
- The pull-up filter's two 1 pF PMOS-gate capacitors sit in a tapped n-well of their own beside the `vbn` capacitor, and their n-well also reaches under the `vbp` tracks. `vbp` runs between `vdd` shield tracks over `vdd` metal, and `vbn` between `vss` and `iref`, so that a supply step moves the filter nodes as little as the routing allows (`supply_step` row).
- The buffer's input device is drawn as the ring's switch. `vbp` reaches it along the core's top track under the `vdd` strap, and `vbn` on a column over the NMOS array beside `vss` tracks only.
- `vdd` and `vss` are metal 4 straps. The `vss` strap covers only the buffer's half of the macro, so that it does not cross the bias columns, and it joins the buffer's substrate taps to the core's `vss`, the macro's one substrate ground.

## Plots

The PNGs are generated by `doc/plots.py` (`make datasheet-plots`) from fresh bench runs under `build/datasheet/`, and the layout picture by `make layout-png`. They are not part of CI.
