Simulator settings
==================

Every bench runs in ngspice 45 with one thread a run. The decks keep ngspice's defaults except where a setting
below is listed, and each setting is there for the reason given beside it.

Deck settings
-------------

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - decks
     - setting
     - reason
   * - whole channel (loop, full_scale, code0, code1, code2, reconnect)
     - ``xtrtol`` 7
     - ngspice drops trtol to 1 whenever an XSPICE device (the sequencer's d_cosim) is present. At 1 the channel
       decks take about three times the CPU.
   * - whole channel
     - KLU
     - KLU factors the channel's netlist about four times faster than the default sparse solver.
   * - whole channel
     - explicit 100 ns maximum step
     - Without it the print step caps the time step at 20 ns.
   * - whole channel
     - breakpoints every 0.5 ns over the first 2.5 ns of each clock edge, from three pulse sources in
       ``benches/channel.spice``
     - With xtrtol 7 ngspice crossed the quantizer clock's falling edge in steps of about 0.5 ns, and Newton left
       a comparator's latch in its other state. The breakpoints cost 1.56 times the CPU on the 1 mA deck (364 to
       569 s, error -0.195 to -0.144% on the same cells). A repeating PWL source gave them at first, but ngspice
       dropped its corners in some periods (steps of 1.09 to 1.53 ns across a rising edge).
   * - whole channel
     - breakpoints every 1 ns from 5.5 to 16.5 ns after each rising clock edge, from three more pulse sources in
       ``benches/channel.spice``
     - With the sense clamp's trigger on sense, steps of about 3 ns crossed the rail multiplexer's transition, and
       Newton left a decided StrongARM in its other state with the clock high. The loop command at tt took 12.6
       CPU-minutes with them against 11.8 without (``signoff sim`` on the tree of commit 59e9c10 and on the same
       tree without them), but the run without them ended its first pulse on the flip, so the two are not the same
       waveform.
   * - loop
     - XSPICE's trtol of 1 once the clock has stopped, and breakpoints every 0.5 ns from 1.4 us after its last edge
     - lost rises between clock edges, and the analog solver rejected a step after Icarus had taken the event
       ("time reversal in Icarus Shim VPI"). trtol 1 alone cleared it at tt but not at ss_cold and ff_hot.
   * - calibration, quantizer_toggle, sequencer_power
     - trtol 1 (ngspice's own value beside an XSPICE device, or set)
     - At 7 the co-simulation's clock edges met a time reversal at ss_cold, and a comparator could decide on the
       wrong side of a time step.
   * - calibration
     - the 20 ns print step as the maximum step
     - A 50 to 250 ns step changed a SAR decision on sample 3 at ff_hot.
   * - model block deck (loop and snr)
     - KLU and a 50 ns maximum step
     - The 10 ns print step capped every step before.
   * - calibration, kickback, mux_enable, rail_mux, quantizer_toggle, sequencer_power
     - KLU
     - Same figures at less CPU (table below).
   * - sense_clamp
     - ``method=gear`` with a 1 ns maximum step
     - The trapezoidal rule rang on the trip output's edges. At ff_hot the largest thin-oxide voltage read 1.963 V
       with a 1 ns step and 1.927 V with 0.2 ns, against 1.896 V with 0.02 ns (268 s of CPU). Gear with a 1 ns
       step reads 1.901 V in 6.4 s, and the top-rail short's peak 7 mV above the 0.02 ns run.

Slope measurements
------------------

The offset rows and the model's R2 × Cint come from the slope of ``out`` in two windows, one with sense above vref
and one below it (``measure.slope``). The slope is a least-squares fit weighted by time: the waveform is read as
straight lines between the simulator's points and fitted on a uniform grid of 4,001 points. A fit to the raw
points weighted the clock edges, where the points crowd and the quantizer's kickback rides on ``out``. The change
was measured by reading the waveforms of the sign-off run of commit 2cad407 again with each fit:

.. list-table::
   :header-rows: 1

   * - figure
     - raw points
     - weighted by time
   * - calibration offsets, all 93 runs
     - as signed off
     - within 0.4 µV of the raw-point figures
   * - snr block deck, R2 × Cint at cint 0 (tt, ss_cold, ff_hot)
     - 0.1791, 0.2161, 0.1409 µs
     - 0.1766, 0.2155, 0.1411 µs
   * - snr block deck, offset (tt, ss_cold, ff_hot)
     - -0.016, -0.033, 0.023 mV
     - 0.052, 0.056, 0.059 mV
   * - loop block deck at cint 1, start 3, offset (tt, ss_cold, ff_hot)
     - -0.161, -0.157, -0.174 mV
     - 0.031, 0.039, 0.023 mV
   * - snr on the model (tt, ss_cold, ff_hot)
     - 56.25, 53.72, 57.87 dB
     - 56.26, 53.42, 59.64 dB
   * - loop gain at full scale (tt, ss_cold, ff_hot)
     - 0.742, 0.695, 0.838
     - 0.752, 0.697, 0.837

The calibration deck's print step keeps its points nearly uniform and its quantizer idle, so its offsets do not
move. In the block decks the time-weighted offsets agree across corners and Cint settings to within 40 µV, where
the raw-point ones differed by 200 µV between the snr and loop decks. At ff_hot the model's SNR moved by 1.8 dB
for a change of 0.15% in R2 × Cint and 36 µV in offset, so a single SNR figure carries a spread of that order.

Speed changes
-------------

Each change below was measured on the same waveform before and after.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - change
     - CPU before and after
     - figure before and after
   * - sequencer fixture with receivers only on the inputs that analog blocks drive (cmp and top then; cmp, t5 to
       t0, trip and lost now), and flop-size inverters as output stages (56 kit transistors instead of 220 then)
     - part of the calibration and channel figures below
     - trim code 21 in the co-simulation check, as before
   * - calibration in one power-up, 0.6 µs slope windows, trim_hold raised inside the pulse
     - 0.73 to 1.0 min to 0.44 to 0.63 min a run
     - trimmed offsets within 0.0032 mV and untrimmed within 0.0092 mV on all 90 samples
   * - gate-level power deck with KLU and a 100 ns maximum step
     - 798 s to 293 s
     - 2.2024 µW to 2.2085 µW
   * - quantizer_toggle with a 10 ns maximum step
     - 345 s to 105 s
     - the same 26 decisions
   * - model block deck with a 50 ns maximum step
     - 209 s to about 120 s, run side by side
     - R2 × Cint 153.9 to 154.9 ns, offset 0.023 to -0.019 mV, thresholds within 0.1 mV, switch resistances
       within 1.2 ohm
   * - rail_mux bench with KLU
     - about 1.22 times faster
     - the same figures
   * - the channel's integrator from Magic's extraction with parallel fingers merged (m and mult) and wiring under
       0.5 fF dropped, against Magic's full netlist
     - calibration deck at tt 52.2 s to 28.6 s (20.1 s on the schematic), on an idle machine
     - trimmed offset 0.0683 to 0.0681 mV, untrimmed 0.0678 to 0.0679 mV, calibration time 10.7524 µs in both;
       phase margin at cint 0 87.0° on the full netlist and 87.4° on the reduced one
   * - calibration deck with ``benches/quantizer_idle.spice`` in place of the whole quantizer (the cell's ladder,
       start-level selector, input network and six StrongARMs in their clock-low state, with t5 held at vss, 122
       kit transistors instead of 240)
     - 38.4 s to 27.5 s a run, mean of the nominal and 3 samples at tt, ss_cold and ff_hot, two runs side by side,
       ``signoff sim`` on commit 2059a64
     - trimmed offsets within 0.00007 mV and untrimmed within 0.00011 mV on all 12 runs, calibration time
       10.7524 µs in every run
   * - clock-edge breakpoints from three pulse sources instead of one repeating PWL source (a fidelity change)
     - 4,060 to 4,881 time points in a quantizer deck with the channel's settings
     - wrong decisions of comparator 6 with its input at 1.7999 V, 8 of 47 to 0; largest step in the edge windows
       1.09 to 0.225 ns
   * - rail_mux with the bubble held for 0.5 µs instead of 2 µs and the on-resistance levels 0.85 µs apart
       instead of 1 µs, so the run ends at 21.65 µs instead of 24.2 µs
     - 244 s to 222 s at tt, 237 s to 219 s at ss_cold, 258 s to 234 s at ff_hot, side by side, ``signoff sim``
       on commit 2059a64; 25,216 to 22,665 time points
     - switching time, dead times and gate energy the same to every printed digit, on-resistances within
       0.0005 ohm, the same rail in all 42 single-bit cases at each corner
   * - quantizer_toggle with KLU, a 50 ns maximum step, and the run ended 10 ns after the last read
     - 218 s to 144 s at tt, 233 s to 157 s at ss_cold, 227 s to 148 s at ff_hot, side by side, ``signoff sim``
       on commit 2059a64; 26,403 to 24,194 Newton iterations
     - the same 26 decisions at each corner, decided levels within 0.2 mV
   * - mux_enable with KLU
     - 51 s to 41 s at tt, 56 s to 43 s at ss_cold, 58 s to 44 s at ff_hot, side by side, ``signoff sim`` on
       commit 2059a64
     - the same time points, and every figure the same to its printed digits at each corner
   * - model block deck with KLU
     - 71.2 s to 54.8 s at tt (cint 0, start 1), two runs side by side with one thread each, on the deck of the
       sign-off run of commit 2cad407
     - R2 × Cint 0.176582 to 0.176579 µs, offset 0.0522 to 0.0523 mV, full-scale conductance and thresholds the
       same to every printed digit
