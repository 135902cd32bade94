Crossings
=========

The three sign-off corners pair slow transistors with a low supply and the cold end, and fast transistors with a
high supply and the hot end. The specification's ranges also allow the other pairings, and ``make crossings``
runs each block's shortest bench, calibration and full scale at four of them, outside CI:

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - temperature
     - vdd
     - rails and vgate
     - resistors and capacitors
   * - ss_cold_high_supply
     - ss
     - 0 °C
     - 1.89 V
     - 5% high (vtop 4.725 V)
     - high
   * - ff_hot_low_supply
     - ff
     - 85 °C
     - 1.71 V
     - 5% low (vtop 4.275 V)
     - low
   * - ss_cold_passives_low
     - ss
     - 0 °C
     - 1.71 V
     - 5% low
     - low
   * - ff_hot_passives_high
     - ff
     - 85 °C
     - 1.89 V
     - 5% high
     - high

The crossings are the extra corners of ``benches/crossings.toml``, which includes the channel configuration, so
every row keeps its limit. Full scale and the SNR sine run with vref trimmed as at test (vref × G(63, tt) /
G(63, corner)).

Results
-------

The figures come from ``signoff sim benches/crossings.toml`` runs of 2026-12-21 on the schematic netlists. The
rail multiplexer's benches, calibration, full_scale, integrator_ac and snr ran on the cells of the landing that
carries this document. sense, bias, sense_clamp and quantizer_toggle ran a few hours earlier, before the rail
multiplexer's ones-count decode and the low-vt Miller switch, which do not enter those benches except as the
quantizer's load. All of them ran the integrator's schematic. The crossing configuration includes the channel's,
so ``make crossings`` now runs the extracted integrator, and the whole-channel decks now take their breakpoints
from pulse sources. The table has not been run again since.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ss_cold_passives_low
     - ff_hot_passives_high
   * - ``bias_startup``
     - at most 5
     - us
     - 0.523
     - 0.276
     - 0.564
     - 0.321
   * - ``calibration_time``
     - at most 25
     - us
     - 10.75
     - 10.75
     - 10.75
     - 10.75
   * - ``clamp_leakage``
     - at most 0.1
     - %
     - 8.7e-07
     - 9e-05
     - 6.6e-07
     - 0.00012
   * - ``clamp_leakage_at_peak``
     - at most 0.1
     - %
     - 2.5e-06
     - 0.0001
     - 1.9e-06
     - 0.00014
   * - ``clamp_sense_peak``
     - at most 1.8
     - V
     - 1.61
     - 1.43
     - 1.56
     - 1.65
   * - ``enable_drop_between_rails``
     - at most 1000
     - uA
     - 229.3
     - 226.1
     - 193.3
     - 261.5
   * - ``enable_drop_conductance_margin``
     - at least 0
     - ns
     - 993.3
     - 993.5
     - 993.2
     - 993.5
   * - ``enable_drop_sense_peak``
     - at most 1.8
     - V
     - 0.271
     - 0.203
     - 0.194
     - 0.285
   * - ``full_scale``
     - -1 to 1
     - %
     - -0.0294
     - 0.0116
     - 0.0018
     - -0.152
   * - ``late_events_full_scale``
     - 0
     - 
     - 0
     - 0
     - 0
     - 0
   * - ``loop_gain_full_scale``
     - 0.67 to 1.25
     - 
     - 0.771
     - 0.984
     - 1.02
     - 0.741
   * - ``phase_margin``
     - at least 55
     - deg
     - 96.11
     - 88.62
     - 90.02
     - 94.78
   * - ``phase_margin_cint15``
     - at least 55
     - deg
     - 85.41
     - 75.66
     - 76.57
     - 83.74
   * - ``phase_margin_hold``
     - at least 55
     - deg
     - 77.27
     - 74.94
     - 58.43
     - 77.05
   * - ``quantizer_decisions``
     - 0
     - 
     - 0
     - 0
     - 0
     - 0
   * - ``quantizer_decisions_th1``
     - 0
     - 
     - 0
     - 0
     - 0
     - 0
   * - ``quantizer_far_below``
     - 0
     - 
     - 0
     - 0
     - 0
     - 0
   * - ``rail_bubble_error``
     - at most 1
     - 
     - 1
     - 1
     - 1
     - 1
   * - ``rail_dead_time``
     - at least 5
     - ns
     - 8.6
     - 5.09
     - 5.57
     - 9.2
   * - ``rail_dead_time_max``
     - at most 10
     - ns
     - 8.93
     - 6.11
     - 6.44
     - 9.23
   * - ``rail_single_switch``
     - at most 1
     - 
     - 1
     - 1
     - 1
     - 1
   * - ``rail_switch_time``
     - at most 35
     - ns
     - 11.20
     - 8.45
     - 8.94
     - 11.42
   * - ``sense_conductance_32``
     - reported
     - mS
     - 4.59
     - 5.52
     - 5.78
     - 4.35
   * - ``sense_conductance_63``
     - reported
     - mS
     - 9
     - 10.92
     - 11.48
     - 8.52
   * - ``sense_peak_full_scale``
     - at most 1.8
     - V
     - 0.296
     - 0.219
     - 0.21
     - 0.257
   * - ``snr``
     - at least 50
     - dB
     - 58.03
     - 59.40
     - 57.58
     - 57.01
   * - ``snr_untrimmed``
     - 
     - dB
     - 56.75
     - 43.02
     - 26.78
     - 54.91
   * - ``vdd_first_between_rails``
     - at most 1000
     - uA
     - 67.85
     - 132.0
     - 170.3
     - 61.11
   * - ``vdd_first_sense_peak``
     - at most 1.8
     - V
     - 0.279
     - 0.209
     - 0.202
     - 0.289
   * - ``vdd_loss_between_rails``
     - at most 1000
     - uA
     - 62.27
     - 9.37
     - 7.02
     - 27.39
   * - ``vdd_loss_rail0_time``
     - at most 1
     - us
     - 0.44
     - 0.489
     - 0.389
     - 0.528
   * - ``vdd_loss_sense_peak``
     - at most 1.8
     - V
     - 0.347
     - 0.366
     - 0.26
     - 0.467
   * - ``vgate_first_between_rails``
     - at most 1000
     - uA
     - 4.06
     - 2.14
     - 0.16
     - 2.55
   * - ``vgate_first_sense_peak``
     - at most 1.8
     - V
     - 0.472
     - 0.348
     - 0.503
     - 0.338


