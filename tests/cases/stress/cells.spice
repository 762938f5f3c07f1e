.subckt pair_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u
+ l=0.13u
.ends pair_inv

.subckt pair_stage in out well vdd vss
* bulk on its own port
xinv in mid vdd vss pair_inv
xhv out mid vdd well sg13_hv_pmos w = 1u l=0.5u $ drain on the output
rload out vss 100k
xc out vss cap_cmim w=10u l=10u
.ends
