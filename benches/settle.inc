* whole clock periods from a rising clk edge; the window is the last 4 of them, and it
* counts as settled once its mean is within 0.5 mV of the 4 periods before
.csparam clk_period={clk_period}
.control
save v(vout) v(vin) i(vin) i(vclk_pin)
let period = clk_period
let window = 4
let first_edge = clk_period/4 + 0.5n
let window_to = first_edge + periods*period
let stop = window_to + 1n
tran 0.2n $&stop uic

let window_from = window_to - window*period
let before_from = window_from - window*period
meas tran vout_mean avg v(vout) from=$&window_from to=$&window_to
meas tran vout_before avg v(vout) from=$&before_from to=$&window_from
meas tran vout_start find v(vout) at=$&window_from
let drift = vout_mean - vout_before

* a run that stopped early, on an error or an interruption, ends short of stop and has no window
let reached = time[length(time)-1]
let settled = 0
if reached lt stop - 0.1n
  echo "simulation stopped at $&reached s, before its end"
else
  let slope_mv_per_us = drift/(window*period)*1e-3
  echo "vout_window_start_v = $&vout_start"
  echo "vout_slope_mv_per_us = $&slope_mv_per_us"
  if abs(drift) lt 0.5m
    let settled = 1
  else
    echo "window not settled, period mean moved $&drift V"
  end
end
.endc
