# fib3x datasheet

fib3x is a 3X two-phase Fibonacci switched-capacitor step-up converter in IHP SG13G2. It raises a 0.9 V to 1.1 V rail to about three times that voltage and delivers 50 uA, as the compliance supply of a stimulation current source. The chip enables it for each stimulation burst. Two 50 pF flying capacitors and a 150 pF output capacitor of cap_cmim are on chip. The bottom-plate switches are sg13_lv devices driven from VIN, and the switches on the stacked nodes are sg13_hv devices driven from VOUT through cross-coupled level shifters. A PMOS bypass under a comparator holds VOUT at VIN until VOUT passes VIN, so the level shifters have a rail from the first cycle. A self-timed phase generator of sg13_lv gates takes the chip's 12.5 MHz clock.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 0.9 to 1.1 V | input rail, also the supply of the drivers, the phase generator and the logic |
| VOUT | supply out | about 3 VIN | output, also the supply of the level shifters and HV buffers |
| VSS | ground | 0 V | |
| CLK | input | VIN | 12.5 MHz, 50 % duty |
| EN | input | VIN, asynchronous | high runs the converter, low parks it at once |

## Operating conditions

| Condition | Range |
|---|---|
| VIN | 0.9 to 1.1 V |
| Junction temperature | -20 to 85 C |
| Load on VOUT | 0 to 100 uA (the specification's rows are at 50 uA) |
| CLK | 12.5 MHz, VIN levels, edges of about 1 ns |
| Load on VOUT while starting | none until 20 us after EN rises |

## Operation

With EN high and VOUT above about an HV threshold, run rises on the second rising CLK edge after EN, and the converter alternates phase A (C1 charged from VIN, C2 stacked on VIN into VOUT) and phase B (C1 stacked on VIN into C2). The phase generator moves a bottom plate only once the read-back reports the old phase's top switches off, and accepts the next clock edge only once the new phase's top switches report on, so a slow phase stretches instead of being cut short. EN low parks the converter at once: every top switch turns off and S1 and S5 hold the bottom plates at VSS. VOUT then stays where it is and decays by leakage, and the bypass holds it at VIN once it falls there.

The flip-flops of the synchroniser clear only on a rising CLK edge. A low pulse of EN that holds no rising CLK edge therefore parks the converter only while it lasts, and the converter resumes at its end without a new synchronisation. There is no READY output, so the chip must allow the 20 us start-up time of the specification after raising EN before it loads VOUT.

## Electrical characteristics

Every row of the specification, with its figure at each corner it is held at: tt (1.0 V, 27 C), ss_cold (0.9 V, -20 C, passives wcs) and ff_hot (1.1 V, 85 C, passives bcs), at the supply and temperature that the row sets. The transistor figures come from the extracted run, the whole `.ci/run` on a clean clone of commit d82652a on 2026-12-25, with the four drawn leaves of the core extracted and the phase generator, logic and capacitors as schematics.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| vout_typical | at least 2.6 V, 1.0 V, 27 C, 50 uA | 2.726 V | | | extracted |
| vout_loaded | at least 2.6 V, 1.0 V, 50 uA, at -20 C / 85 C | 2.739 / 2.705 V | 2.728 / 2.680 V | 2.732 / 2.709 V | extracted |
| efficiency | at least 55 %, 1.0 V, 27 C, 50 uA | 62.6 % | | | extracted |
| efficiency_stretch | at least 70 % (stretch) | 62.6 %, not met | | | extracted |
| ripple | at most 40 mV, 50 uA, the corner's own supply and temperature | 20.7 mV | 19.0 mV | 23.9 mV | extracted |
| noload_current | at most 150 uA, 1.0 V, 27 C | 71.8 uA | | | extracted |
| startup | at most 20 us, 0.9 V, unloaded, slower of enable and re-enable | 2.96 us | 4.30 us | 2.37 us | extracted |
| startup_mismatch | at most 20 us, 0.9 V, 8 samples | | 4.08 to 4.72 us | | extracted |
| startup_loaded (project's own) | at most 20 us, 0.9 V, EN high as VIN ramps, 50 uA | | not met: VOUT stays at VIN | 2.99 us | extracted |
| stress_hv | at most 3.6 V, 1.1 V, no load | 3.377 V | 3.338 V | 3.414 V | extracted |
| stress_lv | at most 1.32 V, 1.1 V, no load | 1.304 V | 1.3226 V, not met | 1.284 V | extracted |
| stress_lv_park (project's own) | at most 1.32 V, 1.1 V, no load, EN falling on CLK edges | 1.304 V | 1.3531 V, not met | 1.281 V | extracted |
| model_agreement | at most 3 %, 1.0 V, 27 C, 50 uA | 0.35 % (model 2.735 V, transistors 2.726 V) | | | model against extracted |

The efficiency at the other corners, from the same load runs at their own supply and temperature, is 63.8 % at ss_cold (0.9 V, VOUT 2.379 V) and 59.8 % at ff_hot (1.1 V, VOUT 3.012 V).

## Typical curves

The curves come from the model (doc/design.md, "Model"), with its parameters taken from block runs of the extracted leaves at tt and 27 C, and each is checked against the whole circuit at two points outside the 50 uA case. The markers are the transistors. `make datasheet` draws them (scripts/datasheet.py), and the runs of this datasheet were made on the netlists of commit d82652a on 2026-12-25. The frequency curve keeps the phase generator's measured latency from each clock edge to its top switch (about 6.1 ns for S2 and S7 and 6.3 ns for S4 at tt), so the share of the period in which a switch conducts shrinks as the clock gets faster.

![VOUT and efficiency against load](datasheet/load.png)

![VOUT and efficiency against clock frequency](datasheet/frequency.png)

![VOUT and efficiency against VIN](datasheet/vin.png)

Every check point with the model's figure, the transistors' and their difference, and the model's parameters at each VIN, are tabled in [datasheet/checks.md](datasheet/checks.md), which the same script writes. The six checks are 20 and 100 uA at 12.5 MHz, 10 and 16 MHz at 50 uA, and 0.9 and 1.1 V at 50 uA, all at tt and 27 C.

The model reads VOUT 0.3 to 0.8 % high and the efficiency 0.6 to 2.9 points high. At no load it books 62.1 uA of input current against 71.8 uA measured (noload, extracted run), so about 10 uA of quiescent current (the bypass and rail detector's static current and the reverse conduction of the switches at their edges) is not in its terms.

## Waveforms

![start-up at each corner](datasheet/startup.png)

Start-up at VIN = 0.9 V with no load at each corner, from the start-up testbench: VIN ramps in 100 ns, EN rises at 0.3 us once the bypass has brought VOUT to VIN, the converter is parked from 11 to 11.5 us and enabled again until 13 us. The t90 in the legend is the slower of the two bursts.

![output ripple](datasheet/ripple.png)

Output ripple at tt, 1.0 V and 50 uA over the last four periods of the load testbench. VOUT droops while S7 is off and rises while C2 delivers. The small steps at S7's edges come from its gate charge and are not in the model, which gives 18.2 mV against 20.4 mV here.

## Losses

At tt, 1.0 V and 50 uA the model puts the 137 uW of output power against 212 uW of input power. The gate drive from VOUT (the level shifters, the HV buffers and the read-back, 13 uA drawn through the ladder) is the largest loss.
 Each loss of the model at this point is tabled in [datasheet/checks.md](datasheet/checks.md): conduction 15.8 uW, top plate 9.1 uW, bottom plate 7.5 uW, gate drive from VOUT 35.4 uW, and 7.6 uW for the VIN-side drivers, read-back, phase generator, logic and clock input together.

## Efficiency stretch goal

The specification's stretch row asks for 70 % at tt, 1.0 V and 50 uA. The extracted circuit gives 62.6 % and the row is not met. Efficiency is set by the input current that does not scale with the load, and half of it is charge drawn from VOUT and t2 by the gate drive. In the model, halving that charge gives 71.6 % (about 69.7 % once its 1.9-point excess is taken off), and halving it while clocking at 10 MHz gives 74 %. Level shifters with no crowbar current and gate charge recycled between the phases, or taken from the flying-capacitor nodes, would do it. Halving the top-plate wiring as well adds about 1.7 points at 12.5 MHz.

## Choices the kit forced

| Choice | Value | Reason |
|---|---|---|
| capacitor values | C1 = C2 = 50 pF, COUT = 150 pF | about 167,000 um2 of MIM at 1.5 fF/um2, near the kit's recommended MIM area for a whole chip, in 74.5 um units under the 75 um plate limit |
| clock frequency | 12.5 MHz | with that capacitance, a slow-switching impedance 2/(C f) of 3.2 kohm and a ripple well under 40 mV. The model puts the highest VOUT near 15 MHz and the efficiency falls with frequency, so 12.5 MHz is a compromise |
| device ratings | HV switches L 0.5 um (PMOS), 0.6 um (NMOS), LV logic on VIN only | the HV gates see up to 3.3 V, which only sg13_hv devices of those lengths are rated for, and the LV devices have 0.22 V of margin at 1.1 V |
| bypass in place of a diode | sg13_hv_pmos SB under a comparator | a junction diode would leave VOUT a diode drop below VIN, too little rail for the level shifters at 0.9 V |
| bottom-plate loss | 0.30 pF on b1 and b2, 7.5 uW at tt | Metal5 to substrate under each 76 um plate (7.14 aF/um2 and 27.5 aF/um), swung by VIN every cycle |

## Logic

| Row | Limit | Figure (extracted run) |
|---|---|---|
| ctrl_bench | 0 failed checks | 0 (1077 samples each on the RTL and the gate netlist) |
| ctrl_reset | 0 unknown outputs after reset | 0 |
| ctrl_setup_slack | at least 0 ns, slow and fast corners, 5 % derate | 4.118 ns (slow corner, second flip-flop to run against its 5 ns bound) |
| ctrl_hold_slack | at least 0 ns | 0.168 ns (fast corner, first to second flip-flop) |
| ctrl_route_violations | 0 | 0 |

The logic is timed at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, since the kit ships no Liberty at 0.9 V. The paths are bounded to 5 ns against an 80 ns clock, and the whole-circuit runs at ss_cold (start-up at 0.9 V, stress at 1.1 V) exercise the same cells at their own supply.

## Open items

The rows and review findings still open are listed with their reasons in signoff/pending. The ones a user of the IP meets are these. A power-up with EN already high into a 50 uA load does not leave VOUT = VIN at ss_cold with the core extracted (startup_loaded, the project's own row), so the load must wait for the start-up as stated under Operation. At 1.1 V and ss_cold the kit's flip-flop in the logic puts 1.3226 V across one inner device against the 1.32 V of stress_lv, and 1.3531 V when EN returns with CLK low shortly after a park on a CLK edge (stress_lv_park, the project's own row). With EN falling on a CLK edge, 1 ns early to 1 ns late, the phase generator's devices stay within 1.281 V. In the first cycles of a start-up at 1.1 V, S4's source junction is forward-biased, and the wells beside it have no substrate guard ring yet.
