# Known signals for the measurements of the load, no-load and start-up testbenches.
# A signal is a level, or [time_ns, level] points joined linearly, repeated every period
# from start when a period is given. iin_ua is drawn from vin and is7_ua flows from t2
# through S7 into vout. Signals left out do not exist in the deck.
#
# The load and no-load window runs from 4500.5 ns to 5140.5 ns and the 8 periods before
# it from 3860.5 ns. A triangle on vout from 20.5 ns peaks at 60.5 ns + k 80 ns. The
# start-up bursts are enabled at 500.5 ns and 13500.5 ns, when en crosses 0.45 V, and their
# finals are the means from 11860 ns to 12500 ns and from 24860 ns to 25500 ns.

[startup_signals]
vin = {points = [[0, 0], [100, 0.9]]}
en = {points = [[0, 0], [500, 0], [501, 0.9], [12500, 0.9], [12501, 0], [13500, 0], [13501, 0.9]]}

# load

# 2 mA for 10 ns a period is 250 uA, so 100 2.7 50 / (0.9 250) = 60 %
[[case]]
name = "load_triangle"
bench = "load"
[case.signals]
vin = 0.9
iin_ua = {period = 80, start = 20.5, points = [[10, 0], [11, 2000], [20, 2000], [21, 0]]}
vout = {period = 80, start = 20.5, points = [[0, 2.69], [40, 2.71]]}
is7_ua = 62
[case.expect]
vout_v = [2.7, 0.0002]
ripple_mv = [20.0, 0.1]
efficiency_pct = [60.0, 0.1]
iaux_ua = [12.0, 0.05]
vout_window_start_v = [2.69, 0.0002]
vout_slope_mv_per_us = [0.0, 0.01]

# 100 3.3 50 / (1.1 300) = 50 %, and S7 carries 21 uA beside the load
[[case]]
name = "load_flat"
bench = "load"
[case.signals]
vin = 1.1
iin_ua = 300
vout = 3.3
is7_ua = 71
[case.expect]
vout_v = [3.3, 0.0002]
ripple_mv = [0.0, 0.1]
efficiency_pct = [50.0, 0.1]
iaux_ua = [21.0, 0.05]

# S7 carrying less than the load cannot be a settled converter, so nothing is printed
[[case]]
name = "load_s7_below_load"
base = "load_flat"
outcome = "error"
signals = {is7_ua = 38}

# peaks of +12 mV at 4540.5 ns and +6 mV at 5100.5 ns, troughs of -2 mV at 4580.5 ns and
# -5 mV at 5060.5 ns, and +30 mV at 4460.5 ns before the window
[[case]]
name = "load_ripple_peak_early"
bench = "load"
[case.signals]
vin = 0.9
iin_ua = 250
vout = {period = 80, start = 20.5, points = [[0, 2.69], [40, 2.71]]}
vout_bumps = [[0, 0], [4458.5, 0], [4459.5, 0.03], [4461.5, 0.03], [4462.5, 0],
    [4538.5, 0], [4539.5, 0.012], [4541.5, 0.012], [4542.5, 0],
    [4578.5, 0], [4579.5, -0.002], [4581.5, -0.002], [4582.5, 0],
    [5058.5, 0], [5059.5, -0.005], [5061.5, -0.005], [5062.5, 0],
    [5098.5, 0], [5099.5, 0.006], [5101.5, 0.006], [5102.5, 0]]
is7_ua = 62
[case.expect]
vout_v = [2.7, 0.0005]
ripple_mv = [37.0, 0.1]

# the same with the larger peak late and the deeper trough early
[[case]]
name = "load_ripple_peak_late"
bench = "load"
[case.signals]
vin = 0.9
iin_ua = 250
vout = {period = 80, start = 20.5, points = [[0, 2.69], [40, 2.71]]}
vout_bumps = [[0, 0], [4458.5, 0], [4459.5, 0.03], [4461.5, 0.03], [4462.5, 0],
    [4538.5, 0], [4539.5, 0.006], [4541.5, 0.006], [4542.5, 0],
    [4578.5, 0], [4579.5, -0.005], [4581.5, -0.005], [4582.5, 0],
    [5058.5, 0], [5059.5, -0.002], [5061.5, -0.002], [5062.5, 0],
    [5098.5, 0], [5099.5, 0.012], [5101.5, 0.012], [5102.5, 0]]
