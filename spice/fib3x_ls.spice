.subckt fib3x_ls in inb q qb vdd vss rst

* set and reset pull-downs
* each is cut by the latch once its state is taken, so no load pmos is ever fought
xns sn in ms vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ 0.1 V overdrive at ss cold, width sets the edge
xnsc ms qb vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnr rn inb mr vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnrc mr q vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* restore once the latch has flipped
xps sn qb vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpr rn q vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* leakage keepers, far weaker than the pull-downs at any vout
xks sn vss vdd vdd sg13_hv_pmos w=0.15u l=4u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xkr rn vss vdd vdd sg13_hv_pmos w=0.15u l=4u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* nand latch, q = !(sn & qb), qb = !(rn & q)
xqp1 q sn vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqp2 q qb vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqn1 q sn mq vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqn2 mq qb vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp1 qb rn vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp2 qb q vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn1 qb rn mb vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn2 mb q vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-up state, q low, held by the rail reset until vout can hold the latch itself
xrq q rst vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends fib3x_ls
