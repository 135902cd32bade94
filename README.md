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

RESULTS_TABLE

## Use

On a fresh machine with the tools below, from the repository's root:

| command | what it does |
|---|---|
| `make channel` | builds the sequencer, then runs the whole channel at the typical corner (calibration, the 1 mA, full-scale, code-1 and code-2 pulses, and the SNR model) and prints every figure |
| `make test` | the check that CI runs: pytest on the measurement code and the loop model, then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs the Python packages of `requirements.txt` (numpy, scipy, pytest from PyPI), runs `make test`,
and prints `signoff/pending`.

## Sign-off

The project needs the machine's `signoff` command, which judges every row of the specification against the
benches at the typical, slow and fast corners, with a fixed-seed mismatch run for the offset rows. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed
in `signoff/pending`, which holds every row, block and planted fault that is not met or not built yet, with its
reason. The locked limits are `signoff/pitch_ribbon.limits.toml`, an unchanged copy of the specification's limits,
and `signoff/pitch_ribbon.toml` adds the cells, benches, the project's own rows and the planted faults.

Other tools used where they lie on the machine: ngspice 45 with d_cosim and Icarus Verilog, Yosys, OpenROAD and
the OpenROAD flow scripts, and the sky130A PDK under `$PDK_ROOT`.

## Blocks

| block | file | contents |
|---|---|---|
| sense_conductance | `cells/sense_conductance.spice` | six binary-weighted bits of 6.4 kohm unit branches, res_high_po with nfet_01v8 switches |
| integrator | `cells/integrator.spice` | R2 = 200 kohm, PMOS-input two-stage Miller amplifier, 16-unit Cint bank, five-bit trim DAC, hold and calibration switches, cmp output |
| bias | `cells/bias.spice` | beta multiplier with start-up and power-down, 10 µA out |
| quantizer | `cells/quantizer.spice` | 24-segment ladder, six StrongARM comparators with SR latches, vstart tap mux, clock buffer |
| rail_mux | `cells/rail_mux.spice` | bubble-safe decode, break-before-make, seven latch level shifters, seven g5v0d10v5 transmission gates |
| top level | `cells/pitch_ribbon.spice` | wires the blocks; the sequencer's model comes from the testbench |
| sequencer | `rtl/sequencer.sv` | power-up wait, SAR trim search, pulse latching and preset, wind-up guard |

The datasheet is `doc/datasheet.rst`. The design review is `doc/design_review.rst`, and the design failures met on
the way are in `doc/failures.rst`.

## Benches

| bench | kind | what it runs | CPU time at tt |
|---|---|---|---|
BENCH_TABLE
