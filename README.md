# pitch-ribbon

pitch-ribbon is the stimulation channel of an implantable vagus-nerve stimulator on SKY130. It holds the electrode
current at vref × G(code), from 31.25 µA to 1.97 mA in 63 steps, with no current source in series. A first-order
delta-sigma loop integrates the difference between vref and the voltage across a programmable sense conductance G,
and a seven-level flash quantizer connects the electrode to one of seven supply rails (0 to 4.5 V in 0.75 V steps)
at every edge of a 2 MHz clock. Rail steps and comparator thresholds sit ahead of the point where the current is
sensed, so their errors are shaped like quantization noise, and the average current depends only on vref, G and the
integrator's input offset. The offset is trimmed by a five-bit successive-approximation search at every power-up.

```
 rail0..rail6 ──► rail_mux ──► stim ──[ Rs + Cdl ]──► sense ──► sense_conductance ──► vss
                   ▲    ▲ drive                          │           ▲ code_q[5:0]
            t[5:0] │    │                                R2
                   │    │                                ▼
 clk ──────► quantizer ──► vstart ──► integrator ◄── vref (200 mV)
                 ▲  ◄────── out ◄──────┘  ▲ hold cal trim cint_q        │ cmp
                 │ start_q          bias ─┘                             ▼
                 └──────────────────────────────────────────── sequencer ◄── clk enable pulse
                                                                        ◄── code cint start trim_hold
```

The technique follows "Delta-Sigma Control Loop For Energy-Efficient Electrical Stimulation with Arbitrary-Shape
Stimuli" (Rashidi et al., IEEE BioCAS 2023, Sections II and III).

## Results

Every figure below is from one run of `.ci/run` on a clean clone of commit 2bdce75 on 2026-12-25, with an empty HOME
and nothing else running, on an 8-core KVM guest whose `lscpu` reads AMD EPYC (family 25, model 1). It ran
`signoff run` on `signoff/integrator.toml`, which ended SIGNOFF PASS, and on `signoff/pitch_ribbon.toml`, which
ended SIGNOFF OPEN: 92 of 93 spec items and 3 of 3 faults passed, and the one open item,
`offset_trimmed_half_step`, is listed in `signoff/pending`. pytest passed 204 tests. The whole `.ci/run` took 160.8
CPU-minutes (9,510 s user and 137 s system, children included, from `/usr/bin/time -v`) and 35.7 minutes of wall
time, within the 200 CPU-minute budget on this guest. The runs of commits 402dfce and 8bab88a took 386.2 and
329.6 CPU-minutes on 8-core guests whose `lscpu` reads AMD EPYC family 23, model 1, above the budget, so the
budget is listed as open in `signoff/pending` (cpu_budget). On that kind of guest the full-scale deck at tt took
18.5 CPU-minutes alone and about 29 minutes among eight runs. A two-core machine was not tried.
"Schematic" means the hand-written transistor netlists with junction areas, simulated in ngspice 45. Wherever a
bench of the channel holds the integrator, it is the drawn one, from Magic's extraction with parallel fingers merged
and wiring under 0.5 fF left out (`layout/reduce_extraction.py`). "Model" means the cycle model of
`pitch_ribbon/model.py`, with its parameters taken from block decks at the same corner in the same bench. The drawn
integrator's own figures (DRC, LVS and the phase margin on Magic's full extracted netlist) follow the table.