Every row is met at the four crossings. The closest are the shortest dead time (5.09 ns against 5 ns at
ff_hot_low_supply) and the hold follower's margin (58.4 degrees at ss_cold_passives_low).

Findings
--------

Hold follower at ss_cold_passives_low
   The first run gave a hold margin of 20.3 degrees and a cint-0 margin of 72 degrees with a 17 MHz crossover. At
   ss, 0 °C and 1.71 V with resistors low, the bias rises to 12.2 µA, n1 sits at 0.88 V, and the Miller switch
   xlift (a standard nfet_01v8 with 1.71 V on its gate) was nearly off. xlift is now a low-vt device, and the
   margins are 58.4 and 90.0 degrees.

Untrimmed full scale against a low top rail
   With vref at 200 mV, the SNR sine reaches 2.3 mA at ss_cold_passives_low and 2.2 mA at ff_hot_low_supply, which
   the 4.275 V top rail cannot drive through 1.8 kohm, and the model's SNR falls to 26.8 and 43.0 dB. Trimmed as
   at test, it is 57.6 and 59.4 dB.

Calibration one trim step off at ff_hot_low_supply
   The nominal run's trimmed offset is 0.66 mV with an untrimmed offset of 0.07 mV, one trim step off. At the
   other crossings the trimmed offset is 0.06 to 0.09 mV. At ff, 85 °C and 1.71 V the calibration's decisions at
   0.25 mV overdrive have too little time in two cycles. It is listed in ``signoff/pending``
   (calibration_settling), and the 30-sample offset rows were not run at the crossings.
