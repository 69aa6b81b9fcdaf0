# subring

subring is a 16 MHz, 16 uW clock oscillator for the always-on domain of a SKY130 chip. It runs open loop from a 1 uA reference current. Three current-starved inverters are biased by a mirror whose gate is fed through an RC low-pass filter. The filter's resistor is a diode-connected NMOS pseudo-resistor that carries no DC current, so the reference's flicker noise is removed before it reaches the ring. The ring's pull-ups, which set most of its frequency, get a second filter of the same kind between the PMOS diode and their gate, so the flicker noise of the mirror devices is removed too. A seven-bit trim on `trim[6:0]` scales the current that the pull-ups copy, so a chip can be trimmed to 16 MHz at test. The technique follows the study of a low-noise current source for ring oscillators (Han, Okada and Matsuzawa, Tokyo Institute of Technology), section "Current source with low-pass filter". A production test mode in SystemVerilog (`rtl/subring_fcheck.sv`) counts ring cycles within a tester window and compares the count with two limit words, and a real-number model (`model/subring_model.sv`) gives frequency against bias current, supply and corner. The datasheet is `doc/datasheet.md`.

![subring macro layout](doc/layout.png)

The macro `subring` is drawn whole: the core with its trim, the buffer and the top's routes and straps, 115.1 by 105.2 um (12117 um2), with its LEF written by the build (`build/layout/subring.lef`). Pins `iref`, `byp` and `trim[6:0]` are on metal 3 at the bottom edge, `en` and `clk` on metal 3 at the right edge, and `vdd` and `vss` are metal 4 straps (pin table).

```
             +--------------------------------- subring_core ---------------------------------+
 iref ------>| input diode --[pseudo-R]--+-- vbn --> sink, PMOS diode --[pseudo-R]--+-- vbp      |
             |      |        [bypass]   Cf      |        (vbpd)        [bypass]   Cf          |
 byp  ------>|      +-------------------+       +--> trim: 8 shares, M-2M ladder              |
 trim[6:0] ->|                                       steered to vbpd or dumped                |
             |                                                                                |
             |      ring: 3 starved stages (n1 n2 out), pull-downs on vbn, pull-ups on vbp ---+--> out
             +--------------------------------------------------------------------------------+     |
                     ^ en (enq)                                                                      v
 en   ------------------------------------------------> subring_buf: starved input, hysteresis, ---> clk
                                                          enable latch, clock gate                   |
                                                                                                     |
 tck, rst_n, start, lim_lo, lim_hi --------------------> subring_fcheck <-- rclk --------------------+
                                                          test mode ----> count, done, pass
```

## Results

All figures are from the `signoff run` of `make check`, run by `.ci/run` on a clean clone of commit c095111, at 1 uA reference current and trim code 64. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, passives high), ff_hot (1.98 V, 70 C, passives low) and fs_hot (fs process, 1.98 V, 70 C, typical passives). The first three are the specification's. fs_hot is the project's own, held because the NMOS-only bypass of `vbp` once failed to start there.

Each figure names its view. "Extracted macro" is the drawn top `subring` (core with its trim, buffer and the routes between them) as one flat netlist with extracted capacitance. The whole-circuit benches (`clock`, `startup`, `powerup`, `supply_step`, `enable`, `enable_glitch`, `runt`, `model`, `trim`) simulate it with only the flip-flop load, a kit cell, as a schematic, and `signoff` labels their rows "on the schematic" because of that load. The `buffer` bench places the drawn core and the drawn buffer side by side, each extracted, since the macro's one `vdd` cannot split the buffer's current from the core's. The `phase` bench loads the extracted core with the extracted buffer and the top's route capacitance on `out`. The `noise` and `leakage` benches hold the extracted core alone. The `logic` and `flow` benches have no analog corner.

