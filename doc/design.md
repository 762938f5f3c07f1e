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
fib3x_nolap is 113 transistors of sg13_lv inverters and static gates on VIN. A set-reset latch holds the phase (ph high in phase A). It moves to phase B when CLK is low and the S7 on report is present, and back to phase A when CLK is high and the S4 on report is present, and it is forced to phase A while run is low. The S7 on report is low whenever the phase is forced, so run needs no device in the latch's reset stack. A phase that overruns its half period therefore accepts the clock edge late instead of being cut short.

b1 is raised (S1 off, then S3 on) in phase B once the phase-A off report za is present, and held until the S4 off report zb is present. b2 is raised (S5 off, then S6 on) in phase A once zb is present, and held until za is present. Each bottom-plate pair is break-before-make on the sensed gate levels. A top switch turns on only after both bottom-plate gates of its phase report on. While parked, S1 and S5 hold both bottom plates at VSS and every top switch is off.

EN is asynchronous, so run can fall on a CLK edge, and two inputs of one stack can then turn off together. The inner node between them would float, and the channel charge of the two devices would kick it about 0.4 V past VIN or VSS while the output swings to the other rail, which puts VIN plus the kick across the device beside the output. Every inner node of a stack therefore has a keeper of the smallest width to its own rail, gated by the complement of the input of the device between the node and the output. A node cut off from the output is then held at its rail, and one that is not follows the output. Parallel devices sit at the rail end of each stack, so that a single device lies between every inner node and the output, and the two and-or terms that raise b1 and b2 are built from NAND gates for the same reason. The complements are the two clock polarities, run and runn, ph and phn, each bottom-gate level and its inverse, each off report and its inverse, and the inverse of a first NAND's output for the second. The phase generator makes both clock polarities from CLK with two inverters, so that the CLK pin drives one inverter and the keepers do not slow its edge at the logic's flip-flops. Where the complement comes first (run before runn, clkn before clkb, a bottom-gate level before its inverse, an off report's inverse before the report, and within the latch the level of ph or phn that changes first), the keeper holds the node before the device turns off. Elsewhere the node floats for one inverter's delay.

## Bypass and rail reset
SB conducts only while VOUT is below VIN, as a comparator in the core decides. Two 1 um HV PMOS devices, one from VIN (diode-connected) and one from VOUT, share a gate and are loaded by equal long-channel sinks biased from VIN (70 to 440 nA over the corners). Once VOUT passes VIN, the VOUT device beats its sink, and two HV inverters on VOUT drive SB's gate to VOUT. The decision lies 2 to 9 mV above VIN over the corners (benches/blocks/bypass.sp). SB is released on that evidence only, never on a count, and it turns on again whenever VOUT falls below VIN, parked or running. It is never forced on while VOUT stands above VIN, so a park leaves VOUT up.

Before VOUT has a rail the comparator cannot work. A rail detector (a 1 um HV NMOS with its gate on VOUT against a 0.15/10 um LV PMOS on VIN, with 10 fF from its node to VIN) holds SB's gate low, resets the level-shifter latches and resets the logic until VOUT has passed about an HV threshold.

## Logic
fib3x_ctrl is rtl/fib3x_ctrl.sv synthesised by Yosys to the kit's standard cells (scripts/gen_ctrl.py writes spice/fib3x_ctrl.spice and benches/ctrl_running.ic). It holds two flip-flops that synchronise EN to CLK, and run rises on the second rising CLK edge after EN. EN low or the rail reset parks the converter at once through an AND gate on run, and the flip-flops clear on the next clock edges. Their asynchronous resets are tied off, because the kit's flip-flop reset while CLK is low put up to 1.54 V across an inner device at 1.1 V. There is no clock gate, because the phase generator follows the clock level and is self-timed, so a clock edge close to run's edge can only shorten or lengthen a phase, which the read-back makes safe. There is no counter and no READY output. The chip must allow the start-up time of the specification, 20 us, before it loads VOUT.

Because the flip-flops clear only on a rising CLK edge, a low pulse of EN or of the rail reset that holds no rising edge parks the converter only while it lasts, and run returns with the pulse's end without a new synchronisation. A pulse that holds a rising edge restarts the two-edge count.

benches/ctrl/fib3x_ctrl_tb.sv runs the RTL and its gate netlist (Yosys with the kit's Liberty, simulated with the kit's Verilog cell models) in Icarus beside a reference model of this behaviour. It samples run 1 ns before every clock edge and 1 ns after every input edge, over EN edges in both clock phases, short pulses of EN and of the rail reset, a stopped clock, the rail reset falling and rising with EN high, and 300 cycles of seeded random edges. Every input edge is kept at least 5 ns from a clock edge, since a closer edge leaves the synchroniser's outcome open. The same run counts every unknown value of run once the rail reset has held the logic for two clock edges from power-up.

The kit's OpenROAD flow places and routes fib3x_ctrl (flow/ctrl) on a 141 x 146 um die with its power ring, at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate. The clock is 80 ns. EN and the rail reset are asynchronous, so they get no hold check, and every path from them and from the flip-flops to run is bounded to 5 ns. benches/ctrl_flow.py runs the flow and times the routed design at each corner with the flow's extracted parasitics. The routed netlist adds buffers on the clock and the ports, which the analog runs (spice/fib3x_ctrl.spice, straight from Yosys) do not hold.

## Model
model/fib3x.py gives the steady state as

    VOUT = 3 VIN (1 - a) - (IOUT + IAUX) R

Each of the three charge loops (C1 from VIN through S1 and S2 in phase A, C2 into VOUT through S6 and S7 in phase A, C1 into C2 through S3, S4 and S5 in phase B) carries the output charge q = (IOUT + IAUX)/f once a period, and VIN delivers 3q. A loop of series resistance R_k conducting for t_k settles by x_k = exp(-t_k/(R_k C_k)), and the three loop equations give

    R = [1/(Cs (1 - xB)) + xA1/(C1 (1 - xA1)) + xA2/(C2 (1 - xA2))] / f,   Cs = C1 C2/(C1 + C2)

which tends to the slow-switching sum 1/(C1 f) + 1/(C2 f) for short time constants and to the fast-switching sum of R_k/D_k for long ones. The on-time of each loop is that of its top switch (S2, S7 and S4), since the bottom switches turn on before it and off after it. It is kept as a latency from the phase's clock edge, so the share D = 1/2 - latency x f shrinks as the clock gets faster.

The top-plate parasitics Ct1 and Ct2 share charge with the flying capacitors at every phase change, which lowers the open-circuit output to 3 VIN (1 - a) with a = (Ct1/C1 + Ct2/C2)/3 and costs (Ct1 + Ct2) VIN f of input current. IAUX is the charge a period that the level shifters, the HV buffers and the read-back draw from VOUT and t2, times f, and it passes through the ladder like the load. The ripple is the droop of COUT while S7 is off, (IOUT + IVOUT) (1 - D7)/(f COUT), where IVOUT is the part of IAUX drawn from VOUT itself.

The input current is 3 (IOUT + IAUX) plus the plate charge (Cb1 + Cb2 + Ct1 + Ct2) VIN f and the charge a period of the VIN-side drivers, phase generator, read-back and logic. The losses are kept as separate terms (conduction, top plate, bottom plate, gate drive from VOUT, each VIN-side consumer and the clock input), and they add up to the input power less the output power.

Every parameter comes from block simulations of the same netlist at the same corner, which benches/modelbench.py runs through the sign-off's header and netlist (benches/model):

| Run | Block | Gives |
|---|---|---|
| switches.sp | fib3x_sw, one copy a switch, operating point | each switch's on-resistance at 100 uA, at the gate and terminal levels of its own phase |
| caps.sp | fib3x_caps, AC at 1 MHz | C1, C2, COUT and the bottom-plate parasitics Cb1 and Cb2 |
| plates.sp | fib3x_core with fib3x_caps, parked, AC at 1 MHz | Ct1 and Ct2: wiring, switch junctions, the t2 well and the buffers on t2 |
| drive.sp | the whole converter with VOUT held by a source 0.33 V below 3 VIN, a zero-volt source on each supply pin of the level shifters, buffers, read-back, phase generator and logic, 16 periods from the running state | the on-time of S2, S4 and S7 (gate past VOUT/2) and the charge a period on each supply pin |

The model's bench then simulates the whole circuit once with the load testbench (1.0 V, 50 uA) and prints vout_error_pct, the model's VOUT against the transistors'. The whole bench took 158 s of CPU at tt in the extracted run of commit d82652a (doc/benches.md, "Time"), about a quarter of it in the block runs.

## Choices the kit forced
The capacitor values, the clock frequency, the device ratings, the bypass in place of a diode and the bottom-plate loss were forced by the kit. The datasheet tables each with its reason (doc/datasheet.md, "Choices the kit forced").

## Transistor count

| Block | MOS |
|---|---|
| fib3x_core (with two level-shifter channels of 17) | 110 |
| fib3x_nolap | 113 |
| fib3x_ctrl (two sg13g2_dfrbpq_1, an and2, two and3, a tie cell) | 90 |
| whole circuit | 313 |
