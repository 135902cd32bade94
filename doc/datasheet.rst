pitch-ribbon datasheet
======================

pitch-ribbon is a current-controlled stimulation channel for one electrode pair. The electrode return flows to
ground through a programmable sense conductance G, and a first-order delta-sigma loop holds the average voltage
across G at vref, so the average electrode current is vref × G(code). The loop switches the electrode among seven
supply rails at 2 MHz. No current source stands in series with the electrode, so the only series losses are the
rail switch and the sense conductance.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - level
     - function
   * - vdd, vss
     - 1.8 V, 0 V
     - control supply and ground
   * - vgate
     - 5.0 V
     - level shifter and rail switch supply
   * - rail0 to rail6
     - k × 0.75 V
     - stimulation rails
   * - vref
     - 200 mV
     - current reference
   * - clk
     - 2 MHz
     - loop and sequencer clock
   * - enable
     - 1.8 V logic in
     - the sequencer's reset. Its rise powers up and calibrates the channel. It must stay low while vdd comes up
       and rise only once vdd is within its range, and after a loss of vdd it must fall and rise again
   * - pulse
     - 1.8 V logic in
     - stimulate while high, once ready is high
   * - code[5:0]
     - 1.8 V logic in
     - current code, 31.25 µA a step at vref = 200 mV
   * - cint[3:0]
     - 1.8 V logic in
     - integrator capacitor, a base unit plus cint bank units
   * - start[2:0]
     - 1.8 V logic in
     - threshold between the two rails that bracket the electrode voltage, ceil(V / 0.75 V), 1 to 6
   * - trim_hold
     - 1.8 V logic in
     - test mode that holds the trim at mid-scale
   * - stim, sense
     - analog
     - electrode drive and electrode return
   * - ready
     - 1.8 V logic out
     - calibration done
   * - compliance
     - 1.8 V logic out
     - the last pulse was ended by the wind-up guard
   * - fault
     - 1.8 V logic out
     - the last pulse was ended by a fault: a sense clamp trip, a swinging loop or a stopped clock

Operation
---------

Power-up and calibration
   enable is the sequencer's reset. It must stay low while vdd comes up and rise only once vdd is within its range,
   and after a loss of vdd it must fall and rise again. The bias's start-up acts on the rising edge of bias_on once
   vdd is up, so with enable high while vdd rises the bias can stay off and the calibration fails.

   enable raises bias_on. After 10 clock cycles for the bias, the sequencer raises cal. In calibration the
   integrator's amplifier runs open loop as a comparator, with its Miller capacitor lifted, Cint held and both
   inputs at vref (vsum is tied to vref by a switch), and a five-bit successive-approximation search sets the
   first-stage trim from the amplifier's decision, three cycles a bit, so that the first stage settles from the
   previous code before each decision. A trim code moves the offset by 0.47 to 0.66 mV over the corners and
   samples of the trim-code sweep. A half-step of trim is present only during the search, so that the residual
   offset in run is centred on zero. ready rises at the 27th clock edge after enable. Over 90 samples the trimmed
   offset lies within ±0.37 mV, half the largest step plus the sweep's agreement with the calibration bench, in 83,
   and it averages -0.07 to -0.15 mV over the corners, so the search still carries a bias of about a quarter
   step. The offsets in the table below are
   taken with the quantizer present on out and idle (its clock held low). The calibration bench holds the idle
   quantizer's ladder, start-level selector, input network and the six StrongARMs in their clock-low state, which
   is all of it that out and vstart reach while the clock is low. The quantizer's clock, as in a pulse, shifts the
   offset by the kickback given under Kickback.

Pulse
   A rising edge of pulse, taken once ready is high, latches code, cint and start. For 8 cycles hold stays high,
   which presets the integrator output to vstart, half a threshold step below threshold start, and charges every
   Cint unit to it. Then hold falls and drive rises. At each rising clock edge six comparators sample the
   integrator output, and the rail multiplexer moves the electrode to the selected rail with break-before-make
   timing. When pulse falls, drive falls and hold rises at the next edge. While the code is 0 or ready is low, drive
   stays low and the multiplexer holds the electrode on rail0 through G. When enable falls, drive falls at once and
   code_q returns to 63, so G can only grow while the electrode returns to rail0. code_q also idles at 63 after
   power-up, and keeps the latched code after a pulse.

