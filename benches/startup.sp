fib3x start-up on enable with vin up, unloaded, and a restart after a park
.include spice/fib3x.spice

* every burst must settle above 2.75 VIN
.param floor_ratio=2.75
.csparam floor_ratio={floor_ratio}

* en rises 0.3 us after vin starts, once vout stands at vin through the bypass
.param en_from=0.3u en_edge=1n
* burst 1 ends with a park at burst_end, burst 2 runs from restart to stop
.param burst_end=11u restart=11.5u stop=13u
.csparam burst_end={burst_end} stop={stop}
.include benches/startup.inc
.end
