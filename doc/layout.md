# fib3x_core layout

The core is drawn as four leaf cells, each by its own module under layout/ and built by `layout/core.py` with klayout.db and the kit's PCells (`make layout`). fib3x_core stays a schematic of these leaves (spice/fib3x_core.spice), so the wires between leaves and out to the capacitors keep their estimated loads (t1 and t2 300 fF, VOUT 200 fF, each switch gate 10 fF). The phase generator, the logic and the capacitor arrays are not drawn. `scripts/plot_layout.py` draws doc/layout.png from the built GDS.

![leaves](layout.png)

| Leaf | Contents | Size | Area |
|---|---|---|---|
| fib3x_sw | S1 to S7, SB, the replicas of S7 and S4 | 38.0 x 15.4 um | 587 um2 |
| fib3x_ls | one level-shifter channel, used twice | 15.7 x 16.1 um | 252 um2 |
| fib3x_drv | LV drivers of S1, S3, S5, S6, HV buffers on VOUT and on t2 | 38.6 x 8.6 um | 330 um2 |
| fib3x_rb | off and on reports, bypass comparator, rail detector, 5 MIM capacitors | 50.5 x 7.5 um | 377 um2 |

The leaves add up to 1,798 um2 with both level shifters. Every leaf has zero errors in the kit's DRC deck and matches its schematic in LVS (signoff/fib3x_core.toml, which also holds one row measured on each leaf alone). Areas and checks are those of the extracted run (README), on commit bbf5bd2.

## Floorplan

fib3x_sw has two rows. The bottom row holds S2 in its own ptap ring, then S1, S3 and S6 in their vin well, and S5. The top row holds S4 with its replica in the t2 well, then S7, its replica and SB in the VOUT well, 1.8 um from the t2 well. Each replica sits 0.3 um beside its switch, on the same poly bar, in the same well and orientation. b1 and b2 are collected on Metal2 sheets and brought out on Metal3, VIN on a Metal3 bus and VOUT on a Metal1 and Metal2 strap.

fib3x_drv is one row of three groups: the LV drivers in a vin well, the VOUT buffers in their own HV well, and the buffers supplied from t2 in a third well, since t2 swings from about VIN to above VOUT. Every group has its own guard rings.

fib3x_ls has its NMOS in a ptap ring at the bottom and the PMOS in one VOUT well with its ntap ring above, stacked from the ring as keepers, restore pair and latch, so that sn and rn rise only to their keeper drains. fib3x_rb is one row of four groups (phase-A report, phase-B report, rail detector, comparator), each with its NMOS below its PMOS, and its MIM capacitors above their group on Metal5 and TopMetal1.

## Matching

The level shifter's two pull-down chains (xns and xnsc against xnr and xnrc) are interdigitated as one ABBA diffusion of 1 um fingers, and so are the NMOS halves of the latch (0.5 um fingers). The PMOS halves of the latch alternate ABAB. Every row of a matched pair ends in a dummy finger tied to its rail. Mismatch between the halves of the latch sets the input level at which it flips, which R1 of the design review covers at ss_cold. Each read-back replica shares its switch's poly, well and orientation, because the off report must not come while the switch still conducts. The two report groups of fib3x_rb are drawn by the same function. xm1 and xm2 of the comparator are equal but sit in wells on different supplies, so they are not common-centroid.

## Extraction

Each leaf is extracted by `signoff extract` with capacitance only. Magic gives one device for every finger, so `scripts/merge_fingers.py` joins the fingers of each transistor into one device with their widths, junction areas and perimeters added, and drops the dummies. The merged netlist keeps every capacitor and matches the schematic device for device (110 MOS), so a whole-circuit run costs what the schematic cost. The benches simulate these netlists with the schematic capacitors.

Extracted wiring capacitance of the nets that matter, summed over the leaves from `make layout` on commit bbf5bd2 (the estimated loads between leaves come on top):

| Net | fF |
|---|---|
| t1 | 8.3 |
| t2 | 17.5 |
| VOUT | 63.6 |
| S7 gate g7 | 7.5 |
| S4 gate g4 | 9.0 |
| S2 gate g2 | 5.5 |
| SB gate gb | 18.2 |
| y7, y4 (off-report replicas) | 2.3 each |
| level-shifter q, qb | 5.9, 5.1 |

The first cut of fib3x_rb spread the report nets over a channel of 27 tracks and put 5 to 15 fF on each. At ss_cold that made the off reports 2.5 times slower, the self-timed phases outlasted half a clock period, and VOUT collapsed (doc/failures.md, "Read-back too slow once extracted"). The compact fib3x_rb holds 1 to 4 fF on each of them.
