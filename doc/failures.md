# Design failures

Each entry gives what was seen, its cause and the fix. Figures come from schematic runs.

## Pump ran at half the clock rate
The first whole power-stage run (tt, 1.0 V, no load) gave one pclk edge every 160 ns against a 12.5 MHz CLK. The phase register was a toggle flop on the rising edge of the gated clock, so a whole pump cycle took two CLK periods and the slow-switching impedance doubled to about 6.4 kohm. The phase register is now a reset latch that follows the clock level while the present phase reports its top switches on (phase A while CLK is high, phase B while it is low). The same run then gave one pclk edge every 80 ns.

## pclk buffer drove the phase node
The buffer meant to copy the phase onto pclk had its output and input swapped, so it drove the phase node from an undriven net. It was found while reading the netlist for the fix above and corrected.

## Operating point with the running-state .ic
With the flip-flops of the logic set by .ic, the operating point of the whole circuit failed in gmin and source stepping. Source stepping ramps the supplies while .ic holds the flip-flop nodes at VIN, so the two disagree at every step. ngspice then fell back to a transient operating point that ignores .ic, and the load testbench started with VOUT near 0.49 V. The testbenches now skip the operating point (uic) and set every storage node.

## First step of a uic start
A uic start with the capacitor plates set stopped at 31 fs with "timestep too small" on t1. cap_cmim is a 55 mohm resistor in series with the capacitor, and its inner node started from zero, so the first step put the whole plate voltage across 55 mohm. The inner node of every unit is now set with its plate.

## Level-shifter latch balanced at power-up
At ss_cold and 0.9 V, the whole power stage never left its first phase. Every HV device is off while VOUT ramps through its thresholds, so both latch nodes of each level shifter rose together to about half of VOUT. There the series NMOS that cut each input path after a flip were both off, so neither input could move the latch, and a 2 uA kick at q resolved it at once. The latch now has 10 fF cap_cmim units from q to VSS and from qb to VOUT, so it powers up with q low (every HV switch off), and the input paths are enabled from the start. The S7 gate delay at ss_cold with VOUT = VIN = 0.9 V rose from 20 ns to 27 ns (on) and from 27 ns to 39 ns (off).

## Testbench comparisons read as redirection
The tests of the load and no-load measurements showed that no figure was ever printed. In ngspice's control language a `<` or `>` in a `let` is read as a file redirection, so `settled` was never set. Every comparison now uses `lt`, `gt` and `le`. The same tests found that the start-up testbench took a 90% crossing from the second burst when the first never rose. A crossing later than its burst's end now fails the run.

## Figures printed by runs that stopped early
At ff_hot and 0.9 V, the start-up run of `signoff run signoff/fibtripler.toml` stopped at 2.94 us on "timestep too small", and the start-up testbench still printed t90_us = 0. Every check of a burst was written as "fail if", and a check whose measure had failed could not be evaluated, so nothing was marked failed. The load and no-load testbenches printed their window figures from such a run too. The start-up measurement now counts a burst only when every check has positively passed, starts every measure from a value that fails its check, and prints nothing when the run ended before its stop time; the load and no-load testbenches print nothing from a run that ended early. Test cases cut runs short with ngspice's `stop when`, and the cases that expect no figure now hold whatever the exit code, which showed that three older start-up cases had passed only because the run also reported an error.

## Timestep too small at CLK edges
In the sign-off run of the first circuit, 7 of 26 runs stopped on "timestep too small", each during or shortly after a CLK edge, five of them naming a node of the logic (clk, bypass, or an inner node of a counter flip-flop) and none traced to a device. The first circuit had ten flip-flops and a counter decode of 530 transistors, and slow read-back edges at mid-rail into the phase generator's gates. The rebuilt circuit had two flip-flops, a phase generator of 82 transistors and read-back edges driven by switched pull-ups and inverters. No whole-circuit run of the rebuilt circuit has stopped this way, neither the 27 runs of the sign-off run nor the single runs at tt, ss_cold and ff_hot made while it was designed, and no solver setting was changed for this. One block run stopped: the overlap deck at ff, 1.1 V, 85 C with the largest passives and 50 uA, at 4.385 us, while the phase-A off report rose with every node near its expected level (doc/benches.md, "Crossings"). It is listed in signoff/pending and not traced further.

