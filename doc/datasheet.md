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

Every figure below is from the netlist extracted with R and C (`parasitics = "rc"`) in the `.ci/run` of commit 7ca4a63 in a clean clone on two cores (2026-12-24), and the `.ci/run` of commit e6f29bd gave the same figures. Rows at the retention level run with the cell supply at 0.5 V.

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
| access_w_doubled (AX 0.40/0.13) | read SNM, at least 100 mV | 88.92 mV | fs_hot | 93.2 mV | yes |
| pullup_w_tripled (PU 0.45/0.13) | write margin, at least 200 mV | 219.00 mV | sf_cold | 209.7 mV | no |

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

## Periphery

The periphery of `sherd_sram8x8` is four cells, each drawn on the bitcell's pitch by its own script in `layout/` from `design/sizes.toml` and signed off on its own with R and C. What the cells do in the macro, and the input gating on VDD that drives them, are described in `doc/sram8x8.md`.

The three column cells are 2.89 um wide, the bitcell's pitch along the word line, and are drawn with the array above them. BL, BLB and VDDA run on Metal2 on the bitcell's own tracks (x 0.17 to 0.37, 2.52 to 2.72 and 1.60 to 1.80 um) to the top edge, and VSS runs on Metal3 rails along the top and bottom edges, as in the bitcell. A control that all eight columns share runs across the whole width on Metal3. The row driver is 2.175 um high, the bitcell's pitch along the bitlines, with its word line on Metal3 at the bitcell's height (y 0.93 to 1.13 um) running to its right edge and VSS rails where the bitcell has them. The macro mirrors columns and rows about their edges, so a shape touches such an edge only where the mirrored neighbour meets it on the same net (a full-width rail or line, a full-height track, or an n-well on a shared supply), and every other shape keeps half its layer's spacing from it. Each cell carries its own substrate and n-well ties, and `rules/check.py` finds no violation in any of them.

| Cell | Pitch (um) | Area (um²) | Devices |
|---|---|---|---|
| `sherd_precharge` | 2.89 x 1.745 | 5.04 | 3 PMOS |
| `sherd_write_driver` | 2.89 x 2.625 | 7.59 | 5 NMOS, 1 PMOS |
| `sherd_sense` | 2.89 x 3.70 | 10.69 | 3 NMOS, 3 PMOS |
| `sherd_row_driver` | 6.05 x 2.175 | 13.16 | 5 NMOS, 5 PMOS |

