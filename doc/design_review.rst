Design review of fib3x
======================

The plan was reviewed before design work, and a second review of the plan added three cases. Each finding below gives its failing case, its severity, the fix taken (or the reason for none) and the test or run that covers it, with the state of that test. Figures come from schematic runs, named by the command that made them. "The sign-off run" is one whole ``signoff run signoff/fibtripler.toml`` on the schematic, started by ``.ci/run`` on a clean clone on 2026-12-23. It ran the testbenches as they are now, except that the start-up measurement of that time still printed t90_us = 0 from a run that stopped early, which it no longer does (doc/failures.md).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R1
     - ss_cold, 0.9 V, first cycles with VOUT = VIN: a level-shifter load that must lose at 2.65 V is about a hundred times too weak to win a rising edge at 0.9 V, so no phase completes.
     - high
     - The level shifter is a latch set and reset by two NMOS pull-downs, each cut off by the latch once it has flipped, so no pull-up is ever fought. The phase generator is self-timed, and SB's gate is a pulled-down node.
     - ``benches/blocks/ls.sp`` into the S7 buffer chain and gate (exists, figures below), then the startup and startup_mismatch rows (exist). The level shifter flips at VOUT = VIN = 0.9 V, but the whole converter still stalls at the first enable in 3 of 8 mismatch samples at ss_cold and 0.9 V; sample 3 was traced to the S4 read-back (doc/failures.md). Still open, listed as pending.
   * - R2
     - ff_hot, 1.1 V: a read-back from VIN reports S4 and S7 off while they conduct, so a bottom plate moves under a conducting top switch.
     - high
     - Each PMOS top switch is read by a replica sharing its source and gate, sensed through an HV NMOS. Only the S2 NMOS keeps an HV inverter on VIN.
     - ``benches/blocks/overlap.sp`` at ff_hot (no load) and tt (50 uA), exists, figures below; stress_lv at ff_hot.
   * - R3
     - The bypass empties COUT while EN is low and for 8 cycles after, so a load or no-load run that starts from a precharge is a start-up.
     - high
     - The load and no-load testbenches start in the running state (EN high, the flip-flops set by .ic past the bypass release, the capacitors and switch gates set to their running levels) and measure once the period mean has settled.
     - load and noload print the window's starting VOUT and its period-mean slope (exist). At tt, 1.0 V, 27 C: the load window starts at 2.7227 V and its period mean moves 0.10 mV/us; the no-load window starts at 2.9075 V and moves 0.072 mV/us. Both start within 6 mV of their window means, so neither run is a start-up.
   * - R4
     - ss and 85 C, 1.0 V, 50 uA: the current drawn from VOUT by the core and the dead time were left out of the VOUT budget.
     - medium
     - The budget carries IAUX and sum(Ron/D).
     - The load testbench prints iaux_ua beside vout_v at every run (exists). The model with its IAUX term is not built yet.
   * - R5
     - tt, 1.0 V, 50 uA: the overhead table left out the top-plate loss and booked VOUT-side charge at 1.1 times.
     - medium
     - The table counts the top- and bottom-plate lines and refers VOUT-side current at three times.
     - The no-load current against the model's loss terms needs the model and the extracted core, neither built yet.
   * - R6
     - The CPU time of the testbenches exceeds the plan's budget.
     - medium
     - Running-state start, a 25 us start-up run, at most ten flip-flops, and a table of measured times.
     - doc/benches.md holds the time of each testbench on one core at the typical corner, and the time of the whole sign-off run (exists). The finding holds: a load run takes 24 min against the plan's 3, a start-up run 106 min against 6, and the whole sign-off run 2 h 50 min on eight cores against the plan's 17 minutes, past the 2 hours of continuous integration. The sign-off configuration now leaves the start-up testbench out (benches/startup.toml runs it by hand), so startup and startup_mismatch stand pending with the figures of the whole run. Open, listed.
   * - R7
     - ff_hot, 1.1 V, EN falls in steady state: SB pulls VOUT to VIN while t2 holds about 3 VIN.
     - high
     - None yet in the circuit. The stress testbench parks the converter for 1 us and enables it again.
     - The stress testbench prints hv_fwd_max_v and lv_fwd_max_v, the largest forward bias of any bulk junction, beside hv_max_v and lv_max_v (exists). In the sign-off run all three stress runs stopped on "timestep too small" before their end (tt at 15.94 us, ss_cold at 3.19 us, ff_hot at 17.58 us), so there is no figure yet. Open, listed.
   * - C1
     - A start-up row measured against the end of the run passes a converter that deadlocks at VIN or stalls at 2 V.
     - high
     - Each burst must end settled and above a floor (2.75 VIN unloaded, 2.5 VIN at 50 uA), or the testbench prints no figure and the row fails.
     - startup and startup_loaded (exist). The sign-off run shows the case: at ss_cold and 0.9 V, mismatch samples 2, 3 and 8 ended their first burst at 0.900 V, which a measure against the run's end would have passed with 0.27 to 0.28 us. Each printed no figure, and startup_mismatch is pending. Fixed in the measurement; the stall itself is R1's.
   * - C2
     - ss_cold, 0.9 V, 50 uA at enable: a bypass released by a CLK count before the cell has pumped lets the load pull VOUT below VIN, and the level shifters lose their rail.
     - high
     - The bypass timer counts completed pump cycles (one pclk edge from the phase generator each), not CLK edges, so a stretched start-up keeps the bypass on longer. Not enough, as the run shows: the release has still to wait for VOUT to stand above VIN.
     - startup_loaded, a project row at ss_cold and 0.9 V (exists). The case holds: in the sign-off run VOUT ended both bursts at 0.27 V and 0.28 V. At a rail of 0.815 V the read-back is so slow that 8 pump cycles took microseconds, and the bypass was released before the cell could carry the load (doc/failures.md). Still open, listed.
   * - C3
     - ss_cold, 0.9 V, restart after a burst: charge left on C2 can hold S4's replica on, so the phase generator waits at the next enable.
     - medium
     - None needed so far.
     - The startup testbench parks for 1 us and enables again, and reports the slower t90 (exists). In the sign-off run, every restart of a run that reached its end came up, except in sample 3, which stalled in both bursts (R1), and each came up faster than its first burst: 2.79 us against 2.91 us at tt, 3.68 us against 4.92 us at ss_cold, and 3.67 to 3.75 us in the mismatch samples that ran through. Samples 2 and 8, whose first burst stalled, came up in 4.07 and 4.00 us on the restart. No run showed C2's leftover charge stalling a restart.

