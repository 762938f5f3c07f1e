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
In the sign-off run (`signoff run signoff/fibtripler.toml`, schematic), 7 of the 26 runs stopped on "timestep too small" with a step of 2.5e-22 s, each during or shortly after a CLK edge:

| Testbench | Corner and conditions | Stopped at | Node |
|---|---|---|---|
| load | ff, 1.0 V, -20 C (vout_loaded) | 3.94 us, 0.7 ns into a rising CLK edge | clk |
| load | ff_hot, 1.1 V, 85 C (ripple) | 1.95 us, 9 ns after a rising CLK edge | bypass |
| startup | ff_hot, 0.9 V | 2.94 us, 0.7 ns into a falling CLK edge | inner node of a counter flip-flop of fib3x_ctrl |
| startup | ss_cold, 0.9 V, mismatch sample 1 | 8.14 us, 3 ns after a falling CLK edge | clk |
| stress | tt, 1.1 V | 15.94 us, 0.7 ns into a rising CLK edge | clk |
| stress | ss_cold, 1.1 V | 3.19 us, 14 ns after a falling CLK edge | clk |
| stress | ff_hot, 1.1 V | 17.58 us, 0.7 ns into a falling CLK edge | inner node of a counter flip-flop of fib3x_ctrl |

The ff load deck, rerun with its output starting at 3.9 us so that ngspice took other time points, ran through 3.95 us, so the circuit was not stuck: whether a run stops depends on the time points that ngspice takes. Which device's equations fail to converge has not been found. The ss_cold stress deck, rerun unchanged outside the sign-off run, stopped at the same 3.19414 us on the same node, so a stop repeats. Not fixed yet; the rows these runs serve are on the pending list. A fix must hold at every corner, so it waits for a whole run. reltol = 1e-4, which the kit notes name, doubled the CPU time of the load deck at tt (238 s to 472 s of user time for 0.8 us, run beside the sign-off run), which would take a whole sign-off run past eight hours on eight cores, so it is not taken in this cut. Two variants of the ss_cold stress deck, cut to 4.2 us, both ran past 3.19 us: reltol = 1e-4 with 1.5 times the CPU time per simulated microsecond (384 s against 254 s), and trtol = 1 in place of 7 with 1.3 times (329 s). Since other time points alone also ran past a stop, one pass shows little, and the fix will be chosen on a whole run. A longer maximum step makes the stops frequent, which gives a quick test: the load deck of the sign-off run at tt with a 1 ns step stopped at 0.16 us, and with 0.5 ns at 0.83 us, each at a node of fib3x_ctrl (schematic, 2026-12-23). With that 1 ns step, gmin = 1e-10, itl4 = 100, rshunt = 1e9 and the trapezoidal method still stopped within 0.2 us; cshunt = 1e-16 and 1e-15 (a capacitor from every node to ground) stopped later, at 0.42 us and 0.88 us; vntol = 1e-4 with a 0.5 ns step, and with abstol = 1e-10 at 0.5 ns or 1 ns (also on the start-up deck), stopped within 1.2 us. cshunt = 1e-14 ran through but moved the circuit: after 24 periods VOUT stood at 2.44 V and falling, against 2.72 V, and even 1e-15 lowered it by 13 mV, so no cshunt is taken. In the 1 ns run, at 0.16 us, the saved nodes of the logic sat within a few microvolts of their rails when the step collapsed, with no edge under way, so the stop is a failure of the solver to converge at any step rather than a fast edge.

## Start-up deadlock on the S4 read-back under mismatch
In `signoff run signoff/fibtripler.toml`, the start-up testbench at ss_cold and 0.9 V with mismatch sample 3 ended both bursts with VOUT at 0.900 V, the bypass level, and printed no figure, since each burst must end above 2.75 VIN. Its measure against the run's own end would have given 0.28 us. Rerunning the same deck for 2.5 us with every node saved (schematic) showed the cause. The first pump cycles were cut short, and C1 was left at -0.3 V. From 1.12 us phase B was requested, and S4's gate was at VSS. S4's source t1 stood at only 0.59 V (VIN plus C1's -0.3 V), so S4 and its replica were both below threshold. The replica never beat its 1 uA sink, so the S4 read-back never reported on, the phase generator waited for it for good, and no pclk edge came to release the bypass. The read-back then measured C1's charge, not the state of S4's gate drive. Samples 2 and 8 also ended their first burst at 0.900 V and came up on the restart; they have not been traced. Not fixed yet; startup_mismatch is on the pending list. The fix has to let a phase complete once a top switch's gate has been driven, even where the switch has too little source voltage to conduct. One way is to report on from the gate level and keep the replica for the off report, which is the report that R2 needs.

## Loaded start-up collapses after the bypass release
In the sign-off run, the loaded start-up testbench (startup_loaded, ss_cold, 0.9 V, 50 uA from enable) ended both bursts with VOUT at 0.27 V and 0.28 V, below VIN, and printed no figure. A rerun of the same deck for 3 us with every node saved (schematic) showed how it began. With the bypass on, the load held VOUT at 0.815 V. Phase A was requested at 0.66 us. On that rail S7's gate took 0.6 us to fall, and S7's replica, with about 0.8 V of source-gate voltage, took another 1.4 us to beat its 1 uA sink, so the first phase A lasted 2.0 us against a 40 ns half period. The bypass timer counts completed pump cycles, and cycles this slow cannot carry 50 uA. The 3 us rerun did not reach the release, but the bypass must have been released, since with it on VOUT held 0.815 V, and the run ended at 0.27 V. Counting pump cycles is therefore not the evidence that the second review asked for. Not fixed yet; startup_loaded is on the pending list. The fix has to release the bypass only once VOUT stands above VIN under load, for example on a comparison of VOUT with VIN. The slow read-back at a low rail is the same weakness as the start-up deadlock above.

## Sign-off longer than continuous integration allows
The whole `.ci/run` on a clean clone took 2 h 50 min on eight cores (2026-12-23), and continuous integration stops at 2 hours, so that submission did not land. The runs of the sign-off took about 21 core-hours, 14.8 of them in the 11 start-up runs, each up to 113 min. The cause is the cost of a whole-circuit transient on transistors: about 230 s of CPU per simulated microsecond at a 0.2 ns maximum step, 90% of it in evaluating the device models, with fib3x_ctrl holding 530 of the about 840 MOS transistors (doc/benches.md, "Budget of continuous integration"). A longer maximum step stopped on "timestep too small" within 1 us. The start-up testbench, two bursts of 12 us at 11 runs, cannot fit 2 hours at this cost whatever else is cut. Fix taken: signoff/fibtripler.toml leaves the start-up testbench out, its rows startup and startup_mismatch stay pending with the figures of the whole run, and benches/startup.toml runs it by hand. Not fixed: bringing it back needs cheaper runs, for example logic with fewer transistors (a counter that needs no decode of seven bits) and a start-up testbench that ends each burst once it has settled.
