# Testbenches

| Bench | Kind | Start | Length | Prints | Rows |
|---|---|---|---|---|---|
| load | plain deck, benches/load.sp | running state, 50 uA | 64 clock periods | vout_v, efficiency_pct, ripple_mv, iaux_ua | vout_loaded, vout_typical, efficiency, efficiency_stretch, ripple |
| noload | plain deck, benches/noload.sp | running state, no load | 64 clock periods | iin_ua | noload_current |
| startup | plain deck, benches/startup.sp, in benches/startup.toml only | zero, no load | 25.5 us | t90_us | startup, startup_mismatch |
| startup_loaded | plain deck, benches/startup_loaded.sp | zero, 50 uA | 25.5 us | t90_us | startup_loaded (project row) |
| stress | command, benches/stress.py | zero, no load, 1.1 V | 20 us | hv_max_v, lv_max_v, hv_fwd_max_v, lv_fwd_max_v | stress_hv, stress_lv |

Every testbench feeds CLK (12.5 MHz) and EN through 1 kohm with 1 ns edges, with 50 fF of wiring and input load on each, and loads READY with a standard-cell inverter. The maximum time step is 0.2 ns. With no capacitance of their own on CLK and EN, runs with a longer step, and some with this one, stopped on "timestep too small" at those nodes. With it, 7 of the 26 runs of the sign-off run still stopped that way, each during or shortly after a CLK edge (doc/failures.md).

## Running state
The load and no-load testbenches start in the running state, so they skip the start-up and the bypass. EN is high from the start, the flip-flops of the logic are set by benches/ctrl_running.ic (written by scripts/gen_ctrl.py) to their state past the bypass release with READY high, and benches/running.inc sets C1, C2 and COUT to their running charge in phase A, 20 ns before a rising CLK edge, with the switch gates at their phase-A levels. VOUT starts at 2.72 VIN loaded and 2.9 VIN unloaded. The transient starts from these values with uic. The inner node of every cap_cmim unit (between its series resistor and its capacitor) is set as well, because a unit charged on one side only would pass amperes through its 55 mohm resistor in the first step.

A window is the last 8 clock periods of the run, from a rising CLK edge. It counts as settled when its mean VOUT lies within 1 mV of the mean of the 8 periods before it. An unsettled window, or a run that ended before its stop time, prints no figure, so every row of the testbench fails.

## Start-up
The start-up testbench ramps VIN from zero in 100 ns, raises EN at 0.5 us, parks the converter for 1 us from 12.5 us and enables it again at 13.5 us. Each burst must end settled (the last 8 periods within 2 mV of the 8 before) and above 2.75 VIN unloaded (2.5 VIN in the loaded testbench), and the run must reach its stop time, or no figure is printed. A burst counts only when each of its checks has passed, so a measure that fails is a miss. t90_us is the slower of the two bursts, each measured from its EN edge to the first crossing of 90% of its own final value.

## Time
The CPU time of each testbench on one core at the typical corner, from the sign-off run (`signoff run signoff/fibtripler.toml` on the schematic, started by `.ci/run` on a clean clone on 2026-12-23). Each ngspice run is single-threaded and ran on a core of its own, with up to eight runs at once on eight cores, so its wall time is its CPU time. The budget is the plan's, from the architecture's table of benches.

| Bench | Run at tt | Time | Budget a run | Runs in the sign-off run |
|---|---|---|---|---|
| load | 1.0 V, 27 C, 5.14 us | 24.0 min | 3 min | 10 |
| noload | 1.0 V, 27 C, 5.14 us | 19.7 min | 2 min | 1 |
| startup | 0.9 V, 25.5 us | 106.6 min | 6 min | 11 |
| startup_loaded | runs at ss_cold only: 0.9 V, -20 C, 25.5 us | 37.9 min; VOUT stayed below VIN, so the run had little switching | none | 1 |
| stress | 1.1 V, 20 us | stopped at 15.94 us after 31.4 min | 8 min | 3 |

The start-up runs at ss_cold took 106 to 113 min where they ran through. The whole `.ci/run` took 2 h 50 min on eight cores, of which the sign-off run took 10,194 s,, against the plan's 17 minutes before faults and layout checks; its start-up and stress runs are the long pole. The benches run about ten times slower than the plan's rates. Every run is held to a 0.2 ns step; where the time goes inside a step has not been measured.

## Budget of continuous integration
Continuous integration has 2 hours on eight cores for the whole of `.ci/run`, and the sign-off run above took 2 h 50 min. Added up, its runs took about 21 core-hours, 14.8 of them in the 11 start-up runs (3 corners and 8 mismatch samples at ss_cold), 3.4 in the 10 load runs and 1.4 in the 3 stress runs that stopped early. signoff/fibtripler.toml therefore leaves the start-up testbench out; benches/startup.toml runs it by hand. The remaining runs took 5.8 core-hours in the sign-off run, about 45 to 60 minutes on eight cores.

Without the start-up testbench, the whole `.ci/run` on a clean clone of the commit that left it out (a2b3a56, with an empty HOME, 2026-12-23) took 64 min (3,860 s), 3,779 s of it in the sign-off, and ended SIGNOFF OPEN. Its runs gave the same figures, and stopped at the same times, as the earlier sign-off run.

Where the time goes was measured with ngspice's `rusage all` on the load deck of the sign-off run at tt, cut to 24 clock periods (1.9 us), run single-threaded beside other runs on the eight cores (schematic, 2026-12-23). Loading the matrix, that is evaluating the device models, took 391 s of the 436 s of the transient (90%), factoring and solving it 33 s. The run took 15,421 time points (2,195 of them rejected) and 57,085 Newton iterations, about 230 s of CPU per simulated microsecond. fib3x_ctrl holds 530 of the about 840 MOS transistors (its ten flip-flops alone 300), fib3x_nolap 162 and fib3x_core the rest, so the logic takes most of each model evaluation. Two changes of the simulation settings did not help. A maximum step of 0.5 ns or 1 ns in place of 0.2 ns stopped the same deck on "timestep too small" within 1 us, at nodes inside the flip-flops of fib3x_ctrl, after 11 to 15 Newton iterations per time point where 0.2 ns takes 3.7. `bypass=1` changed neither the iterations nor the time, since the kit's compiled models are evaluated at every iteration.