| Row | Limit | tt | ss_cold | ff_hot | fs_hot | Source |
|---|---|---|---|---|---|---|
| Frequency (MHz) | 14 to 18 at tt, 10 to 24 at every corner | 15.49 | 11.93 | 19.67 | 14.21 | extracted macro, `clock` |
| Frequency, mean less and plus three sigma of 30 mismatch samples (MHz) | 10 to 24 | | 10.98 | 20.77 | | extracted macro, `clock` |
| Mismatch sigma/mean of frequency, 30 samples | at most 0.05 | 0.0220 | | | | extracted macro, `clock` |
| Supply power with the reference current (uW) | at most 16 at tt | 11.91 | 9.67 | 15.05 | 13.30 | extracted macro, `clock` |
| Buffer supply current with its flip-flop load (uA) | at most 1.0 | 1.052 (missed) | 0.618 | 1.819 (missed) | 1.387 (missed) | extracted core and buffer, `buffer` |
| Clock periods per flip-flop period | 1.99 to 2.01 | 2.000 | 2.000 | 2.000 | 2.000 | extracted macro, `clock` |
| Narrowest low phase of `clk`, share of the period (%) | at least 40 | 48.8 | 46.5 | 46.2 | 47.3 | extracted macro, `clock` |
| Noise reduction at 10 kHz, worse path (dB) | at least 10 | 19.68 | 19.52 | 16.80 | 18.69 | extracted core, `noise` |
| Start-up error, 10 to 12 us after enable (%) | at most 2 | 0.068 | 0.434 | 0.097 | 0.417 | extracted macro, `startup` |
| Start-up error at trim codes 0 and 127 (%) | at most 2 | 0.300, 0.057 | 0.759, 0.111 | 0.378, 0.190 | 0.861, 0.623 | extracted macro, `startup` |
| V(`vbp`) - V(`vbpd`) 5 ns before `byp` falls (mV) | within 0.5 | -0.010 | -0.167 | -0.106 | -0.008 | extracted macro, `startup` |
| Power-up error, 10 to 12 us after `byp` falls (%) | at most 2 | 0.493 | 0.042 | 0.182 | 0.391 | extracted macro, `powerup` |
| Frequency 2 to 4 us after a supply step against the new supply held (%) | within 1 | +0.42 | +0.54 | -0.64 | -0.66 | extracted macro, `supply_step` |
| Offset on `vbn` with an assumed 1 fA of gate leakage (mV) | at most 0.2 | 0.009 | 0.125 | 0.0005 | 0.0019 | extracted core, `leakage` |
| Offset on `vbp` with an assumed 1 fA of gate leakage (mV) | within 0.2 | -0.009 | -0.128 | -0.0005 | -0.0019 | extracted core, `leakage` |
| Narrowest `clk` high pulse around every drop of `en` (ns) | at least 25 | 33.0 | 44.9 | 27.4 | 37.1 | extracted macro, `enable` |
| Narrowest `clk` high pulse around every glitch of `en` (ns) | at least 25 | 33.0 | 44.8 | 27.3 | 37.0 | extracted macro, `enable_glitch` |
| `clk` pulse in progress when `en` falls 5 ns after its rise (ns) | at least 25 | 32.9 | 44.8 | 27.2 | 36.9 | extracted macro, `runt` |
| `clk` stops low after every drop, restarts after every rise | both | yes | yes | yes | yes | extracted macro, `enable`, `enable_glitch`, `runt` |
| Wake-up, `en` rising to the first `clk` edge, longest (us) | at most 3 | 2.40 | 2.80 | 2.00 | 2.14 | extracted macro, `enable` |
| Glitches of each width (3 ns and 10 ns) that fall while `clk` is low, fewest | at least 1 | 2 | 3 | 3 | 2 | extracted macro, `enable_glitch` |
| Model against fresh transistor runs, worst point (%) | at most 3 | 0.39 | 0.42 | 0.44 | 0.48 | model and extracted macro, `model` |
| Model's supply slope has the transistors' sign | yes | yes | yes | yes | yes | model and extracted macro, `model` |
| Failed checks of the test-mode bench and its reset test | 0 | 0 | | | | Icarus on the model, `logic` |
| Setup and hold slack of the test-mode logic, slow and fast corners with 5 % derate (ns) | at least 0 | setup 11.70 (slow) and 15.08 (fast), hold 0.198 (slow) and 0.146 (fast) | | | | OpenROAD flow, `flow` |
| Routing and antenna violations of the test-mode logic | 0 | 0 | | | | OpenROAD flow, `flow` |
| Frequency of the macro alone (MHz) | 10 to 24 | 15.49 | 11.93 | 19.67 | | extracted macro, `clock` in `signoff/macro.toml` |
| Trim code nearest 16 MHz at 27 C and 1.8 V | 32 to 96 at tt | 71 | | | | extracted macro, `trim` |
| Trim range, frequency at codes 0 and 127 over code 64, at 27 C and 1.8 V | at most 0.78, at least 1.28 | 0.732, 1.357 | 0.760, 1.348 | 0.711, 1.358 | 0.765, 1.321 | extracted macro, `trim` |
| Trim steps at the carries 31/32, 63/64 and 95/96 (%) | 0 to 1 | 0.544, 0.378, 0.430 | 0.449, 0.468, 0.529 | 0.564, 0.394, 0.504 | 0.322, 0.412, 0.431 | extracted macro, `trim` |
| Trimmed error against 16 MHz at 27 C and 1.8 V (%) | at most 1 | 0.229 | 0.003 | 0.002 | 0.002 | extracted macro, `trim` |
| Supply power at trim code 127, 27 C and 1.8 V (uW) | at most 16 at tt | 13.47 | | | | extracted macro, `trim` |

