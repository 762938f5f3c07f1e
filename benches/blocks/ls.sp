level shifter and latch into the s7 gate load
.include spice/fib3x_ls.spice
.include spice/fib3x_core.spice
.option method=gear reltol=1e-4

* supplies, vh is the output rail
vin vin 0 {vdd}
vout vout 0 {vh}

* input from a vin-domain gate, as in the core
vclk src 0 pulse(0 {vdd} 100n 1n 1n 499n 1u)
rclk src drive 1k
xdrv drive ta vin 0 fib3x_invlv wn=0.5u wp=1u
xinv ta tan vin 0 fib3x_invlv wn=0.5u wp=1u

xls ta tan q qb vout 0 fib3x_ls

* load: the s7 buffer chain and switch gate, the s2 buffers
xb7a q h7a vout 0 fib3x_invhv wn=0.5u wp=1u
xb7b h7a h7b vout 0 fib3x_invhv wn=1.5u wp=3u
xb7c h7b g7 vout 0 fib3x_invhv wn=4u wp=8u
xb2a q h2a vout 0 fib3x_invhv wn=0.5u wp=1u
xb2c qb h2c vout 0 fib3x_invhv wn=0.5u wp=1u
xs7 vout g7 vout vout sg13_hv_pmos w=40u l=0.5u ng=10 as=5.44p ad=4.56p ps=55.0u pd=50.7u
xwg7 g7 0 cparasitic c=10f

.control
tran 0.2n 2.6u
let half_in = v(vin)[1]/2
let half_out = v(vout)[1]/2
meas tran t_in_rise when v(ta)=half_in rise=2
meas tran t_in_fall when v(ta)=half_in fall=2
meas tran t_g7_fall when v(g7)=half_out fall=2
meas tran t_g7_rise when v(g7)=half_out rise=2
let on_ns = (t_g7_fall - t_in_rise)*1e9
let off_ns = (t_g7_rise - t_in_fall)*1e9
meas tran g7_on max v(g7) from=1.8u to=2.05u
meas tran g7_off min v(g7) from=1.3u to=1.55u
echo "on_delay_ns = $&on_ns"
echo "off_delay_ns = $&off_ns"
echo "g7_on_max_v = $&g7_on"
echo "g7_off_min_v = $&g7_off"
.endc
.end
