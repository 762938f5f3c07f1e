fib3x_ctrl held in its running state with en high
.include spice/fib3x_ctrl.spice
.include spice/fib3x_nolap.spice
.include benches/ctrl_running.ic
.option method=gear reltol=1e-4

* xdut holds the logic as xctrl and the rail as an inner node, as fib3x does, so the running .ic fits
.subckt fib3x_wrap vin vss clk en
xctrl clk en rail run vin vss fib3x_ctrl
vrail rail vss {vdd}
* phase-generator input
xrun_load run run_n vin vss fib3x_gate_inv
.ends fib3x_wrap

vin vin 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 20n 1n 1n 39n 80n)
rclk clk_source clk 1k
ven en_source 0 {vdd}
ren en_source en 1k

xdut vin 0 clk en fib3x_wrap

* flip-flop outputs and the storage nodes of their master and slave latches
.save v(vin) v(clk) v(xdut.run) v(xdut.xctrl.enable_meta) v(xdut.xctrl.enable_sync)
.save v(xdut.xctrl.xenable_meta.net2) v(xdut.xctrl.xenable_meta.net4) v(xdut.xctrl.xenable_meta.net5) v(xdut.xctrl.xenable_meta.net6)
.save v(xdut.xctrl.xenable_sync.net2) v(xdut.xctrl.xenable_sync.net4) v(xdut.xctrl.xenable_sync.net5) v(xdut.xctrl.xenable_sync.net6)
* uic as in the running top-level testbenches, so every node that the .ic leaves out starts at 0 V
.tran 0.1n 1.32u 0 0.5n uic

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

* clk periods
* a let that fails leaves its vector undefined, and an if on it is false
let rises = -1
let clk_high = v(clk) gt half
let clk_steps = clk_high[1,$&last] - clk_high[0,$&before]
let rises = floor(mean(clk_steps gt 0.5)*last + 0.5)
if rises < 17
  echo "error: the run holds $&rises rising clk edges, fewer than 16 whole periods"
  quit 1
end
let bound = vector(rises + 2)
let bound[0] = 0
let bound[$&rises+1] = finish
let index = 1
while index <= rises
  let at = -1
  meas tran at when v(clk)=$&half rise=$&index > /dev/null
  if at < 0
    echo "error: clk edge $&index was not measured"
    quit 1
  end
  let bound[$&index] = at
  let index = index + 1
end

* run, from the start and between clk edges
let run_min_v = -1
meas tran run_min_v min v(xdut.run) from=0 to=$&finish > /dev/null
if run_min_v < -0.5
  echo "error: run was not measured"
  quit 1
end
let run_dips = 0
let index = 0
while index <= rises
  let from = bound[$&index]
  let to = bound[$&index+1]
  let floor_level = -1
  meas tran floor_level min v(xdut.run) from=$&from to=$&to > /dev/null
  if floor_level < -0.5
    echo "error: run was not measured between clk edges"
    quit 1
  end
  if floor_level < half
    let run_dips = run_dips + 1
  end
  let index = index + 1
end

* flip-flop nodes against their running levels, both flip-flops storing 1
* the first 2 ns are left out because uic starts the inner nodes of every device at 0 V,
* and the charge they share with the nets that the .ic sets needs about 0.3 ns to settle
let settled = 2n
if finish < 10*settled
  echo "error: the run is too short"
  quit 1
end
let supply = v(vin)[0]
let flop_nodes_moved = 0
let flop_excursion_max_v = 0
foreach node xdut.xctrl.enable_meta xdut.xctrl.enable_sync xdut.xctrl.xenable_meta.net4 xdut.xctrl.xenable_meta.net5 xdut.xctrl.xenable_sync.net4 xdut.xctrl.xenable_sync.net5
  let level = -1
  meas tran level min v($node) from=$&settled to=$&finish > /dev/null
  if level < -0.5
    echo "error: $node was not measured"
    quit 1
  end
  if supply - level > flop_excursion_max_v
    let flop_excursion_max_v = supply - level
  end
  if level < half
    let flop_nodes_moved = flop_nodes_moved + 1
  end
end
foreach node xdut.xctrl.xenable_meta.net2 xdut.xctrl.xenable_meta.net6 xdut.xctrl.xenable_sync.net2 xdut.xctrl.xenable_sync.net6
  let level = -1
  meas tran level max v($node) from=$&settled to=$&finish > /dev/null
  if level < -0.5
    echo "error: $node was not measured"
    quit 1
  end
  if level > flop_excursion_max_v
    let flop_excursion_max_v = level
  end
  if level > half
    let flop_nodes_moved = flop_nodes_moved + 1
  end
end

echo "run_min_v = $&run_min_v"
echo "run_dips = $&run_dips"
echo "flop_nodes_moved = $&flop_nodes_moved"
echo "flop_excursion_max_v = $&flop_excursion_max_v"
.endc
.end
