missing-clock detector with the clock stopped low and stopped high

* supply, up in 1 us with the clock already running
vvdd vdd_src 0 pwl(0 0 1u {vdd})
rvdd vdd_src vdd_pin 1
cvdd vdd_pin 0 100n
vivdd vdd_pin vdd 0

* 2 MHz clock, gated to stop low after the edge at 12 us and high after the edge at 26.25 us
* the gates change only in mid-phase, so each stop and restart is a whole clock edge
.param t_stop_low=12.1u t_restart_low=20.1u t_stop_high=26.3u t_restart_high=33.3u
vosc osc 0 pulse(0 1 0.25u 2n 2n 248n 500n)
vrun run 0 pwl(0 1 {t_stop_low} 1 {t_stop_low+1n} 0 {t_restart_low} 0 {t_restart_low+1n} 1)
vhold hold 0 pwl(0 0 {t_stop_high} 0 {t_stop_high+1n} 1 {t_restart_high} 1 {t_restart_high+1n} 0)
bclk clk_src 0 v = v(vdd) * max(min(v(osc), v(run)), v(hold))
rclk clk_src clk 100

* detector, loaded by one kit buffer and its wire
xmonitor vdd 0 clk lost clock_monitor
xload lost 0 0 vdd vdd load_out sky130_fd_sc_hd__buf_1
cw_lost lost 0 20f

.control
save v(clk) v(lost) v(vdd) i(vivdd)
tran 2n 36u 0 10n
let half = v(vdd)[length(v(vdd)) - 1] / 2

* each stop, from its last edge to lost rising
meas tran edge_low when v(clk)=half fall=1 td=11.9u
meas tran lost_low when v(lost)=half rise=1 td=11.9u
meas tran edge_high when v(clk)=half rise=1 td=26.2u
meas tran lost_high when v(lost)=half rise=1 td=26.2u
let trip_low_us = 1e6 * (lost_low - edge_low)
let trip_high_us = 1e6 * (lost_high - edge_high)

* each restart, from its first edge to lost falling
meas tran restart_low when v(clk)=half rise=1 td=20u
meas tran free_low when v(lost)=half fall=1 td=20u
meas tran restart_high when v(clk)=half fall=1 td=33.2u
meas tran free_high when v(lost)=half fall=1 td=33.2u
let release_low_ns = 1e9 * (free_low - restart_low)
let release_high_ns = 1e9 * (free_high - restart_high)
let trip_max_us = max(trip_low_us, trip_high_us)
let release_max_ns = max(release_low_ns, release_high_ns)

* lost rises while the clock runs, power-up included, against half of the present vdd
* below 0.3 v of vdd no gate switches, and lost is not counted
let n = length(time)
let above = (v(lost) gt v(vdd) / 2) * (v(vdd) gt 0.3)
let rising = (above[1,n-1] - above[0,n-2]) gt 0.5
let falling = (above[0,n-2] - above[1,n-1]) gt 0.5
let at = time[1,n-1]
let running = (at lt edge_low) + (at gt restart_low) * (at lt edge_high) + (at gt restart_high)
let running_rises = length(rising) * mean(rising * running)

* lost falls while the clock is stopped, once it has risen
let stopped = (at gt lost_low) * (at lt restart_low) + (at gt lost_high) * (at lt restart_high)
let stopped_falls = length(falling) * mean(falling * stopped)

* supply current with the clock running
meas tran idd avg i(vivdd) from=4u to=12u
let idd_ua = 1e6 * idd

print trip_low_us trip_high_us trip_max_us release_low_ns release_high_ns release_max_ns running_rises stopped_falls idd_ua
.endc
.end
