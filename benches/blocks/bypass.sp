bypass comparator and sb, vout swept through vin with the core parked
.include spice/fib3x_core.spice
.include spice/fib3x_caps.spice
.option method=gear reltol=1e-4

vin vin 0 {vdd}

* parked inputs from the phase generator, s1 and s5 on, every other switch off
vhigh high_source 0 {vdd}
vlow low_source 0 0
rta low_source ta 1k
rtb low_source tb 1k
rtan high_source tan 1k
rtbn high_source tbn 1k
rd1 high_source d1 1k
rd3 high_source d3 1k
rd5 high_source d5 1k
rd6 high_source d6 1k

xcore vin vout 0 t1 b1 t2 b2 d1 d3 d5 d6 ta tan tb tbn za zan zb zbn ona onb g1 g3 g5 g6 rail fib3x_core
xcaps t1 b1 t2 b2 vout 0 fib3x_caps

* vout through 1 kohm from a source at 2 mV/us
* up and down from 2 us, again with a 12.5 MHz ripple from 142 us, then below vin into
* the 1 kohm as sb's load from 282 us. the second ripple source starts a whole number of
* periods later than the first and cancels it.
vdrive drive_source ripple pwl(0 {vdd-40m} 2u {vdd-40m} 72u {vdd+100m} 142u {vdd-40m}
+ 212u {vdd+100m} 282u {vdd-40m} 292u {vdd-160m})
vripple ripple ripple_end sin(0 25m 12.5meg 142u)
vripple_end ripple_end 0 sin(0 -25m 12.5meg 282u)
rdrive drive_source vout 1k

.control
save v(vin) v(vout) v(drive_source) v(xcore.gb) v(xcore.rst)
tran 10n 292u

let last = length(time) - 1
let before = last - 1
let early = time[0,$&before]
let late = time[1,$&last]
let level = -1
let level = v(vin)[$&last]
if level < 0.5 or time[$&last] < 291.9u
  echo "error: vin is not up or the run ended early"
  quit 1
end
let rst_max = vecmax(v(xcore.rst))
if rst_max > level / 2
  echo "error: the rail reset is asserted during the sweep"
  quit 1
end

* gb against vout/2, each crossing interpolated with vout - vin at it
let above = v(xcore.gb) - v(vout) / 2
let difference = v(vout) - v(vin)
let high = above gt 0
let edge = abs(high[1,$&last] - high[0,$&before]) gt 0.5
let rising = (high[1,$&last] - high[0,$&before]) gt 0.5
let step = above[1,$&last] - above[0,$&before]
let fraction = -above[0,$&before] / (step * edge + 1 - edge)
let crossing = early + fraction * (late - early)
let at = difference[0,$&before] + fraction * (difference[1,$&last] - difference[0,$&before])

* decision offsets, the first crossing each way of the clean sweep
let inside = edge * (crossing ge 2u) * (crossing lt 142u)
let sweep_crossings = floor(mean(inside) * length(inside) + 0.5)
let up = inside * rising * (crossing lt 72u)
let down = inside * (1 - rising) * (crossing ge 72u)
if mean(up) * length(up) < 0.5 or mean(down) * length(down) < 0.5
  echo "error: gb does not rise on the way up and fall on the way down"
  quit 1
end
let first_up = vecmin(crossing * up + 1 * (1 - up))
let first_down = vecmin(crossing * down + 1 * (1 - down))
let offset_rise = mean(at * up * (crossing eq first_up)) * length(at)
let offset_fall = mean(at * down * (crossing eq first_down)) * length(at)

* chatter with ripple, and the ripple just before the first rising crossing
let inside = edge * (crossing ge 142u) * (crossing lt 282u)
let ripple_crossings = floor(mean(inside) * length(inside) + 0.5)
let up = inside * rising * (crossing lt 212u)
if mean(up) * length(up) < 0.5
  echo "error: gb does not rise in the rippled sweep"
  quit 1
end
let first_up = vecmin(crossing * up + 1 * (1 - up))
let ripple_from = first_up - 320n
let vout_max = 0
let vout_min = 1e3
meas tran vout_max max v(vout) from=$&ripple_from to=$&first_up > /dev/null
meas tran vout_min min v(vout) from=$&ripple_from to=$&first_up > /dev/null

* sb drop where the 1 kohm draws 50 uA from vout
let load = (v(vout) - v(drive_source)) / 1k
let over = (load ge 50u) * (time ge 282u)
let edge = (over[1,$&last] - over[0,$&before]) gt 0.5
if mean(edge) * length(edge) < 0.5
  echo "error: the load never reaches 50 uA"
  quit 1
end
let fraction = (50u - load[0,$&before]) / ((load[1,$&last] - load[0,$&before]) * edge + 1 - edge)
let crossing = early + fraction * (late - early)
let t_load = vecmin(crossing * edge + 1 * (1 - edge))
let first = edge * (crossing eq t_load)
let vout_loaded = mean((v(vout)[0,$&before] + fraction * (v(vout)[1,$&last] - v(vout)[0,$&before])) * first) * length(first)
let gb_loaded = -1
meas tran gb_loaded find v(xcore.gb) at=$&t_load > /dev/null
if gb_loaded < -0.5 or gb_loaded > vout_loaded / 2
  echo "error: sb is not on under the load"
  quit 1
end

let offset_rise_mv = offset_rise * 1e3
let offset_fall_mv = offset_fall * 1e3
let ripple_mv = (vout_max - vout_min) * 1e3
let sb_drop_mv = (level - vout_loaded) * 1e3
echo "offset_rise_mv = $&offset_rise_mv"
echo "offset_fall_mv = $&offset_fall_mv"
echo "sweep_crossings = $&sweep_crossings"
echo "ripple_mv = $&ripple_mv"
echo "ripple_crossings = $&ripple_crossings"
echo "sb_drop_mv = $&sb_drop_mv"

* sb is sized for 30 mV at 50 uA at the slow cold corner, the worst for its drop
if sb_drop_mv > 30
  echo "error: sb drops more than 30 mV at 50 uA"
  quit 1
end
.endc
.end
