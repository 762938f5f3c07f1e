.include fib3x_inv.spice

.subckt fib3x_drv vin vout vss t2 d1 d3 d5 d6 g1 g3 g5 g6 qa qb g2 g4 g7

* bottom-plate drivers on vin
xd1a d1 n1 vin vss fib3x_invlv wn=0.5u wp=1u
xd1b n1 g1 vin vss fib3x_invlv wn=1.5u wp=3u
xd3a d3 n3 vin vss fib3x_invlv wn=0.75u wp=1.5u
xd3b n3 g3 vin vss fib3x_invlv wn=3u wp=6u
xd5a d5 n5 vin vss fib3x_invlv wn=0.5u wp=1u
xd5b n5 g5 vin vss fib3x_invlv wn=1.5u wp=3u
xd6a d6 n6 vin vss fib3x_invlv wn=0.75u wp=1.5u
xd6b n6 g6 vin vss fib3x_invlv wn=3u wp=6u

* hv buffers on vout
xb7a qa h7a vout vss fib3x_invhv wn=0.5u wp=1u
xb7b h7a h7b vout vss fib3x_invhv wn=1u wp=2u
xb7c h7b g7 vout vss fib3x_invhv wn=2.5u wp=5u
xb4a qb h4a vout vss fib3x_invhv wn=0.5u wp=1u
xb4b h4a h4b vout vss fib3x_invhv wn=1u wp=2u

* s2 and s4 are driven from t2, which stands at or above vout whenever s2 is on or s4 off.
* s2 then has 2 VIN of gate drive from the first cycles, where vout is still near vin and
* a gate at vout would leave c1 short of charge, and s4 stays off in phase a while t2 is
* above vout early in a start-up.
xb2a qa h2a t2 vss fib3x_invhv wn=0.5u wp=1u
xb2b h2a g2 t2 vss fib3x_invhv wn=2u wp=4u
xb4c h4b g4 t2 vss fib3x_invhv wn=3u wp=6u
.ends fib3x_drv
