Design review of fib3x
======================

The plan was reviewed before design work (R1 to R7), the first circuit was reviewed once it ran (D1 to D8), the revised plan was reviewed again (R8 to R11), the drawn core was reviewed once extracted (E1 to E6), and the fixes proposed for it were reviewed before design work (F1 to F4). C1 to C3 and N1 to N6 are cases the project found itself. Each finding gives its failing case, its severity, the fix taken (or the reason for none) and the test or run that covers it, with the state of that test. Figures come from schematic runs, except in E1 to E6, N6 and the section Extraction, whose figures come from the core extracted. "The sign-off run" is the whole ``signoff run signoff/fibtripler.toml`` that ``.ci/run`` started on a clean clone of commit 43d13ac on 2026-12-24. Block figures come from ``make blocks``, which runs ``scripts/blocksim.py`` on the decks in benches/blocks at the corners named.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R1
     - ss_cold, 0.9 V, first cycles with VOUT = VIN: a level-shifter load that must lose at 2.65 V is about a hundred times too weak to win a rising edge at 0.9 V, so no phase completes.
     - high
     - A latch set and reset by two NMOS pull-downs, each cut off by the latch once it has flipped, so no pull-up is ever fought. The phase generator is self-timed.
     - ``benches/blocks/ls.sp`` at ss_cold: the S7 gate turns on 18.5 ns and off 23.5 ns after the input edge with VOUT = VIN = 0.9 V, and 2.3 to 2.7 ns over 8 mismatch samples at 2.65 V. startup_mismatch: all 8 samples at ss_cold and 0.9 V come up in both bursts (sign-off run). Closed.
   * - R2
     - ff_hot, 1.1 V: a read-back from VIN reports S4 and S7 off while they conduct, so a bottom plate moves under a conducting top switch.
     - high
     - Replica read-back against a switched sink, passed down by an HV NMOS (R8).
     - ``benches/blocks/overlap.sp``: at every bottom-gate edge S4 and S7 are at least 0.6 V short of conduction (source-gate voltage 0.02 to 0.05 V) at ss_cold, tt (50 uA) and ff_hot, b1 and b2 stay within 35 mV of the rails, and S7 returns at most 0.007 pC a cycle. stress_lv (sign-off run). Closed.
   * - R3
     - The bypass empties COUT while EN is low and for 8 cycles after, so a load or no-load run that starts from a precharge is a start-up.
     - high
     - The load and no-load testbenches start in the running state, and SB is no longer forced on while VOUT stands above VIN (R9).
     - load and noload print the window's starting VOUT and its slope; every load run settles within 44 periods (sign-off run). Closed.
   * - R4
     - ss and 85 C, 1.0 V, 50 uA: the current drawn from VOUT by the core and the dead time were left out of the VOUT budget.
     - medium
     - The load testbench prints iaux_ua beside vout_v. The core now draws 9.4 uA from VOUT at tt (21.3 uA in the first circuit).
     - load at every corner (sign-off run): the lowest VOUT is 2.690 V at ss, 85 C, against the 2.65 V budget and the 2.6 V limit. The model carries IAUX and the on-time of each top switch (doc/design.md, "Model"), and model_agreement holds it within 3 % of the transistors at tt (README). Closed.
   * - R5
     - tt, 1.0 V, 50 uA: the overhead table left out the top-plate loss and booked VOUT-side charge at 1.1 times.
     - medium
     - The table counts top- and bottom-plate loss and refers VOUT-side current at three times.
     - noload_current is 71.8 uA at tt with the core extracted (README). The model's terms add up to 62.1 uA at no load and 212 uA at 50 uA, against 218 uA measured by the load testbench, so about 10 uA of quiescent current (static current of the bypass and rail detector, reverse conduction at the switch edges) is not in its terms (doc/datasheet.md, "Typical curves"). Closed, with that difference listed.
   * - R6
     - The CPU time of the testbenches exceeds the plan's budget.
     - medium
     - See D7 and R11.
     - doc/benches.md. Closed.
   * - R7
     - ff_hot, 1.1 V, EN falls in steady state: SB pulls VOUT to VIN while t2 holds about 3 VIN.
     - high
     - SB is never forced on while VOUT stands above VIN (R9), so a park leaves VOUT, t1 and t2 where they are.
     - stress parks for 1 us and enables again at every corner (sign-off run). Every well's largest forward bias falls in the first cycles of the start-up (0.39 and 0.47 us), and the largest that falls in the park is 0.24 V, on an LV NMOS of the phase generator at ss_cold. Read from the waveforms of the same three runs, t1 stands at most 0.05 V above t2 (S4's source junction) in the park and 0.07 V after the re-enable, and t2 at most 0.04 V above VOUT (S7's drain junction), at every corner; S4's 1.16 V of power-up is N4. stress_hv is met at every corner. Closed.
   * - C1
     - A start-up row measured against the end of the run passes a converter that deadlocks at VIN or stalls at 2 V.
     - high
     - Each burst must end settled and above a floor (2.75 VIN unloaded, 2.5 VIN at 50 uA) with the S7 gate falling in each of its last 8 periods, or no figure is printed.
     - startup and startup_loaded; the measurement tests cover a stuck S7 gate and a stall. Closed.
   * - C2
     - ss_cold, 0.9 V, 50 uA at enable: a bypass released on a count before the cell has pumped lets the load pull VOUT below VIN.
     - high
     - The comparator bypass (D6).
     - startup_loaded (D6). Closed.
   * - C3
     - ss_cold, 0.9 V, restart after a park: charge left on C2 can hold S4's replica on, so the phase generator waits at the next enable.
     - medium
     - None needed. The on report no longer rests on a replica (D5).
     - startup and startup_loaded park for 1 us and enable again, and the second burst must show the S7 gate falling in each of its last 8 periods. Every run of the sign-off run passes. Closed.
   * - D1
     - tt, 1.0 V, 50 uA: 56.2 % left 1.2 points of margin, which extraction would take.
     - high
     - The plan's wire loads are in the schematic (0.3 pF on t1 and t2, 10 fF on each switch gate), and the switches were resized (D2).
     - efficiency 63.9 % at tt with the wire loads (sign-off run), against the 60 % aim. Closed on the schematic; the extracted core is not built yet.
   * - D2
     - tt, 1.0 V, 50 uA: the top switches and buffers were sized for on-resistance alone, and the gate drive cost about 56 uW at VOUT.
     - high
     - S4 from 56 to 24 um, S7 from 40 to 20 um, S2 from 24 to 16 um, buffers scaled with them, S2's start-up PMOS and the bypass level shifter removed.
     - iaux_ua 9.4 uA at tt, and VOUT 2.690 V at the worst corner (sign-off run). Closed.
   * - D3
     - tt: the level shifters' power-up capacitors cost 1.2 uA from VOUT and slowed the S7 gate at 0.9 V.
     - medium
     - A 2 um HV NMOS on each latch's q, driven by the rail reset, in place of the capacitors.
     - ``benches/blocks/ls_powerup.sp`` (``make blocks``, schematic): q comes up at 0.24 uV with the input low at ss_cold and ff_hot. With the input held high against the reset, which the phase generator never does while the reset is held, q comes up at 0.011 V at ss_cold and 0.049 V at ff_hot; with the first 0.5 um device it came up at 0.37 V at ff_hot, and the device was widened to 2 um. Closed.
   * - D4
     - ss_cold, 0.9 V: the off report came 22 ns after S7's gate edge (11 ns at tt), and S4 was on for about 30 % of the period.
     - high
     - Replica read against a sink that the off request switches on (R8).
     - ``benches/blocks/overlap.sp`` (``make blocks``, schematic, read through the HV inverters on the pass nodes): phase-A off report 10.7 ns after ta falls at ss_cold, 5.4 ns at tt and 4.1 ns at ff_hot; phase B 8.5, 4.5 and 3.5 ns, against 22 ns (ss_cold) for the first circuit. Closed.
   * - D5
     - ss_cold, 0.9 V, mismatch sample 3: C1 left at -0.3 V, S4 and its replica could not conduct, and the on report never came.
     - high
     - The on report is taken from the switch gate having reached its on level.
     - startup_mismatch, all 8 samples (sign-off run). Closed.
   * - D6
     - ss_cold, 0.9 V, 50 uA at enable: the bypass released by a count let VOUT fall to 0.27 V.
     - high
     - A comparator of VOUT with VIN holds SB on until VOUT passes VIN and turns it on again whenever VOUT falls below. SB is 100 um.
     - ``benches/blocks/bypass.sp``: the decision lies 8.7 mV (rising) and 2.2 mV (falling) above VIN at ss_cold, 6.1 and 2.2 mV at tt, 4.3 and 1.8 mV at ff_hot, with no extra crossing under a 4 to 6 mV ripple; SB drops 29.5 mV at 50 uA at ss_cold (0.5 mV inside the 30 mV aim). startup_loaded (sign-off run). Closed on the schematic; the SB drop has little margin for extraction.
   * - D7
     - The whole sign-off took 2 h 50 min on eight cores; the logic took 70 % of every run.
     - high
     - 313 transistors in place of 836, two flip-flops, a phase generator of LV gates, and testbenches that end once their figure is known.
     - doc/benches.md: 36 to 42 s of CPU per simulated microsecond at reltol 1e-3 with eight runs sharing the machine (about 118 s for the stress testbench at reltol 1e-5), and the whole ``.ci/run`` in 28 to 33 minutes on eight cores with every testbench in it. Closed.
   * - D8
     - 7 of 26 sign-off runs stopped on "timestep too small" during read-back edges.
     - high
     - Clean read-back edges (switched pull-ups, HV inverters), the smaller logic. No solver setting was changed for it.
     - No run of the sign-off run stopped early. Closed.
   * - R8
     - A read-back cascode with its gate on VIN never reports conduction.
     - high
     - The replica's drain is read against its sink in the VOUT domain and drives the gate of an HV NMOS that swings from 0 to VOUT; the sink is on only while the off request is present.
     - ``benches/blocks/overlap.sp`` (D4, R2). Closed.
   * - R9
     - ff_hot, 1.1 V, EN falls: a wide SB forced on at 3 VIN returns COUT's charge to VIN at tens of mA.
     - high
     - SB follows the comparator only; the rail reset pulls its gate low only while VOUT has no rail.
     - stress at every corner (R7). Closed.
   * - R10
     - ss_cold, VIN ramps with EN already high: nothing resets the logic and the latches.
     - high
     - A rail detector on VOUT resets the logic and the latches and holds SB on until VOUT has a rail, whatever EN does.
     - startup_loaded powers up with EN following VIN, at ss_cold and ff_hot, with 50 uA: 6.85 and 2.91 us (sign-off run). Closed.
   * - R11
     - Four flip-flops alone leave a run at 70 to 115 s per simulated microsecond.
     - high
     - 313 transistors in all (doc/design.md).
     - doc/benches.md. Closed.
   * - N1
     - ss_cold, 0.9 V, mismatch sample 3, with S2's gate driven from VOUT: C1 reached 0.05 V a cycle and VOUT stayed at 0.91 V for 8 us.
     - high
     - S2's gate buffer is supplied from t2, which stands near 2 VIN in phase A while VOUT is near VIN.
     - startup_mismatch (sign-off run). Closed.
   * - N2
     - 1.1 V, stress testbench: inner nodes of the phase generator's NMOS stacks kicked to -0.4 V, and the pass nodes kicked above VIN, gave lv_max_v up to 1.48 V.
     - high
     - A keeper on every inner node of a stack (N6), run removed from the phase latch's stack, HV inverters on the pass nodes.
     - stress_lv (sign-off run): every device of the project's own circuits stays within 1.32 V (1.295 V at ff_hot, the largest); the row still misses at ss_cold on the kit's flip-flop (N3).
   * - N3
     - 1.1 V, park with CLK low: the kit's flip-flop, reset asynchronously, put 1.42 to 1.54 V across an inner device.
     - high
     - The flip-flops' resets are tied off; they clear on the next clock edge, and EN low or the rail reset parks through an AND gate on run at once.
     - ``benches/blocks/ctrl.sp`` shows run falling 0.2 to 1.2 ns after EN or the rail with no clock edge. stress_lv (sign-off run): the flip-flops' inner nodes still reach 1.3228 V at ss_cold on data changes, 3 mV past the limit, which no kit storage cell tried has held (doc/failures.md). Open, listed.
   * - N4
     - 1.1 V, first cycles of a start-up: b1 lifts t1 to about 2 VIN while C2 is empty, and S4's source junction into its well on t2 is forward-biased by up to 1.16 V until S4 turns on. In the same first cycles t2 stands up to 0.56 V above VOUT (S7's drain junction, ff_hot; 0.49 V at ss_cold), read from the waveforms of the sign-off run's stress runs.
     - medium
     - None yet. A well switch on the higher of t1 and t2 stalled start-up and cost 4 points of efficiency (doc/failures.md). The junction conducts into C2 and, through the vertical PNP, into the substrate for a few cycles only.
     - stress prints the largest forward bias per well (sign-off run). Open.
   * - N6
     - EN falling on a CLK edge: two series devices of the phase latch turn off together, and their floating inner nodes put 1.49 V across an LV device (ss_cold).
     - high
     - Stack-node keepers.
     - stress_lv_park; open for the kit's flip-flop.
   * - N5
     - SB drops 29.5 mV at 50 uA at ss_cold, against the 30 mV aim.
     - low
     - None yet; a wider SB costs area and leakage only.
     - ``benches/blocks/bypass.sp``. Open until the extracted core shows its drop.

   * - E1
     - ss_cold, 0.9 V, 50 uA, EN following VIN, core extracted: near VOUT = VIN the S7 replica carries about 0.6 uA against its 5 uA sink, so the off report comes 3 ns after ta falls with g7 still at 0 V, S4 turns on while S7 conducts, and channel LSA takes a set before its reset has finished. With sn and rn both low the NAND latch holds qa = qb = VOUT and S4 and S7 on together from 0.59 to 1.27 us.
     - high
     - None yet. The off report must hold at every VOUT from VIN to 3 VIN (the replica read together with the gate level or the channel's buffered state), the on reports must be qualified by the channel's state, and a channel must not take a set while its reset is unfinished.
     - The start-up testbenches must print the longest overlap of S4 and S7 and the longest time with sn and rn of one channel both low; they do not yet. Open, listed (handshake_vout_vin).
   * - E2
     - Same run, 2.6 to 4.0 us: S7 empties C2 into the load in every phase A, so t2, which supplies S2's buffer, reaches only 1.03 to 1.16 V and S2 gets about 1 V of gate drive. C1 charges to 0.12 to 0.16 V a phase and VOUT sits at VIN.
     - high
     - None yet. S2's gate must reach about 2 VIN from the first cycle whatever the load takes from C2, for example from a bootstrap kicked from VIN or a latch of its own in its supply's domain (F1 to F3 rule out the obvious ways).
     - startup_loaded at ss_cold with the core extracted. Open, listed (startup_loaded, s2_startup_drive).
   * - E3
     - Power-up at 1.1 V, first phases B: S4's source junction on t1 is forward-biased by up to 1.16 V (N4) and, as the emitter of a vertical PNP, injects into the substrate beside the t2, VOUT and VIN wells, which have n-tap rings only.
     - high
     - None yet. VSS ptap guard rings around the t2 and VOUT wells of fib3x_sw and the HV well groups of fib3x_drv, and the junction's current limited so that its forward bias stays below about 0.6 V.
     - stress with the junction's forward bias printed, and doc/layout.md naming each ring. Open, listed (guard_rings, s4_well_forward_bias).
   * - E4
     - The loaded start-up testbench applies its 50 uA sink from t = 0, so VOUT reaches -0.23 V and t2 -0.46 V before VIN has ramped.
     - medium
     - None yet. A load of kit transistors that needs VOUT to conduct, or the ideal sink switched on once VIN is up.
     - startup_loaded with that load. Open.
   * - E5
     - fib3x_nolap, fib3x_ctrl and most nets between the drawn leaves carry no estimated wire load, while the self-timed loop at ss_cold runs within a few ns of half a clock period.
     - medium
     - None yet. One stated rule for every schematic net.
     - Every row rerun with the loads. Open, listed (wire_loads).
   * - E6
     - On a fresh clone the README's first command stops because the drawn leaves are not built, and doc/layout.png is hard to read.
     - low
     - None yet. A first command that builds what it needs, and a plot of each leaf with a legend.
     - Both README commands on a fresh clone with an empty HOME. Open, listed (first_command).
   * - F1
     - Holding S7 off while SB is on: phase A's on report reads g7, so the phase latch never leaves phase A and start-up deadlocks.
     - high
     - Not taken. A phase's on report must come from a switch that does turn on.
     - startup at ss_cold once E2 is fixed. Open with E2.
   * - F2
     - Holding S7 off until t2 clears VOUT puts that margin across S7's drain junction in the VOUT well, which conducts tens to hundreds of uA from 0.9 V up.
     - high
     - Not taken.
     - stress forward-bias print and startup_loaded. Open with E2.
   * - F3
     - ss_cold, VOUT = 0.87 V: S2's present buffer, fed from qa, turns S2 off once its supply stands about 0.95 V above VOUT.
     - high
     - Not taken. S2 needs a level shift into its own supply's domain, or a bootstrap from VIN.
     - A drive testbench at ss_cold and ff_hot with VOUT = 0.87 V. Open with E2.
   * - F4
     - A 0.4 V Schottky clamp on S4's source junction needs 230 to 350 of the kit's units and costs about 16 uA of input current (4.5 points of efficiency).
     - medium
     - Not taken. The junction's current is to be limited instead (E3).
     - efficiency and the stress forward-bias print. Open with E3.

Extraction
----------

With the core drawn and extracted (doc/layout.md), the first read-back leaf slowed the off reports 2.5 times at ss_cold, the phases outlasted half a clock period and VOUT collapsed. The read-back leaf was redrawn compact and its report sinks widened to 1 um, after which the phase changes at ss_cold take 23 to 24 ns, as on the schematic. The loaded power-up at ss_cold (startup_loaded) no longer leaves VOUT = VIN once extracted. The cause first given, edges slowed to about 1 us by the drawn wiring, was wrong: the run shows a false off report and a locked level-shifter channel near VOUT = VIN, then a starved S2 (E1, E2). It stays open in signoff/pending (doc/failures.md). Every other row met before drawing is met on the extracted core in the extracted run (README), the whole ``.ci/run`` on a clean clone of commit bbf5bd2 on 2026-12-24.