Goals that gate nothing (stretch rows):

| Goal | Target | tt | ss_cold | ff_hot | fs_hot | Source |
|---|---|---|---|---|---|---|
| Noise reduction at 10 kHz, PMOS path (`vddr`) (dB) | at least 20 | 24.96 | 24.20 | 22.83 | 23.77 | extracted core, `noise` |
| Noise reduction at 10 kHz, NMOS path (`vssr`) (dB) | at least 20 | 19.68 (missed) | 19.52 (missed) | 16.80 (missed) | 18.69 (missed) | extracted core, `noise` |
| Phase-noise benefit of the filters at 10 kHz, estimate (dB) | at least 18 | 20.8 | 20.0 | 19.5 | 20.9 | estimate, extracted core and buffer, `phase` |
| `clk` duty, high share of the period (%) | 45 to 55 | 51.1 | 53.5 | 53.8 | 52.7 | extracted macro, `clock` |
| Trimmed error against 16 MHz at 27 C and 1.8 V (%) | at most 0.5 | 0.229 | 0.003 | 0.002 | 0.002 | extracted macro, `trim` |
| Drift after the trim, at the corner's own temperature and supply (%) | within 2 | 0 | -0.39 | +4.17 (missed) | +2.52 (missed) | extracted macro, `trim` |

The same run gives these figures, which no row bounds:

| Figure | tt | ss_cold | ff_hot | fs_hot | Source |
|---|---|---|---|---|---|
| Filter resistance from `vbn` to `iref` (GOhm) | 9.10 | 126 | 0.47 | 1.97 | extracted core, `leakage` |
| Filter resistance from `vbp` to `vbpd` (GOhm) | 9.08 | 127 | 0.465 | 1.87 | extracted core, `leakage` |
| Ripple on `vbn` while running (mV peak to peak) | 5.16 | 4.79 | 4.92 | 5.60 | extracted macro, `clock` |
| Standby current from `vdd` with `en` low and `byp` high (nA) | 0.68 | 0.57 | 9.8 | 16.5 | extracted macro, `enable` |
| Standby current into `iref` with `en` low (nA) | 1664 | 1693 | 1628 | 1673 | extracted macro, `enable` |
| Standby current in all, `vdd` and `iref`, with `en` low and `byp` high (nA) | 1665 | 1694 | 1638 | 1689 | extracted macro, `enable` |
| `clk` rise, 10 to 90 % (ns) | 0.370 | 0.557 | 0.309 | 0.350 | extracted macro, `enable` |
| `clk` fall, 90 to 10 % (ns) | 0.240 | 0.307 | 0.232 | 0.246 | extracted macro, `enable` |
| Weight of the pull-ups' current on frequency, `sens_p` | +1.484 | +1.621 | +1.261 | +1.355 | extracted core and buffer, `phase` |
| Weight of the NMOS starving current on frequency, `sens_n` | -0.555 | -0.659 | -0.377 | -0.436 | extracted core and buffer, `phase` |
| Bias-induced phase noise at 10 kHz, estimate, filtered (dBc/Hz) | -65.4 | -64.0 | -65.2 | -66.1 | estimate, `phase` |
| The same with both filters bypassed, estimate (dBc/Hz) | -44.7 | -43.9 | -45.7 | -45.1 | estimate, `phase` |