Supplies
   vgate must come up before or with the rails and go down after or with them, and no rail may ever be above
   vgate. The n-wells of the rail switches sit on vgate, and a rail above vgate forward-biases them: with vgate
   ramped to 0 V in 1 µs mid-pulse on rail 3 and the rails up, 270 to 332 mA flows from rails 3 to 6 into the vgate
   pin and 10.5 to 11.8 mA between rails over the corners. In the required order, with the rails ramped to 0 V in
   1 µs mid-pulse on rail 3 and vgate after them, at most 1.0 µA flows between rails and at most 6.6 µA into the
   vgate pin, which is the multiplexer's own capacitance on vgate discharging through the pin during its 1 µs ramp
   (``mux_power_down`` bench, ``signoff sim`` at each corner). vdd may come up and go down in any order with
   respect to vgate and the rails, with enable low while it comes up (see Power-up and calibration). While vdd is
   low, a detector in the vgate domain holds
   rail0's switch on and every other rail switch off, so no current flows between rails and the electrode returns
   to rail0 within 0.5 µs of a vdd loss. The detector draws 2 µA from vgate. Its trip points, with vdd ramped at
   36 to 40 mV/µs and vgate at 4.75, 5 and 5.25 V (``vdd_detector`` bench, ``signoff sim`` on commit 7d49528),
   are:

   .. list-table::
      :header-rows: 1

      * - corner
        - switches released, vdd rising
        - switches forced, vdd falling
      * - tt
        - 1.43 to 1.50 V
        - 1.16 to 1.21 V
      * - ss_cold
        - 1.51 to 1.57 V
        - 1.23 to 1.28 V
      * - ff_hot
        - 1.36 to 1.44 V
        - 1.08 to 1.13 V

   The highest release point leaves 0.14 V below the 1.71 V floor of vdd.

Sense clamp
   A pmos trigger, powered from sense and biased by a replica one threshold below 0.65 vdd, drives the gate of a
   shunt to vss, and a 0.6 pF capacitor carries the start of a fast edge onto that gate ahead of the trigger. With
   the lead shorted (Rs 10 ohm) at code 63 the clamp holds the sense node at 1.40 V or below on rail 5 and at
   1.67 V or below on the top rail, with 0.3 ns rail edges through 42 ohm. With rail 5 selected at code 1 (a start
   of 6) or the top rail into an open G, each through 1.8 kohm, it holds the node below 1.36 V. The trip output
   comes from a skewed inverter on sense, and rises when sense passes 0.88 V, 1.04 V, 1.25 V at ss_cold, tt and ff_hot,
   within 0.58 ns of the crossing. The clamp draws at most 1.9e-03 % of the code-1 current from sense at 0.2 V
   and at the code-1 peak of 0.65 V, and 0.01 % at 0.8 V. These figures are from the ``sense_clamp`` bench,
   the sign-off run of commit 402dfce.

Loop gain
   The change of the integrator output for one rail step, in threshold steps, is
   g = T × 0.75 V × (R1 / Rtot) / (R2 × Cint × ΔVth), with T = 500 ns, R1 = 1/G, Rtot = R1 + Rs + Ron and
   ΔVth = 0.15 V. The loop is stable for g below 2 and is best near 1. Above 4/3 it can also settle into a steady
   swing between two levels three apart around its target (a loop of gain g can hold such a swing between levels d
   apart when 2(d - 1)/d < g < 2(d + 1)/d), which the swing flag ends as a fault. The host sets g by its choice of
   cint from the electrode table below.

