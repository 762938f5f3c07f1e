# fib3x

fib3x is a 3X two-phase Fibonacci switched-capacitor step-up converter in IHP SG13G2. It raises a 0.9 V to 1.1 V input to about three times that voltage and delivers 50 uA, as the stimulation compliance supply of a wearable medical chip. The chip enables it for each stimulation burst, and the output reaches 90% of its final value within a few microseconds.

```
            VIN ──┬───────────────┬───────────────────────────┐
                  │               │                           │
   CLK ─►┌────────┴──┐  gclk ┌────┴──────┐  s*_on, ta, tb ┌───┴────────────────┐
   EN  ─►│ fib3x_ctrl├──────►│fib3x_nolap├───────────────►│ fib3x_core         ├──► VOUT
 READY ◄─┤ sync, gate│◄──────┤ self-timed│◄───────────────┤ S1..S7, SB, LV     │
         │ bypass    │  pclk │ phases    │  read-back     │ drivers, level     │
         └───────────┘       └───────────┘                │ shifters, HV buffers│
                 bypass ─────────────────────────────────►└──┬──┬──┬──┬───────┘
                                                             t1 b1 t2 b2
                                                          ┌──┴──┴──┴──┴──┐
                                                          │ fib3x_caps   │ C1, C2 50 pF, COUT 150 pF
                                                          └──────────────┘
```

## Results

Every figure below is from the schematic (no block is drawn yet), from one whole `signoff run signoff/fibtripler.toml` that `.ci/run` started on a clean clone on 2026-12-23 ("the sign-off run"). The row names are those of the specification's limits. Each row holds at every corner that it names: tt (1.0 V, 27 C), ss_cold (0.9 V, -20 C) and ff_hot (1.1 V, 85 C), at the supply and temperature that the row sets. A run that stopped on "timestep too small" gives no figure, and its row is missed; why runs stop is open (doc/failures.md).

| Row | Limit | Conditions | Result, schematic, the sign-off run | State |
|---|---|---|---|---|
| vout_typical | min 2.6 V | tt, 1.0 V, 27 C, 50 uA | 2.729 V | met |
| vout_loaded | min 2.6 V | every corner at 1.0 V, -20 C and 85 C, 50 uA | 2.691 V, the worst of five runs (ss_cold, 85 C); the run at ff_hot and -20 C stopped at 3.94 us | pending |
| efficiency | min 55 % | tt, 1.0 V, 27 C, 50 uA | 56.2 %; the core draws 21.3 uA from VOUT beside the load | met |
| efficiency_stretch | min 70 %, stretch goal | tt, 1.0 V, 27 C, 50 uA | 56.2 % | not met, stretch goal |
| ripple | max 40 mV | every corner, 50 uA | 27.5 mV at tt, 25.2 mV at ss_cold; the run at ff_hot stopped at 1.95 us | pending |
| noload_current | max 150 uA | tt, 1.0 V, 27 C, no load | 98.2 uA | met |
| startup | max 20 us | every corner at 0.9 V, no load, two bursts | 2.91 us at tt, 4.92 us at ss_cold; the run at ff_hot stopped at 2.94 us | pending; run by hand, not by continuous integration (below) |
| startup_mismatch | max 20 us | ss_cold, 0.9 V, 8 mismatch samples | samples 4 to 7: 4.60 to 5.08 us; samples 2, 3 and 8 stalled at the first enable and ended that burst at 0.900 V; the run of sample 1 stopped at 8.14 us | pending; run by hand, not by continuous integration (below) |
| startup_loaded (own row) | max 20 us | ss_cold, 0.9 V, 50 uA from enable | no figure: VOUT ended both bursts at 0.27 V and 0.28 V, below VIN, after the bypass was released | pending |
| stress_hv | max 3.6 V | every corner at 1.1 V, no load, enable, park and re-enable | no figure: the runs stopped at 15.94 us (tt), 3.19 us (ss_cold) and 17.58 us (ff_hot) | pending |
| stress_lv | max 1.32 V | every corner at 1.1 V, no load, enable, park and re-enable | no figure: the same three runs | pending |
| model_agreement | max 3 % | tt, 1.0 V, 50 uA | not built yet (no model) | pending |
| ctrl_bench, ctrl_reset | max 0 | logic simulation | not built yet (no logic bench) | pending |
| ctrl_setup_slack, ctrl_hold_slack, ctrl_route_violations | min 0 ns, max 0 | routed logic | not built yet (no logic flow) | pending |

No row is measured on an extracted layout yet, so none is signed off. signoff/pending lists every row that is missed or not built, with its reason.

## Use

The typical-corner load testbench:

    signoff sim signoff/fibtripler.toml load --corner tt

The tests, as continuous integration runs them:

    make test

Continuous integration (`.ci/run`) builds the logic netlist from its source, runs `make test`, then `signoff run signoff/fibtripler.toml` whole, and prints signoff/pending. `signoff` is a required tool, installed on the build machine. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

Continuous integration has 2 hours on eight cores, and the whole sign-off run took 2 h 50 min, 14.8 core-hours of it in the 11 runs of the start-up testbench. signoff/fibtripler.toml therefore leaves the start-up testbench out, so its rows startup and startup_mismatch fail there and stand in signoff/pending, and the figures above for them come from the sign-off run. benches/startup.toml holds that testbench alone, for a run by hand, which at one corner also starts the eight mismatch samples:

    signoff sim benches/startup.toml startup --corner tt

Making the testbenches cheap enough to bring it back is open (doc/failures.md, "Sign-off longer than continuous integration allows").

## Blocks

| Block | File | Contents |
|---|---|---|
| fib3x | spice/fib3x.spice | top level, instances only |
| fib3x_core | spice/fib3x_core.spice, spice/fib3x_ls.spice | switches, gate drivers, level shifters, HV buffers, read-back |
| fib3x_nolap | spice/fib3x_nolap.spice | self-timed phase generator of kit standard cells |
| fib3x_caps | spice/fib3x_caps.spice | C1, C2 and COUT as 8.34 pF cap_cmim units, with the bottom-plate parasitic |
| fib3x_ctrl | rtl/fib3x_ctrl.sv, generated spice/fib3x_ctrl.spice | EN synchroniser, clock gate, bypass timer, READY |

| Port | Direction | Function |
|---|---|---|
| VIN | supply | 0.9 V to 1.1 V input, also the supply of the drivers, the phase generator and the logic |
| VOUT | output | about 3 VIN, also the supply of the level shifters and HV buffers |
| VSS | ground | |
| CLK | input | 12.5 MHz clock, VIN levels |
| EN | input | high runs the converter, low parks it with the bypass on; asynchronous |
| READY | output | high 127 pump cycles after EN has been synchronised |

The design is described in doc/design.md, its review in doc/design_review.rst, the testbenches in doc/benches.md and the failures met in doc/failures.md.