The buffer's current misses its 1.0 uA row at tt, ff_hot and fs_hot. Drawn, its nets carry 4 to 5 fF of wiring each, and charging them takes most of that current (`doc/design_notes.md`, "Macro drawn around the core"). It stands in `signoff/pending`. The supply-step row holds at every corner, at fs_hot with 0.34 % to spare. The step moves `vdd` by 0.36 V at ss_cold, ff_hot and fs_hot and by 0.18 V at tt. The noise reduction of the worse path is the NMOS path (`vssr`) at every corner, because the pull-ups' gate has its own filter, and the NMOS path's 20 dB goal is missed at every corner since the `vbn` capacitor went from 1.5 to 1 pF for the trim (`doc/design_notes.md`, "Wake-up and supply step with the trim drawn"). The noise figures come from `.noise` of the starving currents with the ring held still, since ngspice has no periodic noise analysis, so they are an estimate of the running circuit. The standby current into `iref` is the bench reference's current with the pin pulled to `vss`, its 1 uA and the held current of its 1 MOhm. A chip bias that stays on while `en` is low therefore costs at least 1.8 uW (pin table). The standby current from `vdd` is the mean over the last 5 us of a 20 us low of `en` with `byp` held high through the low, and is still falling there, so it is an upper bound for `byp` high. With `byp` low the supply current at ff_hot and fs_hot is higher (a DC operating point of the extracted macro, run by hand outside the benches), and these figures do not bound it. The phase-noise figures are an estimate by `model/phase_noise.py`, whose method, with the measured weights of both paths, is in the datasheet. The corner crossings are in `doc/crossings.md`. On the macro with the trim every row holds at all ten except the three 25 ns pulse rows at ff, 1.62 V, 70 C (24.55 ns), which stand in `signoff/pending`. The flow times the test-mode logic at the kit's ss view (100 C, 1.60 V) and ff view (-40 C, 1.95 V).

`signoff run signoff/macro.toml` passes DRC (KLayout's deck and Magic's full rules), LVS, extraction and the LEF check on the macro and on the buffer alone, holds the macro's frequency row and catches its planted fault. `signoff run signoff/core.toml` does the same for the core and holds the noise row on the core alone.

Only `SIGNOFF PASS` is signed off, which is the last line that `signoff` prints. `signoff/core.toml` and `signoff/macro.toml` end `SIGNOFF PASS`. `signoff/subring.toml` ends `SIGNOFF OPEN`: every row is met at the four corners and the four planted faults are caught, except the buffer's supply current, which stands in `signoff/pending` with the attempts recorded in `doc/design_notes.md`. `make check` prints `signoff/pending`. `.ci/run` on a clean clone of commit c095111 with `../shared` beside it and an empty HOME took 25 min 20 s on 8 cores, 1288 s of it in the rows of `signoff/subring.toml`, with the drawn core and macro judged beside it.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `iref` | input | 1 uA reference, sourced into the pin. While `en` is low the pin is pulled to `vss` and sinks the whole reference current, so the chip must switch its bias off with `en` or count that current in its standby budget |
| `en` | input | enable, active high, asynchronous. A fall takes effect only while `clk` is low, so `clk` stops low with no runt pulse, and then every branch of the IP turns off, while the reference current still flows into `iref` |
| `byp` | input | bypass of both filters, active high. The chip holds it high for 5 us after every rise of `en`, and, where `en` is already high while the supply ramps, for 5 us after `vdd` first passes 1.62 V. It is low in normal operation |
| `trim[6:0]` | input | frequency trim, `vdd` levels, static. The code scales the current that the pull-ups copy, from 0.8 to 1.197 uA in steps of 3.125 nA, and frequency rises with it. Code 64 (`trim[6]` high, the rest low) gives the untrimmed frequency, and every row of the specification is judged there. Every code change moves the bias, so the chip holds `byp` high for 5 us after each change, as after a rise of `en` |
| `clk` | output | full-swing clock into one flip-flop clock pin |

Pin placement in the LEF, from the macro's lower left corner (um):

| Pin | Layer | Edge | Shape |
|---|---|---|---|
| `byp` | metal 3 | bottom | x 2.40 to 2.82, from the edge up 35.1 |
| `iref` | metal 3 | bottom | x 6.40 to 6.82, from the edge up 37.6 |
| `trim[6]` to `trim[0]` | metal 3 | bottom | 0.42 wide at a pitch of 1.33, `trim[6]` at x 21.34 to `trim[0]` at x 29.32, from the edge up 0.9 to 5.4 |
| `vss` | metal 4 | right | strap, x 54.61 to the edge, y 74.38 to 75.98 |
| `en` | metal 3 | right | y 87.23 to 87.65, x 106.10 to the edge |
| `clk` | metal 3 | right | y 93.16 to 93.58, x 106.10 to the edge |
| `vdd` | metal 4 | left and right | strap across the macro, y 103.28 to 105.08 |

## Trim

