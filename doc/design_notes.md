# subring design notes

Each entry is a failure met while designing, with its cause and the fix that went in.

## Ring stuck in a small-swing mode

The first ring had both sides starved at 2 uA, with the inverter devices between the cascodes and the output. From the operating point it settled into a 198 MHz oscillation of about 0.3 V around mid-rail at tt and drew 7 uA. Started from full-swing initial conditions it fell into the same mode. Wider inverter devices stopped it oscillating at all.

Cause: with both sides starved by cascoded current sources, a stage whose input is anywhere in the overlap of the two switches carries the same current up and down. Its output does not move, so the stage has no gain in the middle of the swing. The ring then finds a limit cycle whose amplitude follows the gap between the switch thresholds, not the supply. The sizing tables showed the same mode in 26 of 27 stage runs.

Fix: the pull-up is an always-on cascoded current source of half the pull-down's current, and only the pull-down is switched. A stage output then always moves, up at Ip/C or down at (In - Ip)/C, so the ring has one threshold per stage. Each node ramps up from about 0.1 V until the next stage fires and is then pulled down, a sawtooth of about 1.2 V at tt. Its supply current is a steady 3 uA.

## Switch at the rail slowed the ring threefold

Moving the switches next to the rails (switch, then starving device, then cascode) gave full swing but only 3.6 MHz for the load that should give about 10 MHz.

Cause: the starving devices' sources sat on the switched node. Their gate capacitance (about 0.3 pF per stage) was charged and discharged through the switch every cycle, and it kicked vbn and vbp as well.

Fix: the starving devices keep their sources on the rails. The switch sits between the starving device's cascode and the output.

## Starving mirror did not start from a cold enable

In the first cold-enable run vbp stayed at vdd and the ring never started.

Cause: vcn was fed from a PMOS on vbp, and vbp needs the sink current, which needs vcn through the sink cascode. From power-down all three stay off.

Fix: both cascode bias branches hang from vbn alone. vcp comes from an NMOS on vbn, and vcn from a PMOS copy of the vcp diode.

## Buffer missed ring edges at ff_hot

With the buffer as first drawn, the ff_hot clock skipped every other cycle for the first microseconds, and the start-up reference run at ff_hot stopped after two pulses.

Cause: the buffer's input stage held its state with an unstarved PMOS, so its upper threshold sat near vdd minus the PMOS threshold, about 1.1 V at 1.98 V. The ring's sawtooth peaks at the threshold of its own lvt pull-down switches, which does not follow the supply, and reaches only 1.1 V at ff_hot.

Fix: the buffer's input stage is built like a ring stage. Its pull-up is starved at half the pull-down's current and its input device is the ring's lvt switch, so it fires at about the ring's own threshold. The pull-down's starving device is bypassed by s once the edge starts, which keeps the hysteresis.

## Waveform files with repeated times

ngspice's wrdata prints 9 significant digits by default, and right after a sharp edge several time points printed equal. The measurement script rejects such a file. Every deck sets numdgt to 15 before wrdata.

## Noise spectrum plot

A noise analysis over one frequency point leaves only the spectrum plot, and it becomes the current plot. The noise deck reads onoise_spectrum directly after each run and keeps it in a control variable, since a later run opens a new plot.

## Lost operating-point values in hand runs

A deck that dropped v(xref.track) from its save list held the reference's resistor current at zero, so the diode got 0.43 uA instead of 1 uA. The clock and start-up decks save every vector that their control section reads, and print the diode current so that this shows as a row.

## Bypass released from the operating point

Releasing byp at the start of a run from the operating point moves the measured frequency by about 7 %, against the 2 % start-up row. Clock bench, 3 to 8 us, schematic:

| Corner | byp released at 2 us (MHz) | byp released at once (MHz) | Shift |
|---|---|---|---|
| tt | 16.685 | 17.847 | +7.0 % |
| ss_cold | 12.410 | 13.338 | +7.5 % |
| ff_hot | 22.621 | 24.056 | +6.3 % |

Cause: at the operating point every stage sits at its balance point. Once the ring runs, the starving and bias devices' gate charge on vbn differs, and behind the pseudo-resistor vbn takes milliseconds to recover. In a cold enable the diode supplies that charge during the bypass.

Fix: the clock bench holds byp high for the first 2 us of running and measures from 3 us, and the start-up reference run keeps byp high throughout.

## Start-up budget by corner

The start-up error splits into the charge injected when byp falls, the leakage offset on the filter nodes, and settling. The injection column is the clock bench (byp released at 2 us from the operating point, measured from 3 to 8 us) against the start-up reference run (byp high throughout, 10 to 12 us). The offset is V(iref) - V(vbn) at the operating point of the clock bench, under 3e-11 mV at every corner, which is under 1e-9 % of frequency at the NMOS unit's gm/ID. The two runs measure over different windows, so the injection column also holds any slow drift between them. The last column is the start-up bench's `vbp_release_mv`, V(vbp) - V(vbpd) in the cold run 5 ns before byp falls. Figures from the `signoff run` of `make check` on a clean clone of commit d78f6db (0.5 ns step ceiling in both benches), extracted core, with both filters, the `vbp` transmission gate, the shielded layout, the buffer with its duty centred and the estimated wire loads:

| Corner | Clock bench (MHz) | Reference run (MHz) | Injection | Cold start, 10 to 12 us (MHz) | Start-up row | `vbp` - `vbpd` at release (mV) |
|---|---|---|---|---|---|---|
| tt | 16.052 | 16.051 | +0.005 % | 16.067 | 0.100 % | +0.140 |
| ss_cold | 13.125 | 13.142 | -0.132 % | 13.089 | 0.405 % | -0.005 |
| ff_hot | 19.744 | 19.695 | +0.252 % | 19.679 | 0.081 % | -0.099 |
| fs_hot | 15.705 | 15.650 | +0.348 % | 15.618 | 0.204 % | +0.008 |

With the NMOS switch alone the injection was +0.22 % at tt, +0.36 % at ss_cold and +0.28 % at ff_hot, and the start-up row read 0.072, 0.034 and 0.476 %. The PMOS half of the transmission gate injects charge of the other sign, so a release now moves frequency by at most 0.35 %, and at ss_cold it lowers it. What remains of the row at ss_cold is mostly settling. In a cold run on the transmission gate before the shielding and the buffer's change (the 0.1 ns ceiling), the frequency from 4 to 5 us after enable, just before the release, was 13.13 MHz against 13.20 MHz in the reference run, and after the release it stayed at 13.14 MHz, so about 0.33 % was left unsettled when byp fell. With the NMOS switch alone its injection of +0.36 % hid that deficit. At tt the cold run also still climbs until about 5 us after enable. The sink's 1 uA must pull `vbpd`, and through the bypass `vbp`, from `vdd` to about 0.7 V below it, and the filter adds 2 pF there, which alone takes about 1.4 us at 1 uA (reasoned from the sizes, not simulated apart). The row's limit is 2 %, so the 5 us bypass holds at every corner, with the least margin at ss_cold.

## Filter resistance unbounded at cold

The first pseudo-resistor was two nfet_01v8 of 0.42 by 1 um in series. From vbn to iref it gave 9.8 TOhm at ss_cold, 0.80 TOhm at tt and 33 GOhm at ff_hot, a time constant of about 30 s at ss_cold. Behind 9.8 TOhm an assumed 1 fA of gate leakage leaves vbn 9.8 mV below iref, which is about 14 % of frequency. No bench showed it, because the kit's models have no gate tunnelling and ngspice's default gmin puts 1e-12 S across every junction on vbn, a shunt of about 250 GOhm that hides the filter's own resistance.

Cause: a diode-connected device sits at VGS = 0 and its off-state conductance falls about 200 to 300 times from ff_hot to ss_cold, whatever its size. Length changes it little in the kit's binned models, while width and a lower threshold lower it at every corner by about the same factor.

Fix: one nfet_01v8_lvt of 6 by 0.5 um. The leakage bench adds the 1 fA fixture, sets gmin to 1e-18 S and reads the resistance at 1 uHz. Runs of the input mirror alone, fed an ideal 1 uA, gave these resistances from vbn to iref (GOhm):

| Pseudo-resistor | ss_cold | tt | ff_hot |
|---|---|---|---|
| two nfet_01v8, 0.42 x 1, in series (first design) | 9807 | 795 | 32.7 |
| one nfet_01v8, 8 x 0.5 | 610 | 49 | 2.45 |
| one nfet_01v8_lvt, 4 x 0.5 | 176 | 13 | 0.69 |
| one nfet_01v8_lvt, 6 x 0.5 (chosen) | 126 | 9.1 | 0.48 |
| one nfet_01v8_lvt, 8 x 0.5 | 93 | 6.8 | 0.36 |

The noise row and the leakage row pull apart here, and they decide the size, not the plan's 1 GOhm at ff_hot. At 0.48 GOhm the filter corner at ff_hot is near 100 Hz, and the pseudo-resistor's own noise lowers the PMOS path's reduction from 15.5 to 14.3 dB. The leakage bench gives 0.127 mV at ss_cold against the 0.2 mV row.

## Frequency under mismatch at ff_hot

With minimum lvt pull-down switches (0.42 by 0.15 um), 30 fixed-seed samples of the clock bench at ff_hot spread from 21.67 to 24.08 MHz (sigma 0.575 MHz), so a fast part left the 10 to 24 MHz window.

Cause: each ring node ramps up until the next stage's switch turns on, so that switch's threshold sets the swing, and its threshold mismatch moved frequency directly.

Fix: the switches and the buffer's input device that copies them are 1.26 by 0.45 um, nine times the area at the same W/L. The extra gate load took the place of the wire-load estimates, which left the drawn cells, so the MIM loads stay at 20 fF. The rows freq_mismatch_slow and freq_mismatch_fast hold mean less and plus three sigma of 30 samples within 10 to 24 MHz. Schematic figures, clock bench measured from 3 to 5 us:

| Corner | Nominal (MHz) | Samples (MHz) | Sigma (MHz) |
|---|---|---|---|
| ss_cold | 13.18 | 12.41 to 13.88 | 0.331 |
| ff_hot | 22.27 | 21.47 to 23.05 | 0.415 |

