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

The start-up error splits into the charge injected when byp falls and the leakage offset on vbn. The injection is the clock bench (byp released at 2 us) against the start-up reference run (byp high). The offset is V(iref) - V(vbn) at the operating point times the sensitivity of frequency to vbn, taken as the NMOS unit's gm/ID from the sizing tables. The two runs measure over different windows (3 to 8 us and 10 to 12 us), so the injection figure also holds any slow drift between them.

| Corner | Injection | Offset | Start-up row |
|---|---|---|---|
| tt | +0.03 % | under 1e-9 % (3e-12 mV at 1.35 %/mV) | 0.041 % |
| ss_cold | -0.03 % | under 1e-9 % (2e-12 mV at 1.42 %/mV) | 0.045 % |
| ff_hot | -0.005 % | under 1e-8 % (3e-9 mV at 1.25 %/mV) | 0.044 % |

Both stay far inside their budgets of 0.5 % and 0.3 %.
