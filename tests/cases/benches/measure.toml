# Known signals for the measurements of the load, no-load and start-up testbenches, which run
# with their own sources at tt (1.0 V) around a stand-in for fib3x. A signal is a level, or
# [time_ns, level] points joined linearly, repeated every period from start when a period is
# given. iin_ua is drawn from vin and iclk_ua from the clock pin. g7 is the S7 gate, and a signal ending in _bumps adds one-off steps in series.
# vin and en replace the testbench's own sources, and elements replaces or removes others.
#
# A time or level may be an expression of the testbench's own times in ns. The load and no-load
# windows run from window_from to window_to, the 4 periods before from before_from, and clk
# rises at first_edge. A start-up burst counts from start1 (the later of en1, where en crosses
# 0.5 V, and vin90) or from en2 and ends at end1 or stop, and its last 8 periods start at from1
# or from2. en crosses 0.5 V about 0.05 ns late through the 1 kohm and 50 fF at en.

[running_signals]

[startup_signals]
g7 = {period = 80, points = [[0, 3.0], [10, 3.0], [11, 0.0], [50, 0.0], [51, 3.0]]}

# load

# 2 mA for 10 ns a period is 250 uA from vin, and the clock pin takes 200 uA for 10 ns and
# returns 100 uA for 10 ns, so 25 uA of it counts: 100 2.7 50 / (250 + 25) = 49.09 %
[[case]]
name = "load_triangle"
bench = "load"
[case.signals]
iin_ua = {period = 80, start = "first_edge", points = [[10, 0], [11, 2000], [20, 2000], [21, 0]]}
iclk_ua = {period = 80, start = "first_edge", points = [[0, 0], [1, 200], [10, 200], [11, 0], [40, 0], [41, -100], [50, -100], [51, 0]]}
vout = {period = 80, start = "first_edge", points = [[0, 2.69], [40, 2.71]]}
[case.expect]
vout_v = [2.7, 0.0002]
ripple_mv = [20.0, 0.1]
efficiency_pct = [49.091, 0.05]
clock_uw = [25.0, 0.05]
vout_window_start_v = [2.69, 0.0002]
vout_slope_mv_per_us = [0.0, 0.05]

# the clock current the other way round: 100 uA in, 200 uA back, so 12.5 uA counts
[[case]]
name = "load_clock_returned"
base = "load_triangle"
[case.signals]
iclk_ua = {period = 80, start = "first_edge", points = [[0, 0], [1, -200], [10, -200], [11, 0], [40, 0], [41, 100], [50, 100], [51, 0]]}
[case.expect]
vout_v = [2.7, 0.0002]
efficiency_pct = [51.429, 0.05]
clock_uw = [12.5, 0.05]

# 100 3.3 50 / (1.1 300) = 50 %
[[case]]
name = "load_flat"
bench = "load"
[case.signals]
vin = 1.1
iin_ua = 300
vout = 3.3
[case.expect]
vout_v = [3.3, 0.0002]
ripple_mv = [0.0, 0.1]
efficiency_pct = [50.0, 0.05]
clock_uw = [0.0, 0.001]

# on the triangle's peaks and troughs: +12 mV 40 ns and +6 mV 280 ns into the window, -2 mV
# 80 ns and -5 mV 240 ns into it, and +30 mV 40 ns before it
[[case]]
name = "load_ripple_peak_early"
bench = "load"
[case.signals]
iin_ua = 250
vout = {period = 80, start = "first_edge", points = [[0, 2.69], [40, 2.71]]}
vout_bumps = [[0, 0], ["window_from-42", 0], ["window_from-41", 0.03], ["window_from-39", 0.03], ["window_from-38", 0],
    ["window_from+38", 0], ["window_from+39", 0.012], ["window_from+41", 0.012], ["window_from+42", 0],
    ["window_from+78", 0], ["window_from+79", -0.002], ["window_from+81", -0.002], ["window_from+82", 0],
    ["window_from+238", 0], ["window_from+239", -0.005], ["window_from+241", -0.005], ["window_from+242", 0],
    ["window_from+278", 0], ["window_from+279", 0.006], ["window_from+281", 0.006], ["window_from+282", 0]]
