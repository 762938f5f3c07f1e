# Testbenches

| Bench | Kind | Start | Length | Prints | Rows |
|---|---|---|---|---|---|
| load | plain deck, benches/load.sp | running state, 50 uA | 44 clock periods (3.5 us) | vout_v, efficiency_pct, ripple_mv, iaux_ua, clock_uw | vout_loaded, vout_typical, efficiency, efficiency_stretch, ripple |
| noload | plain deck, benches/noload.sp | running state, no load | 40 clock periods (3.2 us) | iin_ua | noload_current |
| startup | plain deck, benches/startup.sp | VIN ramp, EN at 0.3 us, no load | 13 us | t90_us | startup, startup_mismatch |
| startup_loaded | plain deck, benches/startup_loaded.sp | VIN ramp with EN high, 50 uA | 19 us | t90_us | startup_loaded (the project's own row) |
| stress | command, benches/stress.py | VIN ramp, EN at 0.2 us, no load, 1.1 V | 8.5 us | hv_max_v, lv_max_v, hv_fwd_max_v, lv_fwd_max_v | stress_hv, stress_lv |
| stress_park | command, benches/stress.py --case park | VIN ramp, EN at 0.2 us, no load, 1.1 V, ten parks on CLK edges | 2.58 us | the same | stress_lv_park (the project's own row) |
| model | command, benches/modelbench.py | block runs (benches/model), then the load testbench | 1.3 us of drive run, 3.5 us of load | vout_error_pct, model_vout_v, vout_v, the model's R, ripple, efficiency and losses | model_agreement |
| ctrl_bench | command, benches/ctrl_bench.py | Icarus, RTL and gate netlist | 1077 samples a run | failures, unknown_outputs | ctrl_bench, ctrl_reset |
| ctrl_flow | command, benches/ctrl_flow.py | the kit's OpenROAD flow, then OpenSTA at each corner | | setup_slack_ns, hold_slack_ns, violations | ctrl_setup_slack, ctrl_hold_slack, ctrl_route_violations |

Every testbench feeds CLK (12.5 MHz) and EN through 1 kohm with 1 ns edges, with 50 fF of wiring and input load on each. VIN ramps from zero in 100 ns where a testbench powers up. The maximum time step is 0.2 ns, the method gear and reltol 1e-3, except in the stress testbench (below).

## Running state
The load and no-load testbenches start in the running state, in phase B 20 ns before a rising CLK edge, so they skip the start-up. EN is high from the start, the two flip-flops of the logic are set by benches/ctrl_running.ic (written by scripts/gen_ctrl.py), and benches/running.inc sets every latch, gate-drive and read-back node of the core and the phase generator to its phase-B level. VOUT starts at 3 VIN less 0.33 V (0.07 V unloaded), the tops of C1 and C2 at 2 VIN less 0.3 times that drop, and the inner node of every cap_cmim unit with its plate, since uic starts every node that is not set from zero. These levels lie within about 15 mV of the settled values at tt, ss_cold and ff_hot.

A window is the last 4 clock periods of the run, from a rising CLK edge. It counts as settled when its mean VOUT lies within 0.5 mV of the mean of the 4 periods before it. An unsettled window, or a run that ended before its stop time, prints no figure, so every row of the testbench fails. The efficiency counts the clock input's power as input power: the charge that the CLK pin takes on its rising edges (read by a 0 V source in series with the pin), times VIN.

## Start-up
The start-up testbench ramps VIN in 100 ns, raises EN at 0.3 us once SB has brought VOUT to VIN, parks the converter for 0.5 us from 11 us and enables it again at 11.5 us until 13 us. The loaded testbench powers up with EN following VIN and 50 uA on VOUT, parks from 12 us and enables again from 13 us to 19 us. The bursts were shortened (from 11.2 and 15 us for the first, 1.5 and 7 us for the second) to keep the sign-off within its CPU budget. At ss_cold the unloaded first burst still moves at most 0.62 mV between its last two windows of 8 periods over the nominal run and the 8 mismatch samples, against the 2 mV allowed, and the loaded first burst at ff_hot 0.006 mV (`signoff sim` of each at that corner, 2026-12-24). Each burst counts from the later of its EN edge and VIN reaching 90 %. It must end settled (the last 8 periods within 2 mV of the 8 before), above 2.75 VIN unloaded (2.5 VIN loaded), with the S7 gate falling through half the burst's final VOUT in each of its last 8 periods, and it must cross 90 % of its own final value before its end (t90 is 0 when VOUT already stands above it at the burst's start). A burst counts only when every check has passed, and t90_us is the slower burst. Since a park leaves VOUT up, the second burst mainly shows that the pump restarts. Under load it also recovers the droop of the park.

## Stress
The stress testbench lists every sg13_hv and sg13_lv device of the flattened netlist with its four terminals, saves only those nets, and simulates the whole converter at 1.1 V with no load: power-up, EN at 0.2 us, steady state, a park from 6 us to 7 us and a re-enable until 8.5 us. It prints the largest voltage between any two terminals of any device of each kind, the largest forward bias of any bulk junction, and in its log the device, terminal pair and time of each worst value and the worst forward bias of each well. It runs at reltol 1e-5, because at 1e-3 the integrator overshoots the dip of a floating node inside a flip-flop by about 60 mV and at 1e-4 by about 20 mV, which is the size of the margin at 1.1 V (doc/failures.md). The log also gives the worst device of each kind within each block of fib3x (the logic, the phase generator, the core and the capacitors).

The park case (stress_park) runs the same netlist and settings with EN falling on CLK edges, since EN is asynchronous. EN rises at 0.2 us, and after 0.64 us of pumping it falls on a rising CLK edge (in phase B) and then on the falling edge 2.5 periods later (in phase A), at each offset of its edge's start from the clock edge's start of -1, -0.5, 0, 0.5 and 1 ns, ten parks in all while VOUT climbs. Each time EN returns 20 ns after the edge it fell on. After a park on a falling edge the synchroniser has not cleared, so run returns with EN. After a park on a rising edge it may have sampled EN low, so the next park waits for two rising edges. The run ends 100 ns after the last return, at 2.58 us. The power-up case keeps every EN edge 20 ns clear of the clock edges, so only the park case reaches a park on an edge.

## Model
The model's testbench runs four block decks of benches/model through the sign-off's header and netlist (doc/design.md, "Model"), evaluates model/fib3x.py at 50 uA, then runs benches/load.sp on the whole circuit and prints the model's VOUT against the transistors' as vout_error_pct, with the model's other figures beside it. The drive run holds VOUT at 3 VIN less 0.33 V, where the load testbench starts, and meters every supply pin of the level shifters, buffers, read-back, phase generator and logic. `make datasheet` runs the same block decks at five input voltages and the load testbench at the six check points of the datasheet (doc/datasheet.md).

## Logic
ctrl_bench compiles benches/ctrl/fib3x_ctrl_tb.sv in Icarus twice, against the RTL and against its gate netlist from Yosys with the kit's Verilog cell models, and adds up the failed checks and the unknown outputs after reset. ctrl_flow runs the kit's OpenROAD flow on flow/ctrl/config.mk in its run folder, then OpenSTA on the routed database with the flow's extracted parasitics, once for each Liberty corner, and counts the detailed router's final violations and the antenna violations. Both run once, since no analog corner bears on them.

## Planted faults
signoff/fibtripler.toml plants two faults in copies of the project. tests/faults/ctrl_one_stage.patch feeds the synchroniser's second flip-flop from EN directly, so run rises one clock edge early, and ctrl_bench must fail. tests/faults/flying_half.patch draws the units of C1 and C2 52.7 um square, which halves both flying capacitors and doubles the model's slow-switching impedance, and vout_typical must fail. It is aimed at vout_typical because that row runs once, at tt. Its VOUT is still falling through the window (2.555 V at 3.5 us and falling at 5 mV/us, from `signoff sim` of the load testbench at tt on a patched copy of commit 804dda2, core extracted), so the load testbench prints no settled figure and the row fails on that. A first version halved COUT and was caught by the ripple row (40.8 mV at tt, 47.6 mV at ff_hot, 37.8 mV at ss_cold, core extracted, in the whole run of commit 804dda2), but it cost three load runs. signoff/fib3x_core.toml plants the layout and comparator faults of the drawn leaves.

## Leaf testbenches
The drawn leaves of the core have one testbench each in benches/leaf, run by signoff/fib3x_core.toml on the extracted leaf at tt, ss_cold and ff_hot: rb_trip sweeps VOUT from 0.3 V below VIN to 0.6 V above it and prints where the bypass comparator releases SB, sw_ron drives 1 mA through S7 with its gate at 0 and VOUT at 3 VIN, ls_delay prints the slower of the level shifter's set and reset delays at VOUT = 3 VIN, and drv_delay the slower edge of the S7 gate from qa with S7's gate as load. tests/test_leaf.py holds each measurement to stand-ins with known answers.

The load testbench no longer reads S7's current, since the extracted netlists renumber their devices. It fails when VOUT averages below VIN.

## Block testbenches
`make blocks` runs the decks in benches/blocks through scripts/blocksim.py at the corners that the design review names: the level shifter into the S7 gate (ls.sp), the latch power-up under the rail reset (ls_powerup.sp), the power stage with the logic replaced by sources (overlap.sp, the read-back delays and break-before-make), the bypass comparator and SB (bypass.sp), and the synchroniser (ctrl.sp, ctrl_running.sp). `make crossings` runs each block's shortest testbench once at the crossings of benches/crossings.toml (below).

## Crossings
Each block's shortest testbench was run once at four crossings that the sign-off corners do not reach (`make crossings`, benches/crossings.toml, schematic, 2026-12-24; the overlap runs with no load were run by hand with the same command line): slow and cold (ss, 0.9 V, -20 C, typical passives), fast and hot at low supply (ff, 0.9 V, 85 C), slow transistors with the smallest passives (ss, 0.9 V, -20 C, res and cap bcs) and fast transistors with the largest passives (ff, 1.1 V, 85 C, res and cap wcs).

| Testbench | slow_cold | fast_hot_low | slow_low_passives | fast_high_passives |
|---|---|---|---|---|
| ls.sp, VOUT = VIN: S7 on / off delay | 19.1 / 23.9 ns | 6.8 / 9.4 ns | 19.1 / 23.8 ns | 4.0 / 5.4 ns |
| ls.sp, VOUT = 2.9 VIN: S7 on / off delay | 2.39 / 2.47 ns | 1.71 / 1.94 ns | 2.39 / 2.47 ns | 1.20 / 1.40 ns |
| ls_powerup.sp, input low: q at power-up | 0.24 uV | 0.34 uV | 0.24 uV | 0.23 uV |
| bypass.sp: decision above VIN rising / falling, SB drop at 50 uA | 8.8 / 2.2 mV, 29.5 mV | 4.7 / 1.8 mV, 14.9 mV | 9.0 / 2.2 mV, 29.6 mV | 4.2 / 1.9 mV, 9.9 mV |
| overlap.sp, no load: off report A / B, worst S7 source-gate voltage at a b2 edge | 10.5 / 8.4 ns, 0.033 V | ran (50 uA below) | not run | 4.2 / 3.6 ns, 0.020 V |
| overlap.sp, 50 uA | VOUT not settled in the deck's 12 us | 6.2 / 5.3 ns, 0.037 V | VOUT not settled in the deck's 12 us | stopped on "timestep too small" at 4.385 us |
| ctrl.sp: run after EN, after EN falls | 150.1 ns (2 edges), 0.49 ns | 149.6 ns, 0.25 ns | 150.1 ns, 0.49 ns | 149.4 ns, 0.17 ns |

Every block works at every crossing, and the break-before-make holds with at least 0.6 V of margin on every top switch. Two results are misses of the testbench, not of a row. With 50 uA at the slow crossings, the overlap deck, which starts from zero, has not settled by its end, as the loaded start-up at ss_cold takes 6.8 us to reach 90 % (startup_loaded). At the fast crossing with the largest passives and 50 uA, the run stopped on "timestep too small" while the A off report rose at 4.385 us, with every node near its expected level; the same run with no load ran through. That stop is listed in signoff/pending.

## Time
The last whole run (`.ci/run` on a clean clone of commit d82652a, with an empty HOME, 2026-12-25, core extracted) took 1,718 s on eight cores from start to end, 1,490 s of it in the specification's runs of signoff/fibtripler.toml, 128 s in its planted faults and 82 s in the tests, and ended SIGNOFF PASS for signoff/fib3x_core.toml and SIGNOFF OPEN for signoff/fibtripler.toml. The shell's own count for the whole run was 10,487 s of user CPU. signoff ran up to eight single-threaded runs at once, one a core, so each run's time from its deck to its last output, below, is its CPU time. Added up, the 33 runs of the specification took 10,307 s (the flow's 42 s on two threads counted as 64 s of CPU) and the fault runs 126 s, 10,433 s or 2.90 core-hours, within the budget of 3.5 core-hours. On a machine of two cores that is about 1 h 27 min.

