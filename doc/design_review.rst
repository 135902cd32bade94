Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who received only the requirements and the plan,
and again by a second reading of the plan and the specification. Each finding below is a failing case that was
worked through by hand or in a cycle model. Nothing in the first review was simulated. The table gives the fix
and the run or test that covers it now. Findings marked *not covered yet* are also rows of ``signoff/pending``.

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
     - G's spread is trimmed at test by vref, so the crossing runs at full scale use vref x G_nominal / G_corner and
       record the untrimmed figure beside.
     - Crossing runs, *not covered yet*.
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
     - Logic bench case. The transistor run with the electrode opened mid-pulse is *not covered yet*.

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
     - A sense clamp that is off at 0.6 V and carries the top rail's current through Rs below 1.95 V, and a
       reconnection bench.
     - *Not covered yet.*
   * - 14
     - A fixed half-step in the trim DAC only shifts the raw offset, so the SAR leaves 0 to 0.5 mV on one side
       (0.25% of vref), and the code-1 budget reaches 1.04%.
     - major
     - The half-step is present only while cal is high, in the direction that raises out, and the SAR keeps a bit
       while cmp stays high, so the run-mode residue is centred within +-0.25 mV.
     - ``offset_trimmed`` rows, and ``integrator_trim`` (half_step_mv).
