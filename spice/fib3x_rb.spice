.include fib3x_inv.spice

.subckt fib3x_rb vin vout vss ta tan tb tbn y7 y4 g2 g4 g7 za zan zb zbn ona onb gb rst rail

* off reports
* each pmos replica (in fib3x_sw) shares its switch's source and gate and is read against a
* sink that the off request turns on, so its drain falls only once the switch no longer conducts
xk7 y7 tan vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ discharges y7 within a few ns at ss cold, where its gate has 0.1 V of overdrive
xcy7 y7 vss cap_cmim w=1.9u l=1.9u      $ 5.4 fF, so the s7 gate edge cannot kick y7 below vss; the least mim whose top plate meets TM1.a
xe7 pa y7 vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe2 pa g2 vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ s2 off once its gate is below an hv threshold
xua pa ta vin vin sg13_lv_pmos w=0.15u l=1u as=0.05p ad=0.05p ps=0.98u pd=0.98u       $ must lose to xe7 with vout at vin

* the pass nodes take kicks above vin from the hv gates beside them, so an hv inverter
* reads each before it reaches lv gates
xia pa zan vin vss fib3x_invhv wn=0.5u wp=1u
xia2 zan za vin vss fib3x_invlv wn=0.3u wp=0.6u

xk4 y4 tbn vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcy4 y4 vss cap_cmim w=1.9u l=1.9u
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
.ends fib3x_rb
