fib3x start-up into 50 uA from zero and restart after a burst
.include spice/fib3x.spice

* the loaded output must settle above 2.5 VIN
.param floor_ratio=2.5
.csparam floor_ratio={floor_ratio}
iload vout 0 50u
.include benches/startup.inc
.end