is7_ua = 62
[case.expect]
vout_v = [2.7, 0.0005]
ripple_mv = [37.0, 0.1]

# 1 mV/us moves the period mean by 0.64 mV, inside the 1 mV limit
[[case]]
name = "load_slow_creep"
bench = "load"
[case.signals]
vin = 0.9
iin_ua = 250
vout = {points = [[0, 2.696], [500.5, 2.696], [5500.5, 2.701]]}
is7_ua = 62
[case.expect]
vout_v = [2.70032, 0.0002]
ripple_mv = [0.64, 0.02]
vout_window_start_v = [2.7, 0.0002]
vout_slope_mv_per_us = [1.0, 0.01]

# 10 mV/us moves the period mean by 6.4 mV
[[case]]
name = "load_rising"
bench = "load"
absent = ["vout_v", "efficiency_pct", "ripple_mv", "iaux_ua"]
[case.signals]
vin = 0.9
iin_ua = 250
vout = {points = [[0, 2.66], [500.5, 2.66], [5500.5, 2.71]]}
is7_ua = 62
[case.expect]
vout_window_start_v = [2.7, 0.0002]
vout_slope_mv_per_us = [10.0, 0.02]
unsettled_drift_v = [0.0064, 0.00002]

[[case]]
name = "load_falling"
bench = "load"
absent = ["vout_v", "efficiency_pct", "ripple_mv", "iaux_ua"]
[case.signals]
vin = 0.9
iin_ua = 250
vout = {points = [[0, 2.74], [500.5, 2.74], [5500.5, 2.69]]}
is7_ua = 62
[case.expect]
vout_window_start_v = [2.7, 0.0002]
vout_slope_mv_per_us = [-10.0, 0.02]
unsettled_drift_v = [-0.0064, 0.00002]

# a case that must fail is the base case with one input removed or moved, and the
# base case must run clean
# the run stops 0.5 ns past the window's end and 1 ns short of its own, so every measure succeeds
[[case]]
name = "load_stopped_early"
base = "load_flat"
outcome = "no_figure"
absent = ["vout_v", "efficiency_pct", "ripple_mv", "iaux_ua", "vout_window_start_v", "vout_slope_mv_per_us"]
stop_ns = 5141

[[case]]
name = "load_without_s7"
base = "load_flat"
outcome = "error"
drop = ["is7_ua"]

# s7 one level too high in the hierarchy
[[case]]
name = "load_s7_misplaced"
base = "load_flat"
outcome = "error"
s7 = "dut"

[[case]]
name = "load_without_vout"
base = "load_flat"
outcome = "error"
drop = ["vout", "is7_ua"]

[[case]]
name = "load_without_vin"
base = "load_flat"
outcome = "error"
drop = ["vin", "iin_ua"]

# no input power leaves the efficiency undefined
[[case]]
name = "load_without_input_current"
base = "load_flat"
outcome = "error"
drop = ["iin_ua"]

# no-load

# 1 mA for 10 ns a period is 125 uA
[[case]]
name = "noload_pulses"
bench = "noload"
[case.signals]
vin = 1.0
iin_ua = {period = 80, start = 20.5, points = [[30, 0], [31, 1000], [40, 1000], [41, 0]]}
vout = 3.0
is7_ua = 10
[case.expect]
iin_ua = [125.0, 0.1]

# current returned into vin reads negative
[[case]]
name = "noload_reverse"
bench = "noload"
[case.signals]
vin = 1.0
iin_ua = -40
vout = 3.0
is7_ua = 10
[case.expect]
iin_ua = [-40.0, 0.05]

