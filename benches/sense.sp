sense conductance at each bit, code 32 and code 63, and every code against full scale
vhi hi 0 {vdd}
x0 s0 0 0 0 0 0 0 hi sense_conductance
x1 s1 0 0 0 0 0 hi 0 sense_conductance
x2 s2 0 0 0 0 hi 0 0 sense_conductance
x3 s3 0 0 0 hi 0 0 0 sense_conductance
x4 s4 0 0 hi 0 0 0 0 sense_conductance
x5 s5 0 hi 0 0 0 0 0 sense_conductance
x63 s63 0 hi hi hi hi hi hi sense_conductance
v0 s0 0 0.2
v1 s1 0 0.2
v2 s2 0 0.2
v3 s3 0 0.2
v4 s4 0 0.2
v5 s5 0 0.2
v63 s63 0 0.2

* one conductance swept through every code, each bit at vdd as the sequencer drives it
vcode code 0 1
xcode scode 0 q5 q4 q3 q2 q1 q0 sense_conductance
vscode scode 0 0.2
bq0 q0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bq1 q1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bq2 q2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bq3 q3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bq4 q4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bq5 q5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))

.control
op
let unit = 6400
let bit0 = -unit*i(v0)/0.2
let bit1 = -unit*i(v1)/0.2/2
let bit2 = -unit*i(v2)/0.2/4
let bit3 = -unit*i(v3)/0.2/8
let bit4 = -unit*i(v4)/0.2/16
let bit5 = -unit*i(v5)/0.2/32
let g32_ms = -1000*i(v5)/0.2
let g63_ms = -1000*i(v63)/0.2
print bit0 bit1 bit2 bit3 bit4 bit5 g32_ms g63_ms

* every code against its share of full scale, worst of either sign
dc vcode 1 63 1
let share = i(vscode) / i(vscode)[62] * 63 / v(code)
let error = 100 * (share - 1)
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