The machine was faster in this run than in the two before it. Its load runs took 105 to 126 s, against 128 to 151 s in the run of commit 3ce2943 (11,617 s, 3.23 core-hours, without the park case of the stress testbench) and 158 to 196 s in the run of ee64fbd (13,217 s, 3.67 core-hours, with the same decks as 3ce2943). Scaled by its load runs to the speed of the run of 3ce2943, this run would add up to about 12,800 s (3.6 core-hours), over the budget, so the budget stays listed in signoff/pending.

| Bench | Runs | Simulated | Time a run | CPU a simulated microsecond |
|---|---|---|---|---|
| load | 10 | 3.5 us | 105 to 126 s (110 s at tt, 27 C) | about 31 s |
| noload | 1 | 3.2 us | 104 s | about 33 s |
| startup | 11 | 13 us | 374 to 415 s (391 s at tt) | about 30 s |
| startup_loaded | 2 | 19 us | 517 to 571 s | about 29 s |
| stress | 3 | 8.5 us at reltol 1e-5 | 789 to 934 s (847 s at tt) | about 100 s |
| stress_park | 3 | 2.58 us at reltol 1e-5 | 232 to 276 s (247 s at tt) | about 96 s |
| model | 1 | block runs, 1.3 us of drive run and 3.5 us of load | 158 s | |
| ctrl_bench | 1 | Icarus | under 1 s | |
| ctrl_flow | 1 | OpenROAD flow and timing | 42 s, about 64 s of CPU on two threads | |
| fault flying_half | 1 | load at tt | 125 s | |
| fault ctrl_one_stage | 1 | Icarus | 1 s | |

The extracted core keeps the schematic's 110 transistors, since its fingers are merged (doc/layout.md), and its wiring capacitors add nodes only where the schematic had them, so a whole run costs no more than on the schematic. The schematic runs of commit 6017fe4 took 134 to 152 s a load run and 3.1 core-hours in all. The time of the same deck varies by up to about 60 % between whole runs on this kind of machine, which was not traced further.

Each block's transistor count, from the netlists in spice/ (doc/design.md):

| Block | MOS |
|---|---|
| fib3x_core, with its two level-shifter channels | 110 |
| fib3x_nolap | 113 |
| fib3x_ctrl | 90 |
| whole circuit | 313 |
