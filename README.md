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

All figures are from the schematic (no block is drawn yet), from `signoff run signoff/fibtripler.toml` unless another run is named. The row names are those of the specification's limits.

RESULTS_TABLE

## Use

The typical-corner load testbench:

    signoff sim signoff/fibtripler.toml load --corner tt

The tests, as continuous integration runs them:

    make test

Continuous integration (`.ci/run`) builds the logic netlist from its source, runs `make test`, then `signoff run signoff/fibtripler.toml` whole, and prints signoff/pending. `signoff` is a required tool, installed on the build machine. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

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
