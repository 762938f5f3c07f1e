* the inverters of the core's leaf cells, one of each supply domain
.subckt fib3x_invlv a y vdd vss wn=0.5u wp=1u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends fib3x_invlv

.subckt fib3x_invhv a y vdd vss wn=0.5u wp=1u
xn y a vss vss sg13_hv_nmos w={wn} l=0.6u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xp y a vdd vdd sg13_hv_pmos w={wp} l=0.5u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends fib3x_invhv
