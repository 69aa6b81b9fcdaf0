# subring

subring is a 16 MHz, 16 uW clock oscillator for the always-on domain of a SKY130 chip. It runs open loop from a 1 uA reference current. Three current-starved inverters are biased by a mirror whose gate is fed through an RC low-pass filter. The filter's resistor is a pair of diode-connected NMOS pseudo-resistors that carry no DC current, so the reference's flicker noise is removed before it reaches the ring. The technique follows the study of a low-noise current source for ring oscillators (Han, Okada and Matsuzawa, Tokyo Institute of Technology), section "Current source with low-pass filter".

```
             +----------------------------- subring_core -----------------------------+
 iref ------>| input diode --[pseudo-R x2]--+-- vbn --> starving mirror --> vbp vcn vcp |
             |      |         [bypass]     Cf                  |                      |
 byp  ------>|      +------------------------+                 v                      |
             |                                      ring: 3 starved stages (vddr) --+--+--> out
             +-------------------------------------------------------------------------+      |
                     ^ en (enq)                                                                v
 en   ----------------------------------------> subring_buf: starved input, hysteresis, ----> clk
                                                  enable latch, clock gate
```

## Results

All figures are from `signoff run signoff/subring.toml`, on the schematic (no block is drawn yet), at 1 uA reference current. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, passives high) and ff_hot (1.98 V, 70 C, passives low).

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Frequency (MHz) | 14 to 18 at tt, 10 to 24 at every corner | 16.69 | 12.41 | 22.62 | schematic, `clock` |
| Supply power with the reference current (uW) | at most 16 at tt | 10.15 | 8.54 | 13.26 | schematic, `clock` |
| Clock periods per flip-flop period | 1.99 to 2.01 | 2.000 | 2.000 | 2.000 | schematic, `clock` |
| Noise reduction at 10 kHz, worse path (dB) | at least 10 | 15.99 | 16.29 | 15.50 | schematic, `noise` |
| Start-up error, 10 to 12 us after enable (%) | at most 2 | 0.041 | 0.045 | 0.044 | schematic, `startup` |
| Mismatch sigma/mean of frequency, 30 samples | at most 0.05 | 0.0276 | | | schematic, `clock` |
| Model error (%) | at most 3 | not built | | | |
| Test-mode logic and flow | 0 failures, no negative slack | not built | | | |

The noise reduction is the worse of the two starving paths, always the PMOS path (`vddr`). The NMOS path gives 20.0, 20.3 and 19.8 dB. The margin against the 10 dB row is 6.0, 6.3 and 5.5 dB at tt, ss_cold and ff_hot. The noise figures come from `.noise` of the starving currents with the ring held still, since ngspice has no periodic noise analysis, so they are an estimate of the running circuit.

Only `SIGNOFF PASS` is signed off. The last run ends `SIGNOFF OPEN`, because the rows listed in `signoff/pending` are open. `make check` prints that list.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `iref` | input | 1 uA reference, sourced into the pin |
| `en` | input | enable, active high, asynchronous. A fall takes effect only while `clk` is low, so `clk` stops low with no runt pulse, and then every branch turns off |
| `byp` | input | filter bypass, active high. The chip holds it for 5 us after `en` rises |
| `clk` | output | full-swing clock into one flip-flop clock pin |

## Blocks

| Block | File | Ports |
|---|---|---|
| Input mirror and filter | `cells/subring_inmirror.spice` | `iref vbn en byp vdd vss` |
| Starving mirror | `cells/subring_starve.spice` | `vbn vbp vcn vcp en vdd vss` |
| Ring | `cells/subring_ring.spice` | `vbn vcn vbp vcp en out vddr vssr` |
| Buffer | `cells/subring_buf.spice` | `in vbn vbp en clk enq vdd vss` |
| Core | `cells/subring_core.spice` | `iref en byp out vbn vbp vddr vssr vdd vss` |
| Top | `cells/subring.spice` | `iref en byp clk vdd vss` |

The buffer has one port beyond the plan, `enq`. It is the enable after the buffer's latch, and the top wires it to the core's `en`, so the core is only powered down while `clk` is low.

The ring's pull-up in each stage is an always-on current source of 1 uA and only the 2 uA pull-down is switched. `doc/design_notes.md` explains why a ring starved and switched on both sides did not work. Sizes come from the gm/ID and ring tables that `make -C sizing` writes to `build/sizing/`.

## Benches

| Bench | Deck | What it prints |
|---|---|---|
| `clock` | `benches/clock.sp` | whole circuit from the operating point into a divide-by-two flip-flop: `freq_mhz`, `power_uw`, `divide_ratio`, `iref_ua`, `vbn_offset_mv` |
| `noise` | `benches/noise.sp` | core alone, `.noise` of the `vddr` and `vssr` currents with the filter in and bypassed: `reduction_db` and each path's density |
| `startup` | `benches/startup.sp` | cold enable with `byp` released 5 us after `en`, against a run from the operating point: `error_pct` |
| `buffer` | `benches/buffer.sp` | buffer alone: supply current, duty, and `en` dropped at eight phases of the clock |

Every bench uses the reference in `benches/reference.spice`: a 1 um x 1 um `nfet_01v8` whose noise is copied into `iref`, with 1 MOhm to `vss`. Its gate is servoed to give exactly 1.000 uA at an operating point with `en` high and then held in every transient. `benches/measure.py` turns the waveforms into figures, and `tests/test_measure.py` tests it.

## Use

The project needs `ngspice` (45), the PDK under `$PDK_ROOT` (sky130A), Python 3 with numpy, pytest and matplotlib (`requirements.txt`), and the sign-off command `signoff`, which judges every row.

- `make` runs the whole circuit at tt and prints its frequency, power and divide ratio.
- `make check` installs the Python packages, builds the sizing tables, runs the tests, runs `signoff run` on `signoff/subring.toml` and prints `signoff/pending`. `.ci/run` calls it.
- `make crossings` runs the clock, noise and buffer benches at the corner crossings. It is not part of CI, and its last results are in `doc/crossings.md`.

The configuration includes `signoff/subring.limits.toml`, an unedited copy of the locked limits.