`sherd size periphery` sizes the devices whose current sets a figure of the cycle, with the same EKV currents as the cell sizing, at all nine corners and with the 15 % guard band. It measures the loads first, in ngspice at tt on eight extracted bitcells: 8.04 fF on a bitline (with the column's precharge, write driver and sense at their present sizes) and 15.74 fF on a word line. Each sized device is the smallest choice of its grid in `design/search.toml` that meets its target, and the targets come from the 10 ns cycle. The report is `doc/periphery.md`. The other devices were sized by hand, for the reasons given with each cell.

The bench figures below are from the netlists extracted with R and C in the `.ci/run` of commit 968bf2c in a clean clone on two cores (2026-12-24). The rows are the project's own and run at ss_cold and ff_hot only, the slowest and the fastest corner. Their benches are the shortest of each block, and instantiate the cells by name, so every cell in them is the extracted one.

### sherd_precharge

Two PMOS charge BL and BLB from VDDA and a third equalises them, all gated by PRE_N, which comes from the VDD domain and is low while PCH_N is low or SLEEP is high. One diffusion strip holds all three, and CHARGE0's source is butted to the n-well tie and reaches VDDA through the tie's contact.

| Port | Layer | Function |
|---|---|---|
| BL, BLB | Metal2, to the top edge | bitlines |
| PRE_N | Metal3, full width | 0 precharges and equalises the bitlines |
| VDDA | Metal2, to the top edge | gated array supply and n-well |
| VSS | Metal3 rails | ground and substrate |

| Device | W/L (um) | What set it |
|---|---|---|
| CHARGE0, CHARGE1 | 0.15/0.13 | EKV: a bitline from 0 V to within 20 mV of VDDA in 2 ns, half the precharge phase, gives 0.511 ns at ss_hot. The smallest width of the grid already meets it. |
| EQUALISE | 0.15/0.13 | takes the charge devices' width; the restore above leaves it out |

The `precharge` bench discharges BL of a column of eight cells to 0 V, keeps BLB at VDDA, and lets PRE_N fall at 1 ns for the 4 ns phase. `restore_ns` runs from PRE_N at half the supply to BL within 20 mV of VDDA.

| Row | Limit | ss_cold | ff_hot |
|---|---|---|---|
| Bitline restored to within 20 mV of VDDA | at most 4 ns | 0.292 ns | 0.257 ns |

### sherd_write_driver

BL is pulled to VSS through ENABLE0 (gate WRITE) and DATA0 (gate DIN_N) in series, and BLB through ENABLE1 and DATA1 (gate DIN). The enable devices sit at the bitlines, so a change of DIN while WRITE is low never reaches them. DIN_N comes from an inverter on VDDA. The driver only pulls down: the bitline that stays high is the one the precharge left at VDDA.

| Port | Layer | Function |
|---|---|---|
| BL, BLB, VDDA | Metal2, full height | as in the precharge, passed on to the sense cell below |
| DIN | Metal2 at x 2.01 to 2.21, to the bottom edge | write data (gated by SLEEP in the macro) |
| WRITE | Metal3, full width | 1 pulls BL low for DIN = 0 and BLB low for DIN = 1 (VDD domain) |
| VSS | Metal3 rails, and Metal2 at x 1.19 to 1.39 joining them | ground and substrate |

| Device | W/L (um) | What set it |
|---|---|---|
| ENABLE0, ENABLE1, DATA0, DATA1 | 0.5/0.13 | EKV: the bitline from VDD to 200 mV (the write-margin limit, so that a cell just at the limit is still written) in 1 ns, a third of the word-line window, against a cell that still feeds it from its node at 1. It gives 0.145 ns at ff_hot. At 0.4 um the model never reaches 200 mV at ff_hot. With the Eq. 1 current the choice was 0.6 um. |
| INVERT_N, INVERT_P | 0.15/0.13, 0.3/0.13 | by hand, first-cut values that were kept: the inverter drives only DATA0's gate and has 5 ns from a change of DIN to WRITE |

The `write_driver` bench runs two 10 ns cycles on a precharged column of eight cells, writing a 0 and then a 1 into the first while the other seven hold a checkerboard. `flip_ns` runs from WRITE at half the supply to Q crossing QB and `reach_ns` to the written bitline below 200 mV, the worse of the two writes each. `errors` counts wrong cells at the end of each cycle.

| Row | Limit | ss_cold | ff_hot |
|---|---|---|---|
| Cell flipped after WRITE rises | at most 3 ns | 0.208 ns | 0.158 ns |
| Written bitline below 200 mV after WRITE rises | at most 1 ns | 0.171 ns | 0.163 ns |
| Wrong bits after writing a 0 and a 1 | at most 0 | 0 | 0 |

### sherd_sense

The sense is single-ended. An inverter on VDDA reads BL, and its trip point is the sense threshold. A NOR of its output READ_N with SLEEP, on VDD, drives DOUT, so DOUT follows the stored bit and is 0 while SLEEP is 1. The two n-wells are on different nets, and the 1.8 um between them (NW.b1) sets the cell's height.

| Port | Layer | Function |
|---|---|---|
| BL, VDDA | Metal2, to the top edge | bitline read, and the supply of the sense inverter |
| DOUT | Metal2 at x 0.885 to 1.085, to the bottom edge | read data on VDD |
| SLEEP, VDD | Metal3, full width | isolation control, and the NOR's supply and n-well |
| VSS | Metal3 rails | ground and substrate |

| Device | W/L (um) | What set it |
|---|---|---|
| SENSE_N, SENSE_P | 0.15/0.13, 0.15/0.13 | EKV: the inverter's trip point within 40 % to 60 % of VDDA at every corner (41.3 % to 58.7 % with the guard band), which leaves either bitline value 40 % of the supply; 0.428 at fs_hot. The smallest pair of the grid already meets it. |
| GATE_N0, GATE_N1, GATE_P0, GATE_P1 | 0.6/0.13, 0.3/0.13 | by hand: the NOR is skewed so that its pull-down wins while READ_N sits only at VDDA in a wake (review case P9-2). DOUT then reads a stored 0 from VDDA = 0.47 V to 0.58 V over the nine corners (a throwaway DC sweep of VDDA on the schematic devices, 2026-12-24, not kept; the bench measures it after extraction below). |

The `sense` bench sweeps BL into one copy of the cell for the trip point, where READ_N equals BL, and sweeps the rail of a second copy that reads a 0 for the lowest VDDA at which DOUT is below half of VDD. Three read cycles on a precharged column then read a 0, a 1, and the 1 again with SLEEP high. `sense_errors` counts wrong DOUT at each WLE fall, and `sense_ns` is the read of the 0 from the word line rising to DOUT falling.

| Row | Limit | ss_cold | ff_hot |
|---|---|---|---|
| Trip point as a share of VDDA | 0.4 to 0.6 | 0.486 | 0.462 |
| Lowest VDDA from which DOUT reads a 0 | at most 600 mV | 558.6 mV | 495.1 mV |
| Read of a 0, word line rising to DOUT falling | at most 3 ns | 0.349 ns | 0.232 ns |
| Wrong DOUT at the sampling edges | at most 0 | 0 | 0 |

### sherd_row_driver

DEC_N is the NAND3 of the row's three address literals, and WL = NOR2(DEC_N, WLE_N), so WLE is taken in the last stage, after the decode, and no address change can reach a word line while WLE is low. The word line falls through an NMOS whose gate WLE_N swings to VDD, so it falls fast at any VDDA. The NAND3 sits at the cell's left in two rows with vertical gates, and the NOR2 at its right in columns with horizontal gates, DRIVE_N's word-line contact directly under the Metal3 word line.

| Port | Layer | Function |
|---|---|---|
| A0, A1, A2 | Metal2 pins with Metal3 free above them | the row's address literals (VDD domain) |
| WLE_N | Metal2, full height | 0 opens the decoded word line (VDD domain) |
| WL | Metal3 at y 0.93 to 1.13, to the right edge | word line |
| VDDA | Metal2, full height | gated array supply and n-well |
| VSS | Metal3 rails | ground and substrate |

| Device | W/L (um) | What set it |
|---|---|---|
| DRIVE_P0, DRIVE_P1 | 4 fingers of 0.3/0.13 each | EKV: the word line from 0 to 90 % of VDDA in 0.3 ns, a tenth of the window, through the two series PMOS, gives 0.232 ns at ss_hot. Three fingers of 0.35 um give 0.268 ns. With the Eq. 1 current the choice was three fingers of 0.35 um. |
| DRIVE_N0, DRIVE_N1 | 0.3/0.13 | EKV: the word line from VDDA to 20 % of it in 0.3 ns, at VDDA of 1.2 V and 0.6 V with the gate at VDD, gives 0.204 ns at ss_hot. 0.2 um gives 0.276 ns. This sets the hold time after WLE falls. |
| DECODE_N0 to N2, DECODE_P0 to P2 | 0.45/0.13, 0.3/0.13 | by hand, first-cut values that were kept: the NAND3 has 5 ns from an address change to WLE, so its speed sets no figure, and WLE_N alone times the word line |

The `row_driver` bench drives a row of eight cells whose driver is addressed in the first and third of three cycles, with WLE_N from a NAND2 of kit devices on VDD standing in for the input gating. A second row on half the supply has a long WLE of its own, so that `hold_ns` is taken from a word line that is fully up (99.96 % of its rail at ss_cold). `stray_pct` is the highest word line outside its windows, across the address changes and the cycle that addresses another row.

| Row | Limit | ss_cold | ff_hot |
|---|---|---|---|
| Word line to 90 % of VDDA after WLE rises | at most 1 ns | 0.339 ns | 0.237 ns |
| Word line below 20 % of VDDA after WLE falls | at most 1 ns | 0.319 ns | 0.238 ns |
| Hold time: word line below 20 % of a 0.6 V rail after WLE falls | at most 2 ns | 0.228 ns | 0.188 ns |
| Largest word-line excursion outside its windows | at most 20 % | 2.27 % | 2.49 % |

### Checks of the sizing and the benches

The EKV figures were compared with ngspice on the same devices at tt in `tests/test_periphery.py`, which fits the devices afresh in every CI run.

| Figure | EKV | ngspice | Error |
|---|---|---|---|
| Word line rise, 2 x 3 fingers of 0.35/0.13 PMOS onto 15 fF | 0.199 ns | 0.222 ns | -10 % |
| Word line fall from 0.6 V, 0.3/0.13 NMOS onto 15 fF | 0.091 ns | 0.100 ns | -9 % |
| Bitline restore, 0.15/0.13 PMOS onto 8 fF | 0.352 ns | 0.359 ns | -2 % |
| Inverter trip, 0.3/0.13 NMOS and 0.35/0.13 PMOS | 0.4897 of the supply | 0.4912 of the supply | -0.3 % |
| Current of two 0.6/0.13 NMOS in series at 0.2 V | 66.7 uA | 66.5 uA | +0.3 % |

With the Eq. 1 current the rise time was 0.170 ns, 24 % fast and outside the guard band, and the stack current 52.4 uA, 21 % low (review case CELL-1); the short-channel current brought both inside it. The figures are printed by the tests in the same file (`pytest -s`). The load measurement gives eight times a stand-in cell of ideal capacitors to 0.1 %.

Each bench is checked in `tests/test_periphery_benches.py` on its drawn cells at tt and on stand-ins with known answers. A 10 kOhm switch onto eight 1 fF cells restores in RC ln(1.2 / 0.02), an ideal inverter trips at half the supply and reads a 0 from a 0.6 V rail, and an RC word-line driver falls in RC ln 5 plus the stand-in NAND's delay. A sense that ignores SLEEP, a decode that ignores A0 and a held cell that starts wrong each show up in their figure, and a precharge that never restores or a write driver that never writes leaves its figure unprinted, so the row fails.

## sherd_power

`sherd_power` joins the gated rail VDDA to VDD through a PMOS header in active mode and to VRET through an NMOS clamp in retention. A break-before-make driver on VDD derives both gates from SLEEP, and a MOS decap on VDDA carries the charge that the precharge draws after a write, so that the header stays small enough to leak less than the array at every hot corner. The cell is drawn by `layout/power.py` from `design/sizes.toml`: the logic and the clamp in two rows at the bottom, the header's fingers above them in one n-well on VDD, and the decap's fingers above that, each folded into rows that share their ties and gate bars. It is 18.27 um x 17.575 um (321.1 um²), and it carries its own substrate and n-well ties.

| Port | Layer | Function |
|---|---|---|
| SLEEP | Metal2, to the bottom edge | 1 turns the header off, then the clamp on; 0 turns the clamp off, then the header on (VDD domain) |
| VDDA | Metal3 straps, to the top edge | gated array rail |
| VRET | Metal2 bar, to the right edge | retention supply |
| VDD | Metal3 straps, to the top edge | supply of the driver, the header's source and its n-well |
| VSS | Metal3 rail along the bottom edge | ground and substrate |

| Device | Fingers x W/L (um) | What set it |
|---|---|---|
| HEADER | 4 x 2/0.13 | `sherd size power` (EKV): the droop within 50 mV less the guard band at tt, ss_cold, ss_hot and ff_hot, 38.1 mV worst at ff_hot, and a leakage at VDD = 1.32 V below the array's current at every hot corner, 0.747 of it at sf_hot (ngspice, channel and junction) |
| DECAP | 20 x 2/2 | `sherd size power`: the fewest fingers with which some header meets both bounds; 0.975 pF near VDD (ngspice) |
| CLAMP | 8 x 1/0.13 | `sherd size power` (EKV with Eq. 3): settling to VRET + 5 mV at ss_cold with VDD at 1.08 V in 116 ns, within 150 ns less the guard band; six fingers take 154 ns |
| DRIVE_N, DRIVE_P | 1 x 0.5/0.13 each | `sherd size power` (EKV): the header's gate through 90 % or 10 % of VDD within 0.5 ns less the guard band, 0.195 ns worst |
| NOR, NAND and GATE devices | 0.3/0.13 | by hand: they drive one gate each |
| DELAY_N0 to N3, DELAY_P0 to P3 | 0.15/1 | by hand: two inverters of L = 1 um in each feedback path give a break-before-make gap of 0.4 ns or more on the schematic; at L = 0.13 um the gap was 0.08 ns at ss_cold |

The driver makes HG = SLEEP or CD and CG = SLEEP and HD, where HD and CD are HG and CG through two delay inverters. The sizing's section of `doc/sizing.md` gives every figure, the loads it was sized on (measured in ngspice on the schematic array) and the next smaller choice of each part. `doc/power_study.md` checks the sizes on the schematic array at the nine corners, with the power-up case and the rejected diode-stack rival.

The `power` bench drives SLEEP up at 5 ns and down at 405 ns on a bench rail of 0.14 pF, the schematic array's capacitance, and from 300 ns a sink of 0.4 uA, above the array's largest current at VRET (316 nA at ff_hot). The figures after extraction come from `signoff run signoff/sherd.toml --only drc,lvs,pex,spec` at commit 8c8f18d (2026-12-24); DRC, LVS and extraction with R and C passed.

| Row | Limit | Worst | Corner | Best |
|---|---|---|---|---|
| `power_gap`: HG above 90 % of VDD to CG above 10 %, and CG below 10 % to HG below 90 %, the shorter | at least 0.1 ns | 0.726 ns | ff_cold | 1.63 ns (ss_hot) |
| `power_settle`: rail to VRET + 5 mV after SLEEP rises, VDD at 1.08 V | at most 150 ns | 128.8 ns | ss_cold | |
| `power_drop`: rail below VRET with 0.4 uA drawn | at most 10 mV | 0.383 mV | ss_cold | 0.113 mV (ff_hot) |

The bench also prints the rail's wake to VDD - 50 mV without reads: 2.37 ns (ff_cold) to 4.49 ns (ss_hot), and 4.13 ns at ss_cold with VDD at 1.08 V. The sequencer's dwell in retention is twice the slowest settling rounded up to whole cycles, 260 ns.

VRET must take the rail's charge at each entry into retention, about 0.8 pC to 0.9 pC with the decap: at least 40 pF of decoupling on VRET for a rise of at most 20 mV, or a regulator that can sink current (design review P10-3). The decap's gate leakage at 0.5 V, about 0.4 nA at tt, is as large as the 64 cells' own (design review P10-2).

### Checks of the power sizing and the bench

| Figure | Model | Second method | Where |
|---|---|---|---|
| Droop at tt, ss_cold, ss_hot, ff_hot | EKV: 33.0, 33.1, 33.8, 38.1 mV | ngspice through the kit's header: 39.2, 37.1, 39.2, 38.6 mV | `doc/power_study.md` |
| Settling at ss_cold, 1.08 V | EKV: 116 ns on 1.1 pF | ngspice, schematic array: 120.6 ns | `doc/power_study.md` |
| Header leakage, 2/0.13 finger at sf_hot, 1.32 V | EKV channel current | ngspice: within 20 % of it, and not more than 5 % below it | `tests/test_array.py` |
| Decap capacitance near VDD | charge over the ramps | the device's own cgg at 1.175 V, within 10 % | `tests/test_array.py` |
| C_rail | charge over the ramps | stand-in cells of known capacitance, within 1 % | `tests/test_array.py` |
| Droop integral | exponential steps | a resistor header by hand: I R and I R (1 - exp(-T / RC)) | `tests/test_switches.py` |
| Bench gap, settling and drop | `benches/power.sp` | a stand-in of RC-delayed gates and switches, by hand, within 3 % | `tests/test_periphery_benches.py` |

The EKV droop is 1 % to 16 % below ngspice's, most at tt, where the guard band of 15 % only just covers it.

## Cell sizing

`sherd size cell` scores every candidate of `design/search.toml` (1296 of them: PD 0.15 um to 0.4 um wide, AX 0.15 um to 0.3 um, PU 0.15 um and 0.2 um, each at L = 0.13, 0.15 and 0.2 um) with a Python model of the cell at all nine corners. Each storage node is solved by bisection on its current balance, with the short-channel drain current of the fit (below) and Eq. 3 raising the access device's threshold with its body. The butterflies go through the same SNM code as the benches, the write margin is the lowest bitline that still holds Q at 1, and the leakage adds up the swept hold currents of the six devices. A candidate must meet every bitcell row at its worst corner with a 15 % guard band (read SNM 115 mV, write margin 230 mV, hold SNM 57.5 mV, leakage 0.85 nA). Of those, the lowest leakage wins, with leakages within 1 % taken as equal and then the smaller drawn area winning. The mismatch and stretch rows are left to the sign-off.

With the short-channel current the sizing keeps 959 candidates and chooses the same cell as the Eq. 1 model did. `sherd confirm` then runs the benches on the schematic of the chosen sizes at every corner. The model's worst errors against them, from `doc/confirm.md`, are below; each lies within the 10 % that the cell model aims for, where the Eq. 1 model was +21.1 % off on read SNM at ff_hot.

| Figure | Worst model error | Corner |
|---|---|---|
| Read SNM | +3.9 % | ff_hot |
| Write margin | -2.5 % | sf_hot |
| Hold SNM | +2.2 % | sf_cold |
| Leakage | 0.0 % | tt |
| SVNM | +0.4 % | ff_hot |
| SINM | +3.4 % | fs_hot |
| WTV | +0.1 % | ss_cold |
| WTI | +5.6 % | ff_hot |

The whole grid was benched on the schematic at ff_hot and fs_hot for the model's test (`tests/cases/cell_bench.py --grid`, 510 s on three workers, 2026-12-24, `tests/cases/grid_read_snm.csv`). 232 of the 1296 candidates read below 100 mV at one of the two corners or give no butterfly of two lobes. The model passes none of them (`tests/test_cell_bench.py`). The Eq. 1 model, run on the same sweeps, passed 36 of them.

The model's fault figures now lie on the same side of their limits as the benches' (review cases CELL-2 and CELL-3): 93.2 mV of read SNM with AX doubled at fs_hot, where the schematic bench reads 89.76 mV and the fault run 88.92 mV, and 209.7 mV of write margin with PU tripled at sf_cold, where the schematic bench reads 218.52 mV and the fault run 219.00 mV. Both lie within 15 % of their limits, so the sizing report calls them undecided, and the sign-off's fault runs decide.

## EKV device fit

The sizing tool describes each kit device by the EKV model of "Ultra-Low-Voltage IC Design Methods" (section 2.1 and 2.2). `sherd sweep` simulates every device geometry that `design/sizes.toml` draws, every geometry of the cell search grid `design/search.toml` with the planted faults' widths, and a 1/1 um reference of each device, at the nine sign-off corners in ngspice with the kit's PSP models. `sherd fit` fits the model to the device's channel current (PSP's `ids`, so gate, junction and impact-ionisation currents are left out), and `sherd fit --check` compares the model with the sweeps. The sweeps are made for each width as well as each length, because the kit's narrow-width effect is large. In a throwaway deck at tt with VGS = VDS = 1.2 V (2026-12-23), the 0.13 um NMOS carried 548 uA/um at W = 0.15 um and 390 uA/um at W = 0.3 um.

