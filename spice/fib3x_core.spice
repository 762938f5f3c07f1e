.include fib3x_ls.spice

.subckt fib3x_core vin vout vss t1 b1 t2 b2 s1_on s3_on s5_on s6_on ta tb bypass
+ rb_s2n rb_s2p rb_s7 rb_s4 fb1 fb3 fb5 fb6

* bottom-plate switches, lv, 60 ohm at tt 1.0 V
xs1 b1 g1 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.13p ad=1.82p ps=21.9u pd=19.0u   $ 0.84 kohm um / 60 ohm
xs3 b1 g3 vin vin sg13_lv_pmos w=48u l=0.13u ng=16 as=6.24p ad=5.76p ps=61.0u pd=57.8u  $ 2.7 kohm um / 60 ohm
xs5 b2 g5 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.13p ad=1.82p ps=21.9u pd=19.0u
xs6 b2 g6 vin vin sg13_lv_pmos w=48u l=0.13u ng=16 as=6.24p ad=5.76p ps=61.0u pd=57.8u

* top-plate switches, hv, 180 ohm at tt 1.0 V
xs2n t1 g2n vin vss sg13_hv_nmos w=24u l=0.6u ng=8 as=3.19p ad=2.74p ps=31.6u pd=28.6u  $ vgs 1.7 V, 4.2 kohm um
xs2p vin g2p t1 t1 sg13_hv_pmos w=5u l=0.5u ng=2 as=1.70p ad=0.95p ps=11.4u pd=5.8u     $ start-up path, a fifth of s2n
xs4 t2 g4 t1 t2 sg13_hv_pmos w=56u l=0.5u ng=14 as=7.43p ad=6.65p ps=76.0u pd=71.3u    $ vgs 2 VIN, 9.2 kohm um
xs7 t2 g7 vout vout sg13_hv_pmos w=40u l=0.5u ng=10 as=5.44p ad=4.56p ps=55.0u pd=50.7u $ vgs 3 VIN, 6.4 kohm um
xsb vin gb vout vout sg13_hv_pmos w=40u l=0.5u ng=10 as=5.44p ad=4.56p ps=55.0u pd=50.7u $ 32 kohm um at 1 V gate drive

* bottom-plate drivers on vin
xd1a s1_on n1 vin vss fib3x_invlv wn=0.5u wp=1u
xd1b n1 g1 vin vss fib3x_invlv wn=2u wp=4u
xd3a s3_on n3a vin vss fib3x_invlv wn=0.5u wp=1u
xd3b n3a n3b vin vss fib3x_invlv wn=1u wp=2u
xd3c n3b g3 vin vss fib3x_invlv wn=4u wp=8u
xd5a s5_on n5 vin vss fib3x_invlv wn=0.5u wp=1u
xd5b n5 g5 vin vss fib3x_invlv wn=2u wp=4u
xd6a s6_on n6a vin vss fib3x_invlv wn=0.5u wp=1u
xd6b n6a n6b vin vss fib3x_invlv wn=1u wp=2u
xd6c n6b g6 vin vss fib3x_invlv wn=4u wp=8u

* gate sense for break-before-make
xf1a g1 f1 vin vss fib3x_invlv wn=0.3u wp=0.6u
xf1b f1 fb1 vin vss fib3x_invlv wn=0.3u wp=0.6u
xf3 g3 fb3 vin vss fib3x_invlv wn=0.3u wp=0.6u
xf5a g5 f5 vin vss fib3x_invlv wn=0.3u wp=0.6u
xf5b f5 fb5 vin vss fib3x_invlv wn=0.3u wp=0.6u
xf6 g6 fb6 vin vss fib3x_invlv wn=0.3u wp=0.6u

* level-shifter inputs
xia ta tan vin vss fib3x_invlv wn=0.5u wp=1u
xib tb tbn vin vss fib3x_invlv wn=0.5u wp=1u
xir bypass run_hv vin vss fib3x_invlv wn=0.5u wp=1u

* level shifters
xlsa ta tan qa qan vout vss fib3x_ls
xlsb tb tbn qb qbn vout vss fib3x_ls
xlsr run_hv bypass qr qrn vout vss fib3x_ls

* hv buffers on vout
xb7a qa h7a vout vss fib3x_invhv wn=0.5u wp=1u
xb7b h7a h7b vout vss fib3x_invhv wn=1.5u wp=3u
xb7c h7b g7 vout vss fib3x_invhv wn=4u wp=8u
xb2a qa h2a vout vss fib3x_invhv wn=0.5u wp=1u
xb2b h2a g2n vout vss fib3x_invhv wn=2u wp=4u
xb2c qan h2c vout vss fib3x_invhv wn=0.5u wp=1u
xb2d h2c g2p vout vss fib3x_invhv wn=0.5u wp=1u
xb4a qb h4a vout vss fib3x_invhv wn=0.5u wp=1u
xb4b h4a h4b vout vss fib3x_invhv wn=1.5u wp=3u
xb4c h4b g4 vout vss fib3x_invhv wn=4u wp=8u
xbra qr hra vout vss fib3x_invhv wn=0.5u wp=1u
xbrb hra gb vout vss fib3x_invhv wn=1u wp=2u

* bypass gate held low from vin while parked, because vout has no rail at power-up
xbh gb bypass vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* read-back of the pmos switches
* each replica shares its switch's source and gate; its current beats a 1 uA sink only while the switch conducts
xr7 y7 g7 vout vout sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xk7 y7 vin vss vss sg13_hv_nmos w=0.3u l=4u as=0.10p ad=0.10p ps=1.28u pd=1.28u      $ sink, about 1 uA
xe7 z7 y7 vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu7 z7 vss vin vin sg13_lv_pmos w=0.15u l=2u as=0.05p ad=0.05p ps=0.98u pd=0.98u      $ weak pull-up
xo7 z7 rb_s7 vin vss fib3x_invlv wn=0.3u wp=0.6u

xr4 y4 g4 t1 t2 sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xk4 y4 vin vss vss sg13_hv_nmos w=0.3u l=4u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xe4 z4 y4 vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4 z4 vss vin vin sg13_lv_pmos w=0.15u l=2u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xo4 z4 rb_s4 vin vss fib3x_invlv wn=0.3u wp=0.6u

xr2 y2 g2p vin t1 sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xk2 y2 vin vss vss sg13_hv_nmos w=0.3u l=4u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xe2 z2 y2 vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu2 z2 vss vin vin sg13_lv_pmos w=0.15u l=2u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xo2 z2 rb_s2p vin vss fib3x_invlv wn=0.3u wp=0.6u

* read-back of the s2 nmos, an hv inverter on vin
xn2p z2n g2n vin vin sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn2n z2n g2n vss vss sg13_hv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo2n z2n rb_s2n vin vss fib3x_invlv wn=0.3u wp=0.6u

* estimated wire loads
xwt1 t1 vss cparasitic c=100f
xwt2 t2 vss cparasitic c=100f
xwvo vout vss cparasitic c=200f
xwg7 g7 vss cparasitic c=10f
xwg4 g4 vss cparasitic c=10f
xwg2 g2n vss cparasitic c=10f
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
