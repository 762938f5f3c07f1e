break-before-make of the power stage and its off reports, the logic replaced by sources
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/fib3x_nolap.spice
.include spice/fib3x_core.spice
.include spice/fib3x_caps.spice
.option method=gear reltol=1e-3

* iout has no default here. ngspice keeps the last .param, so a default in the deck would
* override the value that the run prepends, and a run without iout stops on the undefined parameter.
.csparam load={iout}

* vin ramps from zero and sb brings vout up behind it
vin vin 0 pwl(0 0 100n {vdd})
iload vout 0 pwl(0 0 100n {iout})

* clk and run as the logic drives them, run once the rail is up at every corner
vclk clk_source 0 pulse(0 {vdd} 20n 1n 1n 39n 80n)
rclk clk_source clk_in 1k
xclk clk clk_in vin 0 sg13g2_buf_1
vrun run_source 0 pwl(0 0 1u 0 1.001u {vdd})
rrun run_source run_in 1k
xrun run run_in vin 0 sg13g2_buf_1

xnolap clk run za zan zb zbn ona onb g1 g3 g5 g6 d1 d3 d5 d6 ta tan tb tbn vin 0 fib3x_nolap
xcore vin vout 0 t1 b1 t2 b2 d1 d3 d5 d6 ta tan tb tbn za zan zb zbn ona onb g1 g3 g5 g6 rail fib3x_core
xcaps t1 b1 t2 b2 vout 0 fib3x_caps

* rail into the reset gate of the logic
xrail_load reset_n vin rail vin 0 sg13g2_and2_1

.control
save v(vin) v(vout) v(t1) v(t2) v(b1) v(b2) v(g1) v(g3) v(g5) v(g6)
save v(ta) v(tb) v(za) v(zb) v(run) v(rail) v(xcore.g2) v(xcore.g4) v(xcore.g7)
save @n.xcore.xsw.xs7.nsg13_hv_pmos[ids]
tran 0.2n 12u

let last = length(time) - 1
let before = last - 1
let finish = time[$&last]
let begin = finish - 2u
let half = -1
let half = v(vin)[$&last] / 2
if half < 0.3 or finish < 11.99u
  echo "error: vin is not up or the run ended early"
  quit 1
end
let early = time[0,$&before]
let late = time[1,$&last]

* run must rise with the rail already up, and the rail must stay up
let t_run = -1
meas tran t_run when v(run)=$&half rise=1 > /dev/null
if t_run < 0
  echo "error: run never rises"
  quit 1
end
let running = time ge t_run
let rail_floor = vecmin(v(rail) * running + 1e3 * (1 - running))
if rail_floor < half
  echo "error: the rail is not up from the run edge to the end"
  quit 1
end

* whole pump cycles between s1 turn-on edges
let gate = v(g1)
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
let inside = (time ge window_start) * (time le window_stop)

* off reports, from each off request to the report that follows it in the same cycle
foreach phase a b
  let request = v(t$phase)
  let above = request gt half
  let edge = (above[0,$&before] - above[1,$&last]) gt 0.5
  let fraction = (half - request[0,$&before]) / ((request[1,$&last] - request[0,$&before]) * edge + 1 - edge)
  let crossing = early + fraction * (late - early)
  let counted = edge * (crossing ge window_start) * (crossing lt window_stop)
  let requests = floor(mean(counted) * length(counted) + 0.5)
  if requests ne cycles
    echo "error: t$phase falls $&requests times in $&cycles cycles"
    quit 1
  end
  let worst = -1
  let total = 0
  let from = window_start
  let index = 0
  while index < cycles
    let t_request = -1
    let t_report = -1
    let t_next = -1
    meas tran t_request when v(t$phase)=$&half fall=1 td=$&from > /dev/null
    meas tran t_report when v(z$phase)=$&half rise=1 td=$&t_request > /dev/null

    * the last request of the window may not rise again before the run ends
    let again = (time gt t_request) * (request gt half)
    if vecmax(again) > 0.5
      meas tran t_next when v(t$phase)=$&half rise=1 td=$&t_request > /dev/null
    end
    if t_request < from or t_report < t_request or (t_next > t_request and t_report > t_next)
      echo "error: no off report on z$phase in cycle $&index"
      quit 1
    end
    let delay = t_report - t_request
    let total = total + delay
    if delay > worst
      let worst = delay
    end
    let from = t_request + 1n
    let index = index + 1
  end
  let off_max_$phase = worst * 1e9
  let off_mean_$phase = total / cycles * 1e9
end

* top-switch drive, against the lower terminal of the nmos and the higher of a pmos
let s2 = v(xcore.g2) - (v(vin) + v(t1) - abs(v(vin) - v(t1))) / 2
let s4 = (v(t1) + v(t2) + abs(v(t1) - v(t2))) / 2 - v(xcore.g4)
let s7 = (v(t2) + v(vout) + abs(v(t2) - v(vout))) / 2 - v(xcore.g7)
let s2_b1 = -1e3
let s4_b1 = -1e3
let s4_b2 = -1e3
let s7_b2 = -1e3

