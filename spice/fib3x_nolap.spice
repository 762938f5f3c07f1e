.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt fib3x_nolap gclk run rb_s2n rb_s2p rb_s7 rb_s4 fb1 fb3 fb5 fb6
+ s1_on s3_on s5_on s6_on ta tb pclk vdd vss

* phase register, reset to phase a while parked
* the latch follows the clock level only while the present phase reports its top switches on,
* so a phase that overruns its half period skips the clock edge
xclkn gclkn gclk vdd vss sg13g2_inv_1
xphase pn pa gclkn done run vdd vss sg13g2_dlhr_1
xpclk pclk pa vdd vss sg13g2_buf_1

* requested phase
xwa wa run pa vdd vss sg13g2_and2_1
xwb wb run pn vdd vss sg13g2_and2_1
xd1 d1 run pn vdd vss sg13g2_nand2_1

* read-back
xoff alloff rb_s2n rb_s2p rb_s7 rb_s4 vdd vss sg13g2_nor4_1
xona ona wa rb_s2n rb_s2p rb_s7 vdd vss sg13g2_and4_1
xonb onb wb rb_s4 vdd vss sg13g2_and2_1
xdone done ona onb vdd vss sg13g2_or2_1

* bottom plates move only while every top switch is off
xl1 l1 d1 alloff vdd vss sg13g2_dlhq_1
xl2 l2 wa alloff vdd vss sg13g2_dlhq_1

* break-before-make on b1 and b2
xs1 s1_on fb3 l1 vdd vss sg13g2_nor2b_1
xs3 s3_on l1 fb1 vdd vss sg13g2_nor2_1
xs6 s6_on fb5 l2 vdd vss sg13g2_nor2b_1
xs5 s5_on l2 fb6 vdd vss sg13g2_nor2_1

* top switches follow their bottom plates
xbota bota l1 l2 fb1 fb6 vdd vss sg13g2_and4_1
xta ta wa bota vdd vss sg13g2_and2_1
xl12 l12n l1 l2 vdd vss sg13g2_nor2_1
xtb tb wb l12n fb3 fb5 vdd vss sg13g2_and4_1
.ends fib3x_nolap
