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

The figures come from one ``make crossings`` run on a clean clone of commit 511a057 on 2026-12-22, with the
integrator from its extraction as in the sign-off, and the other blocks as schematic netlists. The
``sense_code_share_crossings`` column gives the worst of the four supply and temperature pairs at each crossing's
process and passives. The table was written from that run's spec/values.csv. The 30-sample offset rows are not run at the crossings. The nominal calibration runs trim to
0.05 to 0.09 mV.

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
     - 0.5229
     - 0.2769
     - 0.5656
     - 0.3215
   * - ``calibration_time``
     - at most 25
     - us
     - 13.25
     - 13.25
     - 13.25
     - 13.25
   * - ``clamp_leakage``
     - at most 0.1
     - %
     - 4.7e-05
     - 0.0012
     - 3.5e-05
     - 0.0016
   * - ``clamp_leakage_at_peak``
     - at most 0.1
     - %
     - 0.00015
     - 0.0029
     - 0.00014
     - 0.0024
   * - ``clamp_leakage_at_table``
     - at most 0.1
     - %
     - 0.00035
     - 0.0472
     - 0.0041
     - 0.0066
   * - ``clamp_no_trip_at_peak``
     - at most 0
     -  
     - 0
     - 0
     - 0
     - 0
   * - ``clamp_sense_peak``
     - at most 1.8
     - V
     - 1.406
     - 1.256
     - 1.316
     - 1.347
   * - ``clamp_short_mid_peak``
     - at most 1.8
     - V
     - 1.725
     - 1.578
     - 1.606
     - 1.685
   * - ``clamp_short_peak``
     - at most 1.8
     - V
     - 1.435
     - 1.298
     - 1.383
     - 1.393
   * - ``clamp_step_charge``
     - at most 0.1
     - %
     - 0.00024
     - 0.0045
     - 0.00056
     - 0.03169
   * - ``clamp_thin_oxide``
     - at most 1.95
     - V
     - 1.984
     - 1.758
     - 1.824
     - 1.936
   * - ``clamp_trip_delay``
     - at most 50
     - ns
     - 0.507
     - 0.463
     - 0.564
     - 0.558
   * - ``clamp_trip_point``
     - at least 0.86
     - V
     - 1.008
     - 1.099
     - 0.8762
     - 1.245
   * - ``enable_drop_between_rails``
     - at most 1000
     - uA
     - 243.6
     - 223.5
     - 200.8
     - 260.5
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
     - 0.2739
     - 0.2001
     - 0.1892
     - 0.2895
   * - ``full_scale``
     - at least -1, at most 1
     - %
     - 0.0749
     - -0.1695
     - -0.08545
     - -0.1027
   * - ``late_events_full_scale``
     - at most 0
     -  
     - 0
     - 0
     - 0
     - 0
   * - ``loop_gain_full_scale``
     - at least 0.67, at most 1.25
     -  
     - 0.7957
     - 0.9503
     - 0.9769
     - 0.7749
   * - ``phase_margin``
     - at least 55
     - deg
     - 96.04
     - 81.44
     - 90.36
     - 88.11
   * - ``phase_margin_cint15``
     - at least 55
     - deg
     - 82.36
     - 63.07
     - 70.12
     - 72.58
   * - ``phase_margin_hold``
     - at least 55
     - deg
     - 74.19
     - 70.26
     - 53.85
     - 70.27
   * - ``quantizer_decisions``
     - at most 0
     -  
     - 0
     - 0
     - 0
     - 0
   * - ``quantizer_decisions_th1``
     - at most 0
     -  
     - 0
     - 0
     - 0
     - 0
   * - ``quantizer_far_below``
     - at most 0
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
     - 8.595
     - 5.093
     - 5.574
     - 9.197
   * - ``rail_dead_time_max``
     - at most 10
     - ns
     - 8.934
     - 6.106
     - 6.439
     - 9.233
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
     - 11.2
     - 8.446
     - 8.94
     - 11.42
   * - ``range_loop_gain_max``
     - at most 1.33
     -  
     - 0.9668
     - 1.302
     - 1.406
     - 0.9322
   * - ``range_loop_gain_min``
     - at least 0.5
     -  
     - 0.513
     - 0.6147
     - 0.6324
     - 0.4991
   * - ``range_low_clamp_trips``
     - at most 0
     -  
     - 0
     - 0
     - 0
     - 0
   * - ``range_low_current``
     - at least -1, at most 1
     - %
     - -0.03985
     - -0.5722
     - -0.5082
     - -0.2078
   * - ``range_low_no_fault``
     - at most 0
     -  
     - 0
     - 0
     - 0
     - 0
   * - ``range_low_sense_peak``
     - at most 0.7
     - V
     - 0.3865
     - 0.2868
     - 0.2789
     - 0.3975
   * - ``range_sense_peak``
     - at most 0.8
     - V
     - 0.7509
     - 0.6704
     - 0.669
     - 0.7521
   * - ``range_swing_count``
     - at most 1
     -  
     - 1
     - 1
     - 1
     - 1
   * - ``sense_code_share``
     - at least -1, at most 1
     - %
     - 4.6e-05
     - 0.001
     - 3.4e-05
     - 0.0014
   * - ``sense_code_share_crossings``
     - at least -1, at most 1
     - %
     - 0.0018
     - 0.001
     - 0.0014
     - 0.0014
   * - ``sense_conductance_32``
     - reported
     - mS
     - 4.517
     - 5.635
     - 5.99
     - 4.249
   * - ``sense_conductance_63``
     - reported
     - mS
     - 8.892
     - 11.09
     - 11.79
     - 8.365
   * - ``sense_peak_full_scale``
     - at most 1.8
     - V
     - 1.422
     - 1.275
     - 1.323
     - 1.39
   * - ``short_lead_cycles``
     - at most 4
     -  
     - 3
     - 3
     - 3
     - 3
   * - ``short_lead_fault``
     - at least 1
     -  
     - 1
     - 1
     - 1
     - 1
   * - ``short_lead_sense_peak``
     - at most 1.8
     - V
     - 1.422
     - 1.275
     - 1.323
     - 1.39
   * - ``snr``
     - at least 50
     - dB
     - 57.85
     - 59.53
     - 56.98
     - 55.8
   * - ``snr_stretch``
     - stretch, at least 56
     - dB
     - 57.85
     - 59.53
     - 56.98
     - 55.8
   * - ``snr_untrimmed``
     - reported
     - dB
     - 55.83
     - 38.65
     - 27.12
     - 54.16
   * - ``unstable_loop_cycles``
     - reported
     -  
     - 6
     - 5
     - 5
     - 5
   * - ``unstable_loop_fault``
     - at least 1
     -  
     - 1
     - 1
     - 1
     - 1
   * - ``vdd_first_between_rails``
     - at most 1000
     - uA
     - 67.86
     - 132.0
     - 170.2
     - 60.98
   * - ``vdd_first_sense_peak``
     - at most 1.8
     - V
     - 0.2822
     - 0.2061
     - 0.1968
     - 0.2942
   * - ``vdd_loss_between_rails``
     - at most 1000
     - uA
     - 7.773
     - 9.541
     - 7.094
     - 21.85
   * - ``vdd_loss_rail0_time``
     - at most 1
     - us
     - 0.4458
     - 0.4887
     - 0.3888
     - 0.5269
   * - ``vdd_loss_sense_peak``
     - at most 1.8
     - V
     - 0.2777
     - 0.2092
     - 0.1931
     - 0.2975
   * - ``vgate_first_between_rails``
     - at most 1000
     - uA
     - 2.38
     - 1.937
     - 0.9678
     - 2.265
   * - ``vgate_first_sense_peak``
     - at most 1.8
     - V
     - 0.3526
     - 0.2687
     - 0.3694
     - 0.2604


