Design review
=============

The plan was reviewed before design work, and again by reading the plan against the
specification. The first circuit was reviewed once more as netlists and waveforms after it
worked at every corner on the schematic (rows C1 to C5), and the drawn core, the model and
the datasheet once every row was signed off on the extracted core (rows D1 to D5). The pull-up
filter was read again once it was drawn, and the trim plan before any trim design (rows E1 to
E7). The table keeps each finding that held, its failing case, severity, the fix and the run or
part that covers it. Figures in the failing cases are from the schematic at the corner named,
except in rows D1 to E7, where they are from the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Cold enable with the bench reference solved at ``en`` low: the 1 MOhm moves the diode
       current to 0.3 to 0.45 uA, a start-up error of 40 to 70 %.
     - serious
     - The reference's gate and its resistor current are solved at an operating point with
       ``en`` high and held in every transient.
     - ``startup`` row at every corner; ``diode_current_clock`` and ``diode_current_startup``
       rows (1.000 uA).
   * - 2
     - Biased junctions and ngspice's gmin leak onto ``vbn`` behind gigaohms, an offset of
       millivolts.
     - serious
     - Pseudo-resistors, bypass switch and dummy bodied on ``iref``; NMOS-only bypass;
       power-down on ``iref``.
     - ``vbn_offset_clock``, ``vbn_offset_startup`` and ``vbn_offset_noise`` rows (within
       0.1 mV).
   * - 3
     - Start-up budget used up by injection and leakage at an assumed 2.5 %/mV.
     - serious
     - One budget in percent (injection 0.5, leakage 0.3, settling 0.5); sensitivity taken from
       the gm/ID tables (gm/ID 12.5 to 14.2 for the NMOS unit, so 1.3 to 1.4 %/mV).
     - ``startup`` row; the split by corner is in ``doc/design_notes.md``.
   * - 4
     - At the ring's balance point one starving path leaves saturation, so a single
       ``vddr`` measurement sees only one path.
     - serious
     - Ring nets held by bench sources where both paths are saturated; ``vddr`` and ``vssr``
       sensed apart; the worse path is the figure.
     - ``noise_reduction`` row, both paths printed.
   * - 5
     - The pseudo-resistor's noise was left out and the margin was 1 dB.
     - serious
     - About 2.5 pF on ``vbn``; sink and PMOS diode as two-by-two arrays of unit devices
       (67 and 144 um2).
     - ``noise_reduction`` row: 15.5 to 16.3 dB, a margin of 5.5 dB or more.
   * - 6
     - Phase-noise estimate referred to the pin current of three stages, 15.6 dB high.
     - serious
     - Spectra referred to the mean stage current of each path.
     - ``model/phase_noise.py`` as the ``noise`` bench's post at every corner;
       ``tests/test_phase_noise.py`` fails the pin-current referral.
   * - 7
     - A timed-out measurement is never cleared from the ring domain (300 + 500 counts read as
       800).
     - serious
     - Request toggle with parity, counter cleared on each request.
     - ``logic_failures`` row: the ``logic`` bench's stall-and-restart, dead-ring and
       start-while-busy cases.
   * - 8
     - Headroom at ``ss_cold``: gm/ID 10 starving devices and cascodes leave 0.82 V to the
       inverters.
     - serious
     - Starving devices at gm/ID 12.5 to 14 (NMOS) with weak-inversion cascodes about 0.23 V
       of VDS each; only the pull-down is switched, by an lvt device.
     - ``freq_corners`` and ``function_corners`` rows at ``ss_cold``.
   * - 9
     - ``sky130_fd_sc_hd__dfxtp_1`` has no QN, so it cannot divide by two alone.
     - minor
     - An ``inv_1`` from Q to D, both on the load's own supply.
     - ``function_typ`` and ``function_corners`` rows.
   * - 10
     - Two time-outs in a row restore the old parity, so a ring that stalls and restarts
       passes with 300 + 500 counts.
     - serious
     - Each time-out must reset the ``rclk`` domain and the request, parity and return bits
       asynchronously before the next ``start``.
     - ``logic_failures`` row: two time-outs and a ring that restarts mid-window;
       ``fault_logic`` (the ring domain kept through a time-out) is caught by it.
   * - 11
     - A run from the operating point with ``byp`` released at once leaves ``vbn`` low, because
       the running ring's starving gates take charge that the diode supplies only in a cold
       enable.
     - serious
     - Runs from the operating point keep ``byp`` high while the ring settles (2 us in
       ``clock``) and all through the start-up reference run.
     - ``startup`` row; the effect is shown in ``doc/design_notes.md``.
   * - 12
     - ``en`` falling while ``clk`` is high either cuts the pulse short or removes the bias
       mid-phase.
     - serious
     - A latch in the buffer passes ``en`` only while the squared ring signal is low, and
       its output ``enq`` gates ``clk`` and powers the core down.
     - ``enable_no_runt``, ``enable_stops_clock`` and ``enable_restarts_clock`` rows
       (``buffer`` bench, eight phases).
   * - 13
     - The 1 MOhm from ``iref`` to ``vss`` makes the reference nfet carry 1.55 uA, which raises
       its noise and eases the noise row by 1.9 dB.
     - serious
     - The resistor's DC current comes from a noiseless bench source that tracks ``V(iref)``
       below a microhertz, so the nfet carries the servoed 1.000 uA.
     - ``reference_nfet_current`` row (1.000 uA).
   * - 14
     - The model's supply coefficient can have the wrong sign and still pass, since the fresh
       runs stay at the corner's supply.
     - serious
     - Fresh runs at the corner's supply plus and minus 0.1 V enter the worst error. On this
       ring a negated KV still stays within 3 % (1.65 % at ``ss_cold``), so the model bench
       also compares the sign of the supply slope.
     - ``model_error`` and ``model_supply_sign`` rows; ``tests/test_model_fit.py``.
   * - C1
     - Frequency under mismatch at ``ff_hot``: 30 samples spread from 21.67 to 24.08 MHz
       (sigma 0.575 MHz), so mean plus three sigma was 24.35 MHz.
     - serious
     - Ring switches and the buffer's input device at 1.26 by 0.45 um, nine times the area;
       frequency kept between the corners with the wiring of the drawn core.
     - ``freq_mismatch_slow`` and ``freq_mismatch_fast`` rows (30 samples, mean less and plus
       three sigma within 10 to 24 MHz); ``freq_sigma`` at ``tt``.
   * - C2
     - Enable rows judged on ideal stand-ins of the core and ring; on the whole circuit a 3 ns
       low on ``en`` pulls ``vbn`` from 0.668 to 0.42 V and the first edge comes 495 ns later.
     - serious
     - ``benches/enable.sp`` on the top cell with the flip-flop load: ``en`` dropped at eight
       phases and in 3 ns and 10 ns glitches, ``byp`` held 5 us after every rise, every pulse
       timed; the buffer bench and its stand-ins removed.
     - ``enable_no_runt``, ``enable_stops_clock`` and ``enable_restarts_clock`` rows on the
       enable bench at every corner, and the planted fault ``clock_gate_raw_enable``;
       ``wake_us`` and ``standby_na`` printed. Each glitch width is tried at four phases after
       identical restarts, and ``enable_glitch_low`` holds that one of each falls while
       ``clk`` is low.
   * - C3
     - Filter resistance unbounded at cold: 9.8 TOhm at ``ss_cold``, so 1 fA of gate leakage,
       which the kit's models leave out, would move ``vbn`` by 9.8 mV.
     - serious
     - One ``nfet_01v8_lvt`` pseudo-resistor of 6 by 0.5 um (126 GOhm at ``ss_cold``,
       0.48 GOhm at ``ff_hot``); the leakage bench adds an assumed 1 fA out of ``vbn`` and
       prints the filter's resistance.
     - ``leakage_offset`` row (at most 0.2 mV) at every corner; ``noise_reduction`` row.
   * - C4
     - At ``fs``, 70 C, 1.98 V the bench reference servo drove the nfet's gate to 10 V.
     - minor
     - The servo's gate is clamped to the nfet's 0 to 1.98 V, so source stepping completes
       and a shortfall shows in the diode current.
     - ``tests/test_reference.py``; ``diode_current_*`` rows; every bench at ``fs`` and
       ``sf`` in ``doc/crossings.md``.
   * - C5
     - Headroom comments claimed 0.25 V on the PMOS starving device at every corner, against
       0.195 V at the operating point at ``ss_cold``.
     - minor
     - The comments give the sizing tables' figures (0.22 to 0.28 V with the node at
       mid-supply) and the supply sensitivity at ``ss_cold`` (1.7 % from 1.62 to 1.98 V).
     - Reading; ``make -C sizing``.
   * - D1
     - The phase-noise estimate weights both starving paths +0.5. On the extracted core 10 %
       wider pull-ups move frequency by +12.4 % at ``tt`` and 10 % wider NMOS pairs by
       -3.9 %, so the published estimate read 5 to 6 dB low and the filter's benefit about
       7 dB high. The ``vbp`` path, which sets the phase noise, was the less filtered one.
     - serious
     - The ``phase`` bench steps ``vddr`` and ``vssr`` by 3 mV either way on the free ring
       loaded by the buffer and prints ``sens_p`` and ``sens_n``. ``model/phase_noise.py``
       adds the paths with these signed weights and their measured cross spectrum. ``vbp``
       has its own pseudo-resistor filter (``subring_pfilter``). The ring's comments and the
       design notes say what sets the period.
     - ``sens_p`` and ``sens_n`` at every corner; ``tests/test_phase_noise.py`` (signed
       weights on a shared source, swapped weights); ``leakage_offset_vbp`` row;
       ``noise_reduction_p_goal`` and ``phase_noise_benefit_goal`` stretch rows.
   * - D2
     - The buffer draws 1.81 uA at ``ff_hot`` against its 1.0 uA budget, 1.12 uA of it in the
       ``s`` inverter, because ``front`` rises slowly on its 0.25 uA pull-up.
     - medium
     - A long always-on device in series with each side of the ``s`` inverter and 0.5 um
       clock-gate devices on ``s``. The clock bench runs the buffer on its own supply and
       prints ``buffer_ua``.
     - ``buffer_current`` row (at most 1.0 uA) at every corner, missed at ``ff_hot``
       (1.12 uA) and listed in ``signoff/pending``; the attempts are in the design notes.
   * - D3
     - ``out`` leaves the drawn core over a route that no run included; 5 fF there moves
       ``tt`` by -4.8 %.
     - medium
     - The buffer and the top are drawn (``layout/buf.py``, ``layout/top.py``), so ``out``,
       ``front`` and ``s`` are extracted. The route from ``out`` to the buffer adds 5.64 fF
       (17.76 fF on ``out`` in all) and passes under the bias columns beneath a ``vdd``
       plate. The estimated wire loads are gone from every schematic, and the buffer was
       resized for its drawn wiring (one 20 um P side limit, a 2.6 um pull-up on ``front``).
     - ``freq_typ``, ``freq_corners``, the mismatch rows and every whole-circuit row on the
       extracted macro, ``signoff run signoff/subring.toml`` in ``make check`` on a clean
       clone of commit b0dc318; ``freq_macro`` in ``signoff/macro.toml``. Closed.
   * - D4
     - With ``en`` low the power-down device sinks the chip's reference into ``vss``, so the
       standby figure left out about 1.8 uW.
     - medium
     - The ``enable`` bench prints the ``iref`` current over the standby window and the sum.
       The pin table states the rule for the chip's bias. Opening the diode's path instead
       was weighed and not made, because the forced bypass would carry ``vbn`` to ``vdd``
       and the cascode-bias device on ``vbn`` would then conduct from ``vcp``.
     - ``standby_iref_na`` and ``standby_total_na`` at every corner.
   * - D5
     - Minor: the PMOS diode's cascode comment, the start-up budget table in the design
       notes, and the model's 50 % duty against the circuit's 54 to 62 %.
     - minor
     - Comment corrected, table brought up to date, model ``DUTY`` parameter at 0.57.
     - Reading; ``logic`` bench on the model.
   * - E1
     - A cold start fails at fs, 1.62 V, 0 C and fs, 1.98 V, 70 C: the ``vbp`` filter's NMOS
       bypass switch has only the PMOS diode's VSG (0.57 and 0.47 V) of gate drive, ``vbp`` is
       still 170 mV above ``vbpd`` when ``byp`` falls, and the start-up error reads 78 and
       82 %.
     - serious
     - The bypass of ``vbp`` is a transmission gate. The PMOS half and its half-size dummy sit
       in the n-well ring of the filter's deep n-well, now tied to ``vbpd``. The start-up bench
       prints ``vbp_release_mv`` just before ``byp`` falls. fs at 1.98 V and 70 C is a corner
       of ``signoff/subring.toml``. The enable decks give each restart 4 us, since ``vbp`` now
       starts from ``vdd`` after every low of ``en`` and the wake-up at ``ss_cold`` is 2.5 us.
     - Every row at ``fs_hot`` in CI; ``vbp_release_offset`` and ``enable_wake`` rows;
       ``make crossings`` at both fs crossings (``doc/crossings.md``).
   * - E2
     - A supply step from 1.62 to 1.98 V at ``tt`` leaves frequency 2.3 % high for seconds,
       because ``vbp`` has 13.8 fF to ``vss`` and 2.2 fF to ``en_b`` and ``vbn`` 6.4 fF to
       ``vbpd``.
     - medium
     - ``vbp`` is routed between ``vdd`` shields over ``vdd`` metal and well, ``vbn`` between
       ``vss`` and ``iref``, and ``vbpd`` has a column of its own. The ``supply_step`` bench
       steps ``vdd`` in 1 us to the far end of the supply range.
     - ``supply_step`` row (within 1 %) at every corner; the coupling per net in the design
       notes.
   * - E3
     - Power-up with ``en`` high never closes the bypass, so the pull-ups stay off for about
       0.6 s at ``tt`` behind the pseudo-resistor.
     - medium
     - Pin rule: ``byp`` is held for 5 us after ``vdd`` passes 1.62 V, as after every rise of
       ``en``. The ``powerup`` bench ramps ``vdd`` in 10 us with ``en`` high. A settle timer
       in the logic is part of the trim work, not built.
     - ``powerup`` row (at most 2 %) at every corner; the run without the rule in the design
       notes.
   * - E4
     - Every ``clk`` high must last 25 ns, and the buffer was slowed until the duty was 62 to
       71 %, leaving 14.5 ns of low phase at ``ff_hot``.
     - medium
     - The buffer's pull-up on ``front`` is a third of a unit, and the ``s`` inverter has an
       lvt N side and a longer P-side limit, which centres the duty near 55 % at the fast
       corners with every 25 ns row met.
     - ``clk_low_phase`` row (at least 40 %) and the ``clk_duty_goal`` stretch row (45 to
       55 %) at every corner.
   * - E5
     - A six-bit trim linear in current cannot hold 1 % steps: codes 0 to 24 step by more than
       1 %.
     - serious (plan)
     - Seven bits: 0.8 uA fixed and 128 steps of 3.125 nA in the diode branch, whose current
       frequency follows to a power of 1.4 to 1.8, so one step is 0.2 to 0.7 % of frequency.
     - The ``trim`` bench's rows ``trim_range_low``, ``trim_range_high`` and
       ``trim_step_31``, ``trim_step_63`` and ``trim_step_95`` at every corner (``make
       check`` on commit c095111), and ``make trim-sweep`` on commit 556a388 for every code at
       three processes (largest gap 0.71 %) and the major carries under 30 mismatch samples,
       where 13 of 210 carries exceed 1 % (``doc/trim_sweep.md``, recorded, not met).
   * - E6
     - Trim units hung on the diode's gate add about 15 pF on ``iref`` and break the 5 us cold
       start.
     - serious (plan)
     - Eight equal shares of 50 nA on ``vbn`` switched in their drains, and a four-bit M-2M
       ladder on ``vcn`` fed by one of them. The trim adds 61 um2 of gate on ``vbn`` at every
       code and none on ``iref`` or ``vbpd``. The ladder's gates slowed ``vcn``, so its branch
       runs at 0.5 uA, and the ``vbn`` capacitor is 1 pF.
     - ``startup_trim_ends``, the start-up row at codes 0 and 127 at every corner, at most
       0.86 % (``make check`` on commit c095111), and the wake-up and restart rows.
   * - E7
     - The trim search cannot run from a 32.768 kHz clock: 4096 cycles give 2 million counts
       against a 16-bit counter, and a keep-or-clear search ends up to a whole step off.
     - serious (plan)
     - A run-time window and a wide counter, a final comparison with the neighbouring code,
       and the release offset printed by the trim bench.
     - Open: the trim search is not built.