* drive at the c1 bottom-plate gate edges, both directions
foreach name g1 g3
  let gate = v($name)
  let above = gate gt half
  let edge = abs(above[1,$&last] - above[0,$&before]) gt 0.5
  let fraction = (half - gate[0,$&before]) / ((gate[1,$&last] - gate[0,$&before]) * edge + 1 - edge)
  let crossing = early + fraction * (late - early)
  let counted = edge * (crossing ge window_start) * (crossing lt window_stop)
  let edges = floor(mean(counted) * length(counted) + 0.5)
  if edges ne 2 * cycles
    echo "error: $name crosses vin/2 $&edges times in $&cycles cycles"
    quit 1
  end
  let at = s2[0,$&before] + fraction * (s2[1,$&last] - s2[0,$&before])
  let peak = vecmax(at * counted - 1e3 * (1 - counted))
  if peak > s2_b1
    let s2_b1 = peak
  end
  let at = s4[0,$&before] + fraction * (s4[1,$&last] - s4[0,$&before])
  let peak = vecmax(at * counted - 1e3 * (1 - counted))
  if peak > s4_b1
    let s4_b1 = peak
  end
end

* drive at the c2 bottom-plate gate edges, both directions
foreach name g5 g6
  let gate = v($name)
  let above = gate gt half
  let edge = abs(above[1,$&last] - above[0,$&before]) gt 0.5
  let fraction = (half - gate[0,$&before]) / ((gate[1,$&last] - gate[0,$&before]) * edge + 1 - edge)
  let crossing = early + fraction * (late - early)
  let counted = edge * (crossing ge window_start) * (crossing lt window_stop)
  let edges = floor(mean(counted) * length(counted) + 0.5)
  if edges ne 2 * cycles
    echo "error: $name crosses vin/2 $&edges times in $&cycles cycles"
    quit 1
  end
  let at = s7[0,$&before] + fraction * (s7[1,$&last] - s7[0,$&before])
  let peak = vecmax(at * counted - 1e3 * (1 - counted))
  if peak > s7_b2
    let s7_b2 = peak
  end
  let at = s4[0,$&before] + fraction * (s4[1,$&last] - s4[0,$&before])
  let peak = vecmax(at * counted - 1e3 * (1 - counted))
  if peak > s4_b2
    let s4_b2 = peak
  end
end

* bottom-plate extremes
let b1_max = vecmax(v(b1) * inside - 1e3 * (1 - inside))
let b1_min = vecmin(v(b1) * inside + 1e3 * (1 - inside))
let b2_max = vecmax(v(b2) * inside - 1e3 * (1 - inside))
let b2_min = vecmin(v(b2) * inside + 1e3 * (1 - inside))

* reverse charge through s7
* The psp drain current has the same sign for both directions of conduction, so the
* direction is taken from the terminals. The channel conducts from vout into t2 only while vout is higher.
let channel = abs(@n.xcore.xsw.xs7.nsg13_hv_pmos[ids])
let reverse = channel * (v(vout) gt v(t2))
let from = (early + window_start + abs(early - window_start)) / 2
let to = (late + window_stop - abs(late - window_stop)) / 2
let overlap = (to - from + abs(to - from)) / 2
let charge = mean((reverse[0,$&before] + reverse[1,$&last]) / 2 * overlap) * length(overlap)
let reverse_pc = charge / cycles * 1e12

* vout over the window and its move from the same length of run before it
let previous_start = 2 * window_start - window_stop
let vout_mean = -1
let vout_previous = -1
meas tran vout_mean avg v(vout) from=$&window_start to=$&window_stop > /dev/null
meas tran vout_previous avg v(vout) from=$&previous_start to=$&window_start > /dev/null
let vout_drift_mv = (vout_mean - vout_previous) * 1e3
let load_ua = load * 1e6
echo "off_a_max_ns = $&off_max_a"
echo "off_a_mean_ns = $&off_mean_a"
echo "off_b_max_ns = $&off_max_b"
echo "off_b_mean_ns = $&off_mean_b"
echo "s2_vgs_at_b1_edge_v = $&s2_b1"
echo "s4_vsg_at_b1_edge_v = $&s4_b1"
echo "s4_vsg_at_b2_edge_v = $&s4_b2"
echo "s7_vsg_at_b2_edge_v = $&s7_b2"
echo "b1_max_v = $&b1_max"
echo "b1_min_v = $&b1_min"
echo "b2_max_v = $&b2_max"
echo "b2_min_v = $&b2_min"
echo "s7_reverse_pc = $&reverse_pc"
echo "vout_v = $&vout_mean"
echo "vout_drift_mv = $&vout_drift_mv"
echo "cycles = $&cycles"
echo "load_ua = $&load_ua"

* a pump that cycles without lifting vout, or one still settling, is not the state measured here
if vout_mean < 4 * half or abs(vout_drift_mv) > 10
  echo "error: vout is not in its running steady state"
  quit 1
end
.endc
.end
