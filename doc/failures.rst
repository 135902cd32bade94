Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the bench and corner that showed them.

Integrator and bias
-------------------

Loop gain read from a closed loop
   Driving vref with the loop closed gave a phase margin 10 degrees above a reference taken with the loop cut.
   A 0.9 kohm gate resistor (``xrg``) was added between the summing node and the input-pair gates, and
   ``integrator_ac`` injects across it by Middlebrook's double injection, which agrees with the cut loop within
   1 degree.

Trim steering at ss_cold
   NMOS steering switches at the first-stage load node (0.82 V) were nearly off at 1.71 V and loaded the node,
   so the open-loop gain fell to 59 dB. They were replaced by PMOS devices, which act as cascodes.

Mid-supply Cint switches
   Transmission gates in series with up to 5 pF of Cint barely conducted near 1.0 to 1.2 V at ss_cold, and the
   phase margin at cint 15 fell to 5.6 degrees. Every Cint switch now sits on the summing-node side at 0.2 V as
   an NMOS switch, and the output reaches the bank through grounded-gate cascode switches.

Floating Cint plates in calibration
   With the output swinging from rail to rail in calibration, floating plates were pulled below ground and
   dragged the summing node by 70 mV. The output is now held at vstart in calibration, and the decision comes
   from a separate comparator stage that is off outside calibration.

vref disturbed in hold
   Shorting the summing node to vref in hold sent the preset current into the vref pin, a 60 mV dip through the
   bench's 10 kohm. The second stage now holds the summing node as a follower.

Slow calibration decisions
   With the output device's gate on the first-stage output, a decision took 550 to 630 ns against a 500 ns
   period. Switch ``xg2`` lifts that gate in calibration.

Trim search one code from its best
   In the sign-off run of commit 2cad407 the trimmed offsets spread with a sigma of 0.28 mV at tt, against 0.14 mV
   for an error spread evenly over one trim step. A sweep of all 32 trim codes in run mode (``make trim-sweep``,
   samples 1 to 4 at tt and at ff_hot, commit 35997fc) gave a trim step of 0.50 to 0.57 mV at tt and 0.60 to
   0.66 mV at ff_hot. The search stopped one code short of the best code in 3 of the 4 samples at tt, each time on
   the side of mid-scale (sample 2 at code 15 and -0.37 mV, where code 14 gives +0.19 mV), and chose the best code
   in all 4 at ff_hot. In calibration n1 swings up to 0.5 V away from the decide stage's trip level, and the small
   current that a code near the best one leaves takes microseconds to pull it back, so a decision two cycles after
   a change can still follow the one before. Each decision now gets three cycles, and calibration takes 13.25 us
   from enable instead of 10.75 us.

   With ``xtie`` in the netlist every sample draws a different mismatch. On the new samples 1 to 4 the calibration
   bench with two cycles a decision left two samples at tt one code nearer mid-scale, at +0.38 and -0.57 mV. With
   three cycles the sweep (commit 0282274) finds the search on the best code in 6 of the 8 and on a neighbour in the
   other 2, whose offsets are larger by 0.007 and 0.035 mV. Over 30 samples (calibration bench, commit 9209a62) the
   trimmed sigma is 0.167 mV at tt, 0.202 mV at ff_hot and 0.168 mV at ss_cold, and the worst offsets are -0.519,
   -0.514 and -0.348 mV.

   Some samples are still one code out and miss the half-step row (0.37 mV): 2 at tt and 4 at ff_hot. In sample 26
   at tt, n1 was still rising from code 20's level at code 22 and crossed the trip level at the decision edge. Four
   cycles a decision left 1 at tt (-0.434 mV) and 2 at ff_hot (-0.421 mV), with calibration at 15.75 us, which puts
   ready after the pulse of every whole-channel deck. Dropping cal for the first cycle after each decision, so that
   n1 restarts from the run level, left none at tt but 11 at ff_hot, where the trimmed offsets moved by +0.24 mV on
   average. Sample 18 at tt stays at code 12 (-0.43 mV) against code 11 (+0.06 mV, the sweep deck run by hand
   with its seed, 2026-12-21) with three and with four cycles, so settling is not the whole cause there. The design keeps three cycles and the row stays open.

