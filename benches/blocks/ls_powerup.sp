level shifter powered up by a rising vout with its input held, then released
.include spice/fib3x_nolap.spice
.include spice/fib3x_core.spice
.option method=gear reltol=1e-4

* level has no default, so a run without --param level=0 or 1 stops
.csparam held={level}

* vout comes up to vin, as sb brings it at power-up
vin vin 0 {vdd}
vout vout 0 pwl(0 0 1u {vdd})

* rail reset from the vin domain
* the source stands in for the rail detector and releases rst 0.5 us after vout is up,
* later than the detector does, so the reset holds the latch through the whole ramp
vrail rail_source 0 pwl(0 0 1.5u 0 1.501u {vdd})
rrail rail_source rail 1k
xrr rail rst vin 0 fib3x_invlv wn=0.5u wp=1u

* input held at its level, then one pulse to the other level and back
vdrive source 0 pwl(0 {level*vdd} 2u {level*vdd} 2.001u {(1-level)*vdd} 2.5u {(1-level)*vdd} 2.501u {level*vdd})
rdrive source drive 1k
xtan vin vin vin drive 0 0 0 tan vin 0 fib3x_gate_nand4
xta tan ta vin 0 fib3x_gate_inv

xls ta tan q qb vout 0 rst fib3x_ls

* s7 chain, with the replica and on report that share its gate
xb7a q h7a vout 0 fib3x_invhv wn=0.5u wp=1u
xb7b h7a h7b vout 0 fib3x_invhv wn=1u wp=2u
xb7c h7b g7 vout 0 fib3x_invhv wn=2.5u wp=5u
xs7 vout g7 vout vout sg13_hv_pmos w=20u l=0.5u ng=4 as=5.30p ad=3.80p ps=32.1u pd=21.5u
xr7 vout g7 vout vout sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoa g7 ona vin 0 fib3x_invhv wn=0.5u wp=0.5u
xwg7 g7 0 cparasitic c=10f

* s2 buffer input
xb2a q h2a vout 0 fib3x_invhv wn=0.5u wp=1u
xb2b h2a g2 vout 0 fib3x_invhv wn=2u wp=4u

* the rest of rst's load, the phase b shifter and the sb gate pull-down
xlsb 0 vin qb_b qbn_b vout 0 rst fib3x_ls
xbh 0 rst 0 0 sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
save v(vin) v(vout) v(ta) v(rst) v(q) v(qb) v(g7)
tran 0.1n 3u

let half_in = -1
let high = -1
let half_in = v(vin)[0] / 2
meas tran high find v(vout) at=2.9u > /dev/null
if half_in <= 0 or high <= 0
  echo "error: no supply vector vin or vout"
  quit 1
end
let low = high / 10

* power-up state, rst still high
let q_powerup = -1
let qb_powerup = -1
let g7_powerup = -1
let rst_powerup = -1
meas tran q_powerup find v(q) at=1.45u > /dev/null
meas tran qb_powerup find v(qb) at=1.45u > /dev/null
meas tran g7_powerup find v(g7) at=1.45u > /dev/null
meas tran rst_powerup find v(rst) at=1.45u > /dev/null

* one pulse after the release, each state read 0.4 us after its edge
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(ta)=$&half_in rise=1 td=1.6u > /dev/null
meas tran t_fall when v(ta)=$&half_in fall=1 td=1.6u > /dev/null
if t_rise < 0 or t_fall < 0 or rst_powerup < half_in
  echo "error: the input pulse or the reset is missing"
  quit 1
end
let set_at = t_rise + 0.4u
let reset_at = t_fall + 0.4u
let q_set = -1
let g7_set = -1
let q_reset = -1
let g7_reset = -1
meas tran q_set find v(q) at=$&set_at > /dev/null
meas tran g7_set find v(g7) at=$&set_at > /dev/null
meas tran q_reset find v(q) at=$&reset_at > /dev/null
meas tran g7_reset find v(g7) at=$&reset_at > /dev/null

let input_level = held
echo "input_level = $&input_level"
echo "q_powerup_v = $&q_powerup"
echo "qb_powerup_v = $&qb_powerup"
echo "g7_powerup_v = $&g7_powerup"
echo "q_set_v = $&q_set"
echo "g7_set_v = $&g7_set"
echo "q_reset_v = $&q_reset"
echo "g7_reset_v = $&g7_reset"

* switch off through the power-up, then one set and one reset
let high_floor = high - low
if q_powerup < 0 or q_powerup > low or qb_powerup < high_floor or g7_powerup < high_floor
  echo "error: the latch does not come up with s7 off"
  quit 1
end
if q_set < high_floor or g7_set < 0 or g7_set > low
  echo "error: the latch does not set after the release"
  quit 1
end
if q_reset < 0 or q_reset > low or g7_reset < high_floor
  echo "error: the latch does not reset after the release"
  quit 1
end
.endc
.end