Block results
-------------

R1, level shifter into the S7 buffer chain and the 40 um S7 gate, ``python3 scripts/blocksim.py benches/blocks/ls.sp --corner ss_cold --param vh=VOUT`` (schematic):

.. list-table::
   :header-rows: 1

   * - Condition
     - S7 on delay
     - S7 off delay
     - Gate swing
   * - ss_cold, VIN = VOUT = 0.9 V
     - 27.3 ns
     - 38.8 ns
     - 0 V to 0.9 V
   * - ss_cold, VIN = VOUT = 0.9 V, mismatch seeds 1 to 4
     - 26.2 to 28.8 ns
     - 38.0 to 40.3 ns
     - 0 V to 0.9 V
   * - ss_cold, VIN 0.9 V, VOUT 2.65 V
     - 2.67 ns
     - 3.14 ns
     - 0 V to 2.65 V
   * - ss_cold, VIN 0.9 V, VOUT 2.65 V, mismatch seeds 1 to 8
     - 2.51 to 2.88 ns
     - 3.06 to 3.21 ns
     - 0 V to 2.65 V
   * - tt, VIN 1.0 V, VOUT 3.0 V
     - 1.68 ns
     - 2.06 ns
     - 0 V to 3.0 V

``benches/blocks/ls_powerup.sp`` ramps VOUT from zero to 0.9 V over 1 us with the input held (ss_cold, ``--param vh=0.9 --param level=L``). Before the power-up capacitors were added both latch nodes stayed near 0.45 V (doc/failures.md). Now, 0.9 us after the ramp, q is 0.8 uV with the input low and 0.9000 V with it high, and the S7 gate is at 0.9 V and 7 pV.

R2, power stage with the phase generator and the logic replaced by sources, worst value over the last 24 pump cycles of a 6 us run, ``python3 scripts/blocksim.py benches/blocks/overlap.sp --corner CORNER --param iout=I`` (schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot, 1.1 V, no load
     - tt, 1.0 V, 50 uA
   * - S2 NMOS gate-source voltage at a b1 gate edge
     - -1.08 V
     - -0.96 V
   * - S2 PMOS source-gate voltage at a b1 gate edge
     - -0.98 V
     - -0.76 V
   * - S4 source-gate voltage at a b1 gate edge
     - 0.012 V
     - 0.035 V
   * - S4 source-gate voltage at a b2 gate edge
     - 0.043 V
     - 0.057 V
   * - S7 source-gate voltage at a b2 gate edge
     - 0.041 V
     - 0.057 V
   * - b1 range
     - -0.029 V to 1.151 V
     - -0.029 V to 1.047 V
   * - b2 range
     - -0.035 V to 1.148 V
     - -0.030 V to 1.044 V
   * - reverse charge through S7 per cycle
     - 1e-5 pC
     - 5e-8 pC

Every top switch is at least 0.4 V short of its threshold when a bottom-plate gate moves, and the bottom plates stay within 51 mV of the rails, so the break-before-make order holds at both corners.
