# fib3x design

## Power stage
Two flying capacitors (C1, C2) and an output capacitor (COUT) form a 3X Fibonacci cell. In phase A, C1 charges from VIN through S1 and S2 while C2 stands on VIN (S6) and delivers to VOUT through S7. In phase B, C1 stands on VIN (S3) and charges C2 through S4 while S5 holds C2's bottom plate at VSS. In steady state b1 and b2 swing between VSS and VIN, t1 between VIN and 2 VIN and t2 between 2 VIN and 3 VIN. Each capacitor carries the output charge once per period, so C1 = C2 and every switch carries the same charge.

| Switch | Nodes | On in | Device | Size | Gate | Reason |
|---|---|---|---|---|---|---|
| S1, S5 | b1, b2 to VSS | A, B | sg13_lv_nmos | 20 um, 8 fingers | 0 to VIN | 47 ohm, near the loss minimum for 60 uA |
| S3, S6 | b1, b2 to VIN | B, A | sg13_lv_pmos | 40 um, 16 fingers | 0 to VIN | 67 ohm, near the loss minimum |
| S2 | t1 to VIN | A | sg13_hv_nmos, L 0.6 um | 16 um, 4 fingers | 0 to t2 | 280 ohm with 2 VIN of drive |
| S4 | t1 to t2 | B | sg13_hv_pmos, L 0.5 um, body t2 | 24 um, 6 fingers | 0 to t2 | 370 ohm with 2 VIN of drive |
| S7 | t2 to VOUT | A | sg13_hv_pmos, L 0.5 um, body VOUT | 20 um, 4 fingers | 0 to VOUT | 330 ohm with 3 VIN of drive |
| SB | VIN to VOUT | while VOUT < VIN | sg13_hv_pmos, L 0.5 um, body VOUT | 100 um, 20 fingers | 0 to VOUT | 30 mV at 50 uA, ss_cold, 0.9 V |

The top switches are sized where the conduction loss meets the loss of swinging the gate, because the gate charge is drawn from VOUT and costs three times its value at VIN. The HV gates see up to 3.3 V, so their channel lengths follow the kit's rating for that gate voltage.

S2's gate buffer is supplied from t2, not VOUT. t2 stands at or above VOUT whenever S2 is on, and early in a start-up, with VOUT still near VIN, it gives S2 about 2 VIN of gate drive where a gate at VOUT would give VIN and leave C1 nearly uncharged. S4's last buffer stage is supplied from t2 as well, so that S4 stays off in phase A while t2 stands above VOUT during a start-up. No separate start-up PMOS beside S2 is needed, and none can conduct C1's charge back into VIN.

## Gate drive
The bottom-plate switches are driven from VIN through two inverters each. The phase generator reads their gates directly to order the bottom-plate edges.

The top switches are driven from VOUT (and t2) through two level-shifter channels, LSA for S2 and S7 and LSB for S4, each a copy of spice/fib3x_ls.spice. A channel's set and reset nodes are pulled down by HV NMOS devices driven from VIN, each in series with an NMOS that the latch turns off once it has flipped, and a NAND latch on VOUT holds the state. Both edges of every HV gate therefore start with an NMOS pull-down, and no PMOS load is ever fought, which lets the shifter flip with VOUT = VIN = 0.9 V at ss_cold. A 2 um HV NMOS on q, driven by the rail reset, holds each latch in its off state until VOUT has a rail. HV inverter chains buffer the latch outputs to the switch gates.

## Read-back
The phase generator needs an off report before it moves a bottom plate and an on report before it accepts the next clock edge.

The off report of S7 comes from a 0.5 um replica that shares S7's source and gate. Its drain (y7) is read against an HV NMOS sink that the off request (tan) switches on, so y7 falls only once the replica, and with it S7, has stopped conducting. y7 drives the gate of an HV NMOS that pulls the pass node pa low. S2's own gate drives a second HV NMOS on pa, so pa also stays low until S2's gate is below an HV threshold. A weak LV PMOS pulls pa up only while the off request is present. pa is read by an HV inverter on VIN, because the HV gates beside it kick it above VIN, and an LV inverter gives the clean report za (high when S2 and S7 are off). S4 has the same structure (y4, pb, zb). Small capacitors on y7 and y4 keep the fast edge of the switch gate from pulling the replica drain below VSS.

The on reports (ona, onb) are HV inverters on VIN reading the S7 and S4 gates. They report the gate having reached its on level, not the switch conducting, so a phase completes even when its switch has too little source voltage to conduct (C1 left negative after cut-short start-up cycles).