Ringing summing node in calibration
   At the crossing of ff, 85 C and 1.71 V with rails low, the schematic trimmed to 0.665 mV against 0.071 mV
   untrimmed (calibration bench, nominal). In calibration vsum floated on r2, 200 kohm to vref, and closed a
   10 MHz loop through the quad's gate capacitance and the decide stage's kick on ibias, which rang into a wrong
   first decision. A minimum nfet (``xtie``) now ties vsum to vref while cal is high. At that crossing it alone
   brings the trimmed offset to 0.072 mV with two cycles a decision, as do three cycles a decision alone. The drawn
   integrator does not ring there, and ``xtie`` changes no search in the 8 samples above.

Trim step too large
   The first trim DAC gave 1.78 mV and then 1.04 mV a step against 0.5 mV, because the input pair gives only
   103 uS a side and the narrow reference PMOS carried 0.79 uA. The reference diode is now 31 unit widths,
   which gives 26 nA units and 0.52 mV a step at tt.

Phase margin with the quantizer's input filters
   Once the quantizer gained its input filters (about 3 pF on out), the margin fell to 48 and 35 degrees at
   ff_hot. Cc was raised to 2.5 pF and Rz to 12 kohm.

Bias model check at ss
   A pfet_01v8 of w = 0.42 and l = 20 hit a fatal model-parameter check at ss. Its length is now 15 um.

Bias bench passed a dead bias
   A 5% band around zero current reported a start-up of 0.16 us for a bias that never started. The bench now
   reports the whole window when the final current is below 1 uA.

Miller switch at ss with a low supply
   At ss, 0 °C and 1.71 V with resistors low, a crossing of the corners' ranges, the bias rose to 12.2 uA and n1 to
   0.88 V, where the Miller switch xlift, a standard nfet_01v8 with 1.71 V on its gate, was nearly off. The hold
   follower's margin fell to 20.3 degrees. xlift is now an nfet_01v8_lvt, and the margin there is 58.4 degrees.

Whole channel
-------------

A StrongARM flipped during the rail change
   With the new sense clamp on the channel, ngspice took steps of about 3 ns across the rail multiplexer's
   transition, 10 to 12 ns after a rising edge, and Newton left comparator 5's StrongARM, decided and latched with
   the clock still high, in its other state. The level read 2, 5, 1 at 36.25 to 37.25 us in the 1 mA pulse at tt,
   and the swing flag ended the pulse as a fault (``loop`` at tt; with other saved vectors the same jump came at
   42.75 us). The fixture now has breakpoints every 1 ns from 5.5 to 16.5 ns after each rising edge.

Time reversal when the clock stops
   In the loop deck's stopped-clock pulse, lost rises between clock edges, the analog solver rejected a step after
   Icarus had taken the event, and ngspice stopped with "time reversal in Icarus Shim VPI" at 82.79 us (``loop`` at
   tt). Running the part after the clock stops at XSPICE's own trtol of 1, as the calibration deck does, cleared tt
   but not ss_cold and ff_hot (83.36 us, sign-off run of commit 59e9c10). The deck now also has breakpoints every
   0.5 ns from 1.4 us after the last edge, over the corners' range of lost, and ends at 85 us.

Rail events counted under a shorted lead
   With the lead shorted, tens of milliamperes flow through the rail switch, stim sits far from its rail, and the
   voltage-based rail index read a rail change 1 us after a clock edge as a late event (``full_scale`` at tt). The
   full-scale deck counts comparator and rail events over its two measured pulses, before the fault pulses, and
   takes the sense peak over the whole record.

Whole-channel transient over its time limit
   The first run of ``loop`` at tt was stopped by signoff after 30 minutes. ngspice lowers trtol to 1 for every
   node as soon as an XSPICE device (here the co-simulated sequencer) is present, the default sparse solver
   spent 3 ms a factorization on 4,900 equations, and a 2 ns print step capped the time step. The decks now set
   ``xtrtol=7`` (the analog default), use KLU and a 20 ns print step. The 8 us profile went from 188 s to 49 s,
   and the whole ``loop`` deck at tt takes 7.3 minutes.