[[case]]
name = "noload_rising"
bench = "noload"
absent = ["iin_ua"]
[case.signals]
vin = 1.0
iin_ua = 125
vout = {points = [[0, 2.96], [500.5, 2.96], [5500.5, 3.01]]}
is7_ua = 10
[case.expect]
vout_slope_mv_per_us = [10.0, 0.02]
unsettled_drift_v = [0.0064, 0.00002]

# the run stops 0.5 ns past the window's end and 1 ns short of its own, so every measure succeeds
[[case]]
name = "noload_stopped_early"
base = "noload_pulses"
outcome = "no_figure"
absent = ["iin_ua", "vout_window_start_v", "vout_slope_mv_per_us"]
stop_ns = 5141

[[case]]
name = "noload_without_vout"
base = "noload_pulses"
outcome = "error"
drop = ["vout", "is7_ua"]

[[case]]
name = "noload_without_vin"
base = "noload_pulses"
outcome = "error"
drop = ["vin", "iin_ua"]

# start-up

# linear rises from 0.9 V to 2.7 V, so 2.43 V is reached 85 % into each rise:
# 3 us from 600 ns (2.6495 us) and 4.5 us from 13600 ns (3.9245 us)
[[case]]
name = "startup_second_slower"
bench = "startup"
[case.signals]
vout = {points = [[0, 0], [100, 0.9], [600, 0.9], [3600, 2.7], [12500, 2.7], [12600, 0.9], [13600, 0.9], [18100, 2.7]]}
[case.expect]
t90_us = [3.9245, 0.002]
burst1_t90_us = [2.6495, 0.002]
burst2_t90_us = [3.9245, 0.002]
burst1_final_v = [2.7, 0.0002]
burst2_final_v = [2.7, 0.0002]

[[case]]
name = "startup_first_slower"
bench = "startup"
[case.signals]
vout = {points = [[0, 0], [100, 0.9], [600, 0.9], [5100, 2.7], [12500, 2.7], [12600, 0.9], [13600, 0.9], [16600, 2.7]]}
[case.expect]
t90_us = [3.9245, 0.002]
burst1_t90_us = [3.9245, 0.002]
burst2_t90_us = [2.6495, 0.002]

# en edges of 200 ns centred on 500 ns, 12500 ns and 13500 ns, where en is at 0.45 V
[[case]]
name = "startup_slow_enable"
bench = "startup"
[case.signals]
en = {points = [[0, 0], [400, 0], [600, 0.9], [12400, 0.9], [12600, 0], [13400, 0], [13600, 0.9]]}
vout = {points = [[0, 0], [100, 0.9], [600, 0.9], [3600, 2.7], [12500, 2.7], [12700, 0.9], [13600, 0.9], [18100, 2.7]]}
[case.expect]
t90_us = [3.925, 0.002]
burst1_t90_us = [2.65, 0.002]

# a 2 mV/us creep after the first rise settles within 1.28 mV, and its final of 2.71716 V
# puts the 90 % point at 2.44544 V, 3175.7 ns
[[case]]
name = "startup_slow_creep"
bench = "startup"
[case.signals]
vout = {points = [[0, 0], [100, 0.9], [600, 0.9], [3600, 2.7], [12500, 2.7178], [12600, 0.9], [13600, 0.9], [16600, 2.7]]}
[case.expect]
t90_us = [2.6752, 0.002]
burst1_final_v = [2.71716, 0.0002]
burst1_drift_v = [0.00128, 0.00001]

# a first final of 2.4 V is under 2.75 0.9 V but over 2.5 0.9 V
[[case]]
name = "startup_first_low"
bench = "startup"
absent = ["t90_us"]
[case.signals]
vout = {points = [[0, 0], [100, 0.9], [600, 0.9], [3600, 2.4], [12500, 2.4], [12600, 0.9], [13600, 0.9], [18100, 2.7]]}
[case.expect]
burst1_final_v = [2.4, 0.0002]

[[case]]
name = "startup_loaded_first_low"
bench = "startup_loaded"
[case.signals]
vout = {points = [[0, 0], [100, 0.9], [600, 0.9], [3600, 2.4], [12500, 2.4], [12600, 0.9], [13600, 0.9], [18100, 2.7]]}
[case.expect]
t90_us = [3.9245, 0.002]
burst1_t90_us = [2.6195, 0.002]

