.include fib3x_ls.spice

.subckt fib3x_core vin vout vss t1 b1 t2 b2 d1 d3 d5 d6 ta tan tb tbn
+ za zan zb zbn ona onb g1 g3 g5 g6 rail

* bottom-plate switches, lv, driven from vin
xs1 b1 g1 vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.80p ps=28.6u pd=23.0u    $ 47 ohm, at the loss minimum for 60 uA
xs3 b1 g3 vin vin sg13_lv_pmos w=40u l=0.13u ng=16 as=8.35p ad=7.60p ps=51.7u pd=46.1u  $ 67 ohm, at the loss minimum
xs5 b2 g5 vss vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.80p ps=28.6u pd=23.0u
xs6 b2 g6 vin vin sg13_lv_pmos w=40u l=0.13u ng=16 as=8.35p ad=7.60p ps=51.7u pd=46.1u

* top-plate switches, hv, driven from vout
* each is sized where its conduction loss meets the loss of swinging its gate from vout
xs2 t1 g2 vin vss sg13_hv_nmos w=16u l=0.6u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u     $ vgs 2 VIN, 280 ohm
xs4 t2 g4 t1 t2 sg13_hv_pmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u      $ vsg 2 VIN, 370 ohm
xs7 t2 g7 vout vout sg13_hv_pmos w=20u l=0.5u ng=4 as=5.30p ad=3.80p ps=32.1u pd=21.5u  $ vsg 3 VIN, 330 ohm
xsb vin gb vout vout sg13_hv_pmos w=100u l=0.5u ng=20 as=20.50p ad=19.00p ps=118.2u pd=107.6u $ 30 mV at 50 uA, ss cold, 0.9 V

* bottom-plate drivers on vin
xd1a d1 n1 vin vss fib3x_invlv wn=0.5u wp=1u
xd1b n1 g1 vin vss fib3x_invlv wn=1.5u wp=3u
xd3a d3 n3 vin vss fib3x_invlv wn=0.75u wp=1.5u
xd3b n3 g3 vin vss fib3x_invlv wn=3u wp=6u
xd5a d5 n5 vin vss fib3x_invlv wn=0.5u wp=1u
xd5b n5 g5 vin vss fib3x_invlv wn=1.5u wp=3u
xd6a d6 n6 vin vss fib3x_invlv wn=0.75u wp=1.5u
xd6b n6 g6 vin vss fib3x_invlv wn=3u wp=6u

* level shifters, phase a (s2, s7) and phase b (s4)
xlsa ta tan qa qan vout vss rst fib3x_ls
xlsb tb tbn qb qbn vout vss rst fib3x_ls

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

* off reports
* each pmos replica shares its switch's source and gate and is read against a sink that the
* off request turns on, so its drain falls only once the switch no longer conducts
xr7 y7 g7 vout vout sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xk7 y7 tan vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcy7 y7 vss cap_cmim w=1.5u l=1.5u      $ 3.4 fF, so the s7 gate edge cannot kick y7 below vss
xe7 pa y7 vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe2 pa g2 vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ s2 off once its gate is below an hv threshold
xua pa ta vin vin sg13_lv_pmos w=0.15u l=1u as=0.05p ad=0.05p ps=0.98u pd=0.98u       $ must lose to xe7 with vout at vin

* the pass nodes take kicks above vin from the hv gates beside them, so an hv inverter
* reads each before it reaches lv gates
xia pa zan vin vss fib3x_invhv wn=0.5u wp=1u
xia2 zan za vin vss fib3x_invlv wn=0.3u wp=0.6u

xr4 y4 g4 t1 t2 sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xk4 y4 tbn vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcy4 y4 vss cap_cmim w=1.5u l=1.5u
xe4 pb y4 vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xub pb tb vin vin sg13_lv_pmos w=0.15u l=1u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xib pb zbn vin vss fib3x_invhv wn=0.5u wp=1u
xib2 zbn zb vin vss fib3x_invlv wn=0.3u wp=0.6u

* on reports, from the gate reaching its on level
* the 3 V gate edge kicks each report through its inverter, so 10 fF holds it inside vin
xoa g7 ona vin vss fib3x_invhv wn=0.5u wp=1u
xob g4 onb vin vss fib3x_invhv wn=0.5u wp=1u
xcoa ona vss cap_cmim w=2.6u l=2.6u
xcob onb vss cap_cmim w=2.6u l=2.6u

* bypass, on only while vout is below vin
* a common-gate comparator: m2 beats its sink once vout passes vin
xm1 n1c n1c vin vin sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 n2c n1c vout vout sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xk1 n1c vin vss vss sg13_hv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u     $ 70 to 440 nA
xk2 n2c vin vss vss sg13_hv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xc1 n2c c1 vout vss fib3x_invhv wn=0.5u wp=1u
xc2 c1 gb vout vss fib3x_invhv wn=1u wp=2u
xbh gb rst vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* rail detector
* holds sb on and resets the logic and the latches until vout can run the hv side
xrd r vout vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xru r vss vin vin sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u      $ 220 to 470 nA
xcr vin r cap_cmim w=2.6u l=2.6u      $ 10 fF, holds r with vin while vout jumps at power-up
xri r rail vin vss fib3x_invlv wn=0.3u wp=0.6u
xrr rail rst vin vss fib3x_invlv wn=0.5u wp=1u

* estimated wire loads
xwt1 t1 vss cparasitic c=300f
xwt2 t2 vss cparasitic c=300f
xwvo vout vss cparasitic c=200f
xwg7 g7 vss cparasitic c=10f
xwg4 g4 vss cparasitic c=10f
xwg2 g2 vss cparasitic c=10f
xwg1 g1 vss cparasitic c=10f
xwg3 g3 vss cparasitic c=10f
xwg5 g5 vss cparasitic c=10f
xwg6 g6 vss cparasitic c=10f
.ends fib3x_core

.subckt fib3x_invlv a y vdd vss wn=0.5u wp=1u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends fib3x_invlv

.subckt fib3x_invhv a y vdd vss wn=0.5u wp=1u
xn y a vss vss sg13_hv_nmos w={wn} l=0.6u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xp y a vdd vdd sg13_hv_pmos w={wp} l=0.5u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends fib3x_invhv