Electrode range
   The channel supports an electrode of 300 ohm to 1.8 kohm in series (Rs) with a double layer of 1 to 10 µF. For
   each code and Rs the table gives the cint and the start to use, as cint / start. cint is the smallest whose
   loop gain at tt is at most 1.08, and start is ceil(V / 0.75 V) for the electrode voltage V = I (Rs + Ron + 1/G)
   that the code's current needs. The table is ``doc/electrode_range.csv``, which ``make electrode-range`` writes
   from the ``snr`` bench's block deck at tt (``signoff sim`` on commit b035862). The double layer does not enter
   the loop gain, so the entries hold for 1 to 10 µF.

   .. list-table::
      :header-rows: 1

      * - code
        - 300 ohm
        - 400 ohm
        - 500 ohm
        - 650 ohm
        - 800 ohm
        - 1000 ohm
        - 1200 ohm
        - 1500 ohm
        - 1800 ohm
      * - 1
        - 14 / 1
        - 14 / 1
        - 14 / 1
        - 13 / 1
        - 13 / 1
        - 13 / 1
        - 12 / 1
        - 12 / 1
        - 11 / 1
      * - 2
        - 13 / 1
        - 13 / 1
        - 13 / 1
        - 12 / 1
        - 12 / 1
        - 11 / 1
        - 11 / 1
        - 10 / 1
        - 9 / 1
      * - 4
        - 12 / 1
        - 12 / 1
        - 11 / 1
        - 10 / 1
        - 10 / 1
        - 9 / 1
        - 8 / 1
        - 7 / 1
        - 7 / 1
      * - 8
        - 10 / 1
        - 9 / 1
        - 9 / 1
        - 8 / 1
        - 7 / 1
        - 6 / 1
        - 6 / 1
        - 5 / 1
        - 4 / 1
      * - 16
        - 8 / 1
        - 7 / 1
        - 6 / 1
        - 5 / 1
        - 4 / 1
        - 4 / 1
        - 3 / 2
        - 3 / 2
        - 2 / 2
      * - 32
        - 5 / 1
        - 4 / 1
        - 4 / 1
        - 3 / 2
        - 2 / 2
        - 2 / 2
        - 2 / 2
        - 1 / 3
        - 1 / 3
      * - 48
        - 4 / 1
        - 3 / 2
        - 3 / 2
        - 2 / 2
        - 2 / 2
        - 1 / 3
        - 1 / 3
        - 1 / 4
        - 1 / 4
      * - 63
        - 3 / 2
        - 2 / 2
        - 2 / 2
        - 1 / 3
        - 1 / 3
        - 1 / 4
        - 1 / 4
        - 0 / 5
        - 0 / 6

   Over the table, at both ends of the double layer's range, the loop model gives a loop gain of 0.56 to 1.07 at tt,
   0.52 to 0.97 at ss_cold and 0.62 to 1.31 at ff_hot. The model takes R2 × Cint from a slow ramp of out at cint 0 and
   scales Cint as (1 + cint) times that value. On the transistors a 2 MHz cycle integrates less than the slow-ramp R2
   × Cint gives, and the drawn base unit with its wiring is larger than a bank unit, so the gains differ from the
   model's. The table's highest entries at ff_hot run above 4/3 in a whole-channel transient, where a steady
   three-level swing becomes possible, and with R2 × Cint taken at the clock rate the 1.8 kohm entries with cint 1
   fall below 0.5 at ss_cold. The whole-channel runs on the table's entries (code 32 at 1.8 kohm with cint 1, and code
   63 at 300 ohm with cint 3) hold their current at each corner, and no swing fault has been seen in them. The cint
   steps are too coarse for the narrower model window of 0.67 to 1.25 at all three corners together, because going
   from cint 0 to cint 1 nearly doubles Cint. Over every start from 1 to 6, with vref constant, a raised cosine from 0
   to 2 vref or a staircase of 16 steps, no entry swings by three levels or more twice in a row, and the sense node
   stays below 0.75 V at the start of a cycle with the table's own start. These are model figures from the ``snr``
   bench of the sign-off run of commit 402dfce.

   At the low end, 300 ohm at full scale with cint 3 and start 2, the current on transistors is within
   ±0.37 % of vref × G over 100 cycles, the sense node peaks at 0.35 V at most, and the clamp does not trip
   (``full_scale`` bench, the sign-off run of commit 2bdce75).

