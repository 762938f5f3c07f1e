.subckt fib3x_caps t1 b1 t2 b2 vout vss
* 74.5 um square units of 8.34 pF keep every plate under the 75 um limit

* flying capacitor c1, 6 units, 50.0 pF
xc1_0 t1 b1 cap_cmim w=74.5u l=74.5u
xc1_1 t1 b1 cap_cmim w=74.5u l=74.5u
xc1_2 t1 b1 cap_cmim w=74.5u l=74.5u
xc1_3 t1 b1 cap_cmim w=74.5u l=74.5u
xc1_4 t1 b1 cap_cmim w=74.5u l=74.5u
xc1_5 t1 b1 cap_cmim w=74.5u l=74.5u

* flying capacitor c2, 6 units, 50.0 pF
xc2_0 t2 b2 cap_cmim w=74.5u l=74.5u
xc2_1 t2 b2 cap_cmim w=74.5u l=74.5u
xc2_2 t2 b2 cap_cmim w=74.5u l=74.5u
xc2_3 t2 b2 cap_cmim w=74.5u l=74.5u
xc2_4 t2 b2 cap_cmim w=74.5u l=74.5u
xc2_5 t2 b2 cap_cmim w=74.5u l=74.5u

* output capacitor, 18 units, 150 pF
xcout_0 vout vss cap_cmim w=74.5u l=74.5u
xcout_1 vout vss cap_cmim w=74.5u l=74.5u
xcout_2 vout vss cap_cmim w=74.5u l=74.5u
xcout_3 vout vss cap_cmim w=74.5u l=74.5u
xcout_4 vout vss cap_cmim w=74.5u l=74.5u
xcout_5 vout vss cap_cmim w=74.5u l=74.5u
xcout_6 vout vss cap_cmim w=74.5u l=74.5u
xcout_7 vout vss cap_cmim w=74.5u l=74.5u
xcout_8 vout vss cap_cmim w=74.5u l=74.5u
xcout_9 vout vss cap_cmim w=74.5u l=74.5u
xcout_10 vout vss cap_cmim w=74.5u l=74.5u
xcout_11 vout vss cap_cmim w=74.5u l=74.5u
xcout_12 vout vss cap_cmim w=74.5u l=74.5u
xcout_13 vout vss cap_cmim w=74.5u l=74.5u
xcout_14 vout vss cap_cmim w=74.5u l=74.5u
xcout_15 vout vss cap_cmim w=74.5u l=74.5u
xcout_16 vout vss cap_cmim w=74.5u l=74.5u
xcout_17 vout vss cap_cmim w=74.5u l=74.5u

* bottom-plate parasitic (cout sits on vss, so its own is shorted)
* metal5 to substrate is 7.14 aF/um2 and 27.5 aF/um of edge; a 76 um square plate per unit
* gives 41 fF + 8 fF, so 0.30 pF for each 6-unit flying capacitor
xpb1 b1 vss cparasitic c=0.30p
xpb2 b2 vss cparasitic c=0.30p
.ends fib3x_caps