| row | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| current_1ma, error of the 1 mA pulse | ±1% | -0.30 % | -0.35 % | -0.43 % | schematic |
| offset_trimmed, 30 samples a corner | ±1 mV | -0.49 mV to 0.15 mV | -0.33 mV to 0.20 mV | -0.55 mV to 0.26 mV | schematic |
| offset_trimmed_half_step, project, 30 samples a corner | ±0.37 mV | -0.49 mV to 0.15 mV | -0.33 mV to 0.20 mV | -0.55 mV to 0.26 mV | schematic |
| offset_untrimmed, 30 samples a corner | reported | -3.98 mV to 2.72 mV | -3.96 mV to 2.75 mV | -4.07 mV to 2.69 mV | schematic |
| calibration_time | 25 µs | 13.25 µs | 13.25 µs | 13.25 µs | schematic |
| phase_margin, cint 0 | 55° | 90.0° | 96.8° | 81.1° | schematic |
| phase_margin_cint15, project | 55° | 74.5° | 82.6° | 63.1° | schematic |
| phase_margin_hold, project | 55° | 70.3° | 73.7° | 71.6° | schematic |
| efficiency_1ma | 70% | 87.32 % | 86.22 % | 88.50 % | schematic |
| control_power | 0.6 mW, tt | 0.156 mW |  |  | schematic, with the gate-level sequencer |
| snr, sine trimmed as at test | 50 dB | 57.3 dB | 54.7 dB | 59.4 dB | model |
| snr_stretch | 56 dB (stretch) | 57.3 dB | 54.7 dB | 59.4 dB | model |
| snr_untrimmed, vref 200 mV | reported | 57.2 dB | 56.8 dB | 60.5 dB | model |
| full_scale, error at code 63, vref trimmed as at test | ±1% | -0.14 % | -0.22 % | -0.10 % | schematic |
| lowest_code, error at code 1 | ±1%, tt | -0.29 % |  |  | schematic |
| code2_stretch, error at code 2 | ±0.5%, tt (stretch) | -0.09 % |  |  | schematic |
| bias_startup, to within 5% of its final current | 5 µs | 0.44 µs | 0.63 µs | 0.28 µs | schematic |
| model_agreement | ±1% | 0.18 % | -0.11 % | 0.16 % | model against schematic |
| loop_gain_full_scale, project | 0.67 to 1.25 | 0.865 | 0.805 | 0.955 | model |
| quantizer_decisions, project, thresholds 2 and 6 | 0 | 0 | 0 | 0 | schematic |
| quantizer_decisions_th1, project, threshold 1 | 0 | 0 | 0 | 0 | schematic |
| quantizer_far_below, project | 0 | 0 | 0 | 0 | schematic |
| rail_switch_time, project | 35 ns | 9.90 ns | 11.9 ns | 7.87 ns | schematic |
| rail_dead_time, project, shortest | 5 ns | 7.16 ns | 8.96 ns | 5.16 ns | schematic |
| rail_dead_time_max, project, longest | 10 ns | 7.50 ns | 9.62 ns | 5.66 ns | schematic |
| rail_single_switch, project | 1 | 1 | 1 | 1 | schematic |
| rail_bubble_error, project, one wrong comparator | 1 level | 1 | 1 | 1 | schematic |
| enable_drop_sense_peak, project | 1.8 V | 0.24 V | 0.25 V | 0.22 V | schematic |
| enable_drop_conductance_margin, project, rail0 to G opening | 0 ns | 993.4 ns | 993.1 ns | 993.6 ns | schematic |
| enable_drop_between_rails, project | 1000 µA | 236 µA | 196 µA | 265 µA | schematic |
| vgate_first_sense_peak, project | 1.8 V | 0.34 V | 0.35 V | 0.28 V | schematic |
| vgate_first_between_rails, project | 1000 µA | 7.6 µA | 2.4 µA | 2.3 µA | schematic |
| vdd_loss_sense_peak, project | 1.8 V | 0.24 V | 0.25 V | 0.23 V | schematic |
| vdd_loss_between_rails, project | 1000 µA | 9.0 µA | 5.9 µA | 24.4 µA | schematic |
| vdd_loss_rail0_time, project | 1 µs | 0.46 µs | 0.41 µs | 0.51 µs | schematic |
| vdd_detector_release, project, highest release point over vgate | 1.71 V | 1.50 V | 1.57 V | 1.44 V | schematic |
| vdd_first_sense_peak, project | 1.8 V | 0.25 V | 0.26 V | 0.23 V | schematic |
| vdd_first_between_rails, project | 1000 µA | 165 µA | 82.2 µA | 148 µA | schematic |
| clamp_sense_peak, project | 1.8 V | 1.34 V | 1.31 V | 1.35 V | schematic |
| clamp_leakage, project, at 0.2 V | 0.1% | 7.2e-05 % | 4.7e-05 % | 1.2e-03 % | schematic |
| clamp_leakage_at_peak, project, at 0.65 V | 0.1% | 2.4e-04 % | 1.8e-04 % | 1.9e-03 % | schematic |
| late_events_loop, project | 0 | 0 | 0 | 0 | schematic |
| late_events_full_scale, project | 0 | 0 | 0 | 0 | schematic |
| late_events_code1, project | 0 | 0 |  |  | schematic |
| resolve_max_code1, project, slowest comparator decision | 5 ns | 3.03 ns |  |  | schematic |
| late_events_code2, project | 0 | 0 |  |  | schematic |
| resolve_max_code2, project, slowest comparator decision | 5 ns | 2.97 ns |  |  | schematic |
| late_events_code0, project | 0 | 0 |  |  | schematic |
| sense_peak_loop, project | 1.8 V | 0.22 V | 0.23 V | 0.21 V | schematic |
| sense_peak_full_scale, project | 1.8 V | 1.35 V | 1.32 V | 1.38 V | schematic |
| sense_peak_code1, project | 1.8 V | 0.58 V |  |  | schematic |
| sense_peak_code2, project | 1.8 V | 0.47 V |  |  | schematic |
| code0_sense_peak, project | 0.6 V | 1.9 mV |  |  | schematic |
| code0_no_drive, project | 0 | 0 |  |  | schematic |
| sense_peak_reconnect, project, code 1, electrode reconnected on rail 6 | 1.8 V | 1.33 V |  |  | schematic |
| late_events_reconnect, project | 0 | 0 |  |  | schematic |
| reconnect_compliance, project, electrode left open | 1 | 1 |  |  | schematic |
| reconnect_drive_off, project | 1 | 1 |  |  | schematic |
| range_loop_gain_max, project | at most 1.33 | 1.073 | 0.975 | 1.308 | model |
| range_loop_gain_min, project | at least 0.5 | 0.559 | 0.519 | 0.618 | model |
| range_swing_count, project | at most 1 | 1 | 1 | 1 | model |
| range_sense_peak, project | at most 0.8 V | 0.71 V | 0.68 V | 0.74 V | model |
| clamp_leakage_at_table, project | at most 0.1 % | 3.3e-03 % | 3.8e-03 % | 0.01 % | schematic |
| clamp_short_peak, project | at most 1.8 V | 1.37 V | 1.36 V | 1.40 V | schematic |
| clamp_short_mid_peak, project | at most 1.8 V | 1.66 V | 1.63 V | 1.67 V | schematic |
| clamp_trip_point, project | at least 0.86 V | 1.04 V | 0.88 V | 1.25 V | schematic |
| clamp_trip_delay, project | at most 50 ns | 0.48 ns | 0.58 ns | 0.49 ns | schematic |
| clamp_no_trip_at_peak, project | at most 0 | 0 | 0 | 0 | schematic |
| clamp_step_charge, project | at most 0.1 % | 1.3e-03 % | 4.3e-04 % | 0.01 % | schematic |
| clamp_thin_oxide, project | at most 1.95 V | 1.87 V | 1.82 V | 1.93 V | schematic |
| clock_stop_rail0, project | at most 5 µs | 2.30 µs | 2.94 µs | 1.82 µs | schematic |
| clock_stop_charge, project | at most 5 nC | 0.92 nC | 1.95 nC | 0.93 nC | schematic |
| clock_stop_drive_off, project | at least 1 | 1 | 1 | 1 | schematic |
| clock_stop_fault, project | at least 1 | 1 | 1 | 1 | schematic |
| range_low_current, project | ±1% | -0.37 % | -0.23 % | -0.10 % | schematic |
| range_low_sense_peak, project | at most 0.7 V | 0.34 V | 0.35 V | 0.32 V | schematic |
| range_low_clamp_trips, project | at most 0 | 0 | 0 | 0 | schematic |
| range_low_no_fault, project | at most 0 | 0 | 0 | 0 | schematic |
| unstable_loop_fault, project | at least 1 | 1 | 1 | 1 | schematic |
| unstable_loop_cycles, project, stretch | recorded | 5 | 5 | 6 | schematic |
| short_lead_sense_peak, project | at most 1.8 V | 1.35 V | 1.32 V | 1.38 V | schematic |
| short_lead_cycles, project | at most 4 | 3 | 3 | 3 | schematic |
| short_lead_fault, project | at least 1 | 1 | 1 | 1 | schematic |
| reconnect_trips, project, stretch | recorded | 1 |  |  | schematic |
| clock_stop_low_trip, project | at most 4.5 µs | 2.29 µs | 2.92 µs | 1.80 µs | schematic |
| clock_stop_high_trip, project | at most 4.5 µs | 2.29 µs | 2.93 µs | 1.81 µs | schematic |
| clock_stop_trip_mismatch, project | at most 4.5 µs | 2.14 µs to 2.64 µs | 2.72 µs to 3.47 µs | 1.70 µs to 2.08 µs | schematic |
| clock_running_no_loss, project | at most 0 | 0 to 0 | 0 to 0 | 0 to 0 | schematic |
| clock_stop_held, project | at most 0 | 0 | 0 | 0 | schematic |
| clock_restart_release, project | at most 500 ns | 5.64 ns | 7.58 ns | 4.11 ns | schematic |
| clock_monitor_supply, project, stretch | recorded | 1.5 µA | 1.4 µA | 1.8 µA | schematic |
| power_down_between_rails, project | at most 1000 µA | 0.98 µA | 0.96 µA | 1.00 µA | schematic |
| power_down_into_vgate, project | at most 10 µA | 6.4 µA | 6.2 µA | 6.6 µA | schematic |
| vgate_loss_between_rails, project, stretch | recorded | 11,372 µA | 10,529 µA | 11,815 µA | schematic |
| vgate_loss_into_vgate, project, stretch | recorded | 300,729 µA | 270,349 µA | 332,226 µA | schematic |
| sense_conductance_32, reported |  | 5.000 mS | 4.512 mS | 5.641 mS | schematic |
| sense_conductance_63, reported |  | 9.844 mS | 8.882 mS | 11.11 mS | schematic |
| sense_code_share, project, worst code against k/63 of code 63 | ±1% | 7.4e-05 % | 4.6e-05 % | 1.0e-03 % | schematic |
| sense_code_share_crossings, project, vdd 1.71 and 1.89 V with 0 and 85 °C at each corner's process | ±1% | 1.5e-03 % | 1.8e-03 % | 1.0e-03 % | schematic |
| logic_bench, failed checks | 0 | 0 |  |  | Icarus |
| logic_reset, unknown outputs | 0 | 0 |  |  | Icarus |
| flow_violations | 0 | 0 |  |  | OpenROAD flow |
| flow_slack_slow | 0 ns | 0.59 ns |  |  | OpenROAD flow |
| flow_slack_fast | 0 ns | 0.20 ns |  |  | OpenROAD flow |

