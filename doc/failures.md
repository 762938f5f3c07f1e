# Design failures

Each entry gives what was seen, its cause and the fix. Figures come from schematic runs.

## Pump ran at half the clock rate
The first whole power-stage run (tt, 1.0 V, no load) gave one pclk edge every 160 ns against a 12.5 MHz CLK. The phase register was a toggle flop on the rising edge of the gated clock, so a whole pump cycle took two CLK periods and the slow-switching impedance doubled to about 6.4 kohm. The phase register is now a reset latch that follows the clock level while the present phase reports its top switches on (phase A while CLK is high, phase B while it is low). The same run then gave one pclk edge every 80 ns.

## pclk buffer drove the phase node
The buffer meant to copy the phase onto pclk had its output and input swapped, so it drove the phase node from an undriven net. It was found while reading the netlist for the fix above and corrected.

## Operating point with the running-state .ic
With the flip-flops of the logic set by .ic, the operating point of the whole circuit failed in gmin and source stepping, ngspice fell back to a transient operating point that ignores .ic, and the load testbench started with VOUT near 0.49 V. With only the capacitor nodes set the operating point converged, so the fault was in the logic's .ic set.
