fib3x_core top-plate capacitance, parked, with the flying capacitors
* every top switch off and the bottom plates held, so that a small signal on t1 and t2
* sees the flying capacitor, the switch junctions, the t2 buffers and the wiring
.csparam fac=1e6

vin vin 0 {vdd}
vvout vout 0 {vo}
vt1 t1 0 dc {1.5*vdd} ac 1
vt2 t2 0 dc {2.5*vdd} ac 1
vb1 b1 0 0
vb2 b2 0 0

* park: off requests to both phases, s1 and s5 on
vta ta 0 0
vtan tan 0 {vdd}
vtb tb 0 0
vtbn tbn 0 {vdd}
vd1 d1 0 {vdd}
vd3 d3 0 {vdd}
vd5 d5 0 {vdd}
vd6 d6 0 {vdd}

xcore vin vout 0 t1 b1 t2 b2 d1 d3 d5 d6 ta tan tb tbn za zan zb zbn ona onb g1 g3 g5 g6 rail fib3x_core
xcaps t1 b1 t2 b2 vout 0 fib3x_caps

.control
ac lin 1 $&fac $&fac
let w = 2*pi*fac
let ct1 = abs(imag(i(vt1)))/w - abs(imag(i(vb1)))/w
let ct2 = abs(imag(i(vt2)))/w - abs(imag(i(vb2)))/w
echo "ct1_f = $&ct1"
echo "ct2_f = $&ct2"
.endc
.end
