fib3x_sw on-resistance of every switch at its running levels
* one copy of the switch leaf a switch, each carrying a small test current at the
* gate and terminal levels of its own phase, every other switch off
.param itest=100u
.csparam itest={itest}

.subckt sw_biased vin vout t1 b1 t2 b2 g1 g3 g5 g6 g2 g4 g7
xsw vin vout 0 t1 b1 t2 b2 g1 g3 g5 g6 g2 g4 g7 gb y4 y7 fib3x_sw
vgb gb 0 {vo}
.ends sw_biased

vin vin 0 {vdd}
vvout vout 0 {vo}
vhigh high 0 {2*vdd}
vmid mid 0 {vo - vdd}

* s1 and s5, bottom plate to vss, gate at vin
xs1 vin vout vin s1 mid 0 vin vin 0 vin 0 vout vout sw_biased
is1 0 s1 {itest}
xs5 vin vout high 0 vout s5 0 vin vin vin 0 vout vout sw_biased
is5 0 s5 {itest}

* s3 and s6, bottom plate to vin, gate at vss
xs3 vin vout vin s3 mid 0 0 0 0 vin 0 vout vout sw_biased
is3 s3 0 {itest}
xs6 vin vout high 0 vout s6 0 vin 0 0 0 vout vout sw_biased
is6 s6 0 {itest}

* s2, t1 to vin in phase a, gate at t2, which stands at vout then
xs2 vin vout s2 0 vout vin 0 vin 0 vin vout vout vout sw_biased
is2 s2 0 {itest}

* s4, t1 at 2 VIN into t2 in phase b, gate at vss
xs4 vin vout high vin s4 0 0 vin 0 vin 0 0 vout sw_biased
is4 s4 0 {itest}

* s7, t2 into vout in phase a, gate at vss
xs7 vin vout vin 0 s7 vin 0 vin 0 vin 0 vout 0 sw_biased
is7 0 s7 {itest}

.control
op
let r1 = v(s1)/itest
let r5 = v(s5)/itest
let r3 = (v(vin) - v(s3))/itest
let r6 = (v(vin) - v(s6))/itest
let r2 = (v(vin) - v(s2))/itest
let r4 = (v(high) - v(s4))/itest
let r7 = (v(s7) - v(vout))/itest
echo "ron_s1_ohm = $&r1"
echo "ron_s2_ohm = $&r2"
echo "ron_s3_ohm = $&r3"
echo "ron_s4_ohm = $&r4"
echo "ron_s5_ohm = $&r5"
echo "ron_s6_ohm = $&r6"
echo "ron_s7_ohm = $&r7"
.endc
.end