The drawn integrator (`signoff/integrator.toml`, same run) is clean in the kit's KLayout deck and in Magic's full
rules, meets licon.8 and licon.15 of the SKY130 periphery rules (poly and npc around a contact to poly), which
neither of those reports, in `tests/test_layout_rules.py`, matches its schematic in LVS, and has a phase margin at cint 0 of 89.7, 96.5 and 80.9 degrees at tt,
ss_cold and ff_hot on Magic's full extracted netlist; its area is 91,396 µm². The layout fault (one quad member's
gate on vref) fails LVS.

The sense conductance is trimmed at test through vref, so full scale and the SNR sine run with vref × G(63, tt) /
G(63, corner). Every code holds its share k/63 of code 63 within 0.002% at each corner and at each crossing of 1.71
and 1.89 V with 0 and 85 °C, because every bit is built from the same unit branch. The snr_stretch row (56 dB) is
missed at ss_cold (54.7 dB); it gates nothing. The base Cint unit is smaller than the bank units by the wiring that
it alone carries, so the extracted R2 × Cint at cint 0 is 0.1535 µs at tt (0.1872 µs at ss_cold, 0.1229 µs at
ff_hot, from the snr bench), on the schematic's 0.154 µs (snr bench at tt with `--schematic`, 2026-12-21). The
trimmed offsets lie within ±0.37 mV, half the largest trim step plus the trim sweep's agreement with the calibration
bench, in 83 of 90 samples. The project row `offset_trimmed_half_step` misses in 4 samples at tt and 3 at ff_hot
(worst -0.55 mV), after three recorded attempts (see `doc/failures.rst`). The trimmed offsets average -0.13 mV at
tt, -0.07 mV at ss_cold and -0.15 mV at ff_hot, a bias of about a quarter of a trim step that the next attempt must
find. The code-1 and code-2 pulses show no late event, and their slowest comparator decisions resolve 3.03 and 2.97
ns after the rising clock edge. The 250 µs low-code errors carry a numerical spread of a few tenths of a percent:
-0.07% at code 1 and -0.26% at code 2 in the run of commit df7c7e5, -0.27% and -0.01% in that of commit 5537947,
-0.29% and -0.08% in that of commit 6448943, and -0.29% and -0.09% here. The model's SNR at ff_hot moved from 61.8
dB in the run of commit 6448943 to 59.4 dB here, where G(63) at ff_hot rose by 0.6%. A single SNR figure at ff_hot
carries a spread of about 2 dB (`doc/simulation.rst`, Slope measurements). What is not built or not met yet is
listed in `signoff/pending`.