On the extracted core, with the 14 fF loads that its wiring called for (below), mean less three sigma is 12.58 MHz at ss_cold, mean plus three sigma 20.81 MHz at ff_hot, and the sigma over mean at tt is 0.015 (`signoff run` in `make check`). The sigma at ff_hot on the schematic fell by only 28 %, so the switches were not the only large term. A trial with the input diode built as four units (two series by two parallel, as the sink) left the sigma at ff_hot unchanged at 0.432 MHz and raised frequency by 6.5 %, and it was taken out again.

## Drawn core slower than the schematic

The first extraction of the drawn core, with the 20 fF loads of the schematic, ran at 12.6 MHz at tt and 9.8 MHz at ss_cold, below the 10 MHz floor. The schematic gave 17.0 MHz at tt.

Cause: the extracted wiring adds about 8.5 fF to each of n1, n2 and out (the m2 channel and m3 columns to the MIM plates), a third more than the node's own load. The schematic's 2 fF estimates had been dropped with the drawn cells.

Fix: the MIM loads are 2.5 by 2.5 um (about 14 fF) in both the schematic and the layout script. The extracted core then runs at 16.1 MHz at tt, 13.3 MHz at ss_cold and 20.0 MHz at ff_hot (clock bench, extracted core with the buffer's schematic).

## Ring nodes brought out of the core

The noise bench holds n1, n2 and out at mid-swing with bench sources. It reached n1 and n2 by hierarchical name on the schematic, which the flat extracted netlist renames. Both nets are ports of subring_core and are labelled in the layout, so the fixture reaches the same nets on the schematic and on the extracted core. The top cell leaves them as internal nets.

## Deep n-well tie invisible to LVS

Magic's sky130 rules extract no well diode for an ordinary deep n-well, so LVS passed with the n-well ring's tie to vdd removed, and a floating isolation well would have gone unseen. A small p+ diode from vss in the n-well ring (sky130_fd_pr__diode_pd2nw_05v5, 0.21 um2) is drawn and kept in the schematic, so the ring's net must be vdd for LVS to match. It leaks 2.3 pA at 1.98 V and 70 C. The `vbp` filter's ring is tied to `vbpd`, and its diode's cathode with it.

## Enable rows on the whole circuit

The enable rows had been judged on a buffer bench whose core was ideal switches and current sources and whose ring was a full-swing 62.5 ns pulse. On the whole circuit the enable bench drops en at eight phases of the running ring and in 3 ns and 10 ns glitches, with byp held 5 us after every rise. It stopped and restarted the clock every time and never made a runt, but the narrowest clk high pulse was 23.1 ns at ff_hot on the extracted core against the 25 ns row.

Cause: that pulse was the running clock's own high time. At ff_hot the clock runs at 20 MHz (50 ns) with a duty of 46 %, and the buffer's input stage, starved at half the pull-down's current, tripped a little above the middle of the ring's ramp.

Fix: the buffer's pull-up is a quarter of a PMOS unit (0.25 uA). That lowers the threshold and slows the rise of front, so clk falls later. At ff_hot the duty is 62 % and the narrowest pulse 30.9 ns, at ss_cold 54 % and 40.0 ns (enable bench, extracted core).

A glitch of en that falls while clk is high is held off by the enable latch, and with two glitches of each width, every glitch of one width or both had fallen there at some crossings (all four at fs_hot). The bench now tries each width at four phases a quarter of the nominal period apart, each glitch after a 0.5 us reset drop and a 3.5 us run, and `enable_glitch_low` requires at least one glitch of each width while clk is low.

## Bench reference servo off its range

The design review saw the reference's gate driven to 10 V at fs, 70 C and 1.98 V. It did not come back on the present cells, where the operating point gives a 0.672 V gate and 1.000 uA there. The servo node has no DC path of its own, so when gmin stepping fails, source stepping starts with the nfet's drain source at zero, finds the servo node singular and falls back to a transient operating point, which leaves the unbounded gate anywhere (1000 V in a run forced to skip gmin stepping).

Fix: the servo is clamped to the nfet's 0 to 1.98 V. Source stepping then completes at 1.000 uA, and where 1.000 uA needs more than the bound the gate stays there and the diode-current rows fail. `tests/test_reference.py` covers both cases.

## Model row blind to the sign of the supply coefficient

The model bench takes its fresh runs at 0.7 and 1.4 uA at the corner's supply and 0.1 V either side, so that a supply coefficient of the wrong sign should fail the 3 % row. On the extracted core it does not. With KV negated in the fitted parameters, the worst error over the fresh runs is 1.40 % at tt, 1.65 % at ss_cold and 0.57 % at ff_hot. With the fitted KV it is 0.28, 0.35 and 0.34 %.

Cause: the ring is starved by cascoded current sources, so the supply moves its frequency only a little. At 1 uA and tt it rises 1.1 % from 1.7 to 1.9 V, and the fitted KV is 0.056, 0.042 and 0.022 per volt at tt, ss_cold and ff_hot. A sign error then moves a point 0.1 V away by twice KV times 0.1 V, 1.1 % at most.

Fix: the bench also prints `supply_sign_agrees`, which is 1 only where the model's frequency moves with supply the same way as the transistors' between the lowest and highest supply at both fresh currents, and the project row `model_supply_sign` holds it at every corner. The transistors' own slopes there are 0.02 to 0.06 per volt and all positive. `tests/test_model_fit.py` also fits a synthetic law with KV = 0.3 per volt, where a sign error moves a point 0.1 V away by 6 %, and checks that swapped supply points give a negative KV that fails the 3 % comparison, and that the model run in Icarus with KV negated fails it too.

## Model hung Icarus without bias

The first model took each half period straight from the formula. With no bias current (or before the inputs were set) the frequency is zero or not a number, the delay came out as zero, and the clock loop toggled forever at one time step, so Icarus never returned. An earlier form that kept the half period in a variable set by `always @*` hung the same way, because that block does not run at time zero.

Fix: the half period is worked out in a function at the start of each half. Where the formula gives no frequency between 0 and 100 GHz, clk stays low and the inputs are looked at again every microsecond. `tests/test_model_fit.py` runs the model without bias and checks that it holds still.

## Test-mode flow slow to route

At 40 % core utilisation the detailed router kept a few spacing errors at the edge pins on met3, beside the via stacks under the last met4 strap, for up to 21 iterations, and one run took 8.5 minutes.

Fix: 30 % utilisation with a 5 um core margin (`flow/config.mk`). Routing then ends in 4 iterations with no violation, and the whole flow takes 85 s on two cores.

## Phase-noise weights of the two starving paths

The phase-noise estimate took frequency to follow the mean of the two paths' stage currents, a weight of +0.5 on each. The ring's comments and the note on the small-swing mode said that a node rises at Ip/C and falls at (In - Ip)/C. The node waveforms of the clock bench at tt (extracted core) show a different ring. A node ramps up at about 35 mV/ns from a floor of 0.10 V and passes the switch threshold (0.54 V) after about 12.5 ns, which starts the next stage's fall. It keeps rising to 1.15 V until its own input passes the threshold, falls at up to 110 mV/ns, and then sits on the floor, where the NMOS stack has left saturation and carries just Ip. Each stage adds one ramp from the floor to the threshold (12.5 ns) and one fall from the peak to the threshold (7.5 ns), which gives the 61.5 ns period.

Cause: Ip sets the ramp's slope and also lifts the floor, so frequency follows it more than in proportion. A larger In pulls the floor lower, so frequency falls as In grows. In the noise bench's runs at tt, 10 % more In lowered the floor of `out` by 35 mV.

Fix: the noise bench measures both weights at its own corner and `model/phase_noise.py` uses them as signed weights with the measured cross spectrum. vddr is stepped 3 mV below and above vdd, which moves only the pull-ups' current, and vssr 3 mV above and below ground, which moves only the NMOS starving current. Each weight is the change of ln f over the change of ln I between the two steps. Frequency comes from four runs of the free ring, loaded by the buffer on its own supply, with byp high, over whole cycles of `out` from 1.5 to 3 us. The currents are those of the held ring, whose noise the spectra give. Noise bench, extracted core with the buffer's schematic:

| Corner | PMOS weight | NMOS weight | Filtered (dBc/Hz) | Bypassed (dBc/Hz) | Benefit (dB) | Filtered, bound (dBc/Hz) |
|---|---|---|---|---|---|---|
| tt | +1.409 | -0.460 | -57.1 | -44.4 | 12.7 | -55.3 |
| ss_cold | +1.553 | -0.613 | -56.1 | -44.0 | 12.1 | -53.9 |
| ff_hot | +1.237 | -0.309 | -57.7 | -45.2 | 12.5 | -55.7 |

Three first attempts at the weights did not work:

- The free ring's average vssr current only returns the charge that the pull-ups deliver, so it equals the vddr current and does not see In. At tt a 3 mV step on vssr moved it by less than 0.01 %, against 5.0 % for the held NMOS current. The free ring's vddr current does follow the held PMOS current, and the bench prints that weight as `sens_p_running` (1.406 against 1.409 at tt).
- One-sided steps read the NMOS weight as -0.52 with vssr 3 mV up and -0.41 with it 3 mV down at tt, because frequency is curved against In. Steps both ways give +1.412, +1.409 and +1.407 for the PMOS path and -0.459, -0.460 and -0.462 for the NMOS path with steps of 1, 3 and 6 mV.
- Widening the ring's devices by 10 % moved the held currents by +8.4 % (pull-ups) and +11.3 % (NMOS pairs) at tt, so a weight taken as the frequency change over 10 % is off by those ratios. Over the currents that did move, the widened runs of the design review (+12.4 % and -3.9 % in frequency) give +1.47 and -0.35, in line with the curvature above: the PMOS weight grows with Ip and the NMOS weight shrinks with In.

The weights make the filter's benefit 12.1 to 12.7 dB, below the 18 dB goal of `phase_noise_benefit_goal`, because the pull-ups' path is the less filtered one and now carries the larger weight.

## Noise bench with and without the buffer

The weight runs need the ring's real load, the buffer, which is not drawn. `signoff/core.toml` is of kind analog, and there a row whose bench holds an undrawn block fails ("subring_buf has no layout yet; met on the schematic"). ngspice's `.if` could not leave the buffer out either, since any `.if` block in the deck, even one with a false condition, made the kit's parameters undefined (`Undefined parameter [rrdl]`).

Fix: `benches/noise_spectra.spice` holds the held core, its reference and the spectra runs. `benches/noise.sp` runs it on the core alone, so that the noise rows of both configurations judge the extracted core alone, and `benches/phase.sp` adds the buffer and the weight runs for the phase-noise estimate (bench `phase`). The ring is held through 1 Ohm noiseless resistors that the weight runs open, and the core-alone figures equal the earlier ones to four digits. The buffer's gates on vbn and vbp lower the filtered spectra of `benches/phase.sp` by 0.03 to 0.06 dB at tt and by up to 0.22 dB at ff_hot (NMOS path). The bypassed spectra do not move. The phase bench takes about 80 s a corner.

## PMOS pseudo-resistor on vbp

The vbp filter was first drawn up with a diode-connected pfet_01v8_lvt of 1 by 0.5 um as its pseudo-resistor, in an n-well on vbpd, with a PMOS bypass switch and dummy in the same well. It held 1 fA of assumed leakage to 0.13 mV at ss_cold (131 GOhm), but at ff_hot it was 5.9 MOhm, and the vddr path's noise reduction there fell to 9.6 dB, below the 10 dB row and below the 14.3 dB of an unfiltered vbp (noise bench, schematic, 1.15 pF on vbp).

Cause: a PMOS at zero VSG spreads by four orders of magnitude from ss_cold to ff_hot, against about 400 for the nfet_01v8_lvt of the vbn filter. The filter corner at ff_hot then sits near 20 kHz, and the pseudo-resistor's own channel noise (4kT/R at zero VDS) reaches vbp unfiltered at 10 kHz. The sizing table (`make -C sizing`, `build/sizing/filter.md`) gives these resistances for 1 um of width at L = 0.5 um (GOhm):

| Device | ss_cold | tt | ff_hot |
|---|---|---|---|
| nfet_01v8_lvt | 1141 | 66.5 | 2.92 |
| pfet_01v8_lvt | 132 | 0.643 | 0.0059 |
| pfet_01v8 | 1.4e6 | 3.9e4 | 371 |

Sized for 0.13 mV at ss_cold, the pfet_01v8_lvt needs 1 um and leaves a 13 kHz corner at ff_hot on 2 pF, and the pfet_01v8 needs 11 mm of width.

Fix: the vbp filter repeats the vbn filter's block. Its pseudo-resistor is an nfet_01v8_lvt of 6 by 0.5 um in an isolated p-well on vbpd over a deep n-well tied to vdd, so no junction on vbp is biased, and the switch and dummy are driven by bypass_on and dummy_gate as on vbn. The capacitor is two 12 by 15 um pfet_01v8_lvt gates against vdd (2 pF), which at the diode's voltage hold 5.5 fF/um2 against 2.0 fF/um2 for a MIM. With one gate (1 pF) the vddr path gave 20.4 dB at ff_hot on the schematic, with two 22.9 dB.

## Weak bypass switch on vbp

The first vbp switch copied the vbn filter's, an nfet_01v8 of 0.84 by 0.15 um. The start-up row read 17.8 % at tt on the extracted core (13.37 against 16.28 MHz). At the release of byp, vbp was still 21 mV above vbpd, and about 18 mV stayed behind the pseudo-resistor.

Cause: the switch's gate drive is the PMOS diode's VSG, 0.67 V at tt and 0.54 V at ff_hot, against 1.2 V on vbn. The standard device sat near threshold and pulled the 2.6 pF on vbp down with a time constant of 0.7 us once vbpd had settled at about 3 us after enable.

Fix: the switch is an nfet_01v8_lvt of 2 by 0.15 um with a dummy of 1 by 0.15 um. The start-up row then reads 0.065 % at tt, 0.234 % at ss_cold and 0.417 % at ff_hot on the extracted core (0.091, 0.081 and 0.238 % with vbp unfiltered).

Frequency follows vbp closely. In a copy of the clock bench at tt on the extracted core, a current pulse of 2.4 fC into vbp after the release of byp moved vbp by 0.85 mV against vbpd and frequency by -1.04 % (16.327 to 16.157 MHz), about -1.2 % per mV. The 0.13 mV of the leakage row at ss_cold is then worth about 0.16 %.

## Crossbar current in the buffer

With the buffer on its own supply, the clock bench showed it drawing 0.57 uA at tt and 1.82 uA at ff_hot, against the 1.0 uA that the buffer and its load pin may take. At ff_hot the inverter that squares front into s drew 1.12 uA, the input stage 0.29 uA, the clock gate 0.28 uA and the output 0.13 uA (each group on its own probe source, 3 to 5 us).

Cause: front moves slowly on both edges. It rises on the quarter-unit pull-up (20 to 80 % in 16.5 ns at ff_hot), and it falls only as fast as the input device's subthreshold current grows with the ring's ramp, about 6 ns from the top to the inverter's threshold, since the bypass of the starving device acts only once s has risen. The s inverter conducted through both devices for most of each edge, with peaks of 15 uA and more. The estimated wire loads on the buffer's nets slowed front further and raised the buffer's current to 2.41 uA.

What was tried at ff_hot (clock bench from 3 to 5 us, with the buffer's own wire loads but not yet the routes to the core):

| Change | Buffer (uA) | clk high (ns) |
|---|---|---|
| none | 2.41 | 35.5 |
| a long device (0.42 by 8 um, gate on a rail) in series with each side of the s inverter | 1.74 | 36.1 |
| the same, and the clock gate's s devices 0.5 um long | 1.24 | 36.7 |
| the same, and the clock gate's s devices 1 um long | 1.37 | 36.9 |
| the third row with the P side's long device 20 um long | 1.13 | 35.7 |

Limiting the s inverter moves part of the crossbar current into the clock gate, whose input then moves more slowly, and a longer clock gate moves it on into the output inverter. A pull-up on front enabled by s and by a delayed copy of s did square front's rise, but it left the slow fall and its crossbar current untouched (2.4 to 2.8 uA). A starved pull-down on s bypassed by clk_b, tried before the wire loads, left 0.89 uA in the s inverter.

With the routes to the core, from the fifth row (1.11 uA), we probed each group of the buffer on its own supply at ff_hot from 3 to 5 us. The input stage drew 0.29 uA, the s inverter 0.40 uA, the clock gate 0.20 uA and the output 0.21 uA. The output charges clk, whose load (the flip-flop's clock pin and the wire estimate) is fixed. Further changes from there, in the same window:

| Change | Buffer (uA) |
|---|---|
| none | 1.11 |
| pull-down on front through two minimum devices gated by s and clk_b, to the enable switch, beside the bypass | 1.19 |
| the same in place of the bypass | 1.17 |
| pull-up on front through two minimum devices gated by s and clk_b | 1.36 |
| both of the above, without the bypass | 1.38 |
| the N side's long device 20 um long | 1.12 |
| the bypass removed | 1.10 |
| the clock gate's s devices minimum, each with a long device (0.42 by 4 um, gate on a rail) in series | 1.28 |
| the same with the long devices 2 um long | 1.25 |
| the input stage's pull-up a sixth of a unit (1.0 um wide) | 1.10 |
| the input stage's pull-up an eighth of a unit (0.75 um wide) | no clock |

The pulse pull-down on front acts only from s's rise to clk_b's fall, so it keeps the input stage's hysteresis, but it added 0.03 uA to the s inverter and 0.02 uA to the clock gate rather than saving any. The pulse pull-up fights the input device and its bypass, which still conduct while front rises, and drew 0.34 uA of its own. A P side long device of 40 um found no model bin in the PDK, so 20 um is the longest tried. Minimum clock gate devices behind long ones take about 2.5 fF of gate off s and 0.04 uA off the s inverter, but clk_b then moves more slowly, and the clock gate and the output inverter draw 0.1 to 0.15 uA more. A weaker pull-up on front saves 0.08 uA in the input stage, but front then rises more slowly and the s inverter and the clock gate take all but 0.01 uA of it back. At an eighth of a unit front no longer reaches the s inverter's threshold within a period, and clk stops. Removing the bypass takes one gate off s and saves only 0.01 uA, and leaves front to fall on the one-unit starving device, so it was not kept.

Fix: the fifth row of the first table. With the routes to the core the buffer draws 1.11 uA at ff_hot (0.65 uA at tt, 0.39 uA at ss_cold), so the row `buffer_current` is still missed at ff_hot and stands in `signoff/pending`. Most of what is left is no longer crossbar current. Charging front, s, clk_b and clk (about 19 fF in all, an estimate from device sizes and the wire loads) at 19 MHz and 1.98 V takes about 0.7 uA, and the input stage's quarter-unit pull-up flows for the 71 % of each period that front is low. Meeting 1.0 uA needs smaller loads on s (five gates) or front, or another squaring stage. Positive feedback on front, with or without the input device in its path, has so far only moved the current between groups.

## Glitch phases against a shorter low time

The estimated wire loads on the buffer's nets slow front's rise, so clk stays high longer. At ff_hot the duty rose from 62 % to 71 % and the low time fell to 15.1 ns, under the 15.6 ns gaps between the four glitch phases a quarter of the nominal period apart. The four-phase run still put one glitch of each width in the low time there, by chance of where the phases fell.

Fix: `benches/enable_glitch.sp` tries each width at five phases a fifth of the nominal period apart, so the gaps are at most 12.5 ns.

## Enable bench too long for CI

The enable bench ran 8 drops, the 20 us standby low and 16 glitch events in one transient of about 115 us, some 12 minutes a corner, and the planted clock-gate fault reran all of it at every corner. It is now split. `enable.sp` holds the drops and the standby current, and `enable_glitch.sp` one glitch width a run, set by the rows' `at`, on a common body (`benches/enable_common.spice`). The short `runt.sp` finds a rising edge of clk in a first run and drops en 5 ns after it in a second, and the fault is aimed at its row `runt_high`. Each run now takes at most about 2 minutes (ff_hot, one ngspice run a core).

## Frequency after the estimated wire loads

The estimated wire loads on the top and the buffer (4 fF on `out` and on `enq`, 1.5 fF on each of the buffer's nets), with the buffer's longer devices on `s`, slowed the ring from 16.33 to 15.78 MHz at tt with the `vbp` filter in (clock bench, extracted core). The ring's MIM loads were cut from 2.5 to 2.45 um square in the schematic and the layout script, about 0.5 fF each, which gives 16.09 MHz at tt, 13.25 MHz at ss_cold and 19.61 MHz at ff_hot. A cut to 2.4 um gave 16.43 MHz at tt and was too far.

## Pull-up filter's bypass at the fs crossings

At both fs crossings the cold start failed: the start-up error read 78 % at fs_cold and 82 % at fs_hot. The enable bench's stop and restart counts failed there as well (`signoff sim crossings/crossings.toml`, extracted core). Every locked corner passed.

Cause: the `vbp` filter's bypass switch is an nfet_01v8_lvt with its gate at `vdd` and its source on `vbpd`, so its gate drive is the PMOS diode's VSG. At fs that VSG is only 0.57 V (fs_cold) and 0.47 V (fs_hot), against 0.79 V at ss_cold. The switch then stays near threshold. `vbp` starts at `vdd` and was still 170 mV above `vbpd` at fs_cold when `byp` fell, 5 us after `en`.

What was tried (start-up deck with `vbp` and `vbpd` saved, extracted core):

| Switch and dummy | fs_cold, `vbp` - `vbpd` at release | fs_hot, the same |
|---|---|---|
| 2 and 1 um, NMOS alone (as first built) | 170 mV | fails, 82 % error |
| 6 and 3 um | 2.1 mV | 14 mV |
| 16 and 8 um | not run: the device does not fit the filter's p-well as drawn, and LVS and extraction failed | |

Widening the switch alone does not reach the fs_hot case in 5 us.

Fix: the bypass of `vbp` is a transmission gate. The NMOS half (2 um, and its 1 um dummy) stays in the p-well on `vbpd`. The PMOS half is a pfet_01v8 of 0.84 by 0.15 um with its gate on `bypass_off`, the complement of `bypass_on` in the input mirror, and a 0.42 um dummy with its gate on `bypass_on`, which falls only after `bypass_off` has turned the switch off. Both sit in the n-well ring of the filter's deep n-well, widened on the right for them, and that ring is tied to `vbpd` instead of `vdd`, so no junction on `vbp` is biased and no new well is needed. The tie diode from `vss` stays in the ring, so LVS still fails if the ring loses its tie. The gate drives of the two halves add up to `vdd`. At fs_hot the PMOS half sees about 1.5 V, and at ss_cold each half sees about 0.8 V. While `en` is low the PMOS half holds `vbp` at `vdd`, where the NMOS half alone left it within a junction drop. The switch is 0.84 um wide so that its dummy can be half its size at the kit's least width of 0.42 um, and it is the standard pfet_01v8 at its shortest length because the pfet_01v8_lvt's bins start at L = 0.35 um, which more than doubles the channel charge at the same width (reasoned, not simulated). No other size was simulated, since the smallest pair already settles `vbp` to within 0.13 mV of `vbpd` at every corner run.

Start-up bench, extracted core (`signoff sim crossings/crossings.toml startup` at fs_cold, `signoff sim signoff/subring.toml startup` at fs_hot):

| Corner | `vbp` - `vbpd` at release | Start-up error |
|---|---|---|
| fs_cold | +0.121 mV | 0.071 % |
| fs_hot | -0.087 mV | 0.139 % |

The enable bench's stop and restart counts now pass at both fs crossings, with the narrowest `clk` high pulse 44.5 ns at fs_hot and 40.9 ns at fs_cold. The leakage bench's `vbp` offset is -0.0093 mV at tt, -0.130 mV at ss_cold, -0.0005 mV at ff_hot, -0.0019 mV at fs_hot and -0.178 mV at fs_cold, with 9.08, 126.7, 0.465, 1.87 and 172.5 GOhm from `vbp` to `vbpd` (extracted core). At the locked corners that is the offset of the NMOS switch alone to the digits given before (-0.009, -0.130 and -0.0005 mV). At fs_cold it was -0.173 mV in the last crossing run, so the margin to the 0.2 mV row is smallest there. The PMOS dummy's gate is on `bypass_on`, which sits at `vss` while the filter is in, so its inverted channel couples `vbp` to `vss` by about 0.7 fF (estimated from its size). The PMOS pair's straps and the 4 um longer `vbp` track raise the extracted wiring capacitance from `vbp` to `vss` from 13.77 to 15.13 fF (`signoff extract signoff/core.toml`, before and after). Both add to the coupling that lets a supply step move `vbp`. fs at 1.98 V and 70 C is now a corner of `signoff/subring.toml`, so every row without its own corners runs there.

## Filter nodes moved by a supply step

The `supply_step` bench (`benches/supply_step.sp`) runs the whole circuit from the operating point with both filters in and `byp` released at 2 us. `vdd`, with the buffer and the flip-flop load, then moves in 1 us from the corner's supply to the far end of 1.62 to 1.98 V. The frequency 2 to 4 us after the step is compared with a run held at the new supply from its own operating point, over the same times. With the first layout the frequency after the step missed the row's 1 % at every corner but tt (extracted core):

| Corner | Supply (V) | After the step (MHz) | Held (MHz) | Error |
|---|---|---|---|---|
| tt | 1.80 to 1.98 | 16.363 | 16.184 | +1.11 % |
| ss_cold | 1.62 to 1.98 | 13.911 | 13.497 | +3.07 % |
| ff_hot | 1.98 to 1.62 | 19.068 | 19.417 | -1.80 % |
| fs_hot | 1.98 to 1.62 | 15.338 | 15.596 | -1.65 % |

fs_hot was run on `crossings/crossings.toml`, the others on `signoff/subring.toml`.

Cause: wiring capacitance from `vbp` to nets held near `vss`, and from `vbn` to nets that follow `vdd`. Each node takes its share of the step through that capacitance and gives it back only over its filter's time constant, seconds at 27 C. At tt, 2 to 4 us after the step, `vdd` - `vbp` stood 1.31 mV above the held run and `vbn` 0.73 mV above it. The two shifts move frequency in opposite directions, and the `vbp` shift is the larger.

We read the coupling of each node from the extracted netlist (`signoff extract signoff/core.toml`, `build/extracted/subring_core.spice`), summing the capacitors between the node and each other net. In fF, with the nets that do not follow the node's own reference (`vdd` for `vbp`, `vss` for `vbn`) marked "yes":

| Net of `vbp` | Does not follow `vdd` | Before | After |
|---|---|---|---|
| `vss` | yes | 13.77 | 2.58 |
| `en_b` of the starving mirror | yes | 2.23 | 0.00 |
| `vbn` | yes | 0.45 | 0.30 |
| `iref` | yes | 0.29 | 0.10 |
| `bypass_on` | yes | 0.22 | 0.22 |
| `vssr` | yes | 0.20 | 0.18 |
| `nstarve1` to `nstarve3` | yes | 0.17 | 0.11 |
| `sink`, `sink1`, `sink2` | yes | 0.15 | 0.10 |
| `pstarve1` to `pstarve3` | no | 1.64 | 1.62 |
| `vddr` | no | 1.63 | 1.61 |
| `diode`, `diode1`, `diode2` | no | 0.30 | 0.24 |
| `dummy_gate`, `vcp`, `en`, `n2` | no | 0.19 | 0.17 |
| All nets but `vdd` and `vbpd` | | 21.24 | 7.24 |
| Nets that do not follow `vdd` | | 17.50 | 3.61 |

| Net of `vbn` | Follows `vdd` | Before | After |
|---|---|---|---|
| `vbpd` | yes | 6.38 | 0.36 |
| `vdd` | yes | 0.72 | 1.81 |
| `vbp` | yes | 0.45 | 0.30 |
| `vcp` | yes | 0.09 | 0.09 |
| `dummy_gate` | yes | 0.07 | 0.07 |
| `vssr` | no | 1.63 | 1.63 |
| `sink`, `sink1`, `sink2` | no | 1.57 | 1.57 |
| `nstarve1` to `nstarve3` | no | 1.54 | 1.54 |
| `bypass_on`, `vcn` | no | 0.26 | 0.26 |
| All nets but `vss` and `iref` | | 12.70 | 7.64 |
| Nets that follow `vdd` | | 7.70 | 2.64 |

The `pstarve`, `vddr`, `vssr`, `nstarve` and `sink` entries sit inside the mirror and pull-up units, between each gate and the contacts of its own source and drain, where no routing reaches. `vddr` and `vssr` are the supplies in the top cell, the cascodes hold `pstarve1` to `pstarve3` near `vdd`, and `nstarve` and `sink` stay near `vss`. `bypass_on` on `vbp` sits inside the `vbp` filter block.

What was tried, in order (each step extracted and read as above):

- The channel under the NMOS array was reordered so that `vbpd` no longer runs beside `vbn`, and the right-hand columns so that `vbp`'s column has `vbpd`'s beside it instead of `en_b`'s. `vbn` to `vbpd` fell from 6.4 to 1.6 fF and `vbp` to `en_b` from 2.2 to 0 fF, while `vbp` to `vss` fell only from 13.8 to 9.9 fF.
- A `vdd` track on each side of `vbp`'s track, an m1 plate on `vdd` under them, and a `vdd` column beside `vbp`'s column brought `vbp` to `vss` to 6.6 fF. The first version took the shield track from the `vdd` column on the left, and that track's run across the channel raised `vbn` to `vdd` from 0.7 to 2.0 fF. The shield tracks now reach `vdd` only through their own column, and they end with `vbp`'s track.
- `vbpd`'s column ran down over the `vbn` capacitor to the channel under the filters. A short column of its own beside the `vbp` filter now makes that connection, and `vbn` to `vbpd` fell from 1.6 to 0.36 fF.
- With those changes the `supply_step` errors were +0.45 % at tt, +1.41 % at ss_cold, -0.75 % at ff_hot and -0.68 % at fs_hot, so ss_cold still missed. The rest of `vbp` to `vss` (5.8 fF) was found by extracting a copy with the nets split apart. The two capacitors' gates carried 1.9 fF each and the pull-ups' gates 0.2 fF each. Magic puts the fringe of a conductor on whatever lies under it for several microns around. A lone 12 by 15 um pfet_01v8_lvt in an n-well about 1 um larger than the device extracted 2.46 fF from its gate to the substrate, and 1.42 fF with the well reaching 13.5 um further above and below it. The `vbp` capacitors' well now reaches down through the channel below them and up under `vbp`'s tracks, and the `vss` tap of that channel stops short of it. `vbp` to `vss` fell to 2.6 fF. The well keeps the 4.5 um spacing to the `vbp` filter's deep n-well, so it cannot reach further to the right.
- Without the m1 plate `vbp`'s coupling to nets that do not follow `vdd` rose by 0.6 fF and `vbn`'s to nets that follow `vdd` fell by 0.2 fF, so the plate stays. A plate under `vbp`'s track alone changed either sum by under 0.05 fF.

After the change (`signoff sim ... supply_step --samples 0`, extracted core, fs_hot on `crossings/crossings.toml`):

| Corner | Supply (V) | After the step (MHz) | Held (MHz) | Error | `vdd` - `vbp`, stepped less held (mV) | `vbn`, stepped less held (mV) |
|---|---|---|---|---|---|---|
| tt | 1.80 to 1.98 | 16.214 | 16.183 | +0.19 % | +0.33 (was +1.31) | +0.32 (was +0.73) |
| ss_cold | 1.62 to 1.98 | 13.597 | 13.498 | +0.73 % | +0.95 (was +3.00) | +0.77 (was +1.59) |
| ff_hot | 1.98 to 1.62 | 19.346 | 19.417 | -0.36 % | -0.70 (was -2.59) | -0.73 (was -1.52) |
| fs_hot | 1.98 to 1.62 | 15.553 | 15.596 | -0.28 % | -0.67 (was -2.52) | -0.74 (was -1.52) |

At the other crossings of `crossings/crossings.toml` the error after the change is (same bench, extracted core):

| Crossing | Supply (V) | Error |
|---|---|---|
| ff_low_supply | 1.62 to 1.98 | +0.36 % |
| ss_hot | 1.62 to 1.98 | +0.41 % |
| ss_passives_low | 1.62 to 1.98 | +0.44 % |
| fs_cold | 1.62 to 1.98 | +0.44 % |
| sf_cold | 1.62 to 1.98 | +0.67 % |
| ff_cold | 1.98 to 1.62 | -0.48 % |
| ss_high_supply | 1.98 to 1.62 | -0.76 % |
| ff_passives_high | 1.98 to 1.62 | -0.32 % |
| sf_hot | 1.98 to 1.62 | -0.47 % |

The largest errors are at ss_cold (+0.73 %) and ss_high_supply (-0.76 %), both at 0 C with the slow process.

The held run releases `byp` at the new supply, so any change of the switches' injected charge with supply is part of the error as well.

The ring nets keep their wiring (`n1` 7.92, `n2` 7.71, `out` 8.20 fF) and the clock bench gives 16.088 MHz at tt, 13.250 MHz at ss_cold and 19.605 MHz at ff_hot, as before. The start-up bench gives 0.035 % at tt (16.047 MHz 10 to 12 us after enable against 16.053 MHz). The channel lost two tracks, so the core is 1 um lower (8443 um2). `signoff run signoff/core.toml --only drc,lvs,pex` passes.

With the transmission gate of the `vbp` filter added to this layout, the extracted coupling from `vbp` to `vss` is 3.10 fF (the PMOS pair's straps and a longer `vbp` track), to `bypass_on` 0.27 fF and to `vbn` 0.30 fF, and `vbn` keeps 1.82 fF to `vdd` and 0.36 fF to `vbpd`. The PMOS dummy's gate sits at `vss` while the filter is in and adds about 0.7 fF of its own (estimated from its size, inside the device model). The supply-step bench then gave +0.25 % at tt, +0.84 % at ss_cold, -0.50 % at ff_hot and -0.45 % at fs_hot (extracted core, the buffer before its duty change).

The buffer's duty change ("Clock duty at the fast corners") raised the error at ss_cold from +0.84 to +0.99 %, which leaves the row 0.01 % of margin there (`make check`, clean clone of commit d78f6db). In copies of the project run with `signoff sim ... supply_step --corner ss_cold`, the old buffer gave +0.84 %, the new buffer with its pull-up on `front` back at 1.5 um +0.87 %, and the new buffer with the old `s` inverter +0.94 %. The wider pull-up, whose gate is on `vbp`, therefore carries most of the change. Which of its capacitances does it was not found. At the crossings the same bench misses the row at sf_cold (+1.13 %) and ss_high_supply (-1.01 %), listed in `signoff/pending`.

The bench sets a 0.5 ns step ceiling with `trtol=1`, as the enable decks do. On the first layout at tt it gave +1.110 % in about 1 minute, against +1.121 % in about 2 minutes with the 0.1 ns ceiling and default `trtol` of the clock bench.

## CI time with a fourth corner

With the fs_hot corner and the supply-step bench, a whole `signoff run signoff/subring.toml -j 6` took 1733 s on a machine shared with one more job, before the power-up bench was added. Of the 8647 s that its ngspice runs took in all, 5307 s were the 90 mismatch samples of the clock bench, each 45 to 108 s at a step ceiling of 0.1 ns. That left `make check` close to the 30 minutes that CI allows.

Fix: the clock and start-up decks use the enable decks' 0.5 ns step ceiling with `trtol=1`. The ring's edges take nanoseconds, so the step size hardly moves the figures. Extracted core, before and after:

| Run | 0.1 ns ceiling | 0.5 ns ceiling, `trtol=1` |
|---|---|---|
| `clock` at tt | 16.053 MHz, 74 s | 16.044 MHz, 40 s |
| `clock` at ff_hot | 19.584 MHz | 19.574 MHz |
| `startup` at tt, error | 0.064 % | 0.049 % |
| `startup` at ss_cold, error | 0.247 % | 0.170 % |
| `startup` at tt and ss_cold, both runs | about 200 s a corner | about 90 s a corner |

Frequency moves by about 0.05 % and the start-up error by under 0.1 %, against rows of several percent.

## Clock duty at the fast corners

The quarter-unit pull-up that met the 25 ns rows left `clk` high for 71 % of the period at ff_hot and 70 % at fs_hot, 14.5 ns of low phase at ff_hot, where microcontroller clock inputs often ask for 40 to 60 % or 45 to 55 %. The clock bench now prints `duty_pct` (mean high time over the mean period) and `low_pct` (the narrowest low phase over the mean period), both over whole cycles at mid-level. The row `clk_low_phase` holds the low phase to at least 40 % at every corner, and the stretch row `clk_duty_goal` asks for 45 to 55 %.

Cause: `clk` falls once `front` has risen to the `s` inverter's threshold after the ring's `out` falls. On a quarter unit (0.25 uA) into about 3.6 fF, `front` rose at 70 mV/ns and crossed that threshold (0.92 V at ff_hot) 16 ns after `out` fell. `out` itself stays above 0.5 V for about 48 % of the period. A stronger pull-up rises sooner, but its current flows through the input device for the whole high phase, so the input stage draws about the pull-up's current at every corner.

What was tried, at ff_hot (a copy of the clock bench stopped at 5 us and timed from 3 us, extracted core with the buffer's schematic, each group of the buffer on its own probe source):

| Change from the quarter-unit buffer | Duty (%) | Narrowest high (ns) | Buffer (uA) |
|---|---|---|---|
| none | 71.5 | 36.5 | 1.124 |
| pull-up 2 um (a third of a unit) | 62.2 | 31.6 | 1.167 |
| pull-up 2.5 um | 54.8 | 27.6 | 1.223 |
| pull-up 3 um (half a unit) | 49.2 | 24.7 | 1.264 |
| pull-up 2.5 um, `XPIN` an hvt device | 55.0 | 27.7 | 1.207 |
| `s` inverter's N side lvt | 68.9 | 35.1 | 1.142 |
| the same, its limiting device 3 um long | 66.3 | 33.8 | 1.149 |
| the same, both `s` inverter inputs 0.15 um long | 64.4 | 32.8 | 1.278 |
| pull-up 2.25 um, `XPIN`'s gate on `front` as a clamp | 68.6 | 34.8 | 1.254 |
| pull-up 2.5 um, hvt `XPIN`, clock gate's `s` devices 0.15 um long | 54.6 | 27.5 | 1.557 |
| lvt N side, P side's limit two 20 um devices in series | 64.7 | 32.9 | 1.039 |
| the same, pull-up 2 um, hvt `XPIN` | 56.5 | 28.6 | 1.085 |
| the same with three 20 um devices | 53.6 | 27.0 | 1.089 |
| three 20 um devices, pull-up 1.5 um, hvt `XPIN` | 61.4 | 31.3 | 1.039 |
| the same, N limit 2 um | 59.6 | 30.3 | 1.013 |
| the same with four 20 um devices, N limit 1 um, standard `XPIN` | 55.8 | 28.4 | 1.201 |
| three 20 um devices, N limit 2 um, pull-up 1.75 um, standard `XPIN` | 55.7 | 28.2 | 1.044 |
| two 20 um devices, N limit 2 um, pull-up 1.75 um | 58.1 | 29.5 | 1.049 |
| two 20 um devices, N limit 2 um, pull-up 2 um (built) | 54.4 | 27.5 | 1.081 |

A weaker P side in the `s` inverter lowers its threshold, delays the rise of `s` and so of `clk` by a few nanoseconds, and takes the inverter's own current down from 0.41 to 0.29 uA at ff_hot, which pays for a third of a unit on `front`. Three devices in series left `s` so slow that the duty fell to 41 % at ss_cold, and with four the clock gate drew 0.46 uA. The hvt `XPIN` saved 0.015 uA at ff_hot, but at ss_cold it no longer cut the pull-up while `in` was high: with the 2 um pull-up the buffer drew 0.557 uA there (input stage 0.294 uA) against 0.387 uA (0.125 uA) with the standard device. Shorter `s` inverter inputs take gate load off `front`, and shorter clock gate inputs take it off `s`, but each raised the crossbar current more than it saved.

Fix: the last row. The pull-up is 2 um (0.33 uA), the `s` inverter's N side is an lvt device behind a 2 um limit, and its P side is two 20 um devices in series. The duty is 54.4 % at ff_hot and 54.6 % at fs_hot, and the buffer draws less than before at every corner:

| Corner | Frequency (MHz) | Duty (%) | Low phase (%) | Narrowest high (ns) | Buffer (uA), before | Buffer (uA), now |
|---|---|---|---|---|---|---|
| tt | 16.09 | 52.6 | 47.4 | 32.6 | 0.658 | 0.652 |
| ss_cold | 13.20 | 51.3 | 48.7 | 38.9 | 0.403 | 0.387 |
| ff_hot | 19.77 | 54.4 | 45.6 | 27.4 | 1.125 | 1.081 |
| fs_hot | 15.91 | 54.6 | 45.4 | 34.2 | 0.927 | 0.909 |

Frequency, duty, low phase and current are from the `clock` bench (3 to 8 us), and the narrowest high pulse is the least of the `enable`, `enable_glitch` (3 ns and 10 ns) and `runt` benches, all on the extracted core with the buffer's schematic (`signoff sim`, fs_hot through `crossings/crossings.toml`). Every 25 ns row and every glitch row is met at the four corners. At fs_hot the `enable` bench missed its stop and restart rows while the `vbp` bypass was the NMOS switch alone, and meets them with the transmission gate. The row `buffer_current` is still missed at ff_hot. The 25 ns rows keep 2.4 ns at ff_hot. With the 1.75 um pull-up the clock bench gave 29.5 ns there, at 58 % duty.

Under mismatch the margin is thinner. The 30 fixed-seed samples of `freq_mismatch_fast` (clock bench at ff_hot, 3 to 5 us, extracted core) gave a duty of 54.6 % mean with a sigma of 1.4 %, from 50.8 % (a high time of 25.4 ns at 19.97 MHz) to 57.4 % (a low phase of 42.5 %). The 25 ns rows are judged on the nominal circuit only. Mean plus three sigma of frequency there is 20.87 MHz.

## Power-up with en high

When the supply ramps with `en` already high, the enable latch sets `enq` and holds it, so only `byp` closes the filters' bypass. The `powerup` bench ramps `vdd` and the load's supply from 0 V in 10 us with `en` tied to `vdd` through 1 kOhm, and `byp` follows `vdd` until 5 us after `vdd` passes 1.62 V. It times `clk` from 10 to 12 us after `byp` falls against a run from the operating point with the bench reference held as in the start-up bench, and the row `powerup` holds the error to 2 %.

Run once at tt without the hold (a copy of the bench with `byp` low throughout, cold run only, 40 us, extracted core), the ring did not start. `clk` rose once at 6.5 us, with `vdd` near 1.17 V, and stayed high, and `out` sat at 0.31 V, below the switches' threshold. `vbp` followed `vdd` 47 mV below it and stayed 647 mV above `vbpd`, falling at about 7 mV per ms from 10 to 40 us, about 18 pA from 2.6 pF, much of it ngspice's default gmin across the junctions on `vbp`. The pseudo-resistor's own off current of about 3 pA would take 2.6 pF by 0.65 V in about 0.6 s at tt (reasoned, not simulated), and the pull-ups stay off until then. The hold in the pin rule is therefore needed at power-up as at every rise of `en`.

The reference run settles quickly. With the start-up bench's settings and the buffer as it was, at tt it read 16.05292 MHz from 4 to 6 us and 16.05290 MHz from 10 to 12 us, so the reference run stops at 6.4 us and is timed from 4 to 6 us. The bench also takes the enable benches' 0.5 ns step ceiling with `trtol` = 1. With the start-up bench's 0.1 ns ceiling the whole bench took 6 minutes at tt, and with the buffer as it was the error read 0.321 % (16.104 against 16.053 MHz) against 0.227 % (16.082 against 16.046 MHz) with the 0.5 ns ceiling, which takes about 110 s. With the new buffer (`signoff sim` on one core, extracted core):

| Corner | Cold (MHz) | Reference (MHz) | Error | Run time |
|---|---|---|---|---|
| tt | 16.108 | 16.052 | 0.350 % | 102 s |
| ss_cold | 13.183 | 13.141 | 0.314 % | 92 s |
| ff_hot | 19.718 | 19.696 | 0.115 % | 113 s |
| fs_hot | 15.240 | 15.685 | 2.83 % | 96 s |

At fs_hot the row was missed for the reason of the cold start at the fs crossings, while the `vbp` bypass switch was the NMOS on the diode's VSG alone. With the transmission gate ("Pull-up filter's bypass at the fs crossings") the bench reads 0.279 % there (15.694 against 15.651 MHz), 0.109 % at tt and 0.142 % at ss_cold.

## Restart at ss_cold with the transmission gate

With the transmission gate in the `vbp` filter the enable and glitch benches failed their restart rows at ss_cold: after a rise of `en` the clock gave 8 or 9 pulses, not 10, before the next drop 3.5 us later (extracted core). The wake-up to the first `clk` edge went from 2.12 us (the NMOS switch alone, with the shielded layout) to 2.46 to 2.50 us, and the first periods run at 230, 140 and 120 ns before the clock settles near 76 ns.

Cause: while `en` is low, `vbpd` is pulled to `vdd`. The PMOS half now carries `vbp` all the way to `vdd`, where the NMOS half alone left it a junction drop below, so after the rise the sink must pull both nodes and their 2.6 pF further. The sink itself starts only once `vbn`, `vcp` and `vcn` have come up on 1 uA and two 0.25 uA branches (about 1.5 us at ss_cold). After a low longer than the filter's time constant the old switch also left `vbp` near `vdd` through the pseudo-resistor, so its shorter wake-up held only for the benches' 0.5 us and 20 us lows.

Fix: the enable decks give each restart 4 us before the next drop instead of 3.5 us, and a project row `enable_wake` holds the longest wake-up to 3 us at every corner.

## Drawn buffer's own wiring

The buffer was sized on estimated wire loads of 1.5 fF on each of its nets. Its first layout had one NMOS row and two PMOS rows, the lower one holding the second 20 um limit and the logic PMOS, so the logic sat 20 um from the `s` inverter. Extracted alone (`signoff extract` on a scratch configuration of the buffer), it carried 9.7 fF of wiring on `s`, 5.2 fF on `front` and 4.9 fF on `clk_b`, and the clock bench at tt gave a duty of 33.2 % and a buffer current of 1.154 uA. The schematic without wire loads gives 50.7 % and 0.498 uA.

Cause: `s` rises only through the 40 um of P-side limit, so its capacitance delays the rise of `clk`. In the schematic, 8 fF on `s` alone moved the duty to 32.4 % (0.743 uA), and 5.5 fF on `front` alone moved it the other way, to 63.2 % (0.587 uA). Every net that joins an NMOS to a PMOS also crosses the NMOS row and a channel of 8 tracks, which is about 10 um of strap and column, and the starving NMOS made the NMOS row 3.4 um tall.

What was tried (clock bench at tt, extracted core and the buffer as named, wiring from the buffer's extracted netlist):

| Buffer | s (fF) | front (fF) | clk_b (fF) | clk (fF) | MHz | Duty | Buffer (uA) |
|---|---|---|---|---|---|---|---|
| schematic, no wire loads | | | | | 15.858 | 50.7 % | 0.498 |
| two PMOS rows, logic at the far right | 9.7 | 5.2 | 4.9 | 3.3 | 15.831 | 33.2 % | 1.154 |
| three PMOS rows, logic PMOS over their NMOS | 8.2 | 5.5 | 4.7 | 3.2 | 15.848 | 38.6 % | 1.111 |
| the same with XNSTARVE on the left of XNIN | 6.8 | 5.0 | 5.0 | 4.6 | 15.631 | 43.6 % | 1.095 |
| XNS and XPS facing the logic's gate channel | 5.5 | 4.4 | 4.8 | 4.5 | 15.619 | 49.2 % | 1.003 |
| the same with XNSLIMIT beside XNS | 6.4 | 4.3 | 4.5 | 4.2 | 15.602 | 44.9 % | 1.026 |
| XNSLIMIT at the end, s's track clear of enq | 5.3 | 4.4 | 4.8 | 4.5 | 15.628 | 50.1 % | 0.995 |

Fix, part one, the layout: the last row, drawn by `layout/buf.py`. The starving NMOS reaches down into the lowest channel, so the NMOS row keeps the input device's height. The s inverter, the bypass and the logic follow XNIN, and XNS and XPS put `s` straight onto the gate channel of the logic, so `s` needs no column. The input device is then 8 um from the left edge, and the longer `in` (3.9 fF) slows the clock by 1.4 % at tt. At the other corners this layout gave a duty of 32.9 % at ss_cold (12.79 MHz, 0.603 uA) and 55.9 % at ff_hot (18.98 MHz, 1.860 uA), against 50.9 % and 51.1 % for the schematic without wire loads. At ss_cold the 25 ns high pulse was then only 0.7 ns from its row.

Cause of the spread: `s` rises through the P side limit alone, and at ss_cold (0 C, 1.62 V) that 40 um device passes so little current that the extra few femtofarads on `s` delay the rise of `clk` by about 14 ns. At ff_hot the same limit is strong and the delay is short, so the drawn wiring moved the duty down at ss_cold and hardly at all at ff_hot. A shorter limit raises the duty at every corner, and a stronger pull-up on `front` (XPSTARVE) lowers it at every corner but most at ff_hot.

What was tried, with the drawn buffer's extracted wiring put on the schematic buffer as capacitors (s 5.3 fF, front 4.4 fF, clk_b 4.8 fF, clk 4.5 fF, enq_b 4 fF) and 8 fF and 35 fF of route on `out` and `enq`, in a scratch copy of the clock bench with the buffer on its own supply:

| P side limit | XPSTARVE width (um) | Duty at ss_cold | Duty at ff_hot | Buffer at ff_hot (uA) |
|---|---|---|---|---|
| 40 um (two of 20) | 2 | 35.1 % | 57.3 % | 1.82 |
| 30 um | 2 | 48.5 % | 61.0 % | 1.71 |
| 20 um | 2 | 57.4 % | 64.5 % | 1.72 |
| 30 um | 3 | 42.3 % | 44.1 % | 1.80 |
| 30 um | 4 | 39.4 % | 25.0 % | 1.93 |
| 20 um | 3 | 50.7 % | 47.2 % | 1.81 |
| 20 um | 4 | 47.6 % | 27.4 % | 1.98 |
| 20 um | 2.5 | 53.3 % | 55.8 % | 1.74 |

At 3 um the high pulse at ff_hot falls to 24.6 ns of a 52 ns period, under the 25 ns rows, and at 4 um the duty at ff_hot collapses, so the width is kept well short of 3 um.

Fix, part two: one 20 um P side limit and XPSTARVE 2.6 um wide (0.43 of a vbp unit), in the schematic and in `layout/buf.py`, where XPSTARVE and the limit now share the top PMOS row. On the extracted macro the duty is 51.0 / 53.5 / 53.4 / 53.0 % at tt / ss_cold / ff_hot / fs_hot, and the narrowest high pulse is 28.2 ns at ff_hot (`signoff run signoff/subring.toml` on commit 0843215).

## Macro drawn around the core

The top cell `subring` (`layout/top.py`) places the buffer in the empty corner of the core's area right of the PMOS array, 1.3 um from its n-well, so the macro keeps the core's bounding box of 109.8 by 76.9 um (8446 um2). The routes are drawn by the top:

- `out` continues the ring's own track in the gate channel to the buffer's input, level with it, about 51 um in all. Under the bias columns it changes to m1 beneath an m2 plate tied to the `vdd` shield column, so neither `vbp` nor `vbpd` crosses it.
- `enq` continues the core's `en` track to the buffer and drops to its pin.
- `vbp` continues the core's top track between the `vdd` tap track and the `vdd` strap, and drops to the buffer's pin over the core's n-well. A first drop just outside the n-well put it over the substrate.
- `vbn` rises on an m3 column from its own track over the NMOS array, beside `vss` tracks only.
- `vddr` and `vssr` join `vdd` and `vss` where their tracks run side by side (two m3 jumpers each).
- `vdd` is an m4 strap 1.8 um wide along the top edge over the PMOS array, whose gates follow `vdd`, and `vss` one 1.6 um wide over the buffer's half of the macro only. A `vss` strap across the bias columns would couple `vbp` to `vss`. The buffer's substrate taps join the core's `vss` through that strap, which is the macro's one substrate ground.

The extracted macro (`signoff extract signoff/macro.toml subring`) carries 17.76 fF of wiring on `out`: 8.20 fF inside the core, 3.92 fF inside the buffer and 5.64 fF on the route, against the 4 fF that the schematic estimated for the route. `enq` gains 4.28 fF on the route. `out` couples less than 0.2 fF to `vbp` and `vbpd`, and 0.33 fF to `vbn`, all of it inside the buffer. `vbp` has 4.25 fF to `vss` against 3.10 fF in the core alone, 0.23 fF of the increase inside the buffer. The supply-step row nevertheless moved from +0.99 % to +0.72 % at ss_cold, and at the corner crossings it now holds everywhere, by the least margin at sf_cold (+0.991 %, `make crossings` on commit cebbc01). We did not separate how much of the change comes from the buffer's resized pull-up on `vbp` (previous entry) and how much from the drawn routes.

Frequency of the whole macro, from the schematic without any wire load (`signoff sim signoff/subring.toml clock --schematic`) against the extracted macro (`signoff run signoff/subring.toml`), both on commit 0843215:

| Corner | Schematic (MHz) | Extracted macro (MHz) | Schematic over extracted |
|---|---|---|---|
| tt | 23.59 | 15.48 | +52 % |
| ss_cold | 18.81 | 12.55 | +50 % |
| ff_hot | 30.41 | 18.87 | +61 % |
| fs_hot | 23.20 | 15.14 | +53 % |

Most of the gap is the ring's own wiring, which the ring's MIM loads were sized with: 7.92 fF on `n1`, 7.72 fF on `n2` and 17.76 fF on `out` in the extracted macro, where each stage's MIM is 13.5 fF. `out` differs most, by the route and the buffer's input wiring. The buffer's nets carry 4.39 fF (`front`), 5.25 fF (`s`), 4.79 fF (`clk_b`) and 4.74 fF (`clk`), which move the duty more than the frequency. A designer who changes a schematic must therefore judge it on the extracted macro, and a change to the ring or to the buffer's input stage moves frequency by about 1 % per fF on `out` (finding D3).

The buffer draws 1.053 / 0.648 / 1.765 / 1.455 uA at tt / ss_cold / ff_hot / fs_hot on the `buffer` bench, against 0.652 / 0.385 / 1.081 / 0.904 uA with the estimated wire loads. About 1.2 uA at ff_hot is the charge of `front`, `s`, `clk_b` and `clk` (about 31 fF with their gates) at 19 MHz and 1.98 V, so the 1.0 uA row cannot be met with this topology once drawn. The row stays in `signoff/pending` with the attempts above and in "Crossbar current in the buffer".

The macro has one `vdd`, so its extraction cannot give the buffer's current apart from the core's. The `buffer` bench therefore places the drawn core and the drawn buffer side by side, each extracted on its own, with the top's route capacitance from the macro's extraction (5.6 fF on `out`, 4.3 fF on `enq`) and the buffer on its own supply. Its frequency and duty agree with the macro's to 0.34 % and 0.06 points at every corner (`make check` on commit b0dc318).

## Trim in the diode branch

The trim scales the PMOS diode branch, whose current the pull-ups copy, and leaves the ring's NMOS starving current alone. The ring is limited by its rise, so frequency goes as that current to a power of 1.4 to 1.8, well above the 0.9 that scaling the whole reference gives. With 20 % more or less current on `sink` (a bench current source on the extracted macro of commit af005c0, at the tt, ss, ff and fs processes, 27 C and 1.8 V) the exponent was 1.43 to 1.46 going down and 1.68 to 1.82 going up, so a span of 0.84 to 1.16 of the current already reaches 0.78 to 1.28 of the frequency.

We took 0.8 uA fixed and 0.4 uA in 128 steps of 3.125 nA, with code 64 at 1.0 uA, the branch's old current:

- The fixed part is the old sink at a width of 2.26 um instead of 2.8 um. It is a little more than 0.8 of the unit because the narrow shares carry about 4 % less than their W/L gives, and code 64 then lands on the old frequency at tt (15.49 against 15.48 MHz).
- The 0.4 uA is eight equal shares on `vbn`, each an `nfet_01v8` of 0.42 by 18 um. Four switch together as bit 6, two as bit 5 and one as bit 4. The eighth feeds a four-bit M-2M ladder whose gates are on `vcn`, so the ladder is that share's cascode and divides exactly the share's current.
- The shares steer between `sink`, under the diode branch's cascode, and `dump`, under a copy of that cascode, so a share's drain sits near 0.25 V either way. The ladder's legs steer between `vbpd` and `vdd`, where they are far above saturation.

Every share conducts at every code, so `vbn` sees the same 61 um2 of added gate whatever the code, and no switch touches `vbn` or `vbp`. On the extracted macro with the trim's schematic added, tt at 27 C and 1.8 V gave 11.21 MHz at code 0 (0.732 of code 64), 20.70 MHz at code 127 (1.352), steps of 0.48 to 0.50 % at the carries 7/8, 15/16 and 31/32, and 13.0 uW at code 127.

In a DC run of the trim cell alone with ideal biases (`sink` at 0.25 V, `vbpd` 0.75 V below `vdd`), the off switches leak 1 pA into `sink` and 5 pA into `vbpd` at ff_hot, under 0.2 % of the 3.1 nA step. The on switches drop 0.5 mV for the shares and up to 64 mV for the ladder's legs at ss_cold, where the legs still have 0.5 V of drain-source voltage.

## Trim divider and its mismatch

Three dividers were tried in DC Monte Carlo runs of 40 copies at tt (the kit's mismatch models, fixed seeds), with the lines held at 0.25 V:

| Divider | Carry 63 to 64, mean (steps) | Sigma (steps) |
|---|---|---|
| seven-bit M-2M ladder on `vbn`, 22 devices of 1.12 by 6 um | 1.57 | 1.21 |
| eight shares of 0.42 by 18 um on `vbn` and a four-bit M-2M ladder on `vbn` | 2.11 | 0.82 |
| the same shares as a thermometer code | 1.88 | 0.43 |

A ladder whose devices all hang from `vbn` loses current to the body effect of the devices whose sources sit above `vss`. The four-bit ladder carried 15.2 steps where one share carries 16.1, so every carry into a share stepped by about 1.9 steps. Feeding the ladder from a share and putting its gates on `vcn` removes that, because the ladder then divides exactly the share's current. A thermometer code halves the sigma of the major carry but needs a decoder of about 40 devices, so bits 6 to 4 stay binary. With the ladder on `vcn`, a 40-copy run of the ladder alone gave a sigma of 0.35 steps at its own major carry with 1 by 5 um devices, and 0.71 steps with 0.5 by 2.5 um. We kept the larger ones, which put 65 um2 of gate on `vcn`.

The shares are narrow devices in another model bin than the input diode and the fixed sink, and the kit's process corners move that bin differently. At 27 C and 1.8 V, code 64 gives 13.69 MHz at ss, 17.55 MHz at ff and 13.74 MHz at fs, against 14.40, 16.62 and 14.55 MHz before the trim (the same hand runs), which is 3 to 4 % of the branch's current. Every row is judged at code 64, so the frequency rows move by about 5 % at the slow and fast corners and keep their margins. Wide shares in the diode's bin would need 86 um of length each at 50 nA, so we left it.

## Cold start with the trim

The shares and the ladder slow the cold start. In hand runs of the `startup` bench on the extracted core of commit af005c0 with the trim's schematic added, the error went from 0.04 / 0.31 / 0.07 / 0.22 % at tt / ss_cold / ff_hot / fs_hot to 0.39 / 0.59 / 0.15 / 0.73 % at code 64, and was 0.73 / 1.36 / 0.58 / 1.34 % at code 0 and 0.30 / 0.68 / 0.14 / 0.73 % at code 127. At code 0 the diode branch charges the 2 pF of the `vbp` filter with 0.8 uA instead of 1 uA, and the ladder's 65 um2 on `vcn`, whose branch carries 0.25 uA, delays the diode branch at every code. The row's 2 % holds at both ends, and `startup_trim_ends` holds it there on the drawn macro. Smaller ladder devices would take most of the `vcn` load off but double the ladder's mismatch.

## Trim drawn under the core

The trim is drawn by `layout/core.py` in rows of its own under the core's rows, so that the code pins reach the bottom edge 15 to 23 um right of `iref`. The eight shares on `vbn` are 18 um long. Lying down, their row with its two dummies would be 191 um wide, so they stand on end, in one row of ten at the right, all turned the same way. Bit 6's shares take both ends and the third place from each end and bit 5's the second, so both have their centroid at the middle of the row. Bit 4 and the ladder's share take the two middle places. The ladder's thirteen devices stand in a row of their own with a dummy at each end, and each of its nets lies at the top ends of the devices or at the bottom ends, never at both. The switches and the inverters are minimum logic devices in one row with the dump cascode, and each leg's two switches stand under that leg. The sink's four devices keep their places in the NMOS array at their new width.

The shares' 18.6 um set the height of the trim rows, 28.4 um, and the macro is now 115.1 by 105.2 um (12117 um2) against 109.8 by 76.9 um (8446 um2). `vbn` reaches the shares on an m3 column at the right edge between two `vss` columns and runs along their gate ends between two `vss` tracks. `sink`, `vcn` and `vbpd` come down the edge beyond the second `vss` column. The shares' gates are the only new connections to `vbn`, so no junction was added on it.

We read the coupling of the filter nodes from the extracted core as before (`signoff extract signoff/core.toml`, commit af005c0 against the drawn trim), in fF:

| Coupling | Before | After |
|---|---|---|
| `vbn` to every net but `vss` and `iref` | 7.65 | 8.03 |
| `vbn` to nets that follow `vdd` (`vdd`, `vbpd`, `vbp`, `vcp`, `dummy_gate`, `bypass_off`) | 2.65 | 2.54 |
| `vbn` to the shares' drains (`seg6`, `seg5`, `seg4`, `lad`) | | 0.47 |
| `vbp` to every net but `vdd` and `vbpd` | 7.85 | 7.90 |
| `vbp` to `vss` | 3.10 | 3.13 |

The shares' drains couple to `vbn` inside the devices and sit near 0.25 V under the switches and cascodes, so they do not follow `vdd`. In the NMOS array `nstarve1` to `nstarve3` and `vssr` gained 0.14 fF beside the narrower sink devices, and the sink's own nets lost as much. `vbp` gains 0.05 fF to `vcn`, whose track now crosses `vbp`'s column on its way to the right edge.

What failed while drawing it:

- The first `vss` edge column joined both `vss` tracks of channel 2. The tap track was then drawn on across the macro, one track under `vbp`'s shield, and `vbp` to `vss` rose from 3.10 to 4.47 fF. Only the `vss` track beside `vbn` joins the column now.
- `vbn`'s column first stood next to the core, 0.8 um from the `vbp` filter's guard ring, and `vbn` to `vbpd` rose from 0.36 to 0.49 fF, to the filter's deep n-well and its ring, which are on `vbpd`. A `vss` column now stands between them, and the figure is 0.34 fF.
- Every bench with the code stopped in ngspice with "Undefined parameter [trim_code]", because the parameter `trim_code` and the subcircuit that drives the pins had the same name. The subcircuit is now `trim_drive`.

On this first drawing of the trim, before the change of the next entry, `signoff run signoff/macro.toml` gave 15.52 / 11.99 / 19.66 MHz at tt / ss_cold / ff_hot at code 64 (15.48 / 12.55 / 18.87 MHz before), and `signoff run signoff/core.toml` a noise reduction of 19.84 / 19.79 / 17.54 dB (20.01 / 20.03 / 17.17 dB). Both end SIGNOFF PASS. The move at the slow and fast corners is about what the narrow shares gave with the trim as a schematic on the old extracted core ("Trim divider and its mismatch"), so the trim's wiring adds little to it.

## Wake-up and supply step with the trim drawn

The first `signoff run signoff/subring.toml` on the drawn trim missed four rows at ss_cold. `enable_restarts_clock` and `enable_glitch_restarts_clock` got nine pulses where ten must follow every rise of `en` within 4 us, `enable_wake` was 3.28 us against 3 us, and `startup_trim_ends` was 2.61 % at code 0. Waveforms of the `startup` bench with `vbpd`, `vcn`, `vbn` and `vbp` saved showed the cause:

- `vcn` now drives the ladder's 65 um2 of gate from a branch of 0.25 uA, and reached its final value about 0.4 us later than before the trim (about 2.7 against 2.3 us after `en`). The diode branch cannot pull `vbpd` down before its cascode has a gate, so `vbp` started its slew late.
- The shares' 61 um2 on `vbn` slowed `vbn`'s charge by about 10 %.
- At code 0 the diode branch slews the `vbp` filter with 0.8 uA, and `vbpd` was still 2 mV above its final value when `byp` fell at 5.5 us.

We tried the fixes on copies of the extracted macro at ss_cold, changing device sizes in the netlist:

| `vcn` branch | `vbn` capacitor | Wake-up (us) | Restarts | Supply step (%) |
|---|---|---|---|---|
| 0.25 uA | 12 by 15 um | 3.28 | missed | 0.58 |
| 0.5 uA | 12 by 15 um | 2.96 | missed | 0.73 |
| 0.75 uA | 12 by 15 um | | | 1.11 |
| 0.75 uA | 12 by 12 um | 2.80 | met | 1.05 |
| 0.5 uA | 12 by 12 um | 2.86 | missed | 0.62 |
| 0.5 uA | 12 by 10 um | 2.80 | met | 0.54 |

A faster `vcn` alone did not bring the wake-up back, and three times the current pushed the supply-step error past its 1 % at ss_cold. We did not find out why the `vcn` branch's current moves that error. The `vcn` branch now runs at twice the `vcp` branch's current (0.5 uA, both its devices twice as wide, so `vcn` keeps its value), and the `vbn` capacitor is 12 by 10 um (1 pF). The shares' gates make up part of what the capacitor lost, and the noise reduction of the NMOS path at ff_hot went from 17.5 to 16.8 dB against its 10 dB. The 0.25 uA more costs 0.45 uW.

## CI time with the trim

The trim put 54 devices and 331 capacitors into the extracted macro (153 devices and 708 capacitors in all, against 99 and 377). Every run of the whole circuit took about 1.6 times as long: `clock` at tt went from 33 to 52 s for 8 us. Taking the capacitors on the trim's nets out of a copy only took 13 % off, so the devices set most of it. With the `trim` bench, the start-up row at both end codes and the trim fault added, `signoff run signoff/subring.toml` took 33 min, 1838 s of it in the rows, and 239 min of CPU.

We shortened the runs that did not need their length, each checked against the longer run on the extracted macro at tt:

- `clock` runs 3.5 us and times the clock from 2.5 us, with `byp` still released at 2 us. After the same release, a window from 2.5 to 3.5 us read within 0.02 % of one from 3 to 6 us at codes 0, 64 and 127 (`benches/trim.py`). The mismatch rows at ss_cold and ff_hot use the same run, where they used 5 us before. A run takes about 23 s at tt, where it took 52 s for 8 us.
- The model's transistor runs take the step control of `clock` (a 0.5 ns ceiling and trtol=1), which read 15.5200 against 15.5221 MHz at tt and 1 uA in 36 s instead of 83 s, and time the clock from 2.5 to 3.5 us.
- The start-up reference starts from its operating point and is settled at once, so it runs 4.6 us and is timed from 2.5 to 4.5 us, where the cold run keeps its 10 to 12 us after `en`.
- `signoff/core.toml` and `signoff/macro.toml` run beside `signoff/subring.toml` on two cores each.
- The trim's rows come first in `benches/subring.benches.toml`, so that its four searches, each a chain of about nine runs, start early, and the bench runs four ngspice processes at once instead of three.

A release of `byp` at 1.5 us with a window from 2.5 to 3.5 us would have saved another 10 %, but read 0.14 % fast at ss_cold and 0.31 % at ff_hot, so we kept 2 us.

## Trim carries under mismatch

`make trim-sweep` on commit 556a388 ran every code at the tt, ss and ff processes and the major carries in 30 mismatch samples at tt (`doc/trim_sweep.md`). At the processes every step is positive and the largest is 0.71 % (ff, codes 43 to 44). Under mismatch the carry from 63 to 64 has a sigma of 0.55 % and exceeds 1 % in 4 of 30 samples (at most 1.67 %), and the carries 31/32 and 95/96 in 2 and 3. The DC Monte Carlo of the shares ("Trim divider and its mismatch") predicted a sigma of about 0.82 steps, 0.32 %, for that carry, so the drawn macro is worse by about 1.7 times. We did not find out how much of that comes from the ladder, the switches or the drawn wiring. The figure is recorded, not met. A thermometer code for bits 6 to 4, larger shares or a redundant step would each narrow it. The trim search lands within half a step of 16 MHz wherever the steps are within 1 %, and within 0.84 % in the worst sample.

## Pulse rows at the ff_low_supply crossing

`make crossings` on commit c095111 missed the three 25 ns pulse rows at ff_low_supply (ff, 1.62 V, 70 C), with 24.55 to 24.57 ns against 25.74 ns before the trim. The narrow trim shares carry more of the diode branch's current at the ff process than the wide sink does, so code 64 runs there at 19.40 MHz against 18.58 MHz, and the high phase, about 48 % of the period, fell below 25 ns. Every other row holds at every crossing, and the supply step holds with +0.88 % at most, where sf_cold once had +0.991 %. The miss stands in `signoff/pending`. Lengthening the buffer's high phase would cost duty at the other corners, which we have not tried.
