# fib3x design

## Power stage
Two flying capacitors (C1, C2) and an output capacitor (COUT) form a 3X Fibonacci cell. In phase A, C1 charges from VIN through S1 and S2 while C2 stands on VIN (S6) and delivers to VOUT through S7. In phase B, C1 stands on VIN (S3) and charges C2 through S4 while S5 holds C2's bottom plate at VSS. In steady state b1 and b2 swing between VSS and VIN, t1 between VIN and 2 VIN and t2 between 2 VIN and 3 VIN.

| Switch | Nodes | On in | Device | Size | Reason |
|---|---|---|---|---|---|
| S1, S5 | b1, b2 to VSS | A, B | sg13_lv_nmos | 16 um, 8 fingers | 60 ohm at 1.0 V drive (0.84 kohm um) |
| S3, S6 | b1, b2 to VIN | B, A | sg13_lv_pmos | 48 um, 16 fingers | 60 ohm at 1.0 V drive (2.7 kohm um) |
| S2 | t1 to VIN | A | sg13_hv_nmos, L 0.6 um | 24 um, 8 fingers | gate drive VOUT - VIN, about 1.7 V |
| S2 start-up | t1 to VIN | A | sg13_hv_pmos, L 0.5 um | 5 um | carries C1's charge while VOUT = VIN |
| S4 | t1 to t2 | B | sg13_hv_pmos, L 0.5 um | 56 um, 14 fingers | gate drive 2 VIN (9.2 kohm um) |
| S7 | t2 to VOUT | A | sg13_hv_pmos, L 0.5 um | 40 um, 10 fingers | gate drive 3 VIN (6.4 kohm um) |
| SB | VIN to VOUT | parked, start-up | sg13_hv_pmos, L 0.5 um | 40 um, 10 fingers | 1 kohm at 1.0 V drive |

## Gate drive
The bottom-plate switches are driven from VIN by inverter chains. A sense inverter on each gate reports to the phase generator that the switch has turned on or off.

The top-plate switches are driven from VOUT. Each of the three level-shifter channels (LSA for S2 and S7, LSB for S4, LSBYP for SB) is one cell, spice/fib3x_ls.spice. Its set and reset nodes are pulled down by HV NMOS devices driven from VIN, each in series with an NMOS that the latch turns off once it has flipped. A NAND latch on VOUT holds the state. Both edges of every HV gate therefore start with an NMOS pull-down, and no PMOS load is ever fought. This is what lets the shifter flip with VOUT = VIN = 0.9 V at the slow cold corner, where a conventional cross-coupled shifter sized for 2.65 V would stall. HV inverter chains on VOUT buffer the latch outputs to the switch gates. SB's gate is also pulled down by an NMOS driven by the bypass signal, so SB conducts from power-up before VOUT has a rail.

## Read-back
Each PMOS top switch (S2's start-up PMOS, S4, S7) has a 1 um replica that shares its source, gate and body. The replica's current beats a sink of about 1 uA only while the switch conducts, and an HV NMOS passes the result into the VIN domain. The S2 NMOS is read by an HV inverter on VIN. A read-back bit is 1 while its switch is on.

## Phase generator
fib3x_nolap is built from kit standard cells on VIN. A reset latch holds the phase and follows the gated clock level (phase A while CLK is high) only while the present phase reports its top switches on, so a phase that overruns its half period skips the clock edge instead of being cut short. A change of phase waits until every top switch reports off, moves the bottom plates break-before-make through two latches that are transparent only while all top switches are off, and then turns on the new top switches once both bottom-plate gates of that phase report on. pclk copies the phase and gives one rising edge per completed pump cycle.

## Logic
fib3x_ctrl is rtl/fib3x_ctrl.sv synthesised by Yosys to kit standard cells (scripts/gen_ctrl.py writes spice/fib3x_ctrl.spice). EN low resets it asynchronously. Two flip-flops synchronise EN to CLK, and a flip-flop on the falling CLK edge opens and closes the clock gate, so gclk never carries a short pulse. A 7-bit count of pump cycles (pclk edges) keeps the bypass on for 8 completed cycles and raises READY at 127. Counting pump cycles instead of CLK edges keeps the bypass on for as long as a slow start-up needs.

## Choices the kit forced

| Choice | Value | Reason |
|---|---|---|
| capacitor values | C1 = C2 = 50 pF, COUT = 150 pF | about 167,000 um2 of MIM at 1.5 fF/um2, near the kit's recommended MIM area for a whole chip, in 74.5 um units under the 75 um plate limit |
| clock frequency | 12.5 MHz | with that capacitance, the slow-switching impedance 2/(C f) of 3.2 kohm and a ripple under 40 mV |
| device ratings | HV switches L 0.5 um (PMOS), 0.6 um (NMOS) | their gates see up to 3.3 V, which only sg13_hv devices of those lengths are rated for |
| bypass in place of a diode | sg13_hv_pmos SB | a junction diode would leave VOUT a diode drop below VIN, too little rail for the level shifters at 0.9 V |
| bottom-plate loss | 0.30 pF on b1 and b2 | Metal5 to substrate under each 76 um plate (7.14 aF/um2 and 27.5 aF/um), swung by VIN every cycle |
