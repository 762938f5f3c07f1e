* start-up, then a restart after 1 us parked
.option method=gear reltol=1e-3

vin vin 0 pwl(0 0 100n {vdd})
vclk clk_source 0 pulse(0 {vdd} 20n 1n 1n 39n 80n)
rclk clk_source clk 1k
ven en_source 0 pwl(0 0 {en_from} 0 {en_from+en_edge} {vdd} {burst_end} {vdd} {burst_end+1n} 0 {restart} 0 {restart+1n} {vdd})
ren en_source en 1k

* wiring and input load of the chip at clk and en, seen through the 1 kohm sources
cclk_wire clk 0 50f
cen_wire en 0 50f
xdut vin vout 0 clk en fib3x

.control
save v(vout) v(vin) v(en) v(xdut.xcore.g7)
let period = 80n
let window = 8
tran 0.2n $&stop uic

* a run that stopped early, on an error or an interruption, ends short of stop
let reached = time[length(time)-1]

* a failed measure keeps its old value, so each starts from a value that fails its check
let last = stop - 1n
let vin_level = 1e3
meas tran vin_level find v(vin) at=$&last
let floor = floor_ratio*vin_level
let half = vin_level/2
let vin_up = 0.9*vin_level
let t_vin = 1
meas tran t_vin when v(vin)=vin_up rise=1

* each burst counts from the later of its en edge and vin reaching 90 %. it must settle above
* the floor with the pump still cycling, and cross 90 % of its own final value before its end
* (or start above it); it counts only when every check has passed, so a check that cannot be
* evaluated is a miss
let worst = 0
let good = 0
let burst = 1
while burst le 2
  let t_enable = 1
  let final = 0
  let previous = 1e3
  let t_target = 1
  let t_beat = 1
  let v_enable = 0
  if burst = 1
    let end = burst_end
    meas tran t_enable when v(en)=half rise=1
    if t_vin gt t_enable
      let t_enable = t_vin
    end
  else
    let end = stop
    meas tran t_enable when v(en)=half rise=2
  end
  let from = end - window*period
  let before = from - window*period
  meas tran final avg v(vout) from=$&from to=$&end
  meas tran previous avg v(vout) from=$&before to=$&from
  let drift = final - previous
  let target = 0.9*final
  let half_final = final/2
  meas tran v_enable find v(vout) at=$&t_enable
  if v_enable ge target
    let t_target = t_enable
  else
    meas tran t_target when v(vout)=target rise=1 td=$&t_enable
  end
  meas tran t_beat when v(xdut.xcore.g7)=half_final fall=$&window td=$&from
  let t90 = 1e6*(t_target - t_enable)
  echo "burst $&burst final $&final V drift $&drift V t90 $&t90 us"
  if t_target le end
    if abs(drift) le 2m
      if final ge floor
        if t_beat le end
          let good = good + 1
          if t90 gt worst
            let worst = t90
          end
        else
          echo "burst $&burst: the s7 gate fell fewer than $&window times in the last $&window periods"
        end
      end
    end
  end
  let burst = burst + 1
end

if reached lt stop - 0.1n
  echo "simulation stopped at $&reached s, before its end"
  let good = 0
end
if good = 2
  echo "t90_us = $&worst"
else
  echo "start-up failed: a burst ended unsettled, below its floor, without the pump cycling or without crossing 90%, or the run stopped early"
end
.endc