[case.expect]
vout_v = [2.7, 0.0005]
ripple_mv = [37.0, 0.1]

# the same with the larger peak late and the deeper trough early
[[case]]
name = "load_ripple_peak_late"
bench = "load"
[case.signals]
iin_ua = 250
vout = {period = 80, start = "first_edge", points = [[0, 2.69], [40, 2.71]]}
vout_bumps = [[0, 0], ["window_from-42", 0], ["window_from-41", 0.03], ["window_from-39", 0.03], ["window_from-38", 0],
    ["window_from+38", 0], ["window_from+39", 0.006], ["window_from+41", 0.006], ["window_from+42", 0],
    ["window_from+78", 0], ["window_from+79", -0.005], ["window_from+81", -0.005], ["window_from+82", 0],
    ["window_from+238", 0], ["window_from+239", -0.002], ["window_from+241", -0.002], ["window_from+242", 0],
    ["window_from+278", 0], ["window_from+279", 0.012], ["window_from+281", 0.012], ["window_from+282", 0]]
[case.expect]
vout_v = [2.7, 0.0005]
ripple_mv = [37.0, 0.1]

# 1 mV/us (1e-6 V/ns) from before_from moves the window mean by 0.32 mV, inside the 0.5 mV limit
[[case]]
name = "load_slow_creep"
bench = "load"
[case.signals]
iin_ua = 250
vout = {points = [[0, "2.7 - 1e-6*(window_from - before_from)"], ["before_from", "2.7 - 1e-6*(window_from - before_from)"],
    ["window_from", 2.7], ["stop", "2.7 + 1e-6*(stop - window_from)"]]}
[case.expect]
vout_v = [2.70016, 0.00002]
ripple_mv = [0.32, 0.01]
vout_window_start_v = [2.7, 0.00002]
vout_slope_mv_per_us = [1.0, 0.05]

# 2 mV/us moves it by 0.64 mV, outside the limit
[[case]]
name = "load_rising"
bench = "load"
absent = ["vout_v", "efficiency_pct", "ripple_mv", "clock_uw"]
[case.signals]
iin_ua = 250
vout = {points = [[0, "2.7 - 2e-6*(window_from - before_from)"], ["before_from", "2.7 - 2e-6*(window_from - before_from)"],
    ["window_from", 2.7], ["stop", "2.7 + 2e-6*(stop - window_from)"]]}
[case.expect]
vout_window_start_v = [2.7, 0.00002]
vout_slope_mv_per_us = [2.0, 0.05]
unsettled_drift_v = [0.00064, 0.000005]

[[case]]
name = "load_falling"
bench = "load"
absent = ["vout_v", "efficiency_pct", "ripple_mv", "clock_uw"]
[case.signals]
iin_ua = 250
vout = {points = [[0, "2.7 + 2e-6*(window_from - before_from)"], ["before_from", "2.7 + 2e-6*(window_from - before_from)"],
    ["window_from", 2.7], ["stop", "2.7 - 2e-6*(stop - window_from)"]]}
[case.expect]
vout_window_start_v = [2.7, 0.00002]
vout_slope_mv_per_us = [-2.0, 0.05]
unsettled_drift_v = [-0.00064, 0.000005]

# a case that must fail is the base case with one input removed or moved, and the
# base case must run clean
# the run stops 0.5 ns past the window's end and short of its own, so every measure succeeds
[[case]]
name = "load_stopped_early"
base = "load_triangle"
outcome = "no_figure"
absent = ["vout_v", "efficiency_pct", "ripple_mv", "clock_uw", "vout_window_start_v", "vout_slope_mv_per_us"]
stop_ns = "window_to + 0.5"

[[case]]
name = "load_without_vout"
base = "load_flat"
outcome = "error"
drop = ["vout"]

[[case]]
name = "load_without_vin"
base = "load_flat"
outcome = "error"
drop = ["iin_ua"]
elements = {vin = ""}

# no input power leaves the efficiency undefined
[[case]]
name = "load_without_input_current"
base = "load_flat"
outcome = "error"
drop = ["iin_ua"]

