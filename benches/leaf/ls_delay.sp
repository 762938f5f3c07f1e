fib3x_ls set and reset delay at the output rail
* vout at 3 VIN; in and inb come from the vin domain with 0.2 ns edges, and q drives the
* first inverters of the s7 and s2 buffers
vin vin 0 {vdd}
vvout vout 0 {3*vdd}
vrst rst 0 0
vin_set in 0 pulse(0 {vdd} 20n 0.2n 0.2n 10n 40n)
vin_reset inb 0 pulse(0 {vdd} 0 0.2n 0.2n 10n 40n)

.include spice/fib3x_inv.spice

xls in inb q qb vout 0 rst fib3x_ls
xb7a q h7a vout 0 fib3x_invhv wn=0.5u wp=1u
xb2a q h2a vout 0 fib3x_invhv wn=0.5u wp=1u

.control
tran 10p 80n
let half_in = v(vin)[0]/2
let half_out = v(vout)[0]/2
meas tran set_ns trig v(in) val=$&half_in rise=2 targ v(q) val=$&half_out rise=1 td=40n
meas tran reset_ns trig v(inb) val=$&half_in rise=2 targ v(q) val=$&half_out fall=1 td=40n
if set_ns <= 0 or reset_ns <= 0
  echo "error: q moved before its input"
end
let worst = set_ns
if reset_ns > set_ns
  let worst = reset_ns
end
let worst_ns = 1e9*worst
echo "delay_ns = $&worst_ns"
.endc
.end
