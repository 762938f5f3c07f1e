fib3x_ctrl started from its running state with en high
.include spice/fib3x_ctrl.spice
.include benches/ctrl_running.ic
* every node gets a 1 gohm shunt because runs with none or with 1e12 stopped on timestep too small at a clk edge
.option method=gear reltol=1e-4 rshunt=1e9

* xdut holds the logic as xctrl, as fib3x does, so the paths of the running state fit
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

* the pump cycle toggle starts low with its open master holding the next state
.ic v(xdut.xphase.net6)=0 v(xdut.xphase.net4)={vdd} v(xdut.xphase.net5)=0 v(xdut.xphase.net2)={vdd}

vin vin 0 {vdd}

vclk clk_source 0 pulse(0 {vdd} 20n 1n 1n 39n 80n)
rclk clk_source clk 1k
ven en_source 0 {vdd}
ren en_source en 1k

xdut vin 0 clk en ready fib3x_wrap
xready_load ready_n ready vin 0 sg13g2_inv_1

.save v(vin) v(clk) v(en) v(ready) v(xdut.gclk) v(xdut.run) v(xdut.bypass)
* uic as in the running top-level testbenches, so every node that the .ic leaves out starts at 0 V
.tran 0.1n 1.2u 0 1n uic

.control
run

let half = -1
let half = v(vin)[0] / 2
if half <= 0
  echo "error: no supply vector vin"
  quit 1
end
let last = length(time) - 1
let before = last - 1
let finish = time[$&last]

* held outputs
* the first 2 ns are kept apart because uic starts the internal gate nodes of
* every device at 0 V, and their charge is shared with the nets that the .ic sets
let settled = 2n
if finish < 10 * settled
  echo "error: the run is too short"
  quit 1
end
let start_bypass_peak = -1
let start_ready_floor = -1
let start_run_floor = -1
let bypass_peak = -1
let ready_floor = -1
let run_floor = -1
meas tran start_bypass_peak max v(xdut.bypass) from=0 to=$&settled > /dev/null
meas tran start_ready_floor min v(ready) from=0 to=$&settled > /dev/null
meas tran start_run_floor min v(xdut.run) from=0 to=$&settled > /dev/null
meas tran bypass_peak max v(xdut.bypass) from=$&settled to=$&finish > /dev/null
meas tran ready_floor min v(ready) from=$&settled to=$&finish > /dev/null
meas tran run_floor min v(xdut.run) from=$&settled to=$&finish > /dev/null
if start_bypass_peak < -0.5 or start_ready_floor < -0.5 or start_run_floor < -0.5
  echo "error: bypass, ready or run was not measured"
  quit 1
end
if bypass_peak < -0.5 or ready_floor < -0.5 or run_floor < -0.5
  echo "error: bypass, ready or run was not measured"
  quit 1
end

* gclk against clk
let clk_rise = -1
let gclk_rise = -1
meas tran clk_rise when v(clk)=$&half rise=1 > /dev/null
meas tran gclk_rise when v(xdut.gclk)=$&half rise=1 > /dev/null
if clk_rise < 0 or gclk_rise < 0
  echo "error: clk or gclk never rises"
  quit 1
end
let clk_high = v(clk) gt half
let clk_pulses = floor(mean((clk_high[1,$&last] - clk_high[0,$&before]) gt 0.5) * last + 0.5)

* gclk pulses
let gclk_high = v(xdut.gclk) gt half
if gclk_high[$&last] > 0.5
  echo "error: gclk is high at the end of the run"
  quit 1
end
let rising = (gclk_high[1,$&last] - gclk_high[0,$&before]) gt 0.5
let gclk_pulses = floor(mean(rising) * last + 0.5)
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

let start_bypass_max_v = start_bypass_peak
let start_ready_min_v = start_ready_floor
let start_run_min_v = start_run_floor
let bypass_max_v = bypass_peak
let ready_min_v = ready_floor
let run_min_v = run_floor
let gclk_first_delay_ns = (gclk_rise - clk_rise) * 1e9
let gclk_missed = clk_pulses - gclk_pulses
let gclk_min_high_ns = min_high * 1e9
echo "start_bypass_max_v = $&start_bypass_max_v"
echo "start_ready_min_v = $&start_ready_min_v"
echo "start_run_min_v = $&start_run_min_v"
echo "bypass_max_v = $&bypass_max_v"
echo "ready_min_v = $&ready_min_v"
echo "run_min_v = $&run_min_v"
echo "gclk_first_delay_ns = $&gclk_first_delay_ns"
echo "gclk_missed = $&gclk_missed"
echo "gclk_min_high_ns = $&gclk_min_high_ns"
.endc
.end