[[case]]
name = "startup_second_low"
bench = "startup"
absent = ["t90_us"]
[case.signals]
vout = {points = [[0, 0], [100, 0.9], [600, 0.9], [3600, 2.7], [12500, 2.7], [12600, 0.9], [13600, 0.9], [18100, 2.4]]}
[case.expect]
burst2_final_v = [2.4, 0.0002]

# 2.2 V is under 2.5 0.9 V
[[case]]
name = "startup_loaded_second_low"
bench = "startup_loaded"
absent = ["t90_us"]
[case.signals]
vout = {points = [[0, 0], [100, 0.9], [600, 0.9], [3600, 2.7], [12500, 2.7], [12600, 0.9], [13600, 0.9], [18100, 2.2]]}
[case.expect]
burst2_final_v = [2.2, 0.0002]

# 5 mV/us moves a burst mean by 3.2 mV, outside the 2 mV limit
[[case]]
name = "startup_first_rising"
bench = "startup"
absent = ["t90_us"]
[case.signals]
vout = {points = [[0, 0], [100, 0.9], [600, 0.9], [3600, 2.65], [12500, 2.6945], [12600, 0.9], [13600, 0.9], [16600, 2.7]]}
[case.expect]
burst1_drift_v = [0.0032, 0.00001]

[[case]]
name = "startup_second_falling"
bench = "startup"
absent = ["t90_us"]
[case.signals]
vout = {points = [[0, 0], [100, 0.9], [600, 0.9], [3600, 2.7], [12500, 2.7], [12600, 0.9], [13600, 0.9], [16600, 2.75], [25500, 2.7055]]}
[case.expect]
burst2_drift_v = [-0.0032, 0.00001]

# vout is already up when en rises, so it never rises through 90 % after it
[[case]]
name = "startup_first_never_crosses"
bench = "startup"
outcome = "no_figure"
absent = ["t90_us"]
[case.signals]
vout = {points = [[0, 0], [100, 2.7], [12500, 2.7], [12600, 0.9], [13600, 0.9], [16600, 2.7]]}

# vout stays up while parked
[[case]]
name = "startup_second_never_crosses"
bench = "startup"
outcome = "no_figure"
absent = ["t90_us"]
[case.signals]
vout = {points = [[0, 0], [100, 0.9], [600, 0.9], [3600, 2.7]]}

# en never falls, so there is no second rise
[[case]]
name = "startup_without_restart"
bench = "startup"
outcome = "no_figure"
absent = ["t90_us"]
[case.signals]
en = {points = [[0, 0], [500, 0], [501, 0.9]]}
vout = {points = [[0, 0], [100, 0.9], [600, 0.9], [3600, 2.7]]}

# vout is up before en rises and stays there
[[case]]
name = "startup_never_crosses"
bench = "startup"
outcome = "no_figure"
absent = ["t90_us"]
[case.signals]
vout = {points = [[0, 0], [100, 2.7]]}

[[case]]
name = "startup_without_vout"
base = "startup_second_slower"
outcome = "error"
drop = ["vout"]

[[case]]
name = "startup_without_en"
base = "startup_second_slower"
outcome = "error"
drop = ["en"]

# the run stops 0.5 us before its end, after both bursts have crossed 90 %
[[case]]
name = "startup_stopped_early"
base = "startup_second_slower"
outcome = "no_figure"
absent = ["t90_us"]
stop_ns = 25000

# the run stops in the first burst, 2.94 us from the start, as one that ends on "timestep too small" does
[[case]]
name = "startup_stopped_in_first_burst"
base = "startup_second_slower"
outcome = "no_figure"
absent = ["t90_us"]
stop_ns = 2940

[[case]]
name = "startup_loaded_stopped_early"
base = "startup_loaded_first_low"
outcome = "no_figure"
absent = ["t90_us"]
stop_ns = 25000