`trim[6:0]` scales the current of the PMOS diode branch, which the ring's pull-ups copy, from 0.8 to 1.197 uA in steps of 3.125 nA. Frequency follows that current to a power of 1.4 to 1.8, so a step is 0.2 to 0.7 % of frequency. Code 64 gives the untrimmed frequency, and every row of the specification is judged there. The current comes from eight shares of 50 nA on `vbn`, switched in their drains, and a four-bit M-2M ladder on `vcn` fed by one of them (`cells/subring_trim.spice`). The `trim` bench searches for the code nearest 16 MHz at each corner's process at 27 C and 1.8 V and runs it again at the corner's own temperature and supply (extracted macro, `make check` on a clean clone of the commit named under Results):

| Figure | Limit | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| Code nearest 16 MHz | 32 to 96 at tt | 71 | 119 | 30 | 100 |
| Trimmed error against 16 MHz (%) | at most 1, goal 0.5 | 0.229 | 0.003 | 0.002 | 0.002 |
| Drift at the corner's own temperature and supply (%) | goal within 2 | 0 | -0.39 | +4.17 (missed) | +2.52 (missed) |
| Frequency at code 0 over code 64 | at most 0.78 | 0.732 | 0.760 | 0.711 | 0.765 |
| Frequency at code 127 over code 64 | at least 1.28 | 1.357 | 1.348 | 1.358 | 1.321 |
| Steps at the carries 31/32, 63/64 and 95/96 (%) | 0 to 1 | 0.544, 0.378, 0.430 | 0.449, 0.468, 0.529 | 0.564, 0.394, 0.504 | 0.322, 0.412, 0.431 |
| Supply power at code 127 (uW) | at most 16 at tt | 13.47 | 12.40 | 14.65 | 12.73 |
| Start-up error at codes 0 and 127 (%) | at most 2 | 0.300, 0.057 | 0.759, 0.111 | 0.378, 0.190 | 0.861, 0.623 |

`make trim-sweep` ran every code at the three processes of the specification (`doc/trim_sweep.md`, commit 556a388). Every step rises with the code, the largest gap between neighbouring codes is 0.68 % at tt, 0.69 % at ss and 0.71 % at ff, and power at tt goes from 10.42 uW at code 0 to 13.47 uW at code 127. In 30 mismatch samples at tt the carry from 63 to 64 exceeds 1 % in 4 samples (at most 1.67 %), and the other major carries in 0 to 3, which is recorded and not met. The drift after a one-point trim is the ring's own temperature coefficient, and its 2 % goal is missed at the hot corners. At the ss process 16 MHz needs code 119, so a part there more than 3.7 % slower than the nominal part of that process cannot reach it. The datasheet has the details.

![Frequency against trim code](doc/trim_sweep.png)

## Blocks

| Block | File | Ports |
|---|---|---|
| Input mirror and filter | `cells/subring_inmirror.spice` | `iref vbn en byp bypass_on bypass_off dummy_gate vdd vss` |
| Starving mirror | `cells/subring_starve.spice` | `vbn vbpd sink vcn vcp en vdd vss` |
| Trim | `cells/subring_trim.spice` | `vbn vcn sink vbpd trim[6:0] vdd vss` |
| Pull-up filter | `cells/subring_pfilter.spice` | `vbpd vbp bypass_on bypass_off dummy_gate vdd vss` |
| Ring | `cells/subring_ring.spice` | `vbn vcn vbp vcp en n1 n2 out vddr vssr vdd vss` |
| Buffer (drawn) | `cells/subring_buf.spice`, `layout/buf.py` | `in vbn vbp en clk enq vdd vss` |
| Core (drawn) | `cells/subring_core.spice`, `layout/core.py` | `iref en byp trim[6:0] out n1 n2 vbn vbp vddr vssr vdd vss` |
| Top (drawn macro) | `cells/subring.spice`, `layout/top.py` | `iref en byp trim[6:0] clk vdd vss` |
| Test mode | `rtl/subring_fcheck.sv` | `tck rst_n start lim_lo lim_hi rclk count done pass` |
| Model | `model/subring_model.sv` | `en ibias vdd clk` |