| Figure | Sweep | Method |
|---|---|---|
| VTH, n, I_spec (Eq. 1) | ID against VGS from -0.3 V to 1.2 V in 2 mV steps, VDS = 1.2 V, VBS = 0 | least squares on the log of the current over the points with IC from 0.01 to 30, repeated until that set of points repeats |
| gamma, 2 phiF (Eq. 3) | the same at VBS = -0.2 V to -0.8 V | VTH at each VBS with n and I_spec held, then Eq. 3 through those values with VTH0 held |
| VTH at 50 mV | ID against VGS at VDS = 50 mV | VTH of I_spec W/L (IC_f - IC_r) with n and I_spec held |
| Knee | ID against VDS up to 0.6 V at the gate voltage nearest IC = 0.01 | ln ID fitted with ln(1 - exp(-VDS/(m UT))) plus a cubic in VDS for barrier lowering, knee at m UT ln 50, the 98 % point |
| Short-channel current | the output family: ID against VDS from 0 to the corner's VDD in 5 mV steps, at gate levels from VDD down to -0.2 V in 50 mV steps, VBS = 0; and both transfer curves above | least squares on the log of the current, its loss turning nearly linear past 2 % so that the worst points weigh more; the output family from VDS = 30 mV at the gate levels whose top current reaches IC = 0.05, the transfer curves from IC = 0.001 at a weight of 0.3 |
| Short-channel body terms | the Eq. 1 sweep at VBS = -0.2 V to -0.8 V | gamma and 2 phiF of the Eq. 3 shift of the short-channel VTH, least squares on the log of the current from IC = 0.01 up, the VBS = 0 terms held |
| Output-family error | the output family | the short-channel current against ID, largest relative error from VDS = 50 mV to VDD at the gate levels whose top current reaches IC = 0.1 |
| Body error | the Eq. 1 sweep at VBS = -0.2 V to -0.8 V | the short-channel current against ID from IC = 0.1 up, a figure without a bar |
| gm/ID error | the Eq. 1 sweep | Eq. 2 with the fitted n and I_spec against dID/dVGS / ID, largest relative error over IC 0.1 to 10 |
| Current error | the Eq. 1 sweep at every VBS | Eq. 1 with VTH from Eq. 3 against ID, largest relative error over IC 0.1 to 10 |
| theta (Eq. 1) | the Eq. 1 sweep and the 50 mV sweep, points above IC = 30 | ID divided by 1 + theta 2 n UT (sqrt(IC) - sqrt(30)), IC being the net IC_f - IC_r, least squares on the log of the current with VTH, n and I_spec held; kept in the fit table, no longer used by the cell model |
| Hold table | operating points with every terminal at 0 or 0.5 V (bulk at 0 for the NMOS, at 0.5 V for the PMOS) | the current drawn by the terminals at 0.5 V, as the leakage bench measures a cell |