## Start-up deadlock on the S4 read-back under mismatch
In the first circuit, mismatch sample 3 at ss_cold and 0.9 V ended both bursts at 0.900 V. Cut-short first cycles left C1 at -0.3 V, so neither S4 nor its replica conducted with the gate at VSS, the on report never came, and the phase generator waited for good. The on reports are now taken from the switch gates having reached their on level (ona, onb), and the replicas serve only the off reports. Every mismatch sample at ss_cold now comes up (doc/benches.md).

## Loaded start-up collapses after the bypass release
In the first circuit, the loaded start-up (ss_cold, 0.9 V, 50 uA from enable) ended at 0.27 V. The bypass was released after 8 pump cycles, which the slow read-back at a 0.8 V rail stretched to microseconds, before the cell could carry the load. The bypass is now held by a comparator of VOUT with VIN and released only once VOUT stands above VIN. With the first comparator circuit the loaded start-up then stalled instead, at ss_cold and at ff_hot, with VOUT held at 0.87 V and 0.90 V by SB for the whole burst (below).

## Loaded start-up held at VIN
With the comparator bypass, startup_loaded ended both bursts at 0.870 V (ss_cold) and 0.8995 V (ff_hot). With VOUT held near VIN by SB and the load, C2 emptied into VOUT in every phase A, t2 fell to VOUT, and S2 and S4 kept only about VIN of gate drive, so C1 and C2 never gained the charge that would have raised the drive. The pump delivered about the load current and no more, and the comparator, which needs VOUT a few mV above VIN, never released SB. In the next cut the level-shifter latch reset was widened from 0.5 um to 2 um (it let a latch come up a third set while the reset was held), the rail detector's node was held to VIN by 10 fF (it rose for 30 ns during the VIN ramp), and the phase generator's stacks were reordered, and both corners came up: ff_hot in 2.9 us, ss_cold in 7.1 us. Which of these changes freed the stall was not isolated. The ss_cold burst is the slowest of the project, and the testbench runs burst 1 for 15 us so that it can settle.

## Sign-off longer than continuous integration allows
The whole `.ci/run` of the first circuit took 2 h 50 min on eight cores (2026-12-23), and the start-up testbench had to leave continuous integration. A whole-circuit transient cost about 230 s of CPU per simulated microsecond, 90 % of it in evaluating the models of about 840 transistors. The rebuilt circuit had 282 transistors, ran at 36 to 42 s of CPU per simulated microsecond at reltol 1e-3 with eight runs sharing the machine, and every testbench now ends soon after its figure is known. The whole `.ci/run`, with the start-up testbench back, took 31 to 33 minutes on eight cores in two whole runs on 2026-12-24, its runs 3.1 to 3.5 core-hours added up (doc/benches.md, "Time").

## C1 left uncharged in the first cycles
With S2's gate driven from VOUT, mismatch sample 3 at ss_cold and 0.9 V stayed at 0.91 V for 8 us. While VOUT stands near VIN, S2 has only VOUT - t1 of gate drive, so C1 reached 0.05 V in each 40 ns phase A and the cell never pumped. S2's gate buffer is now supplied from t2, which stands at about 2 VIN in phase A even while VOUT is near VIN. The same sample then reached 90 % in 3.8 us. A start-up PMOS beside S2, as the first circuit had, would have conducted C1's charge back into VIN in phase B while its gate stood at VOUT below t1.

## Phase latch with an edge window
To stretch the first phases of a start-up, the phase latch was made to change only in a 2.5 ns window after each clock edge, so that a phase whose switches reported on late would run to the next edge of the same sense. At ss_cold with a 1 ns window the latch did not flip at all and the converter stopped in phase B. With a 2.5 ns window it ran, but start-up became slower (tt 4.55 us against 2.79 us, ss_cold 8.4 us against 3.9 us), because the longer phases did not move more charge while S2 and S4 had little gate drive. The level-sensitive latch was restored.