The buffer has one port beyond the plan, `enq`. It is the enable after the buffer's latch, and the top wires it to the core's `en`, so the core is only powered down while `clk` is low. The core brings the ring nodes `n1` and `n2` out as ports, so that the noise bench holds the same nets on the schematic and on the flat extracted netlist. The ring's NMOS and PMOS bodies are on the core's `vss` and `vdd`, and `vssr` and `vddr` reach only the starving devices' sources, so the layout has one substrate ground. The pull-up filter takes its bypass and dummy controls from the input mirror, so both filters are bypassed together. Its pseudo-resistor is an NMOS device in a p-well on `vbpd`, as in the `vbn` filter, because a PMOS pseudo-resistor small enough to bound the leakage offset at ss_cold falls to megohms at ff_hot. Its bypass is a transmission gate, since the NMOS half alone has only the PMOS diode's VSG of gate drive and failed to settle `vbp` at the fs process. The PMOS half sits in the n-well ring of the filter's deep n-well, which is tied to `vbpd`, so no junction on `vbp` is biased (`doc/design_notes.md`).

## Layout

`make layout` runs `layout/top.py`, which draws the core (`layout/core.py`) and the buffer (`layout/buf.py`) with Magic's sky130 device generators, places both in the top cell `subring`, draws the routes, straps and pins, and writes `build/layout/subring.gds` and the macro's LEF `build/layout/subring.lef`. Neither is committed.

In the core, the NMOS units on `vbn` (input diode, sink, the ring's starving pairs and the cascode-bias quarter unit) form one row with dummies at its ends, and the PMOS units (the diode on `vbpd` and the ring's pull-ups on `vbp`) another, in one n-well. The three ring stages are drawn alike with their 13.5 fF MIM loads. Each filter's pseudo-resistor, NMOS bypass switch and dummy sit in a p-well on the filter's diode node (`iref` or `vbpd`) over a deep n-well, inside a guard ring. The `vbn` filter's n-well ring is tied to `vdd`. The `vbp` filter's ring is tied to `vbpd` and holds the PMOS half of its bypass and that half's dummy. The pull-up filter's two 1 pF PMOS-gate capacitors have a tapped n-well of their own beside the `vbn` capacitor, which reaches under the `vbp` tracks. Both filter nodes are shielded so that a supply step does not move them: `vbp` runs between `vdd` tracks over `vdd` metal and well, and `vbn` between `vss` and `iref`.

The trim lies in rows of its own under the core's. Its eight shares on `vbn` are 18 um long and stand on end in one row, all turned the same way, with a dummy at each end and bit 6's four shares spread so that bits 6 and 5 have their centroid at the middle of the row. The ladder's thirteen devices stand in a row of their own with a dummy at each end, and the switches, inverters and dump cascode are minimum devices in a third row. `vbn` reaches the shares on a metal 3 column between two `vss` columns and runs along their gate ends between `vss` tracks.

The buffer (30.8 by 20.0 um) sits in the empty corner right of the core's PMOS array, so the macro keeps the core's bounding box. Its input device is drawn as the ring's switch, with the starving device beside it, and the `s` inverter, bypass and logic follow it, so `front` and `s` stay short. The ring's `out` runs on its own track to the buffer's input and passes under the bias columns on metal 1 beneath a `vdd` plate. `vbp` reaches the buffer along the core's top track under the `vdd` strap, and `vbn` on a column over the NMOS array beside `vss` tracks only. `vdd` and `vss` are metal 4 straps, and the buffer's substrate taps join the core's `vss` through the `vss` strap, so the macro has one substrate ground. `doc/design_notes.md` gives the extracted wiring of every route. `make layout-png` draws `doc/layout.png`.

The ring's pull-up in each stage is an always-on current source of 1 uA and only the 2 uA pull-down is switched. `doc/design_notes.md` explains why a ring starved and switched on both sides did not work. Sizes come from the gm/ID, ring and pseudo-resistor tables that `make -C sizing` writes to `build/sizing/`.

## Benches