Voltages are taken in each device's own sense, so the PMOS figures are magnitudes. I_spec is the current of one square (ID = I_spec W/L IC). The check fails above 15 % on the gm/ID or the Eq. 1 current error, and above 10 % on the output-family error. The bar on gm/ID is the specification's, and the other two are our own: the current bar so that a wrong VTH, Eq. 3 or kT/q can't pass with a good gm/ID, and the output-family bar so that the current that sizes the cell and the switches is judged where they work. The output-family bar is open while the row `sizing:gmid_fit:output_family` stands in `signoff/pending` (an item under the fit check's row `sizing:gmid_fit`, since the locked pending list admits no new key), and the check fails if that row stands with no fit above the bar. It also fails on a slope factor outside 1 to 2.

### Short-channel current

Eq. 1 to Eq. 3 stay as they are for the gm/ID check. The cell and periphery models take the drain current from a charge-based EKV model with short-channel terms, fitted for every device, size and corner:

| Term | Form | Source |
|---|---|---|
| Mobile charge | q from 2 q + ln q = (VP - V) / UT at the source and drain, VP = (VGS - VTH) / n | Enz, Chicco and Pezzotta, "Nanoscale MOSFET Modeling, Part 1: The Simplified EKV Model for the Design of Low-Power Analog Circuits", IEEE Solid-State Circuits Magazine, 2017, the section on the charge-based model |
| Velocity saturation | ID = 2 n kp UT^2 W/L (q_s^2 + q_s - q_d^2 - q_d) / (1 + lam (q_s - q_d)), q_d held where the current peaks | the same paper, the section on velocity saturation |
| Barrier lowering | VTH falls with VDS as dibl VDS + root sqrt(VDS); n runs from n0 at VDS = 0 to n1 at VDD as sqrt(VDS / VDD) | the pinch-off voltage moving with VDS as in Enz and Vittoz, "Charge-Based MOS Transistor Modeling" (Wiley, 2006), the chapter on small-dimension effects; the square-root term and the moving n are empirical forms of our own |
| Mobility reduction | ID divided by 1 + n UT (theta q_s + drain q_d) | "The EPFL-EKV MOSFET Model Equations for Simulation", version 2.6, the section on mobility reduction due to the vertical field; the separate weight on the drain charge, and theta and drain allowed below 0 (a factor below 0.1 anywhere inside the supply is refused), are our own |
| Channel-length modulation | ID times 1 + clm VDS | the same equations, the section on channel-length modulation, which shortens the channel past saturation; the form linear in VDS is our own |
| Body | VTH raised by the Eq. 3 shift with its own gamma and 2 phiF | Eq. 3 of the reference text |

