.subckt fib3x_nolap clk run za zan zb zbn ona onb g1 g3 g5 g6 d1 d3 d5 d6 ta tan tb tbn vdd vss

* the inputs of every stack are ordered so that those still on while the output holds its
* level sit nearest the output and tie the inner nodes to it, and the input that turns off
* first sits next to the rail; a late edge then cannot kick a floating inner node past the
* rail and put more than vin across the device beside the output

* phase latch, forced to phase a while parked
* it follows clk only once the present phase reports its top switch on, so a phase
* that overruns its half period skips the clock edge instead of being cut short
xclkn clk clkn vdd vss fib3x_gate_inv
xrunn run runn vdd vss fib3x_gate_inv
* run needs no device here, because ona is low whenever the phase is forced while parked
xph phn ona clkn ph vdd vss fib3x_gate_aoi21
xphn runn onb clk ph phn vdd vss fib3x_gate_aoi211

* bottom-gate levels
xg1n g1 g1n vdd vss fib3x_gate_inv
xg3n g3 g3n vdd vss fib3x_gate_inv
xg5n g5 g5n vdd vss fib3x_gate_inv
xg6n g6 g6n vdd vss fib3x_gate_inv

* top switches follow their bottom plates
xtan g1 g6n ph run tan vdd vss fib3x_gate_nand4
xta tan ta vdd vss fib3x_gate_inv
xtbn g3n g5 phn tbn vdd vss fib3x_gate_nand3
xtb tbn tb vdd vss fib3x_gate_inv

* b1 goes high in phase b once s2 and s7 are off, and stays until s4 is off
xhi1n za phn g3n zbn hi1n vdd vss fib3x_gate_aoi22
xhi1 hi1n hi1 vdd vss fib3x_gate_inv
xd3 g1n hi1 d3 vdd vss fib3x_gate_nand2
xd1 hi1 g3n d1 vdd vss fib3x_gate_nor2

* b2 goes high in phase a once s4 is off, and stays until s2 and s7 are off
xhi2n zb run ph g6n zan hi2n vdd vss fib3x_gate_aoi32
xhi2 hi2n hi2 vdd vss fib3x_gate_inv
xd6 g5n hi2 d6 vdd vss fib3x_gate_nand2
xd5 hi2 g6n d5 vdd vss fib3x_gate_nor2
.ends fib3x_nolap

.subckt fib3x_gate_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
.ends fib3x_gate_inv

.subckt fib3x_gate_nand2 a b y vdd vss
xna y a m vss sg13_lv_nmos w=0.45u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xnb m b vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
.ends fib3x_gate_nand2

.subckt fib3x_gate_nand3 a b c y vdd vss
xna y a m1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xnb m1 b m2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xnc m2 c vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xpc y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
.ends fib3x_gate_nand3

.subckt fib3x_gate_nand4 a b c d y vdd vss
xna y a m1 vss sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xnb m1 b m2 vss sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xnc m2 c m3 vss sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xnd m3 d vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xpc y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xpd y d vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
.ends fib3x_gate_nand4

.subckt fib3x_gate_nor2 a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xpa m a vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xpb y b m vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
.ends fib3x_gate_nor2

* y = !(a b + c d)
.subckt fib3x_gate_aoi22 a b c d y vdd vss
xna y a m1 vss sg13_lv_nmos w=0.45u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xnb m1 b vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xnc y c m2 vss sg13_lv_nmos w=0.45u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xnd m2 d vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xpa p a vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xpb p b vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xpc y c p vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xpd y d p vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
.ends fib3x_gate_aoi22

* y = !(a b c + d e)
.subckt fib3x_gate_aoi32 a b c d e y vdd vss
xna y a m1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xnb m1 b m2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xnc m2 c vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xnd y d m3 vss sg13_lv_nmos w=0.45u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xne m3 e vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xpa p a vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xpb p b vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xpc p c vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xpd y d p vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xpe y e p vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
.ends fib3x_gate_aoi32

* y = !(a + b c)
.subckt fib3x_gate_aoi21 a b c y vdd vss
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xnb y b m1 vss sg13_lv_nmos w=0.45u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xnc m1 c vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xcm m1 vss cap_cmim w=1.5u l=1.5u      $ 3.4 fF, so a falling c cannot kick m1 far below vss while b is off
xpa p a vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xpb y b p vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xpc y c p vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
.ends fib3x_gate_aoi21

* y = !(a + b c + d), with the pull-ups of a and d above the pair of b and c
.subckt fib3x_gate_aoi211 a b c d y vdd vss
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xnb y b m1 vss sg13_lv_nmos w=0.45u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xnc m1 c vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xnd y d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xpa p1 a vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.61p ad=0.61p ps=4.28u pd=4.28u
xpd p2 d p1 vdd sg13_lv_pmos w=1.8u l=0.13u as=0.61p ad=0.61p ps=4.28u pd=4.28u
xpb y b p2 vdd sg13_lv_pmos w=1.8u l=0.13u as=0.61p ad=0.61p ps=4.28u pd=4.28u
xpc y c p2 vdd sg13_lv_pmos w=1.8u l=0.13u as=0.61p ad=0.61p ps=4.28u pd=4.28u
.ends fib3x_gate_aoi211
