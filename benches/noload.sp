fib3x unloaded from the running state
.include spice/fib3x.spice
.include benches/running.inc

* vout at the start, below 3 VIN, and the length of the run in clock periods
.param vout_drop=0.07
.csparam periods=40

.option method=gear reltol=1e-3

.include benches/settle.inc

.control
meas tran iin_mean avg i(vin) from=$&window_from to=$&window_to
let iin = -1e6*iin_mean
if settled = 1
  echo "iin_ua = $&iin"
end
.endc
.end
