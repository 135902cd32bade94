bias start-up from every node at 0 V

* supply
vsupply vdd_src 0 pwl(0 0 1u {vdd})
rsupply vdd_src vdd 1
csupply vdd 0 100n
vcore vdd vdd_bias 0

* enable after the supply is up
venable on_src 0 pwl(0 0 3u 0 3.002u {vdd})
renable on_src bias_on 100

xbias vdd_bias 0 bias_on ibias bias

* next stage: the integrator, whose reference diode and mirrors put 169 um2 of pmos gate on ibias
vload ibias_load ibias 0
xload vdd 0 ibias_load int_vref int_vref int_vref int_out int_cmp vdd 0 vdd 0 0 0 0 0 0 0 0 integrator
vint_vref int_vref_src 0 0.2
rint_vref int_vref_src int_vref 10k

.save v(vdd) v(bias_on) i(vload) i(vcore)
.options method=gear

.control
tran 2n 25u uic
let iload = i(vload)
meas tran idd_off avg i(vcore) from=2u to=2.9u
meas tran ifinal avg iload from=22u to=25u
meas tran icore avg i(vcore) from=22u to=25u
meas tran vsupply avg v(vdd) from=2u to=2.9u
let half = vsupply / 2
meas tran ton when v(bias_on)=$&half rise=1
let outside = abs(iload - ifinal) - 0.05 * abs(ifinal)
meas tran tsettle when outside=0 cross=last
* a bias stuck at zero current has no band to settle into, so it reports the
* whole window after enable instead
if ifinal > 1e-6
  let start_us = (tsettle - ton) * 1e6
else
  let start_us = (25e-6 - ton) * 1e6
end
let ibias_ua = ifinal * 1e6
let idd_ua = (icore + ifinal) * 1e6
let idd_off_na = idd_off * 1e9
print start_us ibias_ua idd_ua idd_off_na
.endc
.end
