fib3x_ctrl synchroniser through enable, disable and a rail drop
.include spice/fib3x_ctrl.spice
.include spice/fib3x_nolap.spice
.option method=gear reltol=1e-4

.subckt fib3x_wrap vin vss clk en rail
xctrl clk en rail run vin vss fib3x_ctrl
* phase-generator input
xrun_load run run_n vin vss fib3x_gate_inv
.ends fib3x_wrap

vin vin 0 {vdd}

* en and rail edges sit at least 7 ns from every clk edge and every mid-phase sample,
* and en falls in a clk high phase, rail in a low one
vclk clk_source 0 pulse(0 {vdd} 20n 1n 1n 39n 80n)
rclk clk_source clk 1k
ven en_source 0 pwl(0 0 351n 0 352n {vdd} 1093n {vdd} 1094n 0 1429n 0 1430n {vdd})
ren en_source en 1k
vrail rail 0 pwl(0 {vdd} 2171n {vdd} 2172n 0 2553n 0 2554n {vdd})

xdut vin 0 clk en rail fib3x_wrap

.save v(vin) v(clk) v(en) v(rail) v(xdut.run)
.tran 0.1n 3u 0 0.5n

.control
run

let half = -1
let half = v(vin)[0]/2
if half <= 0
  echo "error: no supply vector vin"
  quit 1
end
let last = length(time) - 1
let before = last - 1
let finish = time[last]

* input edges
* a let that fails leaves its vector undefined, and an if on it is false, so every
* vector that a check reads starts at a value that fails it
let en_start = -1
let rail_start = -1
let clk_start = -1
let en_rises = -1
let en_falls = -1
let rail_rises = -1
let rail_falls = -1
let clk_crossings = -1
let en_high = v(en) gt half
let rail_high = v(rail) gt half
let clk_high = v(clk) gt half
let en_start = en_high[0]
let rail_start = rail_high[0]
let clk_start = clk_high[0]
let en_steps = en_high[1,$&last] - en_high[0,$&before]
let rail_steps = rail_high[1,$&last] - rail_high[0,$&before]
let clk_steps = clk_high[1,$&last] - clk_high[0,$&before]
let en_rises = floor(mean(en_steps gt 0.5)*last + 0.5)
let en_falls = floor(mean(en_steps lt -0.5)*last + 0.5)
let rail_rises = floor(mean(rail_steps gt 0.5)*last + 0.5)
let rail_falls = floor(mean(rail_steps lt -0.5)*last + 0.5)
let clk_crossings = floor(mean(abs(clk_steps) gt 0.5)*last + 0.5)
if en_start <> 0 or rail_start <> 1
  echo "error: the run does not start with en low and the rail up"
  quit 1
end
if en_rises <> 2 or en_falls <> 1 or rail_rises <> 1 or rail_falls <> 1
  echo "error: en must rise, fall and rise again, then the rail must fall and rise, each once"
  quit 1
end
if clk_start <> 0 or clk_crossings < 4
  echo "error: clk does not start low and toggle"
  quit 1
end

let enable = -1
let disable = -1
let enable_again = -1
let rail_drop = -1
let rail_back = -1
meas tran enable when v(en)=$&half rise=1 > /dev/null
meas tran disable when v(en)=$&half fall=1 > /dev/null
meas tran enable_again when v(en)=$&half rise=2 > /dev/null
meas tran rail_drop when v(rail)=$&half fall=1 > /dev/null
meas tran rail_back when v(rail)=$&half rise=1 > /dev/null
if enable < 0 or disable < enable or enable_again < disable or rail_drop < enable_again or rail_back < rail_drop
  echo "error: en and rail edges are missing or out of order"
  quit 1
end

* run edges, each before the next input edge
let run_at_enable = -1
let run_at_disable = -1
let run_at_drop = -1
let run_at_back = -1
let run_high = v(xdut.run) gt half
let run_steps = run_high[1,$&last] - run_high[0,$&before]
let run_at_enable = mean((run_steps gt 0.5)*(time[1,$&last] gt enable)*(time[1,$&last] lt disable))*last
let run_at_disable = mean((run_steps lt -0.5)*(time[1,$&last] gt disable)*(time[1,$&last] lt enable_again))*last
let run_at_drop = mean((run_steps lt -0.5)*(time[1,$&last] gt rail_drop)*(time[1,$&last] lt rail_back))*last
let run_at_back = mean((run_steps gt 0.5)*(time[1,$&last] gt rail_back))*last
if run_at_enable < 0.5 or run_at_disable < 0.5 or run_at_drop < 0.5 or run_at_back < 0.5
  echo "error: run does not rise after each enable and fall after each disable"
  quit 1
