# Testbenches

| Bench | Kind | Start | Length | Prints | Rows |
|---|---|---|---|---|---|
| load | plain deck, benches/load.sp | running state, 50 uA | 64 clock periods | vout_v, efficiency_pct, ripple_mv, iaux_ua | vout_loaded, vout_typical, efficiency, efficiency_stretch, ripple |
| noload | plain deck, benches/noload.sp | running state, no load | 64 clock periods | iin_ua | noload_current |
| startup | plain deck, benches/startup.sp | zero, no load | 25.5 us | t90_us | startup, startup_mismatch |
| startup_loaded | plain deck, benches/startup_loaded.sp | zero, 50 uA | 25.5 us | t90_us | startup_loaded (project row) |
| stress | command, benches/stress.py | zero, no load, 1.1 V | 20 us | hv_max_v, lv_max_v, hv_fwd_max_v, lv_fwd_max_v | stress_hv, stress_lv |

Every testbench feeds CLK (12.5 MHz) and EN through 1 kohm with 1 ns edges and loads READY with a standard-cell inverter.

## Running state
The load and no-load testbenches start from a snapshot of a running converter, so they skip the start-up and the bypass. benches/running_loaded.ic and benches/running_unloaded.ic hold the voltage of every node of fib3x, taken from a start-up run at the typical corner (1.0 V, 50 uA or no load) exactly 150 clock periods after power-up, by scripts/snapshot.py. The values are scaled to the supply of the run, and the transient starts from them with uic. The logic is then past the bypass release with READY high, and C1, C2 and COUT hold their running charge.

A window is the last 8 clock periods of the run, from a rising CLK edge. It counts as settled when its mean VOUT lies within 1 mV of the mean of the 8 periods before it. An unsettled window prints no figure, so every row of the testbench fails.

## Start-up
The start-up testbench ramps VIN from zero in 100 ns, raises EN at 0.5 us, parks the converter for 1 us from 12.5 us and enables it again at 13.5 us. Each burst must end settled (the last 8 periods within 2 mV of the 8 before) and above 2.75 VIN, or no figure is printed. t90_us is the slower of the two bursts, each measured from its EN edge to the first crossing of 90% of its own final value.
