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
     - power up and calibrate
   * - pulse
     - 1.8 V logic in
     - stimulate while high, once ready is high
   * - code[5:0]
     - 1.8 V logic in
     - current code, 31.25 µA a step at vref = 200 mV
   * - cint[3:0]
     - 1.8 V logic in
     - integrator capacitor, (1 + cint) × 0.65 pF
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

Operation
---------

Power-up and calibration
   enable raises bias_on. After 10 clock cycles for the bias, the sequencer raises cal. In calibration the
   integrator's amplifier runs open loop as a comparator, with its Miller capacitor lifted, Cint held and both
   inputs at vref, and a five-bit successive-approximation search sets the first-stage trim from the amplifier's
   decision, two cycles a bit. A half-step of trim is present only during the search, so the residual offset in
   run is centred within ±0.25 mV. ready rises at the 22nd clock edge after enable.

Pulse
   A rising edge of pulse, taken once ready is high, latches code, cint and start. For 8 cycles hold stays high,
   which presets the integrator output to vstart, half a threshold step below threshold start, and charges every
   Cint unit to it. Then hold falls and drive rises. At each rising clock edge six comparators sample the
   integrator output, and the rail multiplexer moves the electrode to the selected rail with break-before-make
   timing. When pulse falls, drive falls and hold rises at the next edge. While the code is 0 or ready is low, drive
   stays low and the multiplexer holds the electrode on rail0 through G.

Loop gain
   The change of the integrator output for one rail step, in threshold steps, is
   g = T × 0.75 V × (R1 / Rtot) / (R2 × Cint × ΔVth), with T = 500 ns, R1 = 1/G, Rtot = R1 + Rs + Ron and
   ΔVth = 0.15 V. The loop is stable for g below 2 and is best near 1. The recommended settings are cint 0 at code
   63, 1 at code 32, 11 at code 2 and 14 at code 1.

Wind-up guard
   If level 6 is selected for 32 cycles in a row, the electrode is open or out of compliance. The sequencer ends
   the pulse and raises compliance until the next pulse.

Test conditions
---------------

Unless a figure says otherwise, the electrode is 1.8 kohm in series with 1 µF, discharged at the start. Rails and
vgate are fed through 1 ohm with 100 nF at the pin, vref through 10 kohm with 100 pF at the pin, and clk and the
logic inputs through 100 ohm with 2 ns edges. vdd comes up first, then vgate and the rails, before enable. The
corners are tt (1.8 V, 37 °C, vtop 4.5 V, vgate 5.0 V), ss_cold (ss, 1.71 V, 0 °C, resistors and capacitors high,
vtop 4.275 V, vgate 4.75 V) and ff_hot (ff, 1.89 V, 85 °C, resistors and capacitors low, vtop 4.725 V,
vgate 5.25 V).

Characteristics
---------------

DATASHEET_TABLE

Sense conductance
-----------------

The sense conductance is not trimmed on chip. Its spread over the corners is trimmed at test through vref, outside
this IP. The conductance at code 32 and code 63, from the ``sense`` bench, is:

SENSE_TABLE

Plots
-----

.. image:: pulse_1ma.png

The first 12 µs of the 1 mA pulse at tt, schematic, from the ``loop`` bench. The dashed line is vref × G.

.. image:: sine_spectrum.png

The spectrum of the 0 to 1.97 mA sine on the loop model at nominal parameters. Only the bins up to 10 kHz (dashed)
count.