Five rows miss at a crossing. None of them moved with the sense conductance's unit branches: a run of the
``sense_clamp``, ``snr`` and ``integrator_ac`` benches at the four crossings on the earlier conductance (commit
45dd7ea) gave the same misses, with 1.9835 V, 53.8 degrees, 1.411 and 0.491. All but the stretch row are listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - row
     - crossing
     - figure
   * - ``clamp_thin_oxide``
     - ss_cold_high_supply
     - 1.98 V against 1.95 V
   * - ``phase_margin_hold``
     - ss_cold_passives_low
     - 53.8 degrees against 55
   * - ``range_loop_gain_max``
     - ss_cold_passives_low
     - 1.406 against 1.33 (model)
   * - ``range_loop_gain_min``
     - ff_hot_passives_high
     - 0.499 against 0.5 (model)
   * - ``snr_stretch``
     - ff_hot_passives_high
     - 55.8 dB against the stretch row's 56 dB, which gates nothing

Findings
--------

Hold follower at ss_cold_passives_low
   The first run, on the schematic integrator, gave a hold margin of 20.3 degrees and a cint-0 margin of 72
   degrees with a 17 MHz crossover. At ss, 0 °C and 1.71 V with resistors low, the bias rises to 12.2 µA, n1 sits
   at 0.88 V, and the Miller switch xlift (a standard nfet_01v8 with 1.71 V on its gate) was nearly off. xlift is
   now a low-vt device. On the extracted integrator the hold margin is 53.8 degrees there, and the cint-0 margin
   90.4 degrees.

Untrimmed full scale against a low top rail
   With vref at 200 mV, the SNR sine reaches 2.3 mA at ss_cold_passives_low and 2.2 mA at ff_hot_low_supply, which
   the 4.275 V top rail cannot drive through 1.8 kohm, and the model's SNR falls to 27.1 and 38.6 dB. Trimmed as
   at test, it is 57.0 and 59.5 dB.