## Operating range and faults

The channel drives an electrode of 300 ohm to 1.8 kohm in series with a double layer of 1 to 10 µF. The host picks
cint and start from the datasheet's electrode table (also `doc/electrode_range.csv`), whose loop gains on the loop
model lie between 0.5 and 4/3, with R2 × Cint taken from a slow ramp. On the transistors the table's highest entries
at ff_hot run above 4/3. vgate must come up before or with the rails and go down after or with them, and no rail may
be above vgate. vdd may come and go in any order, but enable is the sequencer's reset and must stay low while vdd
comes up, rise only once vdd is within its range, and fall and rise again after a loss of vdd. With enable high
while vdd rises, the bias can stay off and the calibration fails. One fault at a time ends the pulse with the
electrode on rail0 and raises an output until the next pulse: `compliance` for the wind-up guard (an open
electrode), and `fault` for a sense clamp trip (a shorted lead), a loop swinging by three levels or more twice in a
row (a gain too high for the electrode), or a stopped clock, which the missing-clock detector catches within about
3.5 µs. The datasheet gives each case with its figures.

## Use

On a fresh machine with the tools below, from the repository's root:

| command | what it does |
|---|---|
| `make channel` | builds the sequencer and the layout, then runs the whole channel at the typical corner (calibration, the 1 mA, full-scale, code-1 and code-2 pulses, and the SNR model) and prints every figure |
| `make crossings` | each block's shortest bench, calibration and full scale at the four crossings of the corners' ranges, outside CI |
| `make trim-sweep` | every trim code in run mode on samples 1 to 4 at tt and ff_hot, against the code that the calibration bench's search chose on the same samples, outside CI |
| `make test` | the check that CI runs: pytest on the measurement code, the extraction reduction, the loop model and the integrator's contacts to poly (licon.8 and licon.15, in KLayout), including each deliberate slip of `tests/mutations/` applied to a copy, which must fail its tests, then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs `make` and `patch` from Debian if they are missing and the Python packages of
`requirements.txt` (numpy, scipy, pytest from PyPI), checks that the machine's tools are there, runs `make test`,
and prints `signoff/pending`.