# the clock pin wired straight, so its current cannot be read
[[case]]
name = "load_without_clock_pin_source"
base = "load_triangle"
outcome = "error"
elements = {vclk_pin = "rclk_pin clk clk_pin 1m"}

# no-load

# 1 mA for 10 ns a period is 125 uA, and the clock pin's current is not vin's
[[case]]
name = "noload_pulses"
bench = "noload"
[case.signals]
iin_ua = {period = 80, start = "first_edge", points = [[30, 0], [31, 1000], [40, 1000], [41, 0]]}
iclk_ua = {period = 80, start = "first_edge", points = [[0, 0], [1, 200], [10, 200], [11, 0]]}
vout = 3.0
[case.expect]
iin_ua = [125.0, 0.1]
vout_window_start_v = [3.0, 0.00002]
vout_slope_mv_per_us = [0.0, 0.05]

# current returned into vin reads negative
[[case]]
name = "noload_reverse"
bench = "noload"
[case.signals]
iin_ua = -40
vout = 3.0
[case.expect]
iin_ua = [-40.0, 0.05]

[[case]]
name = "noload_rising"
bench = "noload"
absent = ["iin_ua"]
[case.signals]
iin_ua = 125
vout = {points = [[0, "3.0 - 2e-6*(window_from - before_from)"], ["before_from", "3.0 - 2e-6*(window_from - before_from)"],
    ["window_from", 3.0], ["stop", "3.0 + 2e-6*(stop - window_from)"]]}
[case.expect]
vout_slope_mv_per_us = [2.0, 0.05]
unsettled_drift_v = [0.00064, 0.000005]

[[case]]
name = "noload_stopped_early"
base = "noload_pulses"
outcome = "no_figure"
absent = ["iin_ua", "vout_window_start_v", "vout_slope_mv_per_us"]
stop_ns = "window_to + 0.5"

[[case]]
name = "noload_without_vout"
base = "noload_pulses"
outcome = "error"
drop = ["vout"]

[[case]]
name = "noload_without_vin"
base = "noload_pulses"
outcome = "error"
drop = ["iin_ua"]
elements = {vin = ""}

# start-up

# linear rises from 1 V to 3 V reach 2.7 V 85 % into the rise: the first from 100 ns to
# 3100 ns after start1, 2650 ns, and the second from en2 to 200 ns after it, 170 ns
[[case]]
name = "startup_first_slower"
bench = "startup"
[case.signals]
vout = {points = [[0, 0], [100, 1.0], ["start1+100", 1.0], ["start1+3100", 3.0], ["end1", 3.0], ["end1+100", 1.0],
    ["en2", 1.0], ["en2+200", 3.0]]}
[case.expect]
t90_us = [2.65, 0.002]
burst1_t90_us = [2.65, 0.002]
burst2_t90_us = [0.17, 0.002]
burst1_final_v = [3.0, 0.0002]
burst2_final_v = [3.0, 0.0002]
burst1_drift_v = [0.0, 0.00001]
burst2_drift_v = [0.0, 0.00001]

# the first rise over 100 ns from start1 reaches 2.7 V after 85 ns
[[case]]
name = "startup_second_slower"
bench = "startup"
[case.signals]
vout = {points = [[0, 0], [100, 1.0], ["start1", 1.0], ["start1+100", 3.0], ["end1", 3.0], ["end1+100", 1.0],
    ["en2", 1.0], ["en2+200", 3.0]]}
[case.expect]
t90_us = [0.17, 0.002]
burst1_t90_us = [0.085, 0.002]
burst2_t90_us = [0.17, 0.002]

# en edges of 200 ns centred on the testbench's own
[[case]]
name = "startup_slow_enable"
base = "startup_first_slower"
[case.signals]
en = {points = [[0, 0], ["en1-100", 0], ["en1+100", 1], ["park-100", 1], ["park+100", 0], ["en2-100", 0], ["en2+100", 1]]}
[case.expect]
t90_us = [2.65, 0.002]
burst1_t90_us = [2.65, 0.002]
burst2_t90_us = [0.17, 0.002]

