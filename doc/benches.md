# Testbenches

| Bench | Kind | Start | Length | Prints | Rows |
|---|---|---|---|---|---|
| load | plain deck, benches/load.sp | running state, 50 uA | 64 clock periods | vout_v, efficiency_pct, ripple_mv, iaux_ua | vout_loaded, vout_typical, efficiency, efficiency_stretch, ripple |
| noload | plain deck, benches/noload.sp | running state, no load | 64 clock periods | iin_ua | noload_current |
| startup | plain deck, benches/startup.sp | zero, no load | 25.5 us | t90_us | startup, startup_mismatch |
| startup_loaded | plain deck, benches/startup_loaded.sp | zero, 50 uA | 25.5 us | t90_us | startup_loaded (project row) |
| stress | command, benches/stress.py | zero, no load, 1.1 V | 20 us | hv_max_v, lv_max_v, hv_fwd_max_v, lv_fwd_max_v | stress_hv, stress_lv |

Every testbench feeds CLK (12.5 MHz) and EN through 1 kohm with 1 ns edges, with 50 fF of wiring and input load on each, and loads READY with a standard-cell inverter. The maximum time step is 0.2 ns. With no capacitance of their own on CLK and EN, runs with a longer step, and some with this one, stopped on "timestep too small" at those nodes.

## Running state
The load and no-load testbenches start in the running state, so they skip the start-up and the bypass. EN is high from the start, the flip-flops of the logic are set by benches/ctrl_running.ic (written by scripts/gen_ctrl.py) to their state past the bypass release with READY high, and benches/running.inc sets C1, C2 and COUT to their running charge in phase A, 20 ns before a rising CLK edge, with the switch gates at their phase-A levels. VOUT starts at 2.72 VIN loaded and 2.9 VIN unloaded. The transient starts from these values with uic. The inner node of every cap_cmim unit (between its series resistor and its capacitor) is set as well, because a unit charged on one side only would pass amperes through its 55 mohm resistor in the first step.

A window is the last 8 clock periods of the run, from a rising CLK edge. It counts as settled when its mean VOUT lies within 1 mV of the mean of the 8 periods before it. An unsettled window prints no figure, so every row of the testbench fails.

## Start-up
The start-up testbench ramps VIN from zero in 100 ns, raises EN at 0.5 us, parks the converter for 1 us from 12.5 us and enables it again at 13.5 us. Each burst must end settled (the last 8 periods within 2 mV of the 8 before) and above 2.75 VIN, or no figure is printed. t90_us is the slower of the two bursts, each measured from its EN edge to the first crossing of 90% of its own final value.