## S4's well switched to the higher of t1 and t2
In the first phase B of a start-up, b1 lifts t1 to about 2 VIN while C2 is still empty, so S4's source junction into its well on t2 is forward-biased by up to 1.15 V at 1.1 V until S4 turns on (stress testbench, tt). A well switch of two cross-coupled HV PMOS devices put S4's well on the higher of t1 and t2. With S4's last buffer stage still on t2, S4 could not be turned off while t1 stood above t2, and the overlap bench at tt stayed at 1.00 V. With that stage on the switched well, start-up at ff_hot and 0.9 V stalled at VIN and the efficiency at tt fell from 64.0 % to 60.2 %. The well was returned to t2. The forward bias remains in the first cycles and is listed in the design review.

## LV stack nodes kicked below VSS
The first stress runs of the rebuilt circuit gave lv_max_v up to 1.48 V at 1.1 V against 1.32 V. In the phase generator, an input falling while the devices below it were already off kicked the floating inner node of an NMOS stack to -0.3 to -0.4 V, and the device above then held VIN plus that. The worst case was the phase latch on a park, where ona fell after run. The pass nodes za and zb, driven by HV devices, were also kicked above VIN into LV gates. The inputs of every stack are now ordered so that the inputs still on while the output is high sit nearest the output and charge the inner nodes (doc/design.md), and the pass nodes are read by HV inverters.

## Flip-flop reset while CLK is low
On a park with CLK low, the asynchronous reset of the kit's sg13g2_dfrbpq_1 put 1.42 V (ff_hot) to 1.54 V across an inner device of the run flip-flop at 1.1 V (block deck at reltol 1e-5, and the stress testbench). The synchroniser's flip-flops now have their reset tied off, clear on the next clock edge, and EN low or the rail reset parks the converter at once through an AND gate on run.

## Integrator overshoot in the stress testbench
At reltol 1e-3 the gear integrator overshot the dip of a floating node inside a flip-flop by about 60 mV, and at 1e-4 by about 20 mV, against a value that no longer moved between reltol 1e-5 and a 10 ps step (block deck of fib3x_ctrl, ss_cold, 1.1 V). The stress testbench, which reports a peak over every edge, runs at reltol 1e-5. The other testbenches, which report means, stay at 1e-3.

## Rail detector and replica nodes below VSS
During a 10 ns VIN ramp, VOUT's rise through SB pulled the rail detector's node to -0.33 V through the gate of its HV NMOS, putting 1.41 V across the LV pull-up and briefly reporting a rail. The node now has 10 fF to VIN, and the stress testbench ramps VIN in 100 ns like the other testbenches. The fast fall of S7's gate pulled the replica drain y7 to -0.3 V, putting 3.54 V across the replica. y7 and y4 now have 3.4 fF to VSS.

## Load testbenches unsettled at ss_cold
Started at VOUT = 2.72 VIN and with both flying capacitors at their ideal charge, the load runs at ss_cold and at ss, 85 C still moved by more than the settle limit after 32 periods, because the flying capacitors' charge relaxes more slowly than VOUT. The running state now starts VOUT at 3 VIN less 0.29 V (0.07 V unloaded) and the tops of C1 and C2 slightly below 2 VIN, as measured at the end of phase B in 90-period runs at three corners, and the load runs take 44 periods.

## Flip-flop inner nodes at ss_cold
With every device of the project's own circuits within the limit, stress_lv at ss_cold and 1.1 V reads 1.3228 V against 1.32 V, on inner nodes of the kit's sg13g2_dfrbpq_1 in fib3x_ctrl: net3 of the slave stage at the first clock edge after EN falls, and net9 of the master stage when D falls with CLK low (stress testbench, reltol 1e-5). tt reads 1.3039 V and ff_hot 1.2952 V. The attempts so far:

1. The flip-flops' asynchronous reset was tied off and the park moved to an AND gate on run. This took the worst case from 1.54 V (ff_hot, reset while CLK low) to 1.32 V.
2. The integration was checked: the block deck of fib3x_ctrl gives the same peak, within 1 mV, at reltol 1e-5 with a 0.2 ns and a 10 ps maximum step.
3. Other storage cells of the kit were tried in the same block deck at ss_cold and 1.1 V, with the park and re-enable of the stress testbench: sg13g2_dfrbpq_2 reached 1.325 V, sg13g2_dfrbp_1 1.322 V, and a flip-flop of sg13g2_dllrq_1 and sg13g2_dlhq_1 latches 1.331 V.

The park case of the stress testbench, which lets EN rise with CLK low 20 ns after a park on a falling edge, puts 1.3531 V across the master stage's device xn5 of the first flip-flop at ss_cold (stress_lv_park, 2026-12-25). The kit's storage cells leave about 0.2 V of dip on their floating inner nodes, which the 0.22 V between 1.1 V and 1.32 V does not hold at ss and -20 C. stress_lv stays in signoff/pending. A synchroniser of the project's own transistors, whose inner nodes can be ordered as in the phase generator, would take the logic out of the kit's standard cells that the logic flow expects.

## Floating stack nodes at a park on a clock edge
EN is asynchronous, but the stress testbench kept its EN edges 20 ns clear of the clock edges, and no run parked on one. The park case of the stress testbench (EN falling on rising and falling CLK edges, 1 ns early to 1 ns late, core extracted, `signoff sim` on 2026-12-25) showed the phase latch's reset gate xphn putting 1.4901 V across its CLK device at ss_cold, 1.4232 V at tt and 1.2941 V at ff_hot, and outside the sign-off corners 1.4312 V at ss, 1.1 V, 85 C and 1.3765 V at ff, 1.1 V, -20 C, in each case at the park with EN falling on a rising edge at zero offset. run fell and ph rose within about 0.3 ns, so the devices of runn and ph in the PMOS stack turned off together while onb and CLK held the pair below them off, and both inner nodes floated 0.35 to 0.4 V above VIN while phn fell to VSS. The earlier stack order held only against one late edge, and nothing held a PMOS stack's inner node below VIN.

Every inner node of every stack of the phase generator now has a keeper to its rail, gated by the complement of the input of the device between it and the output, and the and-or terms of b1 and b2 are NAND gates (doc/design.md, "Phase generator"). The same five runs then put at most 1.29 V across any device of the phase generator, on the gate of a PMOS whose input is an off report from the read-back. With the keepers' gates on the CLK pin, the first version slowed the pin's edge at the logic's flip-flops and raised stress_lv at ss_cold from 1.32260 to 1.32273 V, so the phase generator now takes CLK through one inverter and makes its own second polarity, after which the figure is 1.32256 V. The row stress_lv_park is still missed at ss_cold, with 1.3531 V across an inner device of the kit's flip-flop when EN returns with CLK low (section Flip-flop inner nodes at ss_cold).

## Read-back too slow once extracted
With the first drawn read-back leaf, at ss_cold and 0.9 V, the self-timed phase changes took about 45 ns, longer than half the 80 ns clock period, so the phase generator skipped CLK edges and VOUT fell through the load testbench (2.22 V and falling) and start-up did not settle. The extracted netlist showed the cause: the off report of S7 took 21 ns against 9 ns on the schematic, because its replica node y7 carried 5.4 fF of MIM and 5.7 fF of wiring and was discharged by a 0.5 um sink with 0.1 V of overdrive, and pa, pb, zan and zbn each carried 9 to 14 fF of a 27-track routing channel. The read-back leaf was redrawn with each group local (1 to 4 fF on each report net), and the sinks xk7 and xk4 were widened to 1 um. The phase change now takes 23 to 24 ns at ss_cold, as on the schematic.

## Small MIM top plates
The kit's cmim PCell draws a TopMetal1 top plate of 1.26 um for capacitors up to about 2 um, narrower than TM1.a allows, and a strap of the least TopMetal1 width cannot leave a 1.5 um MIM without passing within 0.6 um of it (MIM.e). The 3.4 fF capacitors on y7 and y4 became 1.9 um squares (5.4 fF), with TopMetal1 drawn over the whole MIM less 0.12 um and carried out at that width.