| Bench | Deck | What it prints |
|---|---|---|
| `clock` | `benches/clock.sp` | the macro from the operating point into a divide-by-two flip-flop: `freq_mhz`, `power_uw` (macro and reference), `divide_ratio`, `duty_pct` and `low_pct` (the narrowest low phase as a share of the period), `iref_ua`, `vbn_offset_mv`, `vbn_ripple_mv` |
| `buffer` | `benches/buffer.sp` | the clock bench with the core and the buffer side by side, each extracted on its own, the top's route capacitance from the macro's extraction, and the buffer on its own supply, measured from 3 to 5 us: `buffer_ua` and the clock bench's figures |
| `noise` | `benches/noise.sp` | core alone with its ring nets held, `.noise` of the `vddr` and `vssr` currents with both filters in and bypassed: `reduction_db` (the worse path), `p_reduction_db`, `n_reduction_db` and each path's density |
| `phase` | `benches/phase.sp` | the same spectra with the buffer and the top's route on `out` as the ring's load, then four runs of the free ring with `vddr` and `vssr` stepped 3 mV either way: `sens_p`, `sens_n`, and through `model/phase_noise.py` the phase-noise estimate `pn_estimate_*` |
| `leakage` | `benches/leakage.sp` | core alone with an assumed 1 fA of gate leakage out of `vbn` and into `vbp` (the kit's models have no gate tunnelling): `offset_mv` and `vbp_offset_mv` at the operating point and the filters' resistances `filter_r_gohm` and `vbp_filter_r_gohm` at 1 uHz, with gmin at 1e-18 S |
| `startup` | `benches/startup.sp` | cold enable with `byp` released 5 us after `en`, against a run from the operating point: `error_pct`, and `vbp_release_mv`, V(`vbp`) - V(`vbpd`) 5 ns before `byp` falls |
| `powerup` | `benches/powerup.sp` | `vdd` ramped from 0 V in 10 us with `en` high and `byp` held 5 us after `vdd` passes 1.62 V, against a run from the operating point: `error_pct` over 10 to 12 us after the release |
| `supply_step` | `benches/supply_step.sp` | whole circuit running with both filters in, `vdd` stepped in 1 us to the far end of 1.62 to 1.98 V, against a run held at the new supply: `error_pct` over 2 to 4 us after the step |
| `enable` | `benches/enable.sp` | whole circuit with the flip-flop load, `en` dropped at eight phases and then held low for 20 us, `byp` held 5 us after every rise, 4 us from each rise to the next drop: `min_high_ns`, `stopped`, `restarted`, `wake_us`, `standby_na` (from `vdd`), `standby_iref_na`, `standby_total_na`, `duty_pct`, `clk_rise_ns`, `clk_fall_ns` |
| `enable_glitch` | `benches/enable_glitch.sp` | the same circuit with glitches of one width a run (3 ns and 10 ns), each at five phases 12.5 ns apart after equal restarts: `glitch_low_min` and the same pulse figures |
| `runt` | `benches/runt.sp` | the clock bench's start, a rising edge of `clk` found in a first run, and `en` dropped 5 ns after that edge in a second: `high_ns`, `stopped` |
| `model` | `model/fit.py bench` (command) | whole circuit at 0.5, 1 and 2 uA and 0.1 V either side of the corner's supply, fit of F0, A and KV, the model in Icarus against fresh runs at 0.7 and 1.4 uA: `error_pct`, `supply_sign_agrees`, `f0_mhz`, `exponent`, `kv_per_v` |
| `trim` | `benches/trim.py bench` (command) | whole circuit from the operating point at the corner's process, 27 C and 1.8 V, `byp` held 2 us and the clock timed from 2.5 to 3.5 us: a successive-approximation search from bit 6 for the code nearest 16 MHz, ended by a comparison with its neighbours, the found code again at the corner's own temperature and supply, and codes 0, 64 and 127 and the carries 31/32, 63/64 and 95/96: `code`, `freq_mhz`, `error_pct`, `error_signed_pct`, `corner_freq_mhz`, `drift_pct`, `ref_freq_mhz`, `low_ratio`, `high_ratio`, `step_31_pct`, `step_63_pct`, `step_95_pct`, `power_high_uw` (code 127), `runs` |
| `trim_sweep` | `benches/trim_sweep.py bench` (command) | the trim bench's run at every code of a list, or at the major carries of one mismatch sample, for `make trim-sweep` (no row uses it): `runs`, `failed`, `freq_low_mhz`, `freq_high_mhz`, `largest_step_pct` |
| `logic` | `benches/logic.py` (command) | `rtl/tb/subring_fcheck_tb.sv` and the reset test `rtl/tb/subring_fcheck_reset_tb.sv` in Icarus on the model's clock: `failures` |
| `flow` | `flow/run_flow.py` (command) | the stock OpenROAD flow on `subring_fcheck` (sky130hd), then OpenSTA at the slow and fast corners with a 5 % derate: setup and hold slack, `violations` |

Every bench uses the reference in `benches/reference.spice`: a 1 um x 1 um `nfet_01v8` whose noise is copied into `iref`, with 1 MOhm to `vss`. Its gate is servoed to give exactly 1.000 uA at an operating point with `en` high and then held in every transient. The servo's gate is clamped to 0 to 1.98 V, so a corner where it cannot reach 1 uA fails the diode-current rows. `benches/enable_common.spice` holds what the enable decks share, and `benches/noise_spectra.spice` what the noise and phase decks share. `benches/measure.py` turns the waveforms into figures, `benches/ngspice_runs.py` holds what the command benches share (deck fields, the lock-file slots that cap their ngspice runs, and the log checks), and `tests/test_measure.py` and `tests/test_enable_measure.py` test it. The `clock` bench's `stop` parameter shortens the run for the 30-sample rows at ss_cold and ff_hot, which measure from 3 to 5 us.

## Planted faults

Each fault is a patch under `tests/faults/` that `signoff` applies to a copy of the project, and the row named must then fail.

| Patch | Slip | Caught by |
|---|---|---|
| `clock_gate_raw_enable.patch` | the buffer's clock gate takes `en` instead of the latched `enq`, in the schematic and the layout alike | `runt_high` |
| `input_diode_half_width.patch` | the drawn input diode at half its width | `freq_typ` |
| `logic_timeout_keeps_ring_state.patch` | a time-out leaves the ring domain out of reset | `logic_failures` |
| `filter_without_deep_nwell.patch` | the filters' p-wells drawn without their deep n-wells | LVS in `signoff/core.toml` |
| `buffer_input_on_n2.patch` | the top routes the buffer's input from the ring's `n2` track instead of `out` | LVS in `signoff/macro.toml` |
| `trim_msb_half.patch` | two of bit 6's four trim shares drawn with their drains on the dump line, so bit 6 steers half its weight | `trim_code_typ` (the search at tt lands above code 96) |

## Use

The project needs `ngspice` (45), Magic and Netgen, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD, the PDK under `$PDK_ROOT` (sky130A), Python 3 with numpy, pytest and matplotlib (`requirements.txt`), KLayout for the layout picture, and the sign-off command `signoff`, which judges every row, DRC and LVS.

- `make` runs the whole circuit at tt and prints its frequency, power and divide ratio.
- `make check` installs the Python packages, builds the sizing tables, the macro's GDS and LEF, runs the tests, runs `signoff run` on `signoff/subring.toml`, `signoff/core.toml` and `signoff/macro.toml` and prints `signoff/pending`. `.ci/run` calls it.
- `make model CORNER=tt IREF=1.2e-6 VDD=1.7` prints the real-number model's frequency in MHz at one point, fitting that corner first where its parameters are not built.
- `make logic` and `make flow` run the test-mode benches and the stock flow outside `signoff`.
- `make trim-sweep` runs every trim code at the processes of tt, ss_cold and ff_hot at 27 C and 1.8 V, and the carries 15/16 to 111/112 in steps of 16 codes under 30 fixed-seed mismatch samples at tt, with the drawn macro (`TRIM_SWEEP_VIEW=schematic` for the schematic). `TRIM_SWEEP_CODES`, `TRIM_SWEEP_CARRIES` (lists such as `0-127` or `31,60-68`) and `TRIM_SWEEP_SAMPLES` shorten it, and `TRIM_SWEEP_DOC` moves its summary. Every run, failed ones too, goes to `build/trim_sweep/trim_sweep.csv`, and the summary to `doc/trim_sweep.md` and `doc/trim_sweep.png`. It is not part of CI. Its last full run, on the drawn macro of commit 556a388, took 41 min on 8 cores with 8 runs at once (`TRIM_SWEEP_JOBS=8`).
- `make datasheet-plots` runs fresh benches and redraws the datasheet's PNGs with `doc/plots.py`. It is not part of CI.
- `make crossings` runs the clock, noise, leakage, start-up, enable, enable_glitch, runt, supply-step and power-up benches at ten corner crossings on `crossings/crossings.toml`, with the drawn macro (`CROSSINGS_VIEW=schematic` for the schematic). It is not part of CI, and its last results are in `doc/crossings.md`.

The configuration includes `signoff/subring.limits.toml`, an unedited copy of the locked limits, and `benches/subring.benches.toml`, which holds the cells, benches and project rows that `crossings/crossings.toml` shares. It lists the drawn core, buffer and top, and each bench gets the extraction of the cells it instantiates. The drawn cells carry no estimated wire loads, since LVS refuses ideal elements, so the schematic alone runs 51 to 60 % fast (`doc/design_notes.md`) and only the extracted macro is signed off. `signoff/macro.toml` judges the drawn top and the buffer on their own, with the macro's LEF.