# vout sags only to 2.9 V while parked, above the second burst's 2.7 V target
[[case]]
name = "startup_second_starts_above"
bench = "startup"
[case.signals]
vout = {points = [[0, 0], [100, 1.0], ["start1+100", 1.0], ["start1+3100", 3.0], ["end1", 3.0], ["end1+100", 2.9],
    ["en2", 2.9], ["en2+200", 3.0]]}
[case.expect]
t90_us = [2.65, 0.002]
burst1_t90_us = [2.65, 0.002]
burst2_t90_us = [0.0, 0.0001]

# vout is up before en rises, then drops to 1 V while parked
[[case]]
name = "startup_first_starts_above"
bench = "startup"
[case.signals]
vout = {points = [[0, 0], [100, 3.0], ["end1", 3.0], ["end1+100", 1.0], ["en2", 1.0], ["en2+200", 3.0]]}
[case.expect]
t90_us = [0.17, 0.002]
burst1_t90_us = [0.0, 0.0001]
burst2_t90_us = [0.17, 0.002]

[[case]]
name = "startup_both_start_above"
bench = "startup"
[case.signals]
vout = {points = [[0, 0], [100, 3.0]]}
[case.expect]
t90_us = [0.0, 0.0001]
burst1_t90_us = [0.0, 0.0001]
burst2_t90_us = [0.0, 0.0001]

# 2 mV/us over the first burst's last 2 us moves its mean by 1.28 mV, and its final of
# 3.00336 V puts the 90 % point at 2.703024 V, 2654.54 ns after start1
[[case]]
name = "startup_slow_creep"
bench = "startup"
[case.signals]
vout = {points = [[0, 0], [100, 1.0], ["start1+100", 1.0], ["start1+3100", 3.0], ["end1-2000", 3.0], ["end1", 3.004],
    ["end1+100", 1.0], ["en2", 1.0], ["en2+200", 3.0]]}
[case.expect]
t90_us = [2.65454, 0.002]
burst1_final_v = [3.00336, 0.0002]
burst1_drift_v = [0.00128, 0.00001]

# 5 mV/us moves a burst mean by 3.2 mV, outside the 2 mV limit
[[case]]
name = "startup_first_rising"
bench = "startup"
absent = ["t90_us"]
[case.signals]
vout = {points = [[0, 0], [100, 1.0], ["start1+100", 1.0], ["start1+3100", 2.99], ["end1-2000", 2.99], ["end1", 3.0],
    ["end1+100", 1.0], ["en2", 1.0], ["en2+200", 3.0]]}
[case.expect]
burst1_drift_v = [0.0032, 0.00001]

[[case]]
name = "startup_second_falling"
bench = "startup"
absent = ["t90_us"]
[case.signals]
vout = {points = [[0, 0], [100, 1.0], ["start1+100", 1.0], ["start1+3100", 3.0], ["end1", 3.0], ["end1+100", 1.0],
    ["en2", 1.0], ["en2+150", 3.0065], ["stop-1300", 3.0065], ["stop", 3.0]]}
[case.expect]
burst2_drift_v = [-0.0032, 0.00001]

# a first final of 2.7 V is under 2.75 VIN but over 2.5 VIN
[[case]]
name = "startup_first_low"
bench = "startup"
absent = ["t90_us"]
[case.signals]
vout = {points = [[0, 0], [100, 1.0], ["start1+100", 1.0], ["start1+3100", 2.7], ["end1", 2.7], ["end1+100", 1.0],
    ["en2", 1.0], ["en2+200", 3.0]]}
[case.expect]
burst1_final_v = [2.7, 0.0002]

[[case]]
name = "startup_second_low"
bench = "startup"
absent = ["t90_us"]
[case.signals]
vout = {points = [[0, 0], [100, 1.0], ["start1+100", 1.0], ["start1+3100", 3.0], ["end1", 3.0], ["end1+100", 1.0],
    ["en2", 1.0], ["en2+200", 2.7]]}
[case.expect]
burst2_final_v = [2.7, 0.0002]