## Sign-off

The project needs the machine's `signoff` command, which judges every row of the specification against the
benches at the typical, slow and fast corners, with a fixed-seed mismatch run for the offset rows. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed
in `signoff/pending`, which holds every row, block and planted fault that is not met or not built yet, with its
reason. There are two configurations. `signoff/pitch_ribbon.toml` (kind models) includes
`signoff/pitch_ribbon.limits.toml`, an unchanged copy of the specification's limits, and adds the cells, benches,
the project's own rows and the planted faults. Its integrator is the drawn one, through
`build/extracted/integrator_channel.spice`, which signoff matches against the schematic and against Magic's
capacitance. `signoff/integrator.toml` (kind analog) includes
`signoff/integrator.limits.toml` and judges the drawn integrator alone: DRC in the kit's KLayout deck and in
Magic, LVS, and the phase margin on the extracted netlist, with the bias and the quantizer as schematic parts of
the testbench.

Other tools used where they lie on the machine: ngspice 45 with d_cosim and Icarus Verilog, Yosys, OpenROAD and
the OpenROAD flow scripts, Magic, Netgen, KLayout with the klayout module of `$PYTHON_EXE`, and the sky130A PDK
under `$PDK_ROOT`.

## Blocks

| block | file | contents |
|---|---|---|
| sense_conductance | `cells/sense_conductance.spice` | six binary-weighted bits, bit k being 2^k copies of one 6.4 kohm unit branch, res_high_po in series with an nfet_01v8 switch in deep triode (1.5% of the branch) |
| sense_clamp | `cells/sense_clamp.spice` | 400 um nfet_01v8 shunt from sense to vss whose gate is driven by a pmos trigger powered from sense, biased by a replica one threshold below 0.65 vdd, with a 0.6 pF gate coupling for fast edges; trip output from a skewed inverter on sense |
| integrator | `cells/integrator.spice`, `layout/integrator.py` | R2 = 200 kohm, PMOS-input two-stage Miller amplifier, 16-unit Cint bank, five-bit trim DAC, hold and calibration switches, cmp output; drawn with a common-centroid input quad, a trim array and an interleaved Cint array |
| bias | `cells/bias.spice` | beta multiplier with start-up and power-down, 10 µA out at tt |
| quantizer | `cells/quantizer.spice` | 24-segment ladder, six StrongARM comparators with SR latches, vstart tap mux, clock buffer |
| rail_mux | `cells/rail_mux.spice` | ones-count decode, break-before-make, seven latch level shifters with a vgate-domain vdd detector that holds rail0 on and every other switch off while vdd is missing, seven g5v0d10v5 transmission gates |
| clock_monitor | `cells/clock_monitor.spice` | two RC timers (1.25 Mohm res_high_po into 1.6 pF MIM), one charging while clk is low and one while it is high, each read by a Schmitt trigger; lost rises when either trips |
| top level | `cells/pitch_ribbon.spice` | wires the blocks; the sequencer's model comes from the testbench |
| sequencer | `rtl/sequencer.sv` | power-up wait, SAR trim search with three cycles a decision, pulse latching and preset, wind-up guard (compliance), and three fault exits that end a pulse and raise fault: the clamp's trip through two flops, two alternating swings of the selected level by three levels or more, and lost, which resets the pulse state with no clock edge; code_q idles at 63 |

