fib3x_ctrl from reset through the bypass release and ready to park
.include spice/fib3x_ctrl.spice
* every node gets a 1 gohm shunt because runs with none or with 1e12 stopped on timestep too small at a clk edge
.option method=gear reltol=1e-4 rshunt=1e9

.subckt fib3x_wrap vin vss clk en ready
xctrl clk en pclk gclk run bypass ready vin vss fib3x_ctrl

* pump cycle clock
* a toggle on gclk, reset by run, stands in for the phase register of the
* phase generator, so pclk stops with the gate as it does in fib3x
xphase phase phase_n gclk phase_n run vin vss sg13g2_dfrbp_1
xpclk pclk phase vin vss sg13g2_buf_1

* next-stage inputs
xrun_load run_n run vin vss sg13g2_inv_1
xbypass_load bypass_n bypass vin vss sg13g2_inv_1
.ends fib3x_wrap

vin vin 0 {vdd}

* en falls in a clk high phase, where a gate cleared at once would cut gclk short
vclk clk_source 0 pulse(0 {vdd} 20n 1n 1n 39n 80n)
rclk clk_source clk 1k
ven en_source 0 pulse(0 {vdd} 310n 1n 1n 21u 100u)
ren en_source en 1k

xdut vin 0 clk en ready fib3x_wrap
xready_load ready_n ready vin 0 sg13g2_inv_1

.save v(vin) v(clk) v(en) v(ready) v(xdut.gclk) v(xdut.run) v(xdut.bypass)
* the step is held to 1 ns because a 5 ns step stops with timestep too small at tt where en falls
.tran 0.1n 21.9u 0 1n

.control
run

let half = -1
let half = v(vin)[0] / 2
if half <= 0
  echo "error: no supply vector vin"
  quit 1
end
let low = v(vin)[0] / 10
let high = v(vin)[0] - low
let last = length(time) - 1
let before = last - 1
let finish = time[$&last]

* sequence edges
let en_rise = -1
let en_fall = -1
let run_rise = -1
let gclk_rise = -1
let bypass_fall = -1
let ready_rise = -1
meas tran en_rise when v(en)=$&half rise=1 > /dev/null
meas tran en_fall when v(en)=$&half fall=1 > /dev/null
if en_rise < 0 or en_fall < en_rise
  echo "error: en does not rise and fall once"
  quit 1
end
meas tran run_rise when v(xdut.run)=$&half rise=1 td=$&en_rise > /dev/null
meas tran gclk_rise when v(xdut.gclk)=$&half rise=1 td=$&en_rise > /dev/null
meas tran bypass_fall when v(xdut.bypass)=$&half fall=1 td=$&en_rise > /dev/null
meas tran ready_rise when v(ready)=$&half rise=1 td=$&en_rise > /dev/null
if run_rise < en_rise or gclk_rise < en_rise or bypass_fall < en_rise or ready_rise < en_rise
  echo "error: run, gclk, bypass or ready does not move after en rises"
  quit 1
end

* parked levels before en and after the park
let parked = en_fall + 200n
if parked > finish
  echo "error: the run ends before the park has settled"
  quit 1
end
let reset_bypass = -1
let reset_ready = -1
let reset_run = -1
let reset_gclk = -1
let park_bypass = -1
let park_ready = -1
let park_run = -1
let park_gclk = -1
meas tran reset_bypass min v(xdut.bypass) from=0 to=$&en_rise > /dev/null
meas tran reset_ready max v(ready) from=0 to=$&en_rise > /dev/null
meas tran reset_run max v(xdut.run) from=0 to=$&en_rise > /dev/null
meas tran reset_gclk max v(xdut.gclk) from=0 to=$&en_rise > /dev/null
meas tran park_bypass min v(xdut.bypass) from=$&parked to=$&finish > /dev/null
meas tran park_ready max v(ready) from=$&parked to=$&finish > /dev/null
meas tran park_run max v(xdut.run) from=$&parked to=$&finish > /dev/null
meas tran park_gclk max v(xdut.gclk) from=$&parked to=$&finish > /dev/null
if reset_bypass < -0.5 or reset_ready < -0.5 or reset_run < -0.5 or reset_gclk < -0.5
  echo "error: a parked level before en was not measured"
  quit 1
end
if park_bypass < -0.5 or park_ready < -0.5 or park_run < -0.5 or park_gclk < -0.5
  echo "error: a parked level after en was not measured"
  quit 1
end
let wrong_levels = (reset_bypass lt high) + (reset_ready gt low) + (reset_run gt low) + (reset_gclk gt low)
let wrong_levels = wrong_levels + (park_bypass lt high) + (park_ready gt low) + (park_run gt low) + (park_gclk gt low)

* gclk pulses
let gclk_high = v(xdut.gclk) gt half
if gclk_high[$&last] > 0.5
  echo "error: gclk is high at the end of the run"
  quit 1
end
let rising = (gclk_high[1,$&last] - gclk_high[0,$&before]) gt 0.5
let gclk_pulses = floor(mean(rising) * last + 0.5)
let gclk_after_disable = floor(mean(rising * (time[1,$&last] gt en_fall)) * last + 0.5)
let min_high = finish
let pulse = 1
while pulse <= gclk_pulses
  meas tran pulse_rise when v(xdut.gclk)=$&half rise=$&pulse > /dev/null
  meas tran pulse_fall when v(xdut.gclk)=$&half fall=1 td=$&pulse_rise > /dev/null
  if pulse_fall - pulse_rise < min_high
    let min_high = pulse_fall - pulse_rise
  end
  let pulse = pulse + 1
end

let run_delay_ns = (run_rise - en_rise) * 1e9
let gclk_first_ns = (gclk_rise - en_rise) * 1e9
let bypass_release_us = (bypass_fall - en_rise) * 1e6
let ready_us = (ready_rise - en_rise) * 1e6
let gclk_min_high_ns = min_high * 1e9
echo "run_delay_ns = $&run_delay_ns"
echo "gclk_first_ns = $&gclk_first_ns"
echo "bypass_release_us = $&bypass_release_us"
echo "ready_us = $&ready_us"
echo "gclk_pulses = $&gclk_pulses"
echo "gclk_after_disable = $&gclk_after_disable"
echo "gclk_min_high_ns = $&gclk_min_high_ns"
echo "wrong_levels = $&wrong_levels"
.endc
.end