end
let run_rise = -1
let run_clear = -1
let run_drop = -1
let run_back = -1
meas tran run_rise when v(xdut.run)=$&half rise=1 td=$&enable > /dev/null
meas tran run_clear when v(xdut.run)=$&half fall=1 td=$&disable > /dev/null
meas tran run_drop when v(xdut.run)=$&half fall=1 td=$&rail_drop > /dev/null
meas tran run_back when v(xdut.run)=$&half rise=1 td=$&rail_back > /dev/null
if run_rise < enable or run_clear < disable or run_drop < rail_drop or run_back < rail_back
  echo "error: a run edge was not measured"
  quit 1
end

* clk crossings, rising first
let crossing = vector(clk_crossings)
let index = 0
while index < clk_crossings
  let number = index + 1
  let at = -1
  meas tran at when v(clk)=$&half cross=$&number > /dev/null
  if at < 0
    echo "error: clk crossing $&number was not measured"
    quit 1
  end
  let crossing[$&index] = at
  let index = index + 1
end
let rises = floor((clk_crossings + 1)/2)
let rise_at = vector(rises)
let index = 0
while index < rises
  let rise_at[$&index] = crossing[2*$&index]
  let index = index + 1
end
let enable_edges = floor(mean((rise_at gt enable)*(rise_at lt run_rise))*rises + 0.5)
let disable_edges = floor(mean((rise_at gt disable)*(rise_at lt run_clear))*rises + 0.5)
let rail_drop_edges = floor(mean((rise_at gt rail_drop)*(rise_at lt run_drop))*rises + 0.5)
let rail_back_edges = floor(mean((rise_at gt rail_back)*(rise_at lt run_back))*rises + 0.5)

* run against two flip-flops fed from en and the rail, sampled mid-phase
let meta = 0
let expected = 0
let wrong_levels = 0
let index = 0
while index < clk_crossings - 1
  let edge = crossing[$&index]
  let next = index + 1
  let sample = (edge + crossing[$&next])/2
  let en_level = -1
  let rail_level = -1
  if floor(index/2)*2 = index
    meas tran en_level find v(en) at=$&edge > /dev/null
    meas tran rail_level find v(rail) at=$&edge > /dev/null
    if en_level > half and rail_level > half
      let expected = meta
      let meta = 1
    else
      let expected = 0
      let meta = 0
    end
  end
  * a level a few mV below vss is a valid low, so an unmeasured level starts far below it
  let en_level = -1e3
  let rail_level = -1e3
  let run_level = -1e3
  meas tran en_level find v(en) at=$&sample > /dev/null
  meas tran rail_level find v(rail) at=$&sample > /dev/null
  meas tran run_level find v(xdut.run) at=$&sample > /dev/null
  if en_level < -1 or rail_level < -1 or run_level < -1
    echo "error: a mid-phase level was not measured"
    quit 1
  end
  if en_level < half or rail_level < half
    let expected = 0
    let meta = 0
  end
  if (run_level > half) <> expected
    let wrong_levels = wrong_levels + 1
  end
  let index = index + 1
end

let enable_delay_ns = (run_rise - enable)*1e9
let disable_delay_ns = (run_clear - disable)*1e9
let rail_drop_delay_ns = (run_drop - rail_drop)*1e9
let rail_back_delay_ns = (run_back - rail_back)*1e9
echo "enable_delay_ns = $&enable_delay_ns"
echo "enable_edges = $&enable_edges"
echo "disable_delay_ns = $&disable_delay_ns"
echo "disable_edges = $&disable_edges"
echo "rail_drop_delay_ns = $&rail_drop_delay_ns"
echo "rail_drop_edges = $&rail_drop_edges"
echo "rail_back_delay_ns = $&rail_back_delay_ns"
echo "rail_back_edges = $&rail_back_edges"
echo "wrong_levels = $&wrong_levels"
.endc
.end
