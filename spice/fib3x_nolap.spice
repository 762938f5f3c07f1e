.subckt fib3x_nolap clk run za zan zb zbn ona onb g1 g3 g5 g6 d1 d3 d5 d6 ta tan tb tbn vdd vss

* every inner node of a stack has a keeper to its rail, gated by the complement of the input of the
* device between it and the output. a node cut off from the output is then held at its rail, so
* inputs that switch together, as run and the clock can at a park, cannot kick it past vin or vss.
* parallel devices sit at the rail end of a stack, so that one device always lies above each node.

* phase latch, forced to phase a while parked
* it follows clk only once the present phase reports its top switch on, so a phase
* that overruns its half period skips the clock edge instead of being cut short
* the clk pin drives one inverter, so that the keepers add nothing to its load
xclkn clk clkn vdd vss fib3x_gate_inv
xclkb clkn clkb vdd vss fib3x_gate_inv
xrunn run runn vdd vss fib3x_gate_inv
* run needs no device here, because ona is low whenever the phase is forced while parked.
* ph and phn are each other's complement, so each keeps the stack of the other.
xph phn ph ona clkn clkb ph vdd vss fib3x_gate_aoi21
xphn runn run onb clkb clkn ph phn phn vdd vss fib3x_gate_aoi211

* bottom-gate levels
xg1n g1 g1n vdd vss fib3x_gate_inv
xg3n g3 g3n vdd vss fib3x_gate_inv
xg5n g5 g5n vdd vss fib3x_gate_inv
xg6n g6 g6n vdd vss fib3x_gate_inv

* top switches follow their bottom plates
xtan g1 g6n ph run g1n g6 phn tan vdd vss fib3x_gate_nand4
xta tan ta vdd vss fib3x_gate_inv
xtbn g3n g5 phn g3 g5n tbn vdd vss fib3x_gate_nand3
xtb tbn tb vdd vss fib3x_gate_inv

* b1 goes high in phase b once s2 and s7 are off, and stays until s4 is off
xhi1a za phn zan hi1a vdd vss fib3x_gate_nand2
xhi1b g3n zbn g3 hi1b vdd vss fib3x_gate_nand2
xhi1an hi1a hi1an vdd vss fib3x_gate_inv
xhi1 hi1a hi1b hi1an hi1 vdd vss fib3x_gate_nand2
xd3 g1n hi1 g1 d3 vdd vss fib3x_gate_nand2
xd1 hi1 g3n g3 d1 vdd vss fib3x_gate_nor2

* b2 goes high in phase a once s4 is off, and stays until s2 and s7 are off
xhi2a zb ph run zbn phn hi2a vdd vss fib3x_gate_nand3
xhi2b g6n zan g6 hi2b vdd vss fib3x_gate_nand2
xhi2an hi2a hi2an vdd vss fib3x_gate_inv
xhi2 hi2a hi2b hi2an hi2 vdd vss fib3x_gate_nand2
xd6 g5n hi2 g5 d6 vdd vss fib3x_gate_nand2
xd5 hi2 g6n g6 d5 vdd vss fib3x_gate_nor2
.ends fib3x_nolap

.subckt fib3x_gate_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
.ends fib3x_gate_inv

* keepers are of the smallest width, so that they hold a node without fighting the gate's drive
* y = !(a b)
.subckt fib3x_gate_nand2 a b an y vdd vss
xna y a m vss sg13_lv_nmos w=0.45u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xnb m b vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xka m an vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
.ends fib3x_gate_nand2

.subckt fib3x_gate_nand3 a b c an bn y vdd vss
xna y a m1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xnb m1 b m2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xnc m2 c vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xka m1 an vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xkb m2 bn vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xpc y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
.ends fib3x_gate_nand3

.subckt fib3x_gate_nand4 a b c d an bn cn y vdd vss
xna y a m1 vss sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xnb m1 b m2 vss sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xnc m2 c m3 vss sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xnd m3 d vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xka m1 an vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xkb m2 bn vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xkc m3 cn vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xpc y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xpd y d vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
.ends fib3x_gate_nand4

* y = !(a + b)
.subckt fib3x_gate_nor2 a b bn y vdd vss
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xpa m a vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xpb y b m vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xkb m bn vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends fib3x_gate_nor2

* y = !(a + b c)
.subckt fib3x_gate_aoi21 a an b c cn y vdd vss
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xnc y c m1 vss sg13_lv_nmos w=0.45u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xnb m1 b vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xkc m1 cn vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpb p b vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xpc p c vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xpa y a p vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xka p an vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends fib3x_gate_aoi21

* y = !(a + b c + d)
.subckt fib3x_gate_aoi211 a an b c cn d dn y vdd vss
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xnd y d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xnc y c m1 vss sg13_lv_nmos w=0.45u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xnb m1 b vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xkc m1 cn vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpb pt b vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.61p ad=0.61p ps=4.28u pd=4.28u
xpc pt c vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.61p ad=0.61p ps=4.28u pd=4.28u
xpd pm d pt vdd sg13_lv_pmos w=1.8u l=0.13u as=0.61p ad=0.61p ps=4.28u pd=4.28u
xpa y a pm vdd sg13_lv_pmos w=1.8u l=0.13u as=0.61p ad=0.61p ps=4.28u pd=4.28u
xkd pt dn vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xka pm an vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends fib3x_gate_aoi211