Faults
   One fault at a time ends the pulse, leaves the electrode on rail0 through G, and raises fault or compliance,
   which stays high until the next pulse starts. A trip or a swing while the channel idles has no effect.

   .. list-table::
      :header-rows: 1

      * - fault
        - detected by
        - what the channel does
      * - lead shorted, or a high rail selected into a small G
        - the sense clamp's trip, through two flip-flops
        - the clamp holds sense at 1.8 V or below, and the sequencer ends the pulse at the third clock edge after
          trip rises and raises fault
      * - loop gain too high for the electrode (Rs below the table's entry for the cint)
        - two changes of the selected level by three levels or more in a row, alternating in sign
        - ends the pulse at the next edge and raises fault
      * - electrode open or out of compliance
        - level 6 selected for 32 cycles in a row (wind-up guard)
        - ends the pulse and raises compliance
      * - clock stopped, low or high
        - the missing-clock detector's lost, 1.7 to 3.5 µs after the last edge
        - lost resets the pulse state with no clock edge, so drive falls, the electrode returns to rail0 and fault
          rises; a pulse still high when the clock returns does not restart, and pulse must fall and rise again
      * - vdd lost
        - the vdd detector in the vgate domain
        - holds rail0's switch on and every other rail switch off, see Supplies
      * - vgate lost with the rails up
        - nothing
        - not survived; the supply order under Supplies rules it out

   With the lead shorted (10 ohm) at full scale, cint 0 and start 6, the sense node peaks at 1.32 V to 1.38 V and the
   pulse ends after 3 driven cycles with fault. At 300 ohm with cint 0 (loop gain 3.4 to 4.2) the
   levels run 1, 2, 0, 3, 0, and the swing count ends the pulse after 5 to 6 driven cycles with fault. With
   the clock stopped low mid-pulse at code 32 and the pulse falling 1 µs later, stim is back on rail0
   1.82 µs to 2.94 µs after the last clock edge, and 0.92 nC to 1.95 nC flows after the pulse falls, against
   4.75 nC to 5.75 nC in it (``full_scale`` and ``loop`` benches, the sign-off run of commit 402dfce). An electrode reconnected on rail 6 at
   code 1 while the wind-up guard counts lifts sense to 1.33 V, the clamp trips, and the pulse ends after
   3 cycles with fault (``reconnect`` bench at tt).

Missing clock
   A detector on clk raises lost once the clock has stayed low or high for too long. Each level has its own timer,
   a poly resistor charging a MIM capacitor while the clock stays at that level, and the other level empties it,
   so a running 2 MHz clock keeps both ramps below 0.3 V against a Schmitt trigger that trips near two thirds of
   vdd. lost falls within 8 ns of the first edge of a clock that restarts. With the detector loaded by one
   sky130_fd_sc_hd__buf_1 and 20 fF (``clock_monitor`` bench, ``signoff sim`` at each corner with 30 fixed-seed
   mismatch samples), the longer of the two times from the last clock edge, clock stopped low or high, to lost
   rising is:

   .. list-table::
      :header-rows: 1

      * - corner
        - nominal
        - 30 samples
      * - tt
        - 2.29 µs
        - 2.14 to 2.64 µs
      * - ss_cold
        - 2.93 µs
        - 2.72 to 3.47 µs
      * - ff_hot
        - 1.81 µs
        - 1.70 to 2.08 µs

   The detector draws 1.4 to 1.8 µA from vdd with the clock running.

Test conditions
---------------

Unless a figure says otherwise, the electrode is 1.8 kohm in series with 1 µF, discharged at the start. Rails and
vgate are fed through 1 ohm with 100 nF at the pin, vref through 10 kohm with 100 pF at the pin, and clk and the
logic inputs through 100 ohm with 2 ns edges. Unless a bench tests the supply order, vdd reaches its level at 1 µs, when enable rises, and vgate and the rails
ramp from 1 to 2 µs, inside the sequencer's bias wait before calibration. The
corners are tt (1.8 V, 37 °C, vtop 4.5 V, vgate 5.0 V), ss_cold (ss, 1.71 V, 0 °C, resistors and capacitors high,
vtop 4.275 V, vgate 4.75 V) and ff_hot (ff, 1.89 V, 85 °C, resistors and capacitors low, vtop 4.725 V,
vgate 5.25 V).

Characteristics
---------------

The figures below are from the sign-off run of commit 2bdce75. All are
transistor-level simulations unless the note says model. The integrator is its drawn layout, from Magic's
extraction with parallel fingers merged and wiring under 0.5 fF left out, and the other blocks are their
schematic netlists. Offsets are the range over 30 fixed-seed mismatch samples at each corner.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - note
   * - current error, code 32, 100 cycles
     - -0.30 %
     - -0.35 %
     - -0.43 %
     - against vref × G(32) measured in the same run
   * - current error, code 63, 100 cycles
     - -0.14 %
     - -0.22 %
     - -0.10 %
     - vref trimmed as at test, so 1.97 mA at every corner
   * - current error, code 1, 500 cycles
     - -0.29 %
     - 
     - 
     - 
   * - current error, code 2, 500 cycles
     - -0.09 %
     - 
     - 
     - stretch limit ±0.5%
   * - offset after calibration
     - -0.49 mV to 0.15 mV
     - -0.33 mV to 0.20 mV
     - -0.55 mV to 0.26 mV
     - 30 fixed-seed mismatch samples, quantizer present and idle
   * - offset with the trim at mid-scale
     - -3.98 mV to 2.72 mV
     - -3.96 mV to 2.75 mV
     - -4.07 mV to 2.69 mV
     - 30 samples
   * - enable to ready
     - 13.25 µs
     - 13.25 µs
     - 13.25 µs
     - bias start-up included
   * - bias start-up
     - 0.44 µs
     - 0.63 µs
     - 0.28 µs
     - to within 5% of its own final current
   * - integrator phase margin, cint 0
     - 90.0°
     - 96.8°
     - 81.1°
     - loaded by the quantizer
   * - integrator phase margin, cint 15
     - 74.5°
     - 82.6°
     - 63.1°
     - 
   * - hold follower phase margin
     - 70.3°
     - 73.7°
     - 71.6°
     - all 16 Cint units on vsum
   * - efficiency, 50 µs pulse at code 32
     - 87.32 %
     - 86.22 %
     - 88.50 %
     - load energy over rail and vgate energy
   * - 1.8 V domain power during the pulse
     - 0.156 mW
     - 
     - 
     - includes the gate-level sequencer
   * - SNR, 0 to 1.97 mA sine, 10 kHz band
     - 57.3 dB
     - 54.7 dB
     - 59.4 dB
     - model, quantization noise only
   * - SNR with vref at 200 mV
     - 57.2 dB
     - 56.8 dB
     - 60.5 dB
     - model, full scale follows G at the corner
   * - loop gain at code 63, cint 0
     - 0.865
     - 0.805
     - 0.955
     - model, R2 × Cint from a slow ramp in the block deck
   * - model against transistors, code 32
     - 0.18 %
     - -0.11 %
     - 0.16 %
     - average current
   * - rail switching time
     - 9.9 ns
     - 11.9 ns
     - 7.9 ns
     - t change to stim within 10%
   * - break-before-make dead time, shortest
     - 7.2 ns
     - 9.0 ns
     - 5.2 ns
     - 
   * - break-before-make dead time, longest
     - 7.5 ns
     - 9.6 ns
     - 5.7 ns
     - 
   * - sense peak, rail 5 at code 1 or top rail into open G
     - 1.34 V
     - 1.31 V
     - 1.35 V
     - sense clamp
   * - sense peak over the 1 mA pulse
     - 0.22 V
     - 0.23 V
     - 0.21 V
     - pulse end included
   * - slowest comparator decision, code-1 pulse
     - 3.0 ns
     - 
     - 
     - rising clock edge to the StrongARM's outputs half of vdd apart, 500 cycles
   * - slowest comparator decision, code-2 pulse
     - 3.0 ns
     - 
     - 
     - 
   * - current error, code 63 at 300 ohm, cint 3, 100 cycles
     - -0.37 %
     - -0.23 %
     - -0.10 %
     - the electrode table's low end, vref trimmed as at test
   * - sense peak, lead shorted at code 63
     - 1.35 V
     - 1.32 V
     - 1.38 V
     - 10 ohm, cint 0, start 6; the trip ends the pulse
   * - stopped clock, last edge to rail0
     - 2.30 µs
     - 2.94 µs
     - 1.82 µs
     - clock stopped low mid-pulse at code 32

The 250 µs code-1 and code-2 pulses run at tt only. The sense node stays under 0.58 V in them, and under
0.35 V in the 50 µs pulses at code 32 and at 300 ohm. With the electrode left open, the guard raises
compliance and drops drive 23.90 µs after the opening (``reconnect`` bench at tt). All rows of the channel
and their corners are in the README.

Sense conductance
-----------------

Bit k of the sense conductance is 2^k copies of one 6.4 kohm unit branch, a res_high_po resistor in series with
an nfet_01v8 switch whose triode resistance is 1.5% of the branch. Every branch carries the same share of switch
resistance, so each code holds its share k/63 of code 63 as process, supply and temperature move the switch against
the poly. The conductance is not trimmed on chip. Its spread over the corners is trimmed at test through vref,
outside this IP, with one gain for the part. From the ``sense`` bench of the sign-off run of commit 402dfce,
with 0.2 V across G and the code bits at vdd:

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
   * - G at code 32
     - 5.000 mS
     - 4.512 mS
     - 5.641 mS
   * - G at code 63
     - 9.844 mS
     - 8.882 mS
     - 11.11 mS
   * - worst code 1 to 62 against k/63 of code 63
     - 7.4e-05 %
     - 4.6e-05 %
     - 1.0e-03 %

At each corner's process and passives, with vdd at 1.71 and 1.89 V and the temperature at 0 and 85 °C, the worst
code is within 0.0018 % of its share.

Kickback
--------

The offset rows are taken with the quantizer present and idle. Clocked, as in a pulse, its comparators kick back
onto out, and the ``kickback`` bench gives the shift of the run offset at each start level from two copies of
bias, integrator and quantizer, one clocked and one idle, with the trim at mid-scale. The figures are from one run
at tt (``signoff sim signoff/pitch_ribbon.toml kickback --corner tt``, 2026-12-21, schematic, before the Miller
switch became a low-vt device). The loop model takes its offset from a block deck whose quantizer is clocked at
the start level of the bench, so the kickback is in the model's offset.

.. list-table::
   :header-rows: 1

   * - start level
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - offset shift
     - 0.074 mV
     - 0.043 mV
     - 0.031 mV
     - -0.005 mV
     - -0.009 mV
     - -0.012 mV

R2 × Cint in this deck is taken from the idle copy's two slopes while vref and vsum still settle from the preset,
so the shifts carry an error of up to about a factor of two. They stay under 0.1 mV at every start level.

Layout
------

.. image:: integrator_layout.png

The integrator is drawn by ``layout/integrator.py`` with klayout.db, 242.5 × 376.9 µm. From the bottom up it holds
R2's eight segments with xrz and xrg and a dummy bar at each end, the 16 Cint units as a 4 × 4 MIM array in which
banks 1 to 3 are centred on the array and the base unit and bank 0 face each other across its centre, Cc on its
own plate, the NMOS and PMOS rows, one row that holds the trim steering, the first-stage load and the calibration
stage beside the input quad, the input pair as a common-centroid cross quad with dummies in its own n-well tied
to tail, and the trim array of 8 × 8 positions with the 31 reference units and the 33 trim units on a
checkerboard and dummies at the row ends. Each R2 bar has the kit's contact heads: the contact abuts the resistor
body and stops 0.08 µm short of the poly's end, inside an npc that encloses it by 0.175 µm. The block is clean in
the kit's KLayout deck and in Magic's full rules, meets licon.8 and licon.15 of the SKY130 periphery rules (poly and
npc around a contact to poly), which neither of those reports, in ``tests/test_layout_rules.py``, and matches its
schematic in LVS (196 devices). Antenna rules are not run. The picture is drawn by
``layout/picture.py`` (``make layout-picture``).

Plots
-----

.. image:: pulse_1ma.png

The first 12 µs of the 1 mA pulse at tt, schematic, from the ``loop`` bench of the sign-off run of commit 832626b
(the earlier design, before this landing's changes; the plot was not redrawn). The dashed line
is vref × G. The plots are written by ``doc/plots.py``.

.. image:: sine_spectrum.png

The spectrum of the 0 to 1.97 mA sine on the loop model at nominal parameters. Only the bins up to 10 kHz (dashed)
count.