## Phase generator
fib3x_nolap is 82 transistors of sg13_lv inverters and complex gates on VIN. A set-reset latch holds the phase (ph high in phase A). It moves to phase B when CLK is low and the S7 on report is present, and back to phase A when CLK is high and the S4 on report is present, and it is forced to phase A while run is low. The S7 on report is low whenever the phase is forced, so run needs no device in the latch's reset stack. A phase that overruns its half period therefore accepts the clock edge late instead of being cut short.

b1 is raised (S1 off, then S3 on) in phase B once the phase-A off report za is present, and held until the S4 off report zb is present. b2 is raised (S5 off, then S6 on) in phase A once zb is present, and held until za is present. Each bottom-plate pair is break-before-make on the sensed gate levels. A top switch turns on only after both bottom-plate gates of its phase report on. While parked, S1 and S5 hold both bottom plates at VSS and every top switch is off.

The inputs of every NMOS stack are ordered so that the inputs still on while the output is high sit nearest the output, and the input that falls first sits at the bottom. The inner nodes are then charged from the output before a late edge arrives, and a falling edge cannot kick a floating inner node below VSS and put more than VIN across the device above it.

## Bypass and rail reset
SB conducts only while VOUT is below VIN, as a comparator in the core decides. Two 1 um HV PMOS devices, one from VIN (diode-connected) and one from VOUT, share a gate and are loaded by equal long-channel sinks biased from VIN (70 to 440 nA over the corners). Once VOUT passes VIN, the VOUT device beats its sink, and two HV inverters on VOUT drive SB's gate to VOUT. The decision lies 2 to 9 mV above VIN over the corners (benches/blocks/bypass.sp). SB is released on that evidence only, never on a count, and it turns on again whenever VOUT falls below VIN, parked or running. It is never forced on while VOUT stands above VIN, so a park leaves VOUT up.

Before VOUT has a rail the comparator cannot work. A rail detector (a 1 um HV NMOS with its gate on VOUT against a 0.15/10 um LV PMOS on VIN, with 10 fF from its node to VIN) holds SB's gate low, resets the level-shifter latches and resets the logic until VOUT has passed about an HV threshold.

## Logic
fib3x_ctrl is rtl/fib3x_ctrl.sv synthesised by Yosys to the kit's standard cells (scripts/gen_ctrl.py writes spice/fib3x_ctrl.spice and benches/ctrl_running.ic). It holds two flip-flops that synchronise EN to CLK, and run rises on the second rising CLK edge after EN. EN low or the rail reset parks the converter at once through an AND gate on run, and the flip-flops clear on the next clock edges. Their asynchronous resets are tied off, because the kit's flip-flop reset while CLK is low put up to 1.54 V across an inner device at 1.1 V. There is no clock gate, because the phase generator follows the clock level and is self-timed, so a clock edge close to run's edge can only shorten or lengthen a phase, which the read-back makes safe. There is no counter and no READY output. The chip must allow the start-up time of the specification, 20 us, before it loads VOUT.

## Choices the kit forced

| Choice | Value | Reason |
|---|---|---|
| capacitor values | C1 = C2 = 50 pF, COUT = 150 pF | about 167,000 um2 of MIM at 1.5 fF/um2, near the kit's recommended MIM area for a whole chip, in 74.5 um units under the 75 um plate limit |
| clock frequency | 12.5 MHz | with that capacitance, a slow-switching impedance 2/(C f) of 3.2 kohm and a ripple well under 40 mV |
| device ratings | HV switches L 0.5 um (PMOS), 0.6 um (NMOS), LV logic on VIN only | the HV gates see up to 3.3 V, which only sg13_hv devices of those lengths are rated for, and the LV devices have 0.22 V of margin at 1.1 V |
| bypass in place of a diode | sg13_hv_pmos SB under a comparator | a junction diode would leave VOUT a diode drop below VIN, too little rail for the level shifters at 0.9 V |
| bottom-plate loss | 0.30 pF on b1 and b2 | Metal5 to substrate under each 76 um plate (7.14 aF/um2 and 27.5 aF/um), swung by VIN every cycle |

## Transistor count

| Block | MOS |
|---|---|
| fib3x_core (with two level-shifter channels of 17) | 110 |
| fib3x_nolap | 82 |
| fib3x_ctrl (two sg13g2_dfrbpq_1, an and2, two and3, a tie cell) | 90 |
| whole circuit | 282 |
