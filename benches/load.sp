fib3x into 50 uA from the running state
.include spice/fib3x.spice
.include benches/running.inc

* vout at the start, below 3 VIN, and the length of the run in clock periods
.param vout_drop=0.33
.csparam periods=44
.param iout=50u
.csparam iout={iout}

.option method=gear reltol=1e-3

iload vout 0 {iout}

.include benches/settle.inc

.control
meas tran iin_mean avg i(vin) from=$&window_from to=$&window_to
let clock_charging = (i(vclk_pin) + abs(i(vclk_pin)))/2
meas tran iclk_mean avg clock_charging from=$&window_from to=$&window_to
meas tran vout_max max v(vout) from=$&window_from to=$&window_to
meas tran vout_min min v(vout) from=$&window_from to=$&window_to

* a clock driver on vin supplies the charge that the clock input takes on each rising edge
let pclk_mean = iclk_mean*v(vin)[0]
let pin = -iin_mean*v(vin)[0] + pclk_mean
let pout = vout_mean*iout
let efficiency = 100*pout/pin
let ripple = 1000*(vout_max - vout_min)
let pclk_uw = 1e6*pclk_mean
* a running converter holds vout above vin, so a lower mean was not read from it
if vout_mean lt v(vin)[0]
  echo "error: vout $&vout_mean V is below vin"
  let settled = 0
end
if settled = 1
  echo "vout_v = $&vout_mean"
  echo "efficiency_pct = $&efficiency"
  echo "ripple_mv = $&ripple"
  echo "clock_uw = $&pclk_uw"
end
.endc
.end
