Design review
=============

The first review worked concrete cases through the plan alone, by hand and in a cycle model of the plan's own
equations, before any circuit was drawn. The second review read the plan again against the specification. The third
review read the design as built (netlists, benches and the sign-off run's waveforms) and reran short block benches
and the crossings of the corners' ranges. The fourth review signed off the drawn design again on a clean clone on an
idle machine, measured its waveforms again with scripts of its own, and hunted single faults with short
whole-channel runs (a low-impedance or shorted electrode, vgate lost, a stopped clock). Each finding below is a
failing case. The table gives the fix and the run or test that covers it now. Findings marked *not covered yet* are
also rows of ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A fixed hold level (level 3) at code 1, cint 14, tt, drives 273 uA in the first cycle, and the 250 us pulse is
       1.46% high. The first cycle also puts 1.75 V on 62 off nfet_01v8 switch drains.
     - critical
     - A start[2:0] input. Hold presets out to vstart, the ladder tap half a step below threshold start, from a
       24-segment ladder. The benches use start 1, 3 and 6.
     - ``code1``, ``code2`` and ``full_scale`` benches. ``code1`` prints the sense node's peak (sense_peak_v).
   * - 2
     - Each stimulus of the SNR record starts at vref = 0 with a level-3 first cycle. The charge repeats every
       256 us as a line at 7.8 kHz, and the cycle model gives 45 to 49 dB.
     - critical
     - Stimuli that start at zero current use start 1, in the circuit and in the model.
     - ``snr`` bench (model, start 1).
   * - 3
     - With no code input, a pulse at code 0 selects level 3 and the sense node rises to 2.23 V on 63 off switch
       drains. A code change from 63 to 1 mid-pulse puts 3.5 V on the same drains.
     - critical
     - code, cint and start enter the sequencer and are latched at pulse start. Hold stays high and drive low
       while the code is 0 or ready is low.
     - Logic bench cases for code 0, a code change mid-pulse and a pulse before ready, and the ``code0`` bench,
       a transistor run of a code-0 pulse with the rows ``code0_sense_peak`` and ``code0_no_drive``.
   * - 4
     - The model's integrator had the wrong sign, so at code 32 the levels climbed to 6 and stayed there.
     - critical as written
     - du = T (vref + Vos - I/G) / (R2 Cint).
     - ``tests/test_model.py``: the average lands on vref x G, and more vref gives proportionally more current.
   * - 5
     - At ss_cold R2 x Cint x dVth is 1.197 times nominal, which takes the 1 mA budget to 1.04%. A five-bit SAR
       without offset leaves up to 0.5 mV (0.25%).
     - major
     - The start level removes the start term. The trim DAC carries a half-step. Budgets are taken at ss_cold.
     - ``current_1ma`` and ``full_scale`` at every corner, ``offset_trimmed`` with 30 samples at every corner.
   * - 6
     - At 2 s a cycle the 1,022-cycle low-code deck takes 31 to 37 minutes, and calibration 78 CPU-minutes.
     - major
     - ``code1`` and ``code2`` are separate benches, and ``full_scale`` left the loop bench. The whole-channel decks
       keep the analog trtol and use KLU (see the failure notes).
     - CI's run time, and each bench's CPU time in the README.
   * - 7
     - Full scale saturates at ff, 85 C, 1.71 V, rails -5%, res low, with G untrimmed: -1.75 to -4.7%.
     - major
     - G's spread is trimmed at test by vref, so full scale runs with vref x G(63, tt) / G(63, corner), the vref of a
       part trimmed at test.
     - ``full_scale`` row at every corner, and ``make crossings`` (results in the crossings document).
   * - 8
     - Stability was shown only at cint 0. At cint 14 the feedback factor rises to 0.97, and a design that just
       meets 55 degrees at cint 0 may fall to 40 to 47 degrees.
     - major
     - ``integrator_ac`` runs at cint 0 and cint 15. The compensation is sized for a feedback factor of 1.
     - ``phase_margin`` row and the project row ``phase_margin_cint15``.
   * - 9
     - The sequencer runs in d_cosim and draws nothing from vdd, so control power missed it.
     - major
     - The loop bench adds the vdd power of the synthesised sky130_fd_sc_hd netlist at 2 MHz in its pulse state.
     - ``control_power`` row.
   * - 10
     - An open electrode winds the loop up. If it reconnects, the sense node sees up to 3.5 V at code 1.
     - major
     - The sequencer ends a pulse after 32 cycles in a row at level 6 and raises compliance.
     - Logic bench case, and the whole-channel ``reconnect`` bench at code 1 (``reconnect_compliance`` and
       ``reconnect_drive_off``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 11
     - A pulse starts from the previous pulse's start and cint. With start_q still 6, the first cycle of a code-1
       pulse selects rail 5 (0.45 mA instead of 31 uA), and newly connected Cint units bring stale charge.
     - major
     - The sequencer latches code, cint and start first and keeps hold high and drive low for 8 cycles, while the
       integrator presets every Cint unit, selected or not, to vstart.
     - Logic bench case with start and cint changed between two pulses. The two-pulse transistor run is *not
       covered yet*.
   * - 12
     - The SNR record repeats one period, so quantization noise fills only the lines at multiples of 3.9 kHz, and
       a channel with a true 45 dB can pass the 50 dB limit.
     - major
     - The model starts its 16 stimuli from integrator levels spread evenly over one threshold step, and only the
       fundamental's own bin counts as signal.
     - ``snr`` bench, and ``tests/test_model.py``.
   * - 13
     - The wind-up guard waits 32 cycles. If the electrode reconnects in that time at code 1, the sense node goes
       to 3.5 V on the off nfet_01v8 switches.
     - major
     - A sense clamp (``cells/sense_clamp.spice``) that trips near 1 V and sinks the top rail's current through Rs.
     - ``sense_clamp`` bench and its rows, and the whole-channel ``reconnect`` bench (``sense_peak_reconnect``).
   * - 14
     - A fixed half-step in the trim DAC only shifts the raw offset, so the SAR leaves 0 to 0.5 mV on one side
       (0.25% of vref), and the code-1 budget reaches 1.04%.
     - major
     - The half-step is present only while cal is high, in the direction that raises out, and the SAR keeps a bit
       while cmp stays high, so the run-mode residue is centred on zero.
     - ``offset_trimmed`` rows (90 samples within -0.46 to 0.39 mV in the sign-off run of commit 832626b).

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 15
     - In the sign-off run's 1 mA pulse at tt, comparator 6's latch set t5 at the clock's falling edge with out 0.4 V
       below its threshold, and stim sat on rail 6 for half a period. ngspice crossed the falling edge in two steps
       of about 0.5 ns, and Newton left the NAND latch in its other state.
     - major
     - Bench-side pulse sources in the channel fixture put breakpoints every 0.5 ns over the first 2.5 ns of each
       clock edge. A repeating PWL source did this at first, but lost its corners in some periods. bypass stays
       off, because it let the rail jump by 6 levels even with the breakpoints.
     - ``late_events_*`` rows on every whole-channel bench. The code-2 pulse still shows events of comparator 1
       late in its evaluation phase, printed and listed in ``signoff/pending``.
   * - 16
     - The decode let the highest comparator win, so one wrong comparator (t = 100001) put the electrode on rail 6.
     - major
     - A ones-count decode through a 12-comparator sorting network, so one wrong bit moves the rail by one level.
     - ``rail_bubble_error`` (all 42 single-bit errors in ``rail_mux``).
   * - 17
     - Enable dropped at code 63 on rail 6: the asynchronous reset cleared code_q with drive, so G opened 9 ns
       before stim left rail 6, and sense reached 3.76 V.
     - major
     - code_q resets to 63, so enable can only close G's branches. After a pulse code_q keeps its code.
     - ``enable_drop_*`` rows (``mux_enable``), and the logic bench's watcher on code_q after drive falls.
   * - 18
     - With vdd lost mid-pulse on rail 6, the vgate-domain latches kept rail 6's switch on, and sense sat at 4.49 V.
     - major
     - A vgate-domain vdd detector of thick-oxide devices forces every level shifter to its off state and turns
       rail0 on while vdd is below 1.15 to 1.5 V.
     - ``vdd_loss_*`` rows (``mux_vgate_first``).
   * - 19
     - With vgate and the rails up 6 us before vdd, every rail switch conducted and 22 mA flowed between rails.
     - critical
     - The same detector holds every switch but rail0's off while vdd is absent.
     - ``vgate_first_*`` and ``vdd_first_*`` rows.
   * - 20
     - A host that sets start 6 at code 1 puts 2.9 V on sense for 500 ns, and G opened on the top rail sends sense
       toward the rail.
     - major
     - The sense clamp of finding 13.
     - ``clamp_sense_peak``, ``clamp_leakage`` and ``clamp_leakage_at_peak``, and the whole-channel ``reconnect``
       bench at code 1 (electrode reconnected on rail 6 while the wind-up guard counts, then left open until
       compliance): ``sense_peak_reconnect``, ``reconnect_compliance`` and ``reconnect_drive_off``.
   * - 21
     - The offset rows leave out the quantizer's kickback, and the model took its offset with out on an unclocked
       input.
     - major
     - The documents say that the offset rows are taken with the quantizer present and idle. A two-copy block deck
       gives the kickback at each start level, and the model's block deck now loads out with the clocked quantizer
       at the start level of the bench that reads it.
     - ``kickback`` bench (outside CI, results in the datasheet), ``loop`` and ``snr``.
   * - 22
     - The bias bench loaded ibias with one reference diode, 24 of the 169 um2 of PMOS gate that it drives.
     - minor
     - The bias bench loads ibias with the integrator itself.
     - ``bias_startup``.
   * - 23
     - The model's block deck and the toggling quantizer deck drove their inputs straight from ideal sources.
     - minor
     - Supplies through 1 ohm with 100 nF, logic through 100 ohm, and out on the quantizer.
     - ``snr``, ``loop`` and ``quantizer_toggle``.
   * - 24
     - full_scale and snr used the untrimmed G, so the hardest case (1.97 mA against the low top rail at ss_cold)
       was never run.
     - major
     - Both run with vref x G(63, tt) / G(63, corner) and print the untrimmed figure beside.
     - ``full_scale`` and ``snr`` rows, ``snr_untrimmed``.
   * - 25
     - The hold follower, in which the second stage drives vsum with all 16 Cint units, had no stability shown.
     - major
     - ``integrator_ac`` measures its loop gain in hold by the same double injection.
     - ``phase_margin_hold``.
   * - 26
     - The toggling deck did not try threshold 1 (the PMOS-input comparator) or comparator 6 with its input far
       below its threshold.
     - minor
     - Both cases were added.
     - ``quantizer_decisions_th1`` and ``quantizer_far_below``.
   * - 27
     - At ss, 0 C, 1.71 V with resistors and capacitors low (a crossing), the bias rose to 12.2 uA, n1 sat at 0.88 V,
       and the Miller switch xlift was nearly off, so the hold follower's margin fell to 20 degrees.
     - major
     - xlift is a low-vt nfet_01v8_lvt. The margin at that crossing is 58 degrees.
     - ``phase_margin_hold`` at every corner, and ``make crossings``.
   * - 28
     - The model took the full-scale conductance as the plain mean of unevenly spaced samples that include vdd's
       ramp, 1.7% low.
     - major
     - A time average over the settled part of the record.
     - ``tests/test_loop_bench.py``.
   * - 29
     - On the first extracted integrator, n1 and nd carried 136 and 130 fF, and the calibration's first decision at
       0.25 mV overdrive did not settle in two cycles. The nominal trimmed offset read 0.57 mV at tt against
       0.07 mV on the schematic.
     - major
     - The trim steering, the first-stage load and the calibration stage sit in one row beside the quad, so n1 and
       nd are routed locally (25 and 34 fF). The nominal trimmed offset on the extracted netlist is 0.068 mV.
     - Every row of the channel configuration, which simulates the extracted integrator with parallel fingers
       merged and wiring under 0.5 fF left out.
   * - 30
     - At the crossing of ff, 85 C and 1.71 V with the rails low, the schematic's nominal trimmed offset reads
       0.66 mV, one trim step off, because two cycles a decision leave too little time at 0.25 mV overdrive.
     - major
     - *Not mended yet.* In calibration vsum floats on r2 and closes a 10 MHz loop through the quad's gate
       capacitance, the tail and the decide stage's kick on ibias. On the drawn integrator the trim cells' wiring
       on n1 also gives a 1.2 us time constant. Tying vsum to vref in calibration and giving each decision three
       cycles trimmed the crossing to 0.072 mV on a copy, and is the planned fix.
     - ``make crossings``, and ``signoff/pending`` (calibration_settling).

Fourth review
-------------

Findings 31 to 33 quote the sign-off run of commit df7c7e5 (the late events of finding 32 read from its code-1 and
code-2 records), and the failing cases of findings 34 to 37 and 39 come from the review's own short runs on copies
of the whole-channel fixture and the rail multiplexer's bench. Findings 34 to 37 are findings 28 to 31 of the
plan's design review (Design review of the plan, section "Third review of the design as built"), and finding 37
also answers its finding 24 (section "Review of the design as built, and of the later-work plan"). Their figures
in the last column are from the sign-off run of commit 6448943.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 31
     - Over the 30 samples of the sign-off run of commit df7c7e5 the trimmed offset has a σ of 0.28 mV at tt (0.15 at
       ss_cold, 0.33 at ff_hot), where a 0.25 mV trim step allows about 0.07 mV. Sample 8 at tt goes from -0.17 mV
       untrimmed to +0.35 mV trimmed, and the worst trimmed offset is 0.74 mV (ff_hot, sample 20).
     - major
     - The slope fit was settled first: a time-weighted fit moved every calibration offset of that run by under
       0.4 uV, so it was not the cause. A sweep of all 32 trim codes (``make trim-sweep``) found the search one code
       nearer mid-scale than the best code in 3 of 4 samples at tt, and a trim step of 0.47 to 0.66 mV, not the
       0.25 mV assumed. vsum is now tied to vref in calibration, and each decision gets three cycles. The sweep then
       found the search on the best code in 6 of 8 samples and on a neighbour of nearly equal offset in the other 2.
     - ``offset_trimmed``, and the project row ``offset_trimmed_half_step`` (0.37 mV, half the largest step plus the
       sweep's 0.04 mV agreement with the calibration bench), which still misses in a few samples at tt and ff_hot
       after three recorded attempts and stands in ``signoff/pending``. In the sign-off run of commit 5537947 the
       trimmed offsets lie within -0.55 to 0.26 mV, and 83 of 90 within 0.37 mV.
   * - 32
     - Comparator 1 (the PMOS-input StrongARM) decides half a period late in the 250 us code-1 and code-2 pulses at
       tt, 249.4 to 249.5 ns after a rising edge, and stim stays on rail 1 for the low half period.
     - major
     - The StrongARMs' own outputs show that comparator 1 resolves 2.1 to 3.1 ns after clk crosses mid-supply,
       after the fixture's fine steps ended. The breakpoints at each rising edge now run every 0.5 ns to 5 ns after
       it. On the whole code-1 record at tt the largest resolve time went from 249.2 to 2.93 ns and the late events
       from 3 to 0, for 3.5% more CPU (run side by side with the old fixture).
     - Project rows ``resolve_max_code1`` and ``resolve_max_code2`` (5 ns), and ``late_events_code1`` and
       ``late_events_code2``, which now gate at 0: 2.92 and 3.07 ns and no late event in the sign-off run of commit
       5537947.
   * - 33
     - Extraction raised R2 x Cint at cint 0 from 0.155 to 0.179 us, so ``loop_gain_full_scale`` reads 0.695 at
       ss_cold against its 0.67 floor.
     - minor
     - The base Cint unit is 16.25 um square and the bank units 17.35 um, each less its own wiring's share, in the
       schematic and the layout. The extracted R2 x Cint follows the schematic of equal 17.85 um units within 0.9% at
       cint 0, 1, 7 and 15 at tt (an AC run of the integrator alone).
     - ``loop_gain_full_scale`` and ``snr``: 0.865, 0.803 and 0.960, and 57.2, 54.9 and 61.8 dB at tt, ss_cold and
       ff_hot in the sign-off run of commit 5537947.
   * - 34
     - The loop gain scales with 1/(Rs + 1/G). At code 63 and cint 0 with Rs at 300 ohm the levels run 5, 0, 4, 0 and
       the current is 39% high, with no flag.
     - major
     - The datasheet gives the electrode range (300 ohm to 1.8 kohm, 1 to 10 µF) with the cint and start for each
       code and Rs, chosen on the loop model for a gain of at most 1.08 at tt, and the window of 0.5 to 4/3 that
       this gives over the corners. The sequencer counts changes of the selected level by three or more, alternating
       in sign, and ends the pulse with fault at two in a row. Three in a row never came at 300 ohm and cint 0,
       where the loop runs 1, 2, 0, 3, 0 on transistors and in the model, and a gain above 4/3 can swing steadily
       by three levels, hence the table's ceiling.
     - Project rows ``range_loop_gain_max``, ``range_loop_gain_min``, ``range_swing_count`` and
       ``range_sense_peak`` (model, every corner): gains 0.52 to 1.31, at most one swing in a row. ``range_low_current``,
       ``range_low_sense_peak``, ``range_low_clamp_trips`` and ``range_low_no_fault`` (300 ohm, cint 3, start 2,
       every corner): -0.38 %, -0.17 %, -0.23 % at tt, ss_cold and ff_hot, sense at most 0.35 V, no trip and no fault. ``unstable_loop_fault``
       (300 ohm at cint 0): fault at every corner after 5 to 6 driven cycles. The logic bench's swing
       cases.
   * - 35
     - With the lead shorted (Rs 10 ohm, code 63, cint 0, start 6) sense peaks at 2.02 to 2.06 V over the three
       corners, above 1.95 V for 127 ns, and the loop then averages 5.6 mA with the wind-up guard silent.
     - major
     - The sense clamp's shunt is now 400 um, driven by a pmos trigger powered from sense with a capacitor onto its
       gate for fast edges, and gives a trip output. The sequencer ends the pulse at the third edge after trip rises
       and raises fault.
     - Project rows ``short_lead_sense_peak``, ``short_lead_cycles`` and ``short_lead_fault`` (every corner):
       sense at most 1.38 V, the pulse ended after 3 driven cycles, fault raised. The
       ``sense_clamp`` bench's shorted-lead rows (1.8 V) and its thin-oxide row (1.95 V).
   * - 36
     - With vgate ramped to 0 V mid-pulse on level 3 and the rails up, the rail switches' n-wells forward-bias:
       300 mA flows into the vgate pin and 11.4 mA between rails, and stim stays driven.
     - major
     - The datasheet states the order: vgate up before or with the rails and down after or with them, no rail above
       vgate. The switches are unchanged, and the datasheet gives what vgate lost under live rails does.
     - Project rows ``power_down_between_rails`` and ``power_down_into_vgate`` (rails down before vgate, mid-pulse
       on rail 3, every corner): at most 1.00 µA between rails and at most 6.6 µA into vgate. The forbidden order is
       recorded as stretch rows: 10529 µA to 11816 µA between rails and 270349 µA to 332226 µA into vgate.
   * - 37
     - With the clock stopped low mid-pulse at code 32, drive stays high after pulse falls, stim stays on rail 3 at
       1.08 mA, and 36.4 nC flow after the pulse against 6.3 nC in it.
     - critical
     - A missing-clock detector (two RC timers with Schmitt triggers) raises lost, which resets the sequencer's
       pulse state with no clock edge, so drive falls, the rail multiplexer returns stim to rail0 and fault rises.
     - Project rows ``clock_stop_rail0``, ``clock_stop_charge``, ``clock_stop_drive_off`` and ``clock_stop_fault``
       (code 32, every corner): stim on rail0 1.82 µs to 2.94 µs after the last edge, 0.92 nC to 1.95 nC after the
       pulse's end. The ``clock_monitor`` bench's rows, with 30 mismatch samples a corner.
   * - 38
     - The same commit's sign-off took 87 CPU-minutes on one idle machine and 286 on another, busier one, so a CPU
       figure without its machine and load says little against the 200 CPU-minute budget.
     - process
     - The budget is measured on a clean clone with nothing else running, and given with the machine's CPU model.
     - The README's results: 197.5 CPU-minutes for commit df7c7e5 and 95.3 CPU-minutes for commit 5537947, each on
       an idle 8-core AMD EPYC guest, so the figure varies with the host as well. Commit 6448943 took 184.9 on a
       family-25 guest, commit 402dfce 386.2 on a family-23 one, and commit 2bdce75 160.8 on a family-25 one, *not
       covered yet* (``signoff/pending``, cpu_budget).
   * - 39
     - The vdd detector's ``ok`` rises at 1.50 to 1.57 V at ss_cold over vgate 4.75 to 5.25 V, beyond the 1.15 to
       1.5 V that the datasheet gives, leaving 0.14 V below the 1.71 V supply floor.
     - minor
     - The datasheet gives the trip points from the ``vdd_detector`` bench, a slow vdd ramp at vgate 4.75, 5 and
       5.25 V: the switches are released at 1.51 to 1.57 V at ss_cold (1.36 to 1.57 V over the corners).
     - ``vdd_detector_release`` (below 1.71 V at every corner).
   * - 40
     - At ss, 85 °C, 1.71 V codes 1 to 15 ran 1.91% over their share of full scale (commit 45dd7ea). Switches
       were 13% of bits 4 and 5, 1.5% of bits 0 to 3.
     - major
     - Equal unit branches.
     - ``sense_code_share`` rows.
   * - 41
     - The upper contact of each R2 bar in the integrator's layout reached the poly's end, so the npc enclosed it by
       0.095 µm and the poly by nothing, against 0.1 µm (licon.15) and 0.05 µm (licon.8) in the SKY130 periphery
       rules: ten licon.15 items. Neither the kit's KLayout deck nor Magic's rules, as the sign-off runs them,
       check these two rules.
     - major
     - Both heads of a bar drawn as the kit's generator draws them, the contact 0.08 µm short of the poly's end.
     - ``tests/test_layout_rules.py``: no licon.8 or licon.15 item on the drawn integrator, and ten licon.15 items
       on the deliberate test bug that puts the contact back at the poly's end.
