fib3x_sw output switch on-resistance
* s7 on with its gate at 0 and vout at 3 VIN, carrying 1 mA from vout to t2
vin vin 0 {vdd}
vvout vout 0 {3*vdd}
vt1 t1 0 {vdd}
vb1 b1 0 0
vb2 b2 0 0
it2 t2 0 1m

* every other switch off
vg1 g1 0 0
vg3 g3 0 {vdd}
vg5 g5 0 0
vg6 g6 0 {vdd}
vg2 g2 0 0
vg4 g4 0 {3*vdd}
vg7 g7 0 0
vgb gb 0 {3*vdd}

xsw vin vout 0 t1 b1 t2 b2 g1 g3 g5 g6 g2 g4 g7 gb y4 y7 fib3x_sw

.control
op
let ron = (v(vout) - v(t2))/1m
if v(t2) < 0
  echo "error: s7 does not carry 1 mA"
else
  echo "s7_ron_ohm = $&ron"
end
.endc
.end
