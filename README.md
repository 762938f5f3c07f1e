# fib3x

fib3x is a 3X two-phase Fibonacci switched-capacitor step-up converter in IHP SG13G2. It raises a 0.9 V to 1.1 V input to about three times that voltage and delivers 50 uA, as the stimulation compliance supply of a wearable medical chip. The chip enables it for each stimulation burst, and the output reaches 90% of its final value in 4.3 us at the slow cold corner, 4.6 us at most over mismatch.

```
            VIN ──┬───────────────┬────────────────────────────┐
                  │               │                            │
   CLK ─►┌────────┴──┐  run  ┌────┴──────┐  d1..d6, ta, tb ┌───┴─────────────────┐
   EN  ─►│ fib3x_ctrl├──────►│fib3x_nolap├────────────────►│ fib3x_core          ├──► VOUT
         │ EN sync   │  rail │ self-timed│◄────────────────┤ S1..S7, SB, drivers,│
         └───────────┘◄──┐   │ phases    │  off, on reports│ level shifters,     │
                         │   └───────────┘                 │ read-back, bypass   │
                         └─────────────────────────────────┤ comparator, rail    │
                                                           └──┬──┬──┬──┬─────────┘
                                                             t1 b1 t2 b2
                                                          ┌──┴──┴──┴──┴──┐
                                                          │ fib3x_caps   │ C1, C2 50 pF, COUT 150 pF
                                                          └──────────────┘
```

## Results

The core is drawn as four leaf cells and every row below runs on their extracted netlists with the schematic capacitors, phase generator and logic (doc/layout.md). The extracted figures come from the whole `.ci/run` on a clean clone of commit d82652a with an empty HOME on 2026-12-25 ("the extracted run"). The schematic figures come from the sign-off run of commit 43d13ac on 2026-12-24, before the core was drawn. Each row holds at every corner that it names: tt (1.0 V, 27 C), ss_cold (0.9 V, -20 C) and ff_hot (1.1 V, 85 C), at the supply and temperature that the row sets.

| Row | Limit | Conditions | Core extracted | Schematic | State |
|---|---|---|---|---|---|
| vout_typical | min 2.6 V | tt, 1.0 V, 27 C, 50 uA | 2.726 V | 2.732 V | met |
| vout_loaded | min 2.6 V | every corner at 1.0 V, -20 C and 85 C, 50 uA | 2.680 V, the worst of six runs (ss, 85 C) | 2.690 V | met with the core extracted |
| efficiency | min 55 % | tt, 1.0 V, 27 C, 50 uA | 62.6 % | 63.7 % | met |
| efficiency_stretch | min 70 %, stretch goal | tt, 1.0 V, 27 C, 50 uA | 62.6 % | 63.7 % | not met, stretch goal |
| ripple | max 40 mV | every corner, 50 uA | 23.9 mV, the worst (ff_hot) | 23.2 mV | met |
| noload_current | max 150 uA | tt, 1.0 V, 27 C, no load | 71.8 uA | 68.2 uA | met |
| startup | max 20 us | every corner at 0.9 V, no load, enable and re-enable | 4.30 us at ss_cold, 2.96 us at tt, 2.37 us at ff_hot | 3.90, 2.85, 2.30 us | met |
| startup_mismatch | max 20 us | ss_cold, 0.9 V, 8 mismatch samples | 4.08 to 4.72 us, every sample in both bursts | 3.84 to 3.98 us | met |
| startup_loaded (own row) | max 20 us | ss_cold and ff_hot, 0.9 V, EN high as VIN ramps, 50 uA | ff_hot 2.99 us; at ss_cold VOUT stays at VIN for the whole burst | 6.85 us (ss_cold), 2.91 us (ff_hot) | missed at ss_cold once extracted, pending |
| stress_hv | max 3.6 V | every corner at 1.1 V, no load, power-up, park and re-enable | 3.414 V at ff_hot, 3.377 V at tt, 3.338 V at ss_cold | 3.443, 3.400, 3.364 V | met |
| stress_lv | max 1.32 V | every corner at 1.1 V, no load, power-up, park and re-enable | 1.3226 V at ss_cold, on inner nodes of the kit's flip-flop in the logic; 1.304 V at tt, 1.284 V at ff_hot | 1.3228, 1.304, 1.295 V | missed at ss_cold, pending |
| stress_lv_park (own row) | max 1.32 V | every corner at 1.1 V, no load, EN falling on rising and falling CLK edges, 1 ns early to 1 ns late | 1.3531 V at ss_cold, on the kit's flip-flop when EN returns with CLK low; 1.304 V at tt, 1.281 V at ff_hot; the phase generator at most 1.281 V | | missed at ss_cold, pending |
| model_agreement | max 3 % | tt, 1.0 V, 27 C, 50 uA | 0.35 %: the model gives 2.735 V against 2.726 V | | met |
| ctrl_bench, ctrl_reset | max 0 | Icarus, RTL and gate netlist | 0 failed checks, 0 unknown outputs after reset | | met |
| ctrl_setup_slack, ctrl_hold_slack, ctrl_route_violations | min 0 ns, max 0 | routed logic, slow and fast Liberty corners, 5 % derate | 4.118 ns setup, 0.168 ns hold, 0 violations | | met |

