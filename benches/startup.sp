fib3x start-up from zero and restart after a burst
.include spice/fib3x.spice

* every burst must settle above 2.75 VIN
.param floor_ratio=2.75
.csparam floor_ratio={floor_ratio}
.include benches/startup.inc
.end