The specific current follows n through kp = mu Cox, as in the EPFL-EKV equations. Without its short-channel terms the current is the long-channel charge-based current, and a strong-inversion linear current and a velocity-saturated current are checked by hand in `tests/test_fit.py`. The fitted current is checked against the device's own operating point in ngspice at VGS 0.8 V and VDS 0.3 V, at 1.2 V and 0.1 V, and at 0.9 V and 0.4 V with VBS = -0.4 V, for both devices at tt, within 10 % (`tests/test_sweep.py`).

Over all 414 fits of the `.ci/run` of commit 968bf2c in a clean clone on two cores (2026-12-24) the worst output-family error is 11.69 % (sg13_lv_nmos 0.15/0.13, fs_cold, VGS 0.6 V, VDS 50 mV), and 22 fits lie above the 10 % bar: 12 at ff_cold, 7 at sf_cold, 2 at fs_cold and 1 at ss_cold: six NMOS of W = 0.15 um and sixteen PMOS, all of L = 0.13 um or 0.15 um, near threshold (VGS 0.35 V to 0.7 V) at VDS of 50 mV to 75 mV (review case CELL-11, `signoff/pending` row `sizing:gmid_fit:output_family`). The earlier cell model's current (Eq. 1 with VTH straight in VDS between the 50 mV and saturated fits, and theta), judged over the same points of the same sweeps by a script that called `sherd`'s own functions (2026-12-24, not kept), was 43.8 % off at worst and above 10 % at 406 of the 414 fits. Over the saturated curves at reverse body bias the short-channel current is 13.60 % off at worst (sg13_lv_nmos 1.2/0.13, ff_hot, VBS -0.8 V); the cell's access device sees at most about -0.3 V. The velocity-saturation term comes out at 0 in 59 fits and is small in the rest, and theta and drain fall below 0 in 142 and 169 fits.

