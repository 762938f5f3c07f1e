# Design failures

Each entry gives what was seen, its cause and the fix. Figures come from schematic runs.

## Pump ran at half the clock rate
The first whole power-stage run (tt, 1.0 V, no load) gave one pclk edge every 160 ns against a 12.5 MHz CLK. The phase register was a toggle flop on the rising edge of the gated clock, so a whole pump cycle took two CLK periods and the slow-switching impedance doubled to about 6.4 kohm. The phase register is now a reset latch that follows the clock level while the present phase reports its top switches on (phase A while CLK is high, phase B while it is low). The same run then gave one pclk edge every 80 ns.

## pclk buffer drove the phase node
The buffer meant to copy the phase onto pclk had its output and input swapped, so it drove the phase node from an undriven net. It was found while reading the netlist for the fix above and corrected.

## Operating point with the running-state .ic
With the flip-flops of the logic set by .ic, the operating point of the whole circuit failed in gmin and source stepping. Source stepping ramps the supplies while .ic holds the flip-flop nodes at VIN, so the two disagree at every step. ngspice then fell back to a transient operating point that ignores .ic, and the load testbench started with VOUT near 0.49 V. The testbenches now skip the operating point (uic) and set every storage node.

## First step of a uic start
A uic start with the capacitor plates set stopped at 31 fs with "timestep too small" on t1. cap_cmim is a 55 mohm resistor in series with the capacitor, and its inner node started from zero, so the first step put the whole plate voltage across 55 mohm. The inner node of every unit is now set with its plate.

## Level-shifter latch balanced at power-up
At ss_cold and 0.9 V, the whole power stage never left its first phase. Every HV device is off while VOUT ramps through its thresholds, so both latch nodes of each level shifter rose together to about half of VOUT. There the series NMOS that cut each input path after a flip were both off, so neither input could move the latch, and a 2 uA kick at q resolved it at once. The latch now has 10 fF cap_cmim units from q to VSS and from qb to VOUT, so it powers up with q low (every HV switch off), and the input paths are enabled from the start. The S7 gate delay at ss_cold with VOUT = VIN = 0.9 V rose from 20 ns to 27 ns (on) and from 27 ns to 39 ns (off).

## Testbench comparisons read as redirection
The tests of the load and no-load measurements showed that no figure was ever printed. In ngspice's control language a `<` or `>` in a `let` is read as a file redirection, so `settled` was never set. Every comparison now uses `lt`, `gt` and `le`. The same tests found that the start-up testbench took a 90% crossing from the second burst when the first never rose. A crossing later than its burst's end now fails the run.