The integrator's layout is written by `make layout` to `build/gds/integrator.gds` (never committed), and
`make layout-picture` draws `doc/integrator_layout.png` from it. `make extraction` extracts it with Magic through
`signoff extract` and writes `build/extracted/integrator_channel.spice` with `layout/reduce_extraction.py`, the
netlist that every row of the channel configuration simulates. The datasheet is `doc/datasheet.rst`. The design
review is `doc/design_review.rst`, the design failures met on the way are in `doc/failures.rst`, and the runs at
the crossings of the corners' ranges are in `doc/crossings.rst`.

## Benches

| bench | kind | what it runs | CPU at tt | runs in a sign-off |
|---|---|---|---|---|
| sense | deck | the sense conductance at code 32 and code 63, and every code against its share of code 63 | 1 s | 15 (each corner, and each corner's process at the four crossings of 1.71 and 1.89 V with 0 and 85 °C) |
| sense_clamp | deck | rail 5 for one period at code 1 and the top rail into an open G, each through 1.8 kohm into 1 pF; a shorted lead (10 ohm) at code 63 on rail 5 from the start and on the top rail mid-pulse; code-1 steps; trip point, trip delay and thin-oxide voltages; leakage at 0.2, 0.65 and 0.8 V | 16 s | 3 |
| bias | deck | bias start-up from every node at 0 V, loaded by the integrator | 22 s | 6 (3 with the start-up fault) |
| integrator_ac | deck | loop gain by double injection at cint 0, at cint 15 and in hold, output loaded by the quantizer | 37 s | 6 (3 on the schematic, 3 on the extracted integrator) |
| quantizer_toggle | deck | comparator decisions with the input toggling 5 to 250 mV across thresholds 1, 2 and 6, and comparator 6 far below its threshold | 152 s | 3 |
| rail_mux | deck | switching time, dead time, gate energy, switch resistance, all 42 single-bit errors of t and power-up | 204 s | 3 |
| vdd_detector | deck | the vdd detector inside rail_mux, vdd ramped up and down with vgate at 4.75, 5 and 5.25 V | 30 s | 3 |
| mux_enable, mux_vgate_first, mux_vdd_first | deck and post | rail_mux, sense conductance and electrode with enable dropped on rail 6, vgate and rails before vdd then vdd lost, and vdd first | 50 s, 21 s and 14 s | 3 each |
| mux_power_down | deck and post | the same fixture mid-pulse on rail 3, the rails ramped down before vgate, then a second run with vgate ramped down under live rails | 25 s | 3 |
| clock_monitor | deck | the missing-clock detector with a 2 MHz clock stopped low for 8 µs and high for 7 µs, loaded by a buf_1 | 3 s nominal | 93 (30 samples and the nominal at each corner) |
| calibration | deck and post | one power-up: calibration, then slope offsets with the trim and with trim_hold; bias, integrator, sequencer, the idle quantizer's input side | 32 s nominal | 93 (30 samples and the nominal at each corner) |
| loop | command | block deck for the model's parameters, the whole channel at code 32 for 50 µs and then a pulse whose clock stops, the gate-level sequencer's power (tt only), the model | 25.5 min of wall time for the command, the gate-level deck running beside the channel deck | 3 |
| full_scale | deck and post | whole channel at code 63, vref trimmed as at test: 50 µs at 1.8 kohm, 50 µs at 300 ohm with cint 3 and start 2, 300 ohm at cint 0 until the swing count ends it, and a shorted lead (10 ohm, start 6) until the trip ends it | 29.0 min | 3 |
| code1, code2 | deck and post | whole channel, 250 µs at code 1 or code 2 | 47.9 min and 50.5 min | 1 each |
| code0 | deck and post | whole channel, a pulse requested at code 0 | 4.4 min | 1 |
| reconnect | deck and post | whole channel at code 1, the electrode opened and reconnected on rail 6 while the wind-up guard counts, then a second pulse opened until compliance | 10.6 min | 1 |
| snr | command | block deck at cint 0, then the 0 to 1.97 mA sine and the electrode table on the model | 153 s | 6 (3 with the Cint fault) |
| logic | command, no corners | self-checking sequencer bench and reset test in Icarus | seconds | 2 (1 with the SAR fault) |
| flow | command, no corners | stock OpenROAD flow on the sequencer, slow and fast Liberty with a 5% derate | 4.3 min of wall time on 2 cores | 1 |
| kickback | deck | two copies of bias, integrator and quantizer, one clocked and one idle, at each start level | 3.4 min | 0 (no row) |

The times are each run's wall time at tt in the sign-off run of commit 402dfce, read from the first and last files
of its run folder, on that run's idle family-23 guest, with one ngspice thread a run and up to eight runs side
by side on eight cores, so each is close to, and never below, that run's CPU time. On that guest a run's CPU time is
about 1.6 times its figure alone when eight runs share the machine (full_scale at tt: 18.5 CPU-minutes alone,
`signoff sim` on commit 511a057). The loop command runs two ngspice processes side by side at tt, so its CPU time is
larger than its wall time. The kickback figure is the single run outside the sign-off that gives the datasheet's
kickback figures (`signoff sim` at tt on 2026-12-21, on the schematic integrator). The largest shares of that run's 386.2
CPU-minutes are the two 250 µs pulses (98 minutes), the full-scale deck's four pulses at three corners (88), the
loop command at three corners (77) and the 93 calibration runs (53). ``benches/integrator_trim.sp``,
``benches/quantizer.sp``, ``benches/sequencer_cosim_check.sp`` and ``benches/kickback.sp`` are design benches that
no row uses, so `signoff run` does not run them, and ``benches/trim_sweep.sp`` runs only under `make trim-sweep`
(66.6 s a run at tt, `make trim-sweep` on commit 0282274).

The decks' simulator settings, with the reason for each and the before-and-after figures of every change made
for speed, are in `doc/simulation.rst`.

