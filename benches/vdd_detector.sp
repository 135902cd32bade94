vdd detector trip points against vgate

.param vgate_level=5
.param ramp=50u top={vdd+0.1}
.csparam top_value={top}

* vgate first, then vdd slowly up to 0.1 V above the corner's supply and down again
vgate_src vgate_in 0 pwl(0 0 1u {vgate_level})
rgate vgate_in vgate 1
cgate vgate 0 100n
vsupply vdd 0 pwl(0 0 2u 0 {2u+ramp} {top} {2u+2*ramp} 0)

* the detector inside the multiplexer, with the rails and inputs low
xmux vdd 0 vgate 0 0 0 0 0 0 0 stim 0 0 0 0 0 0 0 rail_mux
rstim stim 0 1.8k

.control
let rises = vector(3)
let falls = vector(3)
let levels = vector(3)
let levels[0] = 4.75
let levels[1] = 5
let levels[2] = 5.25
let k = 0
repeat 3
  let level = levels[k]
  alterparam vgate_level = $&level
  reset
  tran 50n 102u 0 100n
  let half = level / 2
  meas tran rise when v(xmux.vdd_ok)=half rise=1
  meas tran fall when v(xmux.vdd_ok)=half fall=1
  let rises[k] = top_value * (rise - 2u) / 50u
  let falls[k] = top_value * (102u - fall) / 50u
  let k = k + 1
end
let ok_rise_min_v = vecmin(rises)
let ok_rise_max_v = vecmax(rises)
let ok_fall_min_v = vecmin(falls)
let ok_fall_max_v = vecmax(falls)
print ok_rise_min_v ok_rise_max_v ok_fall_min_v ok_fall_max_v
.endc
.end
