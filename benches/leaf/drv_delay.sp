fib3x_drv s7 gate delay
* qa from the level shifter swings 0 to vout at 3 VIN, g7 drives the gate of s7 and its wire
vin vin 0 {vdd}
vvout vout 0 {3*vdd}
vt2 t2 0 {3*vdd}
vqa qa 0 pulse(0 {3*vdd} 5n 0.3n 0.3n 20n 40n)
vqb qb 0 0
vd1 d1 0 0
vd3 d3 0 0
vd5 d5 0 0
vd6 d6 0 0

xdrv vin vout 0 t2 d1 d3 d5 d6 g1 g3 g5 g6 qa qb g2 g4 g7 fib3x_drv
xs7 vout g7 vout vout sg13_hv_pmos w=20u l=0.5u ng=4 as=5.30p ad=3.80p ps=32.1u pd=21.5u
cwire g7 0 10f

.control
tran 10p 50n
let half = v(vout)[0]/2
meas tran g7_while_on find v(g7) at=15n
meas tran g7_while_off find v(g7) at=35n
if g7_while_on > half or g7_while_off < half
  echo "error: g7 does not follow qa inverted"
end
meas tran on_ns trig v(qa) val=$&half rise=1 targ v(g7) val=$&half fall=1
meas tran off_ns trig v(qa) val=$&half fall=1 targ v(g7) val=$&half rise=1
let worst = on_ns
if off_ns > on_ns
  let worst = off_ns
end
let worst_ns = 1e9*worst
echo "g7_delay_ns = $&worst_ns"
.endc
.end
