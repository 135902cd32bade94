sense conductance at every code: code 32, code 63, and each code against its share of full scale
vcode code 0 1
xcode scode 0 q5 q4 q3 q2 q1 q0 sense_conductance
vscode scode 0 0.2

* bits at vdd, as the sequencer drives them
bq0 q0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bq1 q1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bq2 q2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bq3 q3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bq4 q4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bq5 q5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))

.control
dc vcode 1 63 1
let g = -i(vscode) / 0.2

let g32_ms = 1000 * g[31]
let g63_ms = 1000 * g[62]
print g32_ms g63_ms

* every code against its share of full scale, worst of either sign
let error = 100 * (g / g[62] * 63 / v(code) - 1)
let high = vecmax(error)
let low = vecmin(error)
if abs(high) > abs(low)
  let ratio_error_pct = high
else
  let ratio_error_pct = low
end
print ratio_error_pct
.endc
.end
