level shifter powered up by a rising vout, input held at level
.include spice/fib3x_ls.spice
.include spice/fib3x_core.spice
.option method=gear reltol=1e-4

* level has no default, so a run without --param level=0 or 1 stops
vin vin 0 {vdd}
vout vout 0 pwl(0 0 1u {vh})
vset src 0 {level*vdd}
rset src drive 1k
xdrv drive tan vin 0 fib3x_invlv wn=0.5u wp=1u
xinv tan ta vin 0 fib3x_invlv wn=0.5u wp=1u

xls ta tan q qb vout 0 fib3x_ls

xb7a q h7a vout 0 fib3x_invhv wn=0.5u wp=1u
xb7b h7a h7b vout 0 fib3x_invhv wn=1.5u wp=3u
xb7c h7b g7 vout 0 fib3x_invhv wn=4u wp=8u
xb2a q h2a vout 0 fib3x_invhv wn=0.5u wp=1u
xb2c qb h2c vout 0 fib3x_invhv wn=0.5u wp=1u
xs7 vout g7 vout vout sg13_hv_pmos w=40u l=0.5u ng=10 as=5.44p ad=4.56p ps=55.0u pd=50.7u
xwg7 g7 0 cparasitic c=10f

.control
tran 0.2n 2u
meas tran q_end find v(q) at=1.9u
meas tran qb_end find v(qb) at=1.9u
meas tran g7_end find v(g7) at=1.9u
echo "q_end_v = $&q_end"
echo "qb_end_v = $&qb_end"
echo "g7_end_v = $&g7_end"
.endc
.end
