break-before-make of the power stage, phase generator with the logic replaced by sources
.include spice/fib3x_nolap.spice
.include spice/fib3x_core.spice
.include spice/fib3x_caps.spice
.option method=gear reltol=1e-3

* iout has no default here. ngspice keeps the last .param, so a default in the deck would
* override the value that the run prepends, and a run without iout stops on the undefined parameter.
.csparam load={iout}

vin vin 0 pwl(0 0 50n {vdd})

* clock, run and bypass as the logic drives them
vclk clks 0 pulse(0 {vdd} 200n 1n 1n 39n 80n)
rclk clks clkb 1k
vrun runs 0 pwl(0 0 150n 0 151n {vdd})
rrun runs runb 1k
vbyp byps 0 pwl(0 0 50n {vdd} 1500n {vdd} 1501n 0)
rbyp byps bypb 1k
xbclk gclk clkb vin 0 sg13g2_buf_1
xbrun run runb vin 0 sg13g2_buf_1
xbbyp bypass bypb vin 0 sg13g2_buf_1

xnolap gclk run rb_s2n rb_s2p rb_s7 rb_s4 fb1 fb3 fb5 fb6 s1_on s3_on s5_on s6_on ta tb pclk vin 0 fib3x_nolap
xcore vin vout 0 t1 b1 t2 b2 s1_on s3_on s5_on s6_on ta tb bypass rb_s2n rb_s2p rb_s7 rb_s4 fb1 fb3 fb5 fb6 fib3x_core
xcaps t1 b1 t2 b2 vout 0 fib3x_caps
iload vout 0 {iout}

.control
save v(vin) v(vout) v(t1) v(t2) v(b1) v(b2)
save v(xcore.g1) v(xcore.g3) v(xcore.g5) v(xcore.g6)
save v(xcore.g2n) v(xcore.g2p) v(xcore.g4) v(xcore.g7)
save @n.xcore.xs7.nsg13_hv_pmos[ids]
tran 0.1n 6u uic

let last = length(time) - 1
let before = last - 1
let finish = time[$&last]
let begin = finish - 2u
let half = -1
let half = v(vin)[$&last] / 2
if half < 0.3
  echo "error: vin is not up at the end of the run"
  quit 1
end
let early = time[0,$&before]
let late = time[1,$&last]

* whole pump cycles between s1 turn-on edges
let gate = v(xcore.g1)
let above = gate gt half
let edge = (above[1,$&last] - above[0,$&before]) gt 0.5
let fraction = (half - gate[0,$&before]) / ((gate[1,$&last] - gate[0,$&before]) * edge + 1 - edge)
let crossing = early + fraction * (late - early)
let counted = edge * (crossing ge begin)
let cycles = floor(mean(counted) * length(counted) + 0.5) - 1
if cycles < 10
  echo "error: fewer than 10 pump cycles in the last 2 us"
  quit 1
end
let window_start = vecmin(crossing * counted + finish * (1 - counted))
let window_stop = vecmax(crossing * counted)

* top-switch drive, source at the higher terminal of a pmos and the lower of an nmos
let s2n = v(xcore.g2n) - (v(vin) + v(t1) - abs(v(vin) - v(t1))) / 2
let s2p = (v(vin) + v(t1) + abs(v(vin) - v(t1))) / 2 - v(xcore.g2p)
let s4 = (v(t1) + v(t2) + abs(v(t1) - v(t2))) / 2 - v(xcore.g4)
let s7 = (v(t2) + v(vout) + abs(v(t2) - v(vout))) / 2 - v(xcore.g7)
let s2n_b1 = -1e3
let s2p_b1 = -1e3
let s4_b1 = -1e3
let s4_b2 = -1e3
let s7_b2 = -1e3

