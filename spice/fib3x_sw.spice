.subckt fib3x_sw vin vout vss t1 b1 t2 b2 g1 g3 g5 g6 g2 g4 g7 gb y4 y7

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

* off-report replicas, each beside its switch: same source, gate and well, 1/40 and 1/48 of its width
xr7 y7 g7 vout vout sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr4 y4 g4 t1 t2 sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends fib3x_sw
