level shifter and latch into the s7 buffer chain and gate
.include spice/fib3x_nolap.spice
.include spice/fib3x_core.spice
.option method=gear reltol=1e-4

* vh is the output rail, and has no default so that a run without it stops
vin vin 0 {vdd}
vout vout 0 {vh}

* input from the phase generator's last gates, ta = nand4 output inverted
vdrive source 0 pulse(0 {vdd} 100n 1n 1n 499n 1u)
rdrive source drive 1k
xtan vin vin vin drive 0 0 0 tan vin 0 fib3x_gate_nand4
xta tan ta vin 0 fib3x_gate_inv

xls ta tan q qb vout 0 0 fib3x_ls

* s7 chain, with the replica and on report that share its gate
xb7a q h7a vout 0 fib3x_invhv wn=0.5u wp=1u
xb7b h7a h7b vout 0 fib3x_invhv wn=1u wp=2u
xb7c h7b g7 vout 0 fib3x_invhv wn=2.5u wp=5u
xs7 vout g7 vout vout sg13_hv_pmos w=20u l=0.5u ng=4 as=5.30p ad=3.80p ps=32.1u pd=21.5u
xr7 vout g7 vout vout sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoa g7 ona vin 0 fib3x_invhv wn=0.5u wp=0.5u
xwg7 g7 0 cparasitic c=10f

* s2 buffer input, supplied from t2, which stands at vout in phase a
xb2a q h2a vout 0 fib3x_invhv wn=0.5u wp=1u
xb2b h2a g2 vout 0 fib3x_invhv wn=2u wp=4u

.control
save v(vin) v(vout) v(ta) v(tan) v(g7) v(q)
tran 0.1n 2.6u

let half_in = -1
let half_out = -1
let half_in = v(vin)[0] / 2
let half_out = v(vout)[0] / 2
if half_in <= 0 or half_out <= 0
  echo "error: no supply vector vin or vout"
  quit 1
end

* second pulse, after the first has set the latch state
let t_set = -1
let t_reset = -1
let t_on = -1
let t_off = -1
meas tran t_set when v(ta)=$&half_in rise=2 > /dev/null
meas tran t_reset when v(ta)=$&half_in fall=2 > /dev/null
meas tran t_on when v(g7)=$&half_out fall=1 td=$&t_set > /dev/null
meas tran t_off when v(g7)=$&half_out rise=1 td=$&t_reset > /dev/null
if t_set < 0 or t_reset < t_set
  echo "error: the input does not switch"
  quit 1
end
if t_on < t_set or t_on > t_reset or t_off < t_reset
  echo "error: the s7 gate does not follow the input"
  quit 1
end

* settled gate levels, just before the next edge
let on_at = t_reset - 5n
let off_at = t_reset + 450n
let g7_on = -1
let g7_off = -1
meas tran g7_on find v(g7) at=$&on_at > /dev/null
meas tran g7_off find v(g7) at=$&off_at > /dev/null

let on_delay_ns = (t_on - t_set) * 1e9
let off_delay_ns = (t_off - t_reset) * 1e9
echo "on_delay_ns = $&on_delay_ns"
echo "off_delay_ns = $&off_delay_ns"
echo "g7_on_v = $&g7_on"
echo "g7_off_v = $&g7_off"
.endc
.end