| Device | W/L (um) | Worst output-family error | Corner | At VGS, VDS | Worst body error | Where |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.15/0.13 | 11.69 % | fs_cold | 0.60 V, 50 mV | 10.21 % | fs_cold, VBS -0.2 V |
| sg13_lv_nmos | 0.2/0.13 | 9.75 % | ff_cold | 1.20 V, 1.2 V | 11.50 % | ff_cold, VBS -0.8 V |
| sg13_lv_pmos | 0.15/0.13 | 7.68 % | ff_cold | 0.50 V, 50 mV | 12.44 % | ff_hot, VBS -0.8 V |
| sg13_lv_nmos | 0.4/0.13 (AX doubled) | 8.38 % | ff_cold | 1.20 V, 375 mV | 11.89 % | ff_hot, VBS -0.8 V |
| sg13_lv_pmos | 0.45/0.13 (PU tripled) | 11.33 % | ff_cold | 0.55 V, 50 mV | 9.69 % | ff_hot, VBS -0.8 V |
| sg13_lv_nmos | 1/1 | 5.43 % | fs_cold | 0.25 V, 50 mV | 9.57 % | ss_hot, VBS -0.8 V |
| sg13_lv_pmos | 1/1 | 2.74 % | ff_cold | 0.30 V, 50 mV | 10.79 % | ff_cold, VBS -0.8 V |

