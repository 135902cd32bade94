.subckt clock_monitor vdd vss clk lost

* inverted clock
xcbn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one timer
xcbp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos to balance the edges

* timer for a clock stopped low
* the poly charges the capacitor while clk is low and the nmos empties it at
* every rising edge, so a running clock holds the ramp below 0.3 v
xlp low_top clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its resistance is lost in the poly's
xlr low_top low_ramp vss sky130_fd_pr__res_high_po w=0.35 l=1250 $ 1.25 Mohm, with the capacitor sets the trip time, 1.8 to 2.9 us over the corners
xlc low_ramp vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5 $ 1.64 pF, traded against the poly's length
xln low_ramp clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears the ramp within 13 ns of the edge

* timer for a clock stopped high
xhp high_top clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the low timer
xhr high_top high_ramp vss sky130_fd_pr__res_high_po w=0.35 l=1250 $ as the low timer
xhc high_ramp vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5 $ as the low timer
xhn high_ramp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the low timer

* schmitt triggers
* the ramps cross the trip level at a few tenths of a volt a microsecond, and
* the hysteresis keeps a slow crossing from toggling the output
xlt1 low_px low_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack, twice the nmos
xlt2 low_ok low_ramp low_px vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up stack, twice the nmos
xlt3 low_ok low_ramp low_nx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down stack
xlt4 low_nx low_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down stack
xlt5 low_nx low_ok vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, raises the rising trip level
xlt6 low_px low_ok vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, lowers the falling trip level

xht1 high_px high_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the low trigger
xht2 high_ok high_ramp high_px vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the low trigger
xht3 high_ok high_ramp high_nx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the low trigger
xht4 high_nx high_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the low trigger
xht5 high_nx high_ok vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the low trigger
xht6 high_px high_ok vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the low trigger

* output
xona lost low_ok out_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series stack
xonb out_mid high_ok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series stack
xopa lost low_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one buf_1 input and 20 fF of wire in a few ns
xopb lost high_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one buf_1 input and 20 fF of wire in a few ns

cw_low_ramp low_ramp vss 5f $ estimate, capacitor to trigger
cw_high_ramp high_ramp vss 5f $ estimate, capacitor to trigger
cw_clkb clkb vss 5f $ estimate, inverter to timer
.ends clock_monitor