Latch flips at the quantizer clock's falling edge
   At xtrtol 7 ngspice crossed the clock's falling edge in two steps of about 0.5 ns, in which the StrongARM's
   outputs, the two inverters and the NAND latch all moved, and Newton left the latch in its other state: one
   event in 71 cycles of the 1 mA pulse at tt, which put stim on rail 6 for half a period, and five with bypass and
   a 100 ns maximum step. The channel fixture now carries a 0 V source whose breakpoints fall every 0.5 ns over the
   first 2.5 ns of each clock edge. With it the 1 mA deck shows no event in 100 cycles (0.1 and 0.25 ns grids gave
   the same, at more CPU), and bypass still made the rail jump by 6 levels, so it stays off. A PWL source's repeat
   time must equal one of its own time points exactly, as written, or ngspice ignores the repeat.

Breakpoints lost by a repeating PWL source
   The breakpoints at the clock edges first came from one PWL source with a repeat. ngspice dropped its corners
   in some periods and crossed the rising edge in one step of 1.09 to 1.53 ns (10 of 109 rising edges of a code-1
   record at tt, run by hand from the sign-off deck on 2026-12-21, had a step above 0.55 ns). The first
   reconnection run showed it: with the electrode open, out sat within 2 mV of vdd and comparator 6 still decided
   low in 4 of 39 cycles, so the wind-up guard never counted to 32 and compliance never rose. A quantizer deck
   written for this check (not kept), with the channel's settings and its input at 1.7999 V, gave 8 wrong
   decisions in 47 cycles, each at an edge with a 1.09 ns step, and none with trtol 1 or with the breakpoints
   taken from three pulse sources (largest step in the edge windows 0.225 ns, 20% more time points). The channel
   fixture now uses the pulse sources. The reconnection run at tt then shows compliance 24.4 us after the second
   opening, and the sign-off run of commit 0158573 shows no rail excursion at a rising edge in any whole-channel
   pulse at any corner, where the run of commit a494968 had 6 in the 1 mA pulse at tt.

A late event after a shorter lead-in
   Moving enable to 2 us and the pulse to 13 us in every whole-channel deck, 3 us less idle time before the pulse,
   gave one late event in the reconnection run at tt (``signoff sim signoff/pitch_ribbon.toml reconnect --corner
   tt``, 2026-12-21). 112 ns after a rising clock edge, with the electrode open and the clock steady, comparator 1's
   output read 0 and stim read 1.50 V (rail 2) at a single time point reached in a 36 ns step, and both were back
   at the next point 22 ns later. The full-scale and code-0 decks gave no event with the same change (full-scale
   error -0.1833% against -0.1901%), and the reconnection deck gave none with a 25 or 50 ns maximum step. The change
   saved about 4% of a whole-channel deck and was dropped. The run shows that Newton can still leave a latch in its
   other state at one time point away from the clock edges, where the breakpoints do not reach, so it is listed.

Comparator 1 decided at the falling edge
   In the sign-off runs of commits ef5c710 and df7c7e5, t0 set 249.4 to 249.5 ns after a rising clock edge in 3
   cycles of the 250 us code-1 pulse and 1 of the code-2 pulse at tt, and stim then stayed on rail 1 for the low
   half period. The StrongARMs' own outputs show the cause (code-1 deck cut to 140 us, tt, run by hand on
   2026-12-21). Comparator 1 resolves 2.1 to 3.1 ns after clk crosses mid-supply and the other five 0.6 to 1.6 ns
   after it, while the fixture's breakpoints ended 1.5 ns after it. In each late cycle comparator 1's outputs were
   within 0.4 mV of each other when the window ended. As the steps grew back towards 100 ns, at which the
   trapezoidal rule no longer grows the latch's unstable mode, they stayed within 0.16 V, and they parted only when
   the falling edge's breakpoints came. The breakpoints at each rising edge now run every 0.5 ns until 5 ns after
   its start, 4 ns after mid-supply. The last corner of the old window was a pair 1 ps apart, and since the step
   after a corner is cut to a tenth of the gap to the next one, that pair cost about 12 steps a cycle. It is gone.
   On the whole records at tt, with the decks of commit 1eefbcb run side by side with the same decks on the fixture
   before it, the largest resolve time went from 249.2 to 2.93 ns at code 1 and from 249.3 to 2.96 ns at code 2, and
   the late events from 3 to 0 and from 1 to 0, for 5.2% and 5.6% more time points and 3.5% and 7.2% more CPU.
   Corners 0.75 ns apart to 4.75 ns (commit 5be0558) also gave no late event, with 3.27 and 3.36 ns and no more time
   points than before, but not less CPU (3.4% and 11.4% more), and in the full-scale pulse at tt a latch of
   comparator 3 flipped 13 ns after the edge of 36.75 us, in a 1.4 ns step, with a rail excursion at that edge. The
   records before the change held more slow decisions than the late-event count shows. At code 2 comparator 1 also
   decided at the falling edge at 227.25 and 262.25 us, where t0 stayed low and so made no late change, and at code
   1 it resolved 46 ns after the edge at 253.25 us, inside the 100 ns that the count allows.

op before tran stops the co-simulation
   Trimming vref at test needs G(63) at the corner before the pulse. An op before tran left the co-simulated
   sequencer without a start: bias_on never rose. The full-scale deck instead runs 10 ns of tran, reads the twin
   conductance, alters vref and resumes.

Time reversal in the co-simulation at ss_cold
   With ``xtrtol=7`` in the calibration deck, 16 of the 30 samples at ss_cold stopped with "time reversal in Icarus
   Shim VPI" at clock edges, where the analog solver stepped back behind an event that Icarus had already taken.
   The calibration deck keeps ngspice's XSPICE trtol of 1, with which the 90 samples ran clean.

Calibration bench too slow for 90 samples
   With the quantizer clocked, one calibration run took 2.9 minutes at tt, about 260 CPU-minutes for the offset
   rows. The quantizer's clock is held low in this bench, where it only loads out and supplies vstart. The bench
   now also calibrates once and measures both offsets in one pulse, raising trim_hold inside it, with 0.6 us slope
   windows. A run went from 0.73 to 1.0 CPU-minutes to 0.44 to 0.63 at tt, and no offset of the 90 samples moved by
   more than 0.01 mV.

Maximum step in the calibration deck
   An explicit maximum step of 50, 100 or 250 ns in the calibration deck moved the trimmed offset of sample 3 at
   ff_hot from -0.131 to +0.460 mV, a SAR decision taken the other way. The deck keeps the 20 ns print step as its
   maximum step.

trim_hold inside the pulse
   The trim_hold source of the shared input file can only fall, so the calibration deck drives the sequencer's
   trim_hold from a source of its own (node trim_hold_late) and leaves the shared one unconnected.

Kickback deck read the settling of vref as offset
   The first kickback deck released hold 1 to 3 us after each preset and took the offset of each copy from the
   zero of its slopes. Both copies read -2.5 to -6.1 mV at tt, because vref was still recovering through its
   10 kohm from the hold phase (1.8 mV high, decaying over a microsecond) and vsum was still settling. The deck now
   takes the difference of the two copies' slopes, in which that settling cancels, and turns it into an input
   voltage with R2 x Cint from the idle copy.

Kickback figure of the earlier calibration runs
   A calibration run with the quantizer clocked at start 6 had given a run-mode offset 0.24 mV away from the
   idle-quantizer run at tt. The clocked run also made its own trim search, so that difference holds a possible
   change of trim code as well as the kickback. The two-copy kickback deck, with the trim fixed at mid-scale,
   gives -0.01 mV at start 6 and at most 0.07 mV at any start level (``kickback`` at tt).

Thresholds read before the bias was up
   The model's block deck first read the vstart taps while the integrator was unbiased and in hold, which loaded
   the ladder and gave a first threshold of 0.564 V. The taps are now read after enable, giving 0.599 V.

Layout
------

Wire loads in the drawn block's schematic
   The integrator's schematic carried five ideal wire-load capacitors, which LVS refuses as elements that cannot be
   drawn. They were removed once the block was drawn, and the extracted netlist carries the wiring.

Long n1 and nd in the first layout
   The first layout placed the trim steering in the trim array, so n1 and nd ran the length of the block and
   carried 136 and 130 fF against the 10 fF estimated. On the extracted netlist the calibration's first decision
   at 0.25 mV overdrive did not settle in two cycles, and the nominal trimmed offset read 0.57 mV at tt against
   0.07 mV on the schematic. The steering, the first-stage load, xg2, xlift and xkdrv now share one row beside the
   quad, n1 and nd carry 25 and 34 fF, and the nominal trimmed offset on the extracted netlist is 0.068 mV.

Magic's extraction too slow for the channel
   Magic lists each finger and dummy as its own device and every coupling down to a few aF: 243 transistors and
   2,563 wiring capacitors against 169 transistors in the schematic. The nominal calibration deck at tt, run by
   hand on an idle machine on 2026-12-21, took 52 s on it against 20 s on the schematic, which would have added
   about 60 CPU-minutes to a sign-off. The channel now simulates a netlist written from Magic's by
   ``layout/reduce_extraction.py``: parallel fingers of one size merged with m, shorted dummies left out, and
   wiring capacitors under 0.5 fF dropped (402 remain, 95% of the capacitance). The same deck takes 28.6 s, and
   its trimmed offset moved from 0.0683 to 0.0681 mV and the untrimmed from 0.0678 to 0.0679 mV. The drawn
   integrator's own configuration keeps Magic's full netlist.

Cint wiring raised the loop's time constant
   On the first extraction R2 × Cint at cint 0 read 0.1766 us at tt against 0.1537 us on the schematic (``snr``),
   and the loop gain at full scale fell to 0.697 at ss_cold, near its 0.67 floor. An AC run of the integrator alone
   at 100 kHz, with the bias and the slope's R2 × Cint within 0.5% of the block deck's, split the rise. Base's met4
   line and strap over the shared met3 plate of out added 49 fF, or 0.0098 us. The unselected banks added 0.0109 us,
   because their floating top plates follow out and couple to base, vsum and inn along their own lines and tracks
   (19 fF from bank0 to base, 13 fF from bank1 to inn). The amplifier's unity-gain time added 0.0012 us; it adds to
   R2 × Cint in every slope (0.024 us of the 0.154 us at tt, 0.031 us at ss_cold). Shrinking every Cint unit to
   16.3 um square brought cint 0 back to 0.1539 us at tt but left the higher codes short, because a bank unit
   carries only its own wiring (about 35 fF to out) while the base unit carries the shared wiring and the unselected
   banks' coupling. The same AC run then read 5.7% under the schematic at cint 1 and 11.4% under at cint 15. The
   base unit is now 16.25 um square (0.54 pF) and the bank units 17.35 um (0.62 pF), each drawn at its own size and
   centred on the bank units' pitch. Against the schematic of 17.85 um units the AC run reads -0.03%, -0.5%, +0.9%
   and -0.8% at cint 0, 1, 7 and 15. Cint 7 stays high because bank3's lines couple 89 fF to those of banks 0 to 2,
   which counts in Cint only while those banks are selected and bank3 is not. The extracted R2 × Cint at cint 0
   reads 0.1536 us at tt, 0.1872 us at ss_cold and 0.1229 us at ff_hot (``snr``), with a loop gain at full scale of
   0.864, 0.799 and 0.961.

Merged fingers with the mismatch of one finger
   The first reduced netlist merged fingers with m alone. The kit scales a device's mismatch by 1/sqrt(mult), not
   by m, so each merged device kept the mismatch of a single finger: the untrimmed offsets spread to -3.6 to
   5.0 mV and the trimmed ones reached 1.04 mV at ff_hot in 30 samples. Merged devices now carry mult as well as m.
   Over 8 samples at tt (``signoff sim ... calibration --samples 8``, 2026-12-21) the untrimmed offset's sigma is
   1.16 mV on the reduced netlist and 0.90 mV on Magic's full one, and in the sign-off run of commit 0158573 the
   30 samples at ff_hot trim to -0.64 to 0.74 mV.

Sense conductance
-----------------

Codes 1 to 15 off their share of full scale at hot, low-supply crossings
   Bits 0 to 3 were 6.30 kohm of res_high_po in series with a 98 ohm switch (w = 8 µm, 1.5% of the branch), and
   bits 4 and 5 were 5.55 kohm with an 846 ohm switch (w = 1 µm, 13% of the branch). The switch's triode
   resistance follows process, supply and temperature and the poly does not, so the two kinds of branch moved
   against each other. Against k/63 of code 63 at the same supply and temperature, codes 1 to 15 were 1.91% high
   at ss, 85 °C, 1.71 V, 1.62% high at tt, 85 °C, 1.71 V and 1.30% low at tt, 0 °C, 1.89 V, and 0.57% high at
   ff_hot (``sense`` bench on commit 45dd7ea, 6 of the 12 crossings outside ±1%). Every current row compares the
   electrode current with vref × G at the same code, and the paired sign-off corners partly cancel the switch's
   drifts, so no row saw it. A trial with bits 4 and 5 built from the bit-0 unit brought every code within 0.01%.
   Every bit is now 2^k copies of one unit branch (6.30 kohm and an 8 µm switch), so the switch's share is 1.5% in
   every branch, and the unit resistor is 10 nm shorter to keep G(63) at 9.844 mS at tt. The ``sense`` bench now
   sweeps every code at each corner and at each crossing of 1.71 and 1.89 V with 0 and 85 °C.

Sense clamp
-----------

Diode stacks as the clamp
   Stacks of diode-connected devices could not both clamp and stay off. Two nfet_01v8 of 100/0.5 in series held
   1.6 mA at 1.87 V at tt and 1.92 V at ss_cold, but already drew 167 nA at 0.63 V at ff_hot, against 31 nA for
   0.1% of the code-1 current. A thick-oxide diode under a thin one clamped at 1.95 to 2.07 V. A small diode
   driving a resistor and a shunt gate clamped at 1.85 to 2.46 V and drew 0.3 to 1.7 uA at 0.63 V. The clamp is
   now a CMOS trip detector that drives a shunt's gate, with no path from sense at 0.63 V.

Thick-oxide shunt too slow
   The first active clamp used a 100/0.5 nfet_g5v0d10v5 shunt. It held 1.6 mA at 1.1 V in DC, but with the top
   rail stepped onto an open sense conductance through 1.8 kohm the sense node overshot to 2.08 V at tt and 2.15 V
   at ss_cold before the gate came up. A 10/0.5 nfet_01v8 shunt has a tenth of the gate charge and holds the peak
   at 1.63 V at ff_hot, with 0.03 nA of leakage at 0.2 V (``sense_clamp``).

A stronger shunt behind the detector could not hold a shorted lead
   With the lead shorted (10 ohm), the rail multiplexer moves stim in 0.27 to 0.35 ns, and sense rises at 1 to 6
   V/ns. A 120 um shunt behind the old detector and gate driver, about 1 ns of delay, still let sense reach 2.0 to
   2.13 V, and a faster three-stage detector oscillated near 3 GHz with sense swinging 0.75 to 1.95 V. The shunt is
   now a 400 um nfet_01v8 whose gate is driven by a pmos trigger powered from sense itself, with 0.6 pF from sense
   to the gate for the first tenth of a nanosecond, and a shorted lead peaks at 1.37 to 1.41 V on rail 5 and 1.64
   to 1.67 V on the top rail (``sense_clamp``, every corner).

Trigger bias from a plain divider
   With the trigger's gate on a fixed share of vdd, the pmos threshold's spread moved the turn-on to 0.78 V at
   ff_hot (60 nA at 0.8 V) while ss_cold peaked at 1.79 V. A replica pmos a sixth of the trigger's size now sets
   the bias one threshold below 0.65 vdd, and its capacitors are pmos devices in accumulation to vss. The first
   cut wired them as drains, with no decoupling, and the bias kicked to 2.1 V.

Thin-oxide devices on the shunt's gate
   The 0.6 pF coupling pulls the shunt's gate to -0.4 V on code-1 down-steps, which put 2.29 V across a thin-oxide
   driver. No thin device now sits on the gate node. A trip output taken from the gate needed a thick-oxide first
   stage behind a 2 ns RC filter, or the gate's edges lifted its output to 1.97 V at ff_hot. The trapezoidal rule at
   a 1 ns step read 1.963 V on a thin device at ff_hot against 1.896 V at 0.02 ns steps, so the clamp deck uses
   gear, which reads 1.901 V at 1 ns steps.

Trip output from the shunt's gate missed a shorted lead
   The first trip output inverted the shunt's gate through a thick-oxide stage that switches near 0.9 V of gate.
   With the lead shorted at tt the shunt held sense at 1.36 V while sinking about 11 mA with its gate below that,
   trip never rose, and the swing count ended the pulse after 6 cycles instead of the trip after 3
   (``short_lead_cycles`` at tt, sign-off run of commit 59e9c10). The trip output now comes from a skewed inverter
   on sense, which trips at 0.88, 1.04 and 1.25 V at ss_cold, tt and ff_hot (``sense_clamp``).

Quantizer and rail multiplexer
------------------------------

Trip points 80 mV high
   Comparator kickback pulled the shared input node about 100 mV down during each decision, while the decoupled
   ladder taps moved about 15 mV. Every comparator now reads its own copy of ``in`` through 10 kohm into 0.5 pF,
   the capacitance of its tap, so the kick lands alike on both inputs.

PMOS StrongARMs too slow at the upper thresholds
   PMOS-input comparators took 14 to 16 ns at ss_cold above 0.75 V, and 20 ns at tt at 0.9 V, while NMOS-input ones
   took 31 ns at 0.6 V at ss_cold. Thresholds 2 to 6 now use NMOS-input StrongARMs and threshold 1 a PMOS-input one.

Wrong decisions at large overdrive in the loop
   In the first ``full_scale`` run at tt the integrator output climbed to 1.8 V and the error reached -0.82%. The
   thermometer code read at each edge showed the NMOS comparators of thresholds 4 to 6 deciding low with the input
   60 to 110 mV above threshold, and changing their mind later in the period. A toggling-input deck reproduced it
   on the quantizer alone, and its answers changed with the time step. The tail devices let the input pair
   discharge its drains in well under a nanosecond at 1.4 V common mode, so the pair had no time to build a
   difference before the latch fired. The tails are now w = 0.5, l = 0.5 (NMOS) and w = 1, l = 0.5 (PMOS). The
   toggling decks then give the right answer for threshold 6 from 50 mV to 250 mV of overdrive at tt, with both
   1 ns and 0.2 ns steps, and for thresholds 2 and 6 at 5 mV at all three corners, within 2.5 ns at ss_cold.
   Threshold 1 answered one of its two 5 mV steps wrong at tt in a deck with its supply and start inputs driven
   directly. With those inputs behind 1 ohm and 100 ohm, the ``quantizer_toggle`` deck gives every threshold-1
   decision right at all three corners, and a row now holds it at zero.

Trapezoidal ringing in the supply pins' currents
   In the power-down deck, after drive rose, the vgate pin's current changed sign at every time point, about
   100 uA each way at tt, and some 110 uA of it read as current between rails. The deck uses gear and measures
   from the start of the power-down. The vgate-loss figures moved by under 0.1% with it. The other supply-order
   decks still use the trapezoidal rule, and ``mux_vdd_first`` read 164.9 uA between rails at tt in a run beside
   this one, which was not looked into.

Toggling deck capped by its print step
   With threshold 1 and the far-below case added, ``quantizer_toggle`` took about 5 CPU-minutes at tt, because
   the 1 ns print step capped every time step. An explicit 10 ns maximum step (trtol stays 1) gave the same 26
   decisions at 2.8 times less CPU.

Bench too long
   A full 1,100-cycle ramp did not finish in practice. The quantizer bench ramps 2 mV a cycle within 8 mV of each
   threshold and faster between them, 138 cycles with a 20 ns maximum step.

Dead time over 10 ns
   The break-before-make delay reached 10.04 ns at ss_cold with a 45 kohm delay resistor. It is 41.5 kohm now.

Switching time read from the dead time
   stim collapses toward the electrode during the dead time, which fooled the first crossing measure. The switching
   time is now taken at stim's last entry into a band of 10% around the new rail.

Sequencer
---------

Undriven outputs after synthesis
   Yosys's ``check -assert`` reported 24 undriven outputs because the kit cells were unknown to it. The gate-level
   script now reads the typical Liberty with ``read_liberty -lib`` first.

Renamed ports in the gate netlist
   ``splitnets -ports`` renamed the vector ports, and the gate-level simulation no longer bound them. It is run
   without ``-ports``, and the SPICE netlist keeps the top bit first.

Checks too close to the edge
   The logic bench sampled outputs 1 ns after a clock edge, which failed on the gate netlist under unit delays. It
   now samples a quarter period after the edge.

Counters stalled in the transistor-level power run
   With ngspice's default trtol the step across a clock edge was long enough for a flop to take the next cycle's
   data, and the power-up counter never advanced. The gate-level power deck sets ``trtol=1``, with which ready and
   drive come at the expected edges.

Divider in the trim search's decision count
   With three cycles a decision, the first cut took each decision's cycle and bit from step modulo 3 and step
   divided by 3 on 32-bit integers. Yosys built the divider, the cells needed 330% of the flow's core area, and
   global placement stopped (``flow`` bench, sign-off run of commit 36741ef). A two-bit phase counter and a bit
   index register now count the decisions, with the same decisions in the logic bench, and the flow places and
   routes the block again.

Icarus crash on a task argument
   vvp 13 crashed when the logic bench passed an assignment pattern straight to a task's dynamic-array argument.
   The bench assigns the pattern to a variable first and passes that.

Worst slack per corner
   OpenSTA here has no ``-corner`` option on ``report_worst_slack``, because it works with scenes. The routed
   checks call ``sta::worst_slack_scene`` for each corner.

Loop model
----------

A quarter-size Cint unit passed the SNR row
   With every Cint unit drawn at a quarter of its area, the block deck gave R2 × Cint = 0.057 us at cint 0 and a
   loop gain of 2.3, yet the model's SNR rose from 58.0 dB to 70.0 dB (``snr`` at tt), so the SNR row could not
   catch the slip. The loop gain at full scale now has its own row, from 0.67 to 1.25, the range that the
   corners of R2 and Cint allow.

A swing count of three missed the unstable loop
   The swing flag first ended a pulse at three alternating changes of three levels or more. At full scale with
   300 ohm and cint 0 (loop gain 3.8 at tt) the levels ran 1, 2, 0, 3, 0, 1, 2, 0, 3, 0 on transistors, as in the
   model, and no more than two large swings ever came in a row, so the 20-cycle pulse ran to its end 2.6% high with
   no flag (``full_scale`` at tt, on a working copy before the stronger clamp). The model gives at most two at every
   corner for that loop, and one over the electrode table. The count is now two. A loop of gain above 4/3 can hold
   a steady swing between levels three apart, so the electrode table's ceiling at tt went from 1.2 to 1.08, which
   keeps the gain at ff_hot at 1.31.

Electrode table missing from the test copies
   Once the snr bench read the electrode table, the SNR mutation patch no longer applied to the bench, and the
   package copies of the mutation tests lacked doc/electrode_range.csv, so two mutation tests failed. The patch
   was taken again against the bench, and the copies now carry the table.