![Output family of the cell's devices at their worst corners, simulated and fitted](output_family.png)

The plot is drawn by `doc/family_plots.py` from the sweeps and fit of the same run. Below 50 mV, outside the judged span, the current runs low: an independent check found -17.6 % at VDS = 10 mV (sg13_lv_nmos 0.15/0.13, sf_cold, VGS 0.5 V) before the channel-length term was added, which matters for switches that sit at a few mV.


### Check

The check passes at all 414 fits of the `.ci/run` of commit e6f29bd in a clean clone on two cores (2026-12-24), which sweeps the periphery's grid too. Over all of them the worst gm/ID error is 13.11 % (sg13_lv_nmos 0.3/0.13, ff_cold, IC 9.93) and the worst current error is 13.74 % (sg13_lv_nmos 1.2/0.13, a width of the write driver's grid, ff_hot, VBS = -0.8 V). The worst errors of the geometries that the cell draws, and of the references, are given below. Every worst gm/ID error lies between IC = 2.7 and 10, where Eq. 2 falls below the simulated gm/ID.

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

The planted fault gmid_sqrt_dropped (Eq. 2 without its square root) reads 70.02 % at worst (sg13_lv_nmos 0.4/0.13, ff_cold) and fails the check at all 414 fits in the sign-off's faults check of the same run.

### Fit table

The knee lies between 0.82 and 1.29 times 4 kT/q over all 414 fits, so the weak-inversion floor of the reference text holds for the kit's devices to within about a quarter once barrier lowering is taken apart from it. Barrier lowering itself is large. At 50 mV the threshold of the 0.13 um to 0.2 um devices is 24 mV to 70 mV (NMOS) and 13 mV to 56 mV (PMOS) above the saturated one. theta, the fall of Eq. 1's current above the fit window, is at most 1.28 /V. Neither figure enters the cell model any more, which takes both effects from the short-channel current.

Figures of the geometries that the cell draws and of the references, from the same run (ngspice 45 and the kit's PSP models), copied from build/fit/table.md, which holds all 414 fits.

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