# S7 held off, or its gate beating below half of vout though above half of vin
[[case]]
name = "startup_gate_stuck"
base = "startup_first_slower"
outcome = "no_figure"
absent = ["t90_us"]
signals = {g7 = 3.0}

[[case]]
name = "startup_gate_below_half_vout"
base = "startup_first_slower"
outcome = "no_figure"
absent = ["t90_us"]
signals = {g7 = {period = 80, points = [[0, 1.4], [10, 1.4], [11, 0.0], [50, 0.0], [51, 1.4]]}}

# the S7 gate held high over the last 81 ns of a burst misses a fall there
[[case]]
name = "startup_gate_misses_first"
base = "startup_first_slower"
outcome = "no_figure"
absent = ["t90_us"]
signals = {g7_bumps = [[0, 0], ["end1-82", 0], ["end1-81", 3.0], ["end1", 3.0], ["end1+1", 0]]}

[[case]]
name = "startup_gate_misses_second"
base = "startup_first_slower"
outcome = "no_figure"
absent = ["t90_us"]
signals = {g7_bumps = [[0, 0], ["stop-82", 0], ["stop-81", 3.0]]}

[[case]]
name = "startup_without_gate"
base = "startup_first_slower"
outcome = "error"
drop = ["g7"]

[[case]]
name = "startup_without_vout"
base = "startup_first_slower"
outcome = "error"
drop = ["vout"]

# en never rises
[[case]]
name = "startup_without_en"
base = "startup_first_slower"
outcome = "no_figure"
absent = ["t90_us"]
signals = {en = 0}

# en never falls, so there is no second rise
[[case]]
name = "startup_without_restart"
base = "startup_first_slower"
outcome = "no_figure"
absent = ["t90_us"]
signals = {en = {points = [[0, 0], ["en1-0.5", 0], ["en1+0.5", 1]]}}

[[case]]
name = "startup_without_vin"
base = "startup_first_slower"
outcome = "no_figure"
absent = ["t90_us"]
elements = {vin = ""}

# the run stops 0.1 us before its end, after both bursts have crossed 90 %
[[case]]
name = "startup_stopped_early"
base = "startup_first_slower"
outcome = "no_figure"
absent = ["t90_us"]
stop_ns = "stop - 100"

# the run stops in the first burst, as one that ends on "timestep too small" does
[[case]]
name = "startup_stopped_in_first_burst"
base = "startup_first_slower"
outcome = "no_figure"
absent = ["t90_us"]
stop_ns = "start1 + 2000"

# the loaded testbench raises en with vin, so the first burst counts from vin90. Its final of
# 2.6 V is over 2.5 VIN, and 2.34 V is reached 1785 ns after vin90 and 35 ns after en2.
[[case]]
name = "startup_loaded_from_vin"
bench = "startup_loaded"
[case.signals]
vout = {points = [[0, 0], [100, 1.0], ["start1+110", 1.0], ["start1+2110", 2.6], ["end1", 2.6], ["end1+100", 2.2],
    ["en2", 2.2], ["en2+100", 2.6]]}
[case.expect]
t90_us = [1.785, 0.002]
burst1_t90_us = [1.785, 0.002]
burst2_t90_us = [0.035, 0.002]
burst1_final_v = [2.6, 0.0002]

# the same vout fails the unloaded floor
[[case]]
name = "startup_unloaded_floor"
base = "startup_loaded_from_vin"
bench = "startup"
outcome = "no_figure"
absent = ["t90_us"]

# 2.4 V is under 2.5 VIN
[[case]]
name = "startup_loaded_second_low"
bench = "startup_loaded"
absent = ["t90_us"]
[case.signals]
vout = {points = [[0, 0], [100, 1.0], ["start1+110", 1.0], ["start1+2110", 2.6], ["end1", 2.6], ["end1+100", 2.2],
    ["en2", 2.2], ["en2+100", 2.4]]}
[case.expect]
burst2_final_v = [2.4, 0.0002]

[[case]]
name = "startup_loaded_stopped_early"
base = "startup_loaded_from_vin"
outcome = "no_figure"
absent = ["t90_us"]
stop_ns = "stop - 100"