The drawn leaves are signed off on their own by `signoff run signoff/fib3x_core.toml` (in the extracted run): zero DRC errors, LVS matched, and one row on each leaf at tt, ss_cold and ff_hot, extracted (bypass comparator release 2.5 to 4.5 mV above VIN, S7 on-resistance 296 to 431 ohm, level-shifter delay 0.97 to 2.29 ns, S7 gate delay 0.48 to 0.56 ns), with two planted faults caught. signoff/fibtripler.toml plants two more, one in the logic (caught by ctrl_bench) and one in the flying capacitors, which doubles the model's slow-switching impedance (caught by vout_typical). signoff/pending lists every row that is missed or not built, and every finding of the design review still open, with its reason.

The model (model/fib3x.py, doc/design.md) takes its parameters from block runs of the same netlists at the same corner. doc/datasheet.md gives the figures at each corner, the model's curves against load, clock frequency and VIN with their transistor checks, and the start-up and ripple waveforms.

## Use

The typical-corner load testbench:

    signoff sim signoff/fibtripler.toml load --corner tt

The tests, as continuous integration runs them:

    make test

Continuous integration (`.ci/run`) builds the logic netlist and the layout from their sources, runs `make test`, then `signoff run` whole on every configuration in signoff/, and prints signoff/pending. `signoff` is a required tool, installed on the build machine. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

The model against the whole circuit at the typical corner, the logic's testbench and its place and route:

    make model-tt
    make ctrl-bench
    make ctrl-flow

The datasheet's curves and waveforms (about 12 minutes on 7 cores, and matplotlib):

    make datasheet

The block testbenches of the design review, and each block's shortest testbench at the crossings of the specification's ranges, run outside continuous integration:

    make blocks
    make crossings

## Blocks

| Block | File | Contents |
|---|---|---|
| fib3x | spice/fib3x.spice | top level, instances only |
| fib3x_core | spice/fib3x_core.spice of the drawn leaves fib3x_sw, fib3x_ls, fib3x_drv and fib3x_rb (layout/) | switches, gate drivers, level shifters, HV buffers, read-back, bypass comparator, rail detector |
| fib3x_nolap | spice/fib3x_nolap.spice | self-timed phase generator of sg13_lv gates |
| fib3x_caps | spice/fib3x_caps.spice | C1, C2 and COUT as 8.34 pF cap_cmim units, with the bottom-plate parasitic |
| fib3x_ctrl | rtl/fib3x_ctrl.sv, generated spice/fib3x_ctrl.spice, placed and routed by flow/ctrl | EN synchroniser of two flip-flops, park gate |

| Port | Direction | Function |
|---|---|---|
| VIN | supply | 0.9 V to 1.1 V input, also the supply of the drivers, the phase generator and the logic |
| VOUT | output | about 3 VIN, also the supply of the level shifters and HV buffers |
| VSS | ground | |
| CLK | input | 12.5 MHz clock, VIN levels |
| EN | input | high runs the converter, low parks it at once; asynchronous, synchronised to CLK on its rising edge |

There is no READY output. The chip must allow the 20 us start-up time of the specification after raising EN before it loads VOUT.

The datasheet is doc/datasheet.md. The design is described in doc/design.md, its review in doc/design_review.rst, the testbenches in doc/benches.md and the failures met in doc/failures.md.