## Loaded power-up at ss_cold with the core extracted
With the core extracted, startup_loaded at ss_cold and 0.9 V leaves VOUT at 0.893 V for the whole 15 us burst (6.85 us to 90 % on the schematic). With 50 uA drawn through SB, VOUT stays at VIN, and the level-shifter latches and HV buffers supplied from it switch below threshold. Each of their edges then takes about 1 us, limited by the drawn wiring of the latch and buffer nodes (q 5.9 fF, qb 5.1 fF, h7b and h4b 5.7 fF), where the schematic had none, and the pump cannot deliver the load at that rate. No fix was tried in this round; the row stays in signoff/pending.

That cause is wrong. Waveforms of the same run show qa settling in 16 ns and g7 in 8 ns. Near VOUT = VIN the S7 off report comes while S7 still conducts, because its replica carries about 0.6 uA against a 5 uA sink, so S4 turns on while S7 conducts and channel LSA takes a set before its reset has finished. With both inputs low its NAND latch holds qa = qb = VOUT, which keeps S4 and S7 on together from 0.59 to 1.27 us while t1 and t2 swing to -0.4 V. After that S7 empties C2 into the load in every phase A, t2 reaches only 1.03 to 1.16 V, and S2, whose buffer runs from t2, gets about 1 V of gate drive and leaves C1 nearly uncharged (doc/design_review.rst, E1 and E2). The fix is still open.

## Level shifter slower once drawn
The first drawn level shifter put 11.3 fF of wiring on q, 7.8 fF on qb and 4.6 to 5.8 fF on sn and rn, with 2 to 3 fF between sn and q and between q and qb, and its set and reset delay at ss_cold rose from 1.89 ns (schematic) to 3.11 ns, over the leaf's own 3 ns limit. The PMOS rows were restacked so that sn and rn rise only to their keeper drains, the two ends of sn were joined once on a minimum-width line where no output runs, and the risers were ordered so that no slow node runs beside the output that swings against it. q now carries 5.9 fF, qb 5.1 fF, and the delay is 2.29 ns at ss_cold.

## Running-state testbenches unsettled once extracted
The extracted converter settles about 40 mV lower than the schematic, so the load testbench, which starts VOUT 0.29 V below 3 VIN, ended its window at tt and ss, 85 C, still falling by more than its 0.5 mV. It now starts 0.33 V below 3 VIN. The start-up testbench's first burst at ss_cold ended 2.009 mV above the burst's previous 8 periods, against 2 mV, and now runs 2 us longer (11.5 us).

## Stress testbench without the core
Once fib3x_core became a schematic of listed leaves, the netlist that signoff hands to the stress testbench no longer held it, and every stress run stopped on "subcircuit fib3x_core is not defined". The testbench now reads spice/fib3x_core.spice with the top level, as a level above the cells, and a test holds both levels to it.

## Fault builds racing in the PCell library
The kit's PCell library writes each preprocessed PCell module to a fixed name in the temporary folder and deletes it after loading, so the two fault copies, built at once, took each other's file, and one build failed. Each layout build now runs KLayout with a temporary folder of its own.

## Model's drive run without the testbenches' integration settings
Run outside the sign-off, the model's drive deck used ngspice's default trapezoidal integration and read 0.61 uW of clock input power, against 0.17 uW in the sign-off, whose header sets gear and reltol 1e-3. The deck now sets them itself, as the load testbench does, and both read the same.

## First planted COUT fault stopped the load testbench
A patch that dropped nine of COUT's 18 units left benches/running.inc setting the inner nodes of units that no longer existed, so ngspice stopped on the .ic and the row was not measured, which is no catch. The fault now draws the units smaller and keeps their names.

## Sign-off over its CPU budget
The first whole run with the model, the logic's flow and a COUT fault caught by the ripple row added up to 13,485 s of CPU (3.75 core-hours) against 3.5. The machine was slower than in the run of commit bbf5bd2 (a no-load run alone took 117 s against 95 s, and 143 s among eight parallel runs), and the fault cost three load runs. The circuit fault now halves the flying capacitors and is caught by vout_typical, which runs once, and the start-up testbenches' bursts were shortened where they had settled with margin (doc/benches.md, "Start-up").
