# SHERD datasheet

## sherd_bitcell

`sherd_bitcell` is a 6T cell of sg13_lv_nmos pull-downs (PD) and access devices (AX) and sg13_lv_pmos pull-ups (PU). Its n-well is tied to the cell's own supply, so the pull-ups see no body bias in retention. Each cell carries its own substrate and n-well ties, so a lone cell and a tiled array both meet the kit's latch-up rule. The cell is drawn under the kit's ordinary logic rules by `layout/bitcell.py` from `design/sizes.toml`.

| Port | Function |
|---|---|
| BL, BLB | bitlines (Metal2, vertical) |
| WL | word line (Metal3, horizontal, and AX poly continued across the cell's side edges) |
| VDD | cell supply and n-well (Metal2, vertical) |
| VSS | ground and substrate (Metal3 rails on the top and bottom edges, joined by a Metal4 strap) |

| Device | W/L (um) |
|---|---|
| PD | 0.15/0.13 |
| AX | 0.20/0.13 |
| PU | 0.15/0.13 |

The sizes come from `sherd size cell` (see `doc/sizing.md`), which scores every candidate of the search grid with the EKV cell model at all nine corners and keeps the lowest retention leakage among those that meet every bitcell row with a 15 % guard band. The cell ratio PD/AX is 0.75 and the pull-up ratio PU/AX is 0.75. A cell ratio below 1 breaks the usual rule of thumb, and the read SNM still holds (148 mV at fs_hot after extraction) because the kit's short access device is velocity saturated and source degenerated. The leakage of PD 0.15 (5.692 pA) lies within the 1 % tie of PD 0.20 (5.677 pA), so the smaller drawn area decided between them: 6.29 um² against 6.50 um² in this layout. `sherd confirm` ran the benches on the schematic of these sizes at every corner beside the model (see `doc/confirm.md`).

### Layout

The cell is a thin cell of four diffusion columns. From left to right they are the NMOS column A (BL contact, AX0, Q, PD0, VSS contact), the PMOS column B (Q, PU0, VDD), the PMOS column C and the NMOS column D, where C and D are B and A turned through 180 degrees about the storage-node row. Every gate runs horizontally. PD0 and PU0 share one poly row, which continues over C to a poly contact above C's drain, and the same holds for PD1 and PU1 under B, so the cross-coupling needs only short Metal1 links. Each AX poly runs to the side edge, where it meets the mirrored neighbour's, and has its contact in the gap between the NMOS and PMOS columns. The substrate tie is p+ butted to A's VSS source above it. The n-well tie is n+ butted to B's VDD source beside it, with a contact of its own, so that the kit's deck sees the well on the VDD net. In an array the wells of neighbouring columns then count as one net and need only NW.b (0.62 um) between them, not the 1.8 um of NW.b1.

| Dimension | Value |
|---|---|
| Pitch, width (along WL) | 2.89 um |
| Pitch, height (along BL) | 2.175 um |
| Area | 6.29 um² |

Every shape, well and implant lies inside the pitch, because the sign-off judges each cell on its own and takes its area from the bounding box of all its shapes. Two rules of the lone cell set the height. The n-well must enclose the PMOS diffusion by 0.31 um (NW.c) and must itself end at the cell edge, so C's VDD contact sits 0.46 um above the bottom edge, where an NMOS contact shared with a mirrored neighbour would need 0.17 um. At the top, the butted substrate tie adds 0.4 um above A's VSS contact (0.09 um of pSD clearance, 0.3 um of p+ and half an Activ space).

The cell is drawn to be mirrored in both directions. A 3 by 3 array of mirrored cells, placed by a throwaway script, passed the kit's deck run by hand with the same options as the sign-off (2026-12-24). The macro's own sign-off will judge the real array.

The stretch limit of 5 um² is missed. The attempts so far:

| Attempt | Pitch (um) | Area (um²) | What stopped it |
|---|---|---|---|
| NMOS columns at the edges and a horizontal PMOS strip, first-cut sizes (issue 5) | 3.86 x 1.835 | 7.08 | The n-well tie had no contact, so NW.b1 (1.8 um between wells the deck sees as different nets) set the NMOS column width, and the strip of three contacts set the rest |
| The same layout at the first sized devices (PD 0.20) | 3.86 x 1.895 | 7.31 | As above |
| Thin cell, drawn, at PD 0.20 | 2.99 x 2.175 | 6.50 | The PMOS well margin at the bottom edge and the substrate tie at the top, as described above |
| Thin cell, drawn, at the chosen PD 0.15 | 2.89 x 2.175 | 6.29 | As above (signed off, this page) |
| Thin cell with C raised by 0.26 um, so that its VDD contact clears the bottom margin, and the Q and QB poly stepping between the PMOS columns (not drawn) | about 3.12 x 1.93 | about 6.0 | Worked out by hand from the rule values at PD 0.15. Once C rises, the n-well tie no longer fits beside B, so the QB poly contact must move into a B-C gap widened to 0.44 um and the tie goes above C. A contacted n+ tie needs 0.3 um of diffusion, 0.24 um of well around it and 0.21 um to the PMOS diffusion. The gain of about 4 % did not justify the two poly risers. |
| Thin cell with its contacts shared across the top and bottom edges (not drawn) | about 2.99 x 1.36 | about 4.1 | Worked out by hand. Half contacts and wells that end at the edge fail the kit's deck in a lone cell, and the shared shapes make the bounding box, which is the signed figure, larger than the pitch. It also leaves no room for either tie. |

### Results

Every figure below is from the netlist extracted with R and C (`parasitics = "rc"`) in the `.ci/run` of commit 7ca4a63 in a clean clone on two cores (2026-12-24). Rows at the retention level run with the cell supply at 0.5 V.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Read SNM at 1.2 V | at least 100 mV | 148.28 mV | fs_hot |
| Write margin by bitline sweep | at least 200 mV | 305.82 mV | sf_cold |
| Hold SNM at 0.5 V | at least 50 mV | 176.71 mV | fs_hot |
| Hold SNM at 0.5 V, 40 samples, mean - 3 sigma | at least 20 mV | 178.71 mV | tt |
| Cell leakage at 0.5 V | at most 1 nA | 0.0056 nA | tt, 27 °C |
| Cell area (stretch) | at most 5 um² | 6.29 um² | |
| Data-retention voltage (stretch) | at most 350 mV | 140 mV | fs_cold, fs_hot |
| Data-retention voltage, 40 samples, mean + 3 sigma (stretch) | at most 350 mV | 143.45 mV | tt |

| Corner | Read SNM (mV) | Write margin (mV) | Hold SNM at 0.5 V (mV) | SVNM (mV) | SINM (uA) | WTV (mV) | WTI (uA) | DRV (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 218.56 | 387.96 | 210.37 | 398.24 | 56.95 | 606.38 | 14.33 | 65 |
| ss_cold | 258.37 | 345.24 | 217.93 | 427.07 | 54.77 | 609.44 | 11.12 | 100 |
| ss_hot | 213.19 | 403.80 | 202.18 | 400.02 | 40.59 | 607.96 | 9.22 | 80 |
| ff_cold | 213.87 | 380.28 | 217.11 | 390.07 | 71.47 | 600.03 | 21.43 | 50 |
| ff_hot | 152.07 | 449.88 | 192.48 | 356.24 | 42.61 | 596.09 | 16.28 | 80 |
| sf_cold | 267.34 | 305.82 | 197.20 | 454.13 | 61.03 | 573.28 | 18.73 | 105 |
| sf_hot | 217.42 | 360.84 | 185.27 | 417.55 | 44.36 | 579.34 | 15.42 | 115 |
| fs_cold | 208.20 | 418.68 | 182.23 | 378.43 | 65.52 | 625.94 | 12.87 | 140 |
| fs_hot | 148.28 | 487.08 | 176.71 | 347.99 | 39.31 | 621.51 | 10.15 | 140 |

The four N-curve figures are stretch rows with no limit. SVNM and SINM are the voltage and the current that Q takes from the stable 0 to the metastable point, and WTV and WTI those from the metastable point to the stable 1, with WTI given as the magnitude of the negative current peak.

![Read and hold butterflies and the read N-curve at the worst corner of each](cell_worst.png)

The plot is drawn by `doc/cell_plots.py` from the curves of the same figures, which that run left in the clean clone.

The leakage row is given at tt only. The same bench on the schematic at the hot corners (`signoff sim signoff/sherd.toml leakage --schematic --at vdd=0.5 --corner C`, not a sign-off, 2026-12-24) reads more than the tt limit at two of them, which matters for the retention current of a large array.

| Corner | Cell leakage at 0.5 V (nA) |
|---|---|
| ff_hot | 4.18 |
| fs_hot | 1.04 |

### Data-retention voltage

The `drv` bench steps the cell supply and both bitlines down from the retention rail (0.5 V) to 20 mV in 5 mV steps, with the word line off, and writes the hold butterfly of one cell at each level. `sherd/drv.py` calls a lobe open when its margin is at least 1 % of that level's supply, which is about three times what the SNM code resolves there. The figure is the lowest level at which both lobes are open and every level above it is open too. A sweep in which no level holds, one that still holds at 20 mV, one that does not start at the retention rail, or one whose lobes fall from more than 5 % of the supply to closed within one step gives no figure and fails. The last case is a lost DC solution, not a closure: with ngspice's default gmin the extracted cell at ss_cold went from lobes of 55 mV at 185 mV to one crossing at 180 mV, so the deck sets gmin to 1e-18 S. Below the first closed level, ngspice's tolerances can leave a curve that the SNM code refuses (in a review run, 27 of 40 mismatch samples at ss_cold). Such levels can't move the figure, so they are printed as notes.

Over 40 mismatch samples at tt the figure has a mean of 95.6 mV and a sigma of 15.9 mV, so mean + 3 sigma is 143.45 mV (signoff reports mean - 3 sigma and mean + 3 sigma, 47.80 mV and 143.45 mV). The worst corner, 140 mV, and the mismatch figure both leave the 0.5 V rail more than three times the data-retention voltage.

Eq. 28 of "Ultra-Low-Voltage IC Design Methods" gives, for two stacked devices in saturation, a floor of twice 4kT/q. We print it beside the measured figure only as the reference's two-device floor. It is not a bound on a latch, which still held lobes of 1 % of its supply at 50 mV at ff_cold.

| Temperature | Eq. 28, 8kT/q | Measured data-retention voltage, worst corner at that temperature |
|---|---|---|
| -40 °C | 160.73 mV | 140 mV (fs_cold) |
| 27 °C | 206.92 mV | 65 mV (tt) |
| 125 °C | 274.48 mV | 140 mV (fs_hot) |

### Own rule checks

Besides the kit's deck, which the sign-off runs, `rules/check.py` measures latch-up rule LU.b and the wide-metal spacing rules on every layout that `make views` builds, with the values from the kit's rule file, and `make test` fails on any violation. It flags every part of an N+ area outside the n-well that lies farther than 20 um from a substrate tie, never passing such a part and flagging at most 3.5 nm early. The kit's deck only flags an N+ shape with no tie near any part of it. For wide metal it also catches two wide lines placed too close together, which the kit's deck misses because each wide line shields its neighbour from the check. It also joins the stretches of a neighbour whose edge jogs, which the kit's deck misses as well, and it leaves out ties under PWell:block and Activ under nSD:block as the kit does. The cases and the comparison with the kit's deck are in `tests/test_rules.py`. The bitcell passes with no violation.

### Planted faults

The access fault is caught at these sizes and the pull-up fault is not. The sizes were chosen by the leakage objective alone and are not changed to catch a fault. Both figures are from the fault runs of the same sign-off, and the cell model's figures come from `doc/sizing.md`.

| Fault | Row | Faulted worst | Corner | Cell model | Caught |
|---|---|---|---|---|---|
| access_w_doubled (AX 0.40/0.13) | read SNM, at least 100 mV | 88.92 mV | fs_hot | 117.8 mV | yes |
| pullup_w_tripled (PU 0.45/0.13) | write margin, at least 200 mV | 219.00 mV | sf_cold | 167.9 mV | no |

### Benches

| Bench | Figure | Method |
|---|---|---|
| butterfly_read | snm_mv | Q and then QB forced and swept with WL, BL and BLB at VDD. `sherd/snm.py` takes the smaller lobe's largest square. |
| butterfly_hold | snm_mv | as above with WL at 0 |
| write_sweep | margin_mv | BL ramped from VDD to 0 in 1 us with WL at VDD and Q starting at 1. The margin is BL at the flip; a cell that never flips or did not start at 1 reads 0. |
| leakage | cell_na | VDD, BL and BLB at the supply, WL at 0. The larger total of the two stored states. |
| ncurve | svnm_mv, sinm_ua, wtv_mv, wti_ua | Q forced and swept from 0 to VDD with WL, BL and BLB at VDD and QB free. `sherd/ncurve.py` finds the three zeros of the current into Q. |
| drv | drv_mv | the hold butterfly at each supply from 0.5 V down to 20 mV in 5 mV steps, as above |

The SNM code agrees with a rotated-axes construction done inside ngspice to within 0.01 mV at tt (`tests/test_snm.py`). At tt and 1.2 V the write margin of the ramp (393.72 mV) agrees with a DC sweep of BL from the held state (394.0 mV), and a 1 GOhm resistor added from either storage node to VSS raises the leakage figure by the hand figure of 0.5 nA at 0.5 V in both stored states (`tests/test_benches.py`). At tt the N-curve's SVNM (404.97 mV) agrees with the distance from the read butterfly's stable low point to its metastable point (404.98 mV) (`tests/test_ncurve.py`). These three comparisons were run on the schematic of the earlier sizes (PD 0.20/0.13) with the decks of the unit tests on 2026-12-24, and the same tests pass at the present sizes in every CI run. The data-retention voltage at tt agrees with separate butterfly_hold runs at the figure and one step below it, which show both lobes open and then one closed (`tests/test_drv.py`).

## Cell sizing

`sherd size cell` scores every candidate of `design/search.toml` (1296 of them: PD 0.15 um to 0.4 um wide, AX 0.15 um to 0.3 um, PU 0.15 um and 0.2 um, each at L = 0.13, 0.15 and 0.2 um) with a Python model of the cell at all nine corners, in 40 s on two cores in the same run. Each storage node is solved by bisection on its current balance, with the drain current I_spec W/L (IC_f - IC_r) of the fit, VTH straight in VDS between the fits at 50 mV and 1.2 V, Eq. 3 for the access device's body, and the fitted fall of the current above IC = 30. The butterflies go through the same SNM code as the benches, the write margin is the lowest bitline that still holds Q at 1, and the leakage adds up the swept hold currents of the six devices. A candidate must meet every bitcell row at its worst corner with a 15 % guard band (read SNM 115 mV, write margin 230 mV, hold SNM 57.5 mV, leakage 0.85 nA). Of those, the lowest leakage wins, with leakages within 1 % taken as equal and then the smaller drawn area winning. The mismatch and stretch rows are left to the sign-off.

`sherd confirm` then runs the benches on the schematic of the chosen sizes at every corner. The model's worst errors against them, from `doc/confirm.md`, are below. The read SNM runs high because the model's current is 12 % to 24 % high in the linear region at VDS = 0.1 V to 0.5 V, where the pull-down sits during a read, so at ff_hot and fs_hot the model's error passes the guard band and the bench decides (review case CELL-1). The N-curve currents run high for the same reason.

| Figure | Worst model error | Corner |
|---|---|---|
| Read SNM | +21.1 % | ff_hot |
| Write margin | -5.2 % | sf_cold |
| Hold SNM | +2.6 % | fs_hot |
| Leakage | 0.0 % | tt |
| SVNM | +4.2 % | ff_hot |
| SINM | +23.5 % | ff_hot |
| WTV | +0.7 % | ff_hot |
| WTI | +29.8 % | ff_hot |

The model's fault figures are on the wrong side of both limits (review cases CELL-2 and CELL-3): 117.8 mV of read SNM with AX doubled, where the fault run reads 88.92 mV, and 167.9 mV of write margin with PU tripled, where it reads 219.00 mV. The sizing report therefore only warns about faults, and the sign-off's fault runs decide.

## EKV device fit

The sizing tool describes each kit device by the EKV model of "Ultra-Low-Voltage IC Design Methods" (section 2.1 and 2.2). `sherd sweep` simulates every device geometry that `design/sizes.toml` draws, every geometry of the cell search grid `design/search.toml` with the planted faults' widths, and a 1/1 um reference of each device, at the nine sign-off corners in ngspice with the kit's PSP models. `sherd fit` fits the model to the device's channel current (PSP's `ids`, so gate, junction and impact-ionisation currents are left out), and `sherd fit --check` compares the model with the sweeps. The sweeps are made for each width as well as each length, because the kit's narrow-width effect is large. In a throwaway deck at tt with VGS = VDS = 1.2 V (2026-12-23), the 0.13 um NMOS carried 548 uA/um at W = 0.15 um and 390 uA/um at W = 0.3 um.

| Figure | Sweep | Method |
|---|---|---|
| VTH, n, I_spec (Eq. 1) | ID against VGS from -0.3 V to 1.2 V in 2 mV steps, VDS = 1.2 V, VBS = 0 | least squares on the log of the current over the points with IC from 0.01 to 30, repeated until that set of points repeats |
| gamma, 2 phiF (Eq. 3) | the same at VBS = -0.2 V to -0.8 V | VTH at each VBS with n and I_spec held, then Eq. 3 through those values with VTH0 held |
| VTH at 50 mV | ID against VGS at VDS = 50 mV | VTH of I_spec W/L (IC_f - IC_r) with n and I_spec held |
| Knee | ID against VDS at the gate voltage nearest IC = 0.01 | ln ID fitted with ln(1 - exp(-VDS/(m UT))) plus a cubic in VDS for barrier lowering, knee at m UT ln 50, the 98 % point |
| gm/ID error | the Eq. 1 sweep | Eq. 2 with the fitted n and I_spec against dID/dVGS / ID, largest relative error over IC 0.1 to 10 |
| Current error | the Eq. 1 sweep at every VBS | Eq. 1 with VTH from Eq. 3 against ID, largest relative error over IC 0.1 to 10 |
| theta | the Eq. 1 sweep and the 50 mV sweep, points above IC = 30 | ID divided by 1 + theta 2 n UT (sqrt(IC) - sqrt(30)), IC being the net IC_f - IC_r, least squares on the log of the current with VTH, n and I_spec held |
| Hold table | operating points with every terminal at 0 or 0.5 V (bulk at 0 for the NMOS, at 0.5 V for the PMOS) | the current drawn by the terminals at 0.5 V, as the leakage bench measures a cell |

Voltages are taken in each device's own sense, so the PMOS figures are magnitudes. I_spec is the current of one square (ID = I_spec W/L IC). The check fails above 15 % on either error. The bar on gm/ID is the specification's, and the bar on the current is our own, so that a wrong VTH, Eq. 3 or kT/q can't pass with a good gm/ID. It also fails on a slope factor outside 1 to 2.

### Check

The check passes at all 342 fits of the `.ci/run` of commit 7ca4a63 in a clean clone on two cores (2026-12-24). Over all of them the worst gm/ID error is 13.11 % (sg13_lv_nmos 0.3/0.13, ff_cold, IC 9.93) and the worst current error is 12.54 % (sg13_lv_nmos 0.6/0.15, fs_hot, VBS = -0.8 V). The worst errors of the geometries that the cell draws, and of the references, are given below. Every worst gm/ID error lies between IC = 4 and 10, where Eq. 2 falls below the simulated gm/ID.

| Device | W/L (um) | Worst gm/ID error | Corner | IC | Worst current error | Corner |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.15/0.13 | 12.63 % | ss_hot | 4.54 | 9.45 % | ff_hot |
| sg13_lv_nmos | 0.2/0.13 | 12.43 % | ff_cold | 9.84 | 8.07 % | ff_hot |
| sg13_lv_nmos | 1/1 | 10.60 % | sf_hot | 9.96 | 8.90 % | ss_hot |
| sg13_lv_pmos | 0.15/0.13 | 9.56 % | ff_hot | 8.18 | 10.98 % | ff_hot |
| sg13_lv_pmos | 1/1 | 9.73 % | ss_hot | 9.91 | 7.75 % | ff_hot |

The fit window decides how close the short NMOS comes to the bar. The same sweeps, fitted again with other windows in place of IC 0.01 to 30 by a script that called `sherd fit`'s own code (2026-12-23, not kept), gave these worst gm/ID errors over all 45 fits of the first-cut sizes. Eq. 1 fitted to itself shows why no window reaches zero, since the gm/ID of Eq. 1 lies up to 10.86 % above Eq. 2 near IC = 8.3 (`tests/test_fit.py`).

| Fit window (IC) | Worst gm/ID error | At |
|---|---|---|
| 0.1 to 10 | 16.61 % | sg13_lv_nmos 0.30/0.13, ff_cold |
| 0.01 to 10 | 15.37 % | sg13_lv_nmos 0.30/0.13, ff_cold |
| 0.1 to 30 | 14.83 % | sg13_lv_pmos 0.15/0.13, ss_cold |
| 0.01 to 30 (used) | 13.11 % | sg13_lv_nmos 0.30/0.13, ff_cold |
| 0.001 to 100 | 14.75 % | sg13_lv_nmos 0.20/0.13, ff_hot |

The planted fault gmid_sqrt_dropped (Eq. 2 without its square root) reads 70.02 % at worst (sg13_lv_nmos 0.4/0.13, ff_cold) and fails the check at all 342 fits in the sign-off's faults check of the same run.

### Fit table

The knee lies between 0.82 and 1.27 times 4 kT/q over all 342 fits, so the weak-inversion floor of the reference text holds for the kit's devices to within about a quarter once barrier lowering is taken apart from it. Barrier lowering itself is large. At 50 mV the threshold of the 0.13 um to 0.2 um devices is 24 mV to 68 mV (NMOS) and 13 mV to 56 mV (PMOS) above the saturated one, and the cell model takes VTH straight in VDS between the two. theta, the fall of the current above the fit window, is at most 1.28 /V.

Figures of the geometries that the cell draws and of the references, from the same run (ngspice 45 and the kit's PSP models), copied from build/fit/table.md, which holds all 342 fits.

| Device | W/L (um) | Corner | VTH (mV) | n | I_spec (nA) | gamma (V^0.5) | 2 phiF (V) | VTH at 50 mV (mV) | theta (1/V) | Knee (mV) | 4 kT/q (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.2/0.13 | tt | 427.6 | 1.266 | 476.2 | 0.221 | 0.612 | 475.7 | 0.289 | 99.9 | 103.5 |
| sg13_lv_nmos | 0.2/0.13 | ss_cold | 527.6 | 1.177 | 244.4 | 0.220 | 0.806 | 565.0 | 0.036 | 75.1 | 80.4 |
| sg13_lv_nmos | 0.2/0.13 | ss_hot | 436.5 | 1.132 | 515.5 | 0.217 | 0.506 | 485.6 | 0.669 | 119.0 | 137.2 |
| sg13_lv_nmos | 0.2/0.13 | ff_cold | 388.3 | 1.369 | 368.9 | 0.222 | 0.664 | 432.5 | 0.000 | 85.0 | 80.4 |
| sg13_lv_nmos | 0.2/0.13 | ff_hot | 294.0 | 1.267 | 743.8 | 0.216 | 0.374 | 350.7 | 0.530 | 129.2 | 137.2 |
| sg13_lv_nmos | 0.2/0.13 | sf_cold | 493.3 | 1.248 | 280.6 | 0.223 | 0.767 | 533.1 | 0.008 | 78.5 | 80.4 |
| sg13_lv_nmos | 0.2/0.13 | sf_hot | 400.0 | 1.178 | 575.5 | 0.218 | 0.470 | 451.8 | 0.624 | 122.7 | 137.2 |
| sg13_lv_nmos | 0.2/0.13 | fs_cold | 423.5 | 1.344 | 344.3 | 0.223 | 0.696 | 466.8 | 0.000 | 83.1 | 80.4 |
| sg13_lv_nmos | 0.2/0.13 | fs_hot | 328.7 | 1.246 | 690.4 | 0.218 | 0.404 | 384.2 | 0.554 | 127.8 | 137.2 |
| sg13_lv_nmos | 1/1 | tt | 215.5 | 1.083 | 437.5 | 0.235 | 0.776 | 242.5 | 0.000 | 101.6 | 103.5 |
| sg13_lv_nmos | 1/1 | ss_cold | 314.6 | 1.073 | 363.3 | 0.242 | 0.928 | 338.9 | 0.000 | 78.5 | 80.4 |
| sg13_lv_nmos | 1/1 | ss_hot | 174.5 | 1.080 | 419.4 | 0.238 | 0.640 | 205.8 | 0.000 | 132.1 | 137.2 |
| sg13_lv_nmos | 1/1 | ff_cold | 220.3 | 1.090 | 412.9 | 0.230 | 0.852 | 243.4 | 0.000 | 80.8 | 80.4 |
| sg13_lv_nmos | 1/1 | ff_hot | 81.8 | 1.094 | 471.5 | 0.227 | 0.563 | 111.1 | 0.000 | 134.8 | 137.2 |
| sg13_lv_nmos | 1/1 | sf_cold | 290.4 | 1.079 | 376.2 | 0.239 | 0.912 | 314.5 | 0.000 | 79.2 | 80.4 |
| sg13_lv_nmos | 1/1 | sf_hot | 150.6 | 1.085 | 432.6 | 0.236 | 0.622 | 181.4 | 0.000 | 133.0 | 137.2 |
| sg13_lv_nmos | 1/1 | fs_cold | 243.4 | 1.089 | 402.3 | 0.233 | 0.871 | 266.9 | 0.000 | 80.1 | 80.4 |
| sg13_lv_nmos | 1/1 | fs_hot | 104.4 | 1.093 | 459.4 | 0.229 | 0.579 | 134.2 | 0.000 | 134.4 | 137.2 |
| sg13_lv_pmos | 0.15/0.13 | tt | 401.8 | 1.187 | 275.9 | 0.217 | 0.522 | 443.2 | 0.251 | 103.2 | 103.5 |
| sg13_lv_pmos | 0.15/0.13 | ss_cold | 530.9 | 1.124 | 182.6 | 0.215 | 0.714 | 571.6 | 0.476 | 79.3 | 80.4 |
| sg13_lv_pmos | 0.15/0.13 | ss_hot | 425.8 | 1.144 | 315.1 | 0.220 | 0.435 | 465.0 | 0.218 | 127.7 | 137.2 |
| sg13_lv_pmos | 0.15/0.13 | ff_cold | 340.4 | 1.262 | 242.1 | 0.219 | 0.550 | 382.7 | 0.573 | 86.7 | 80.4 |
| sg13_lv_pmos | 0.15/0.13 | ff_hot | 230.3 | 1.261 | 426.2 | 0.224 | 0.288 | 272.5 | 0.247 | 135.2 | 137.2 |
| sg13_lv_pmos | 0.15/0.13 | sf_cold | 389.3 | 1.225 | 223.6 | 0.218 | 0.595 | 431.2 | 0.585 | 84.9 | 80.4 |
| sg13_lv_pmos | 0.15/0.13 | sf_hot | 280.6 | 1.229 | 393.1 | 0.222 | 0.324 | 322.0 | 0.250 | 133.4 | 137.2 |
| sg13_lv_pmos | 0.15/0.13 | fs_cold | 485.2 | 1.160 | 197.6 | 0.215 | 0.671 | 526.3 | 0.489 | 81.3 | 80.4 |
| sg13_lv_pmos | 0.15/0.13 | fs_hot | 378.3 | 1.170 | 338.3 | 0.221 | 0.400 | 418.2 | 0.221 | 129.7 | 137.2 |
| sg13_lv_pmos | 1/1 | tt | 331.4 | 1.082 | 131.3 | 0.354 | 0.879 | 331.1 | 0.058 | 104.6 | 103.5 |
| sg13_lv_pmos | 1/1 | ss_cold | 413.1 | 1.058 | 96.2 | 0.361 | 1.067 | 413.9 | 0.015 | 80.0 | 80.4 |
| sg13_lv_pmos | 1/1 | ss_hot | 311.7 | 1.107 | 171.7 | 0.362 | 0.712 | 309.9 | 0.037 | 141.3 | 137.2 |
| sg13_lv_pmos | 1/1 | ff_cold | 315.4 | 1.070 | 102.6 | 0.345 | 0.973 | 316.3 | 0.124 | 80.9 | 80.4 |
| sg13_lv_pmos | 1/1 | ff_hot | 213.4 | 1.118 | 190.1 | 0.348 | 0.628 | 212.1 | 0.121 | 142.3 | 137.2 |
| sg13_lv_pmos | 1/1 | sf_cold | 340.5 | 1.067 | 100.6 | 0.350 | 0.999 | 341.4 | 0.096 | 81.1 | 80.4 |
| sg13_lv_pmos | 1/1 | sf_hot | 238.7 | 1.115 | 185.1 | 0.352 | 0.649 | 237.3 | 0.101 | 141.4 | 137.2 |
| sg13_lv_pmos | 1/1 | fs_cold | 389.5 | 1.062 | 97.7 | 0.357 | 1.044 | 390.3 | 0.045 | 80.6 | 80.4 |
| sg13_lv_pmos | 1/1 | fs_hot | 287.8 | 1.110 | 175.9 | 0.359 | 0.692 | 286.2 | 0.060 | 140.9 | 137.2 |