* drive at the c1 bottom-plate edges
foreach name g1 g3
  let gate = v(xcore.$name)
  let above = gate gt half
  let edge = abs(above[1,$&last] - above[0,$&before]) gt 0.5
  let fraction = (half - gate[0,$&before]) / ((gate[1,$&last] - gate[0,$&before]) * edge + 1 - edge)
  let crossing = early + fraction * (late - early)
  let counted = edge * (crossing ge window_start) * (crossing lt window_stop)
  let edges = floor(mean(counted) * length(counted) + 0.5)
  if edges < 2 * cycles
    echo "error: $name crosses vin/2 $&edges times in $&cycles cycles"
    quit 1
  end
  let at = s2n[0,$&before] + fraction * (s2n[1,$&last] - s2n[0,$&before])
  let peak = vecmax(at * counted - 1e3 * (1 - counted))
  if peak > s2n_b1
    let s2n_b1 = peak
  end
  let at = s2p[0,$&before] + fraction * (s2p[1,$&last] - s2p[0,$&before])
  let peak = vecmax(at * counted - 1e3 * (1 - counted))
  if peak > s2p_b1
    let s2p_b1 = peak
  end
  let at = s4[0,$&before] + fraction * (s4[1,$&last] - s4[0,$&before])
  let peak = vecmax(at * counted - 1e3 * (1 - counted))
  if peak > s4_b1
    let s4_b1 = peak
  end
end

* drive at the c2 bottom-plate edges
foreach name g5 g6
  let gate = v(xcore.$name)
  let above = gate gt half
  let edge = abs(above[1,$&last] - above[0,$&before]) gt 0.5
  let fraction = (half - gate[0,$&before]) / ((gate[1,$&last] - gate[0,$&before]) * edge + 1 - edge)
  let crossing = early + fraction * (late - early)
  let counted = edge * (crossing ge window_start) * (crossing lt window_stop)
  let edges = floor(mean(counted) * length(counted) + 0.5)
  if edges < 2 * cycles
    echo "error: $name crosses vin/2 $&edges times in $&cycles cycles"
    quit 1
  end
  let at = s4[0,$&before] + fraction * (s4[1,$&last] - s4[0,$&before])
  let peak = vecmax(at * counted - 1e3 * (1 - counted))
  if peak > s4_b2
    let s4_b2 = peak
  end
  let at = s7[0,$&before] + fraction * (s7[1,$&last] - s7[0,$&before])
  let peak = vecmax(at * counted - 1e3 * (1 - counted))
  if peak > s7_b2
    let s7_b2 = peak
  end
end

* bottom-plate extremes
let inside = (time ge window_start) * (time le window_stop)
let b1_max = vecmax(v(b1) * inside - 1e3 * (1 - inside))
let b1_min = vecmin(v(b1) * inside + 1e3 * (1 - inside))
let b2_max = vecmax(v(b2) * inside - 1e3 * (1 - inside))
let b2_min = vecmin(v(b2) * inside + 1e3 * (1 - inside))

* reverse charge through s7
* The psp drain current has the same sign for both directions of conduction, so the
* direction is taken from the terminals. The channel conducts from vout into t2 only while vout is higher.
let channel = abs(@n.xcore.xs7.nsg13_hv_pmos[ids])
let reverse = channel * (v(vout) gt v(t2))
let from = (early + window_start + abs(early - window_start)) / 2
let to = (late + window_stop - abs(late - window_stop)) / 2
let overlap = (to - from + abs(to - from)) / 2
let charge = mean((reverse[0,$&before] + reverse[1,$&last]) / 2 * overlap) * length(overlap)
let reverse_pc = charge / cycles * 1e12
let load_ua = load * 1e6

echo "s2n_vgs_at_b1_edge_v = $&s2n_b1"
echo "s2p_vsg_at_b1_edge_v = $&s2p_b1"
echo "s4_vsg_at_b1_edge_v = $&s4_b1"
echo "s4_vsg_at_b2_edge_v = $&s4_b2"
echo "s7_vsg_at_b2_edge_v = $&s7_b2"
echo "b1_max_v = $&b1_max"
echo "b1_min_v = $&b1_min"
echo "b2_max_v = $&b2_max"
echo "b2_min_v = $&b2_min"
echo "s7_reverse_pc = $&reverse_pc"
echo "cycles = $&cycles"
echo "load_ua = $&load_ua"
.endc
.end
