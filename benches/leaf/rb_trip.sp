fib3x_rb bypass comparator trip
vin vin 0 {vdd}
* vout swept from 0.3 V below vin to 0.6 V above it
vvout vout vin 0

* logic inputs parked as in a stopped phase, report sinks on
vta ta 0 0
vtan tan 0 {vdd}
vtb tb 0 0
vtbn tbn 0 {vdd}
vg2 g2 0 0
vg4 g4 vout 0
vg7 g7 vout 0

xrb vin vout 0 ta tan tb tbn y7 y4 g2 g4 g7 za zan zb zbn ona onb gb rst rail fib3x_rb

.control
dc vvout -0.3 0.6 1m
let sb_released = v(gb) - v(vout)/2
let above = v(vout) - v(vin)
meas dc vtrip find above when sb_released=0 rise=1
let trip = 1000*vtrip
echo "trip_mv = $&trip"
.endc
.end
