fib3x power-up into 50 uA with en already high, and a restart after a park
.include spice/fib3x.spice

* the loaded output must settle above 2.5 VIN
.param floor_ratio=2.5
.csparam floor_ratio={floor_ratio}

* en rises with vin
.param en_from=0 en_edge=100n
iload vout 0 50u
* burst 1 ends with a park at burst_end, burst 2 runs from restart to stop
.param burst_end=12u restart=13u stop=19u
.csparam burst_end={burst_end} stop={stop}
.include benches/startup.inc
.end
