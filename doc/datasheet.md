# SHERD datasheet

## sherd_bitcell

`sherd_bitcell` is a 6T cell of sg13_lv_nmos pull-downs (PD) and access devices (AX) and sg13_lv_pmos pull-ups (PU). Its n-well is tied to the cell's own supply, so the pull-ups see no body bias in retention. Each cell carries its own substrate and n-well ties, so a lone cell and a tiled array both meet the kit's latch-up rule. The cell is drawn under the kit's ordinary logic rules by `layout/bitcell.py` from `design/sizes.toml`.

| Port | Function |
|---|---|
| BL, BLB | bitlines (Metal2, vertical) |
| WL | word line (Metal3, horizontal) |
| VDD | cell supply and n-well (Metal2) |
| VSS | ground and substrate (Metal1 rail on the top edge) |

| Device | W/L (um) |
|---|---|
| PD | 0.30/0.13 |
| AX | 0.20/0.13 |
| PU | 0.15/0.13 |

The pitch is 3.86 um by 1.835 um, or 7.08 um². This misses the stretch goal of 5 um². Most of the excess is the substrate tie inside the cell (about 1.6 um²), the contacts on the top and bottom edges, which must lie whole inside the pitch and so can't be shared with a neighbour, and the n-well spacing between the NMOS and PMOS diffusion.

### Results

Every figure below is from the extracted netlist of the run `make test` on 2026-12-23 (signoff 1.6c, `signoff run signoff/sherd.toml`). Rows at the retention level run with the cell supply at 0.5 V.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Read SNM at 1.2 V | at least 100 mV | 174.61 mV | fs_hot |
| Write margin by bitline sweep | at least 200 mV | 296.28 mV | sf_cold |
| Hold SNM at 0.5 V | at least 50 mV | 176.94 mV | fs_hot |
| Hold SNM at 0.5 V, 40 samples, mean - 3 sigma | at least 20 mV | 181.34 mV | tt |
| Cell leakage at 0.5 V | at most 1 nA | 0.0066 nA | tt, 27 °C |
| Cell area (stretch) | at most 5 um² | 7.08 um² | |

| Corner | Read SNM (mV) | Write margin (mV) | Hold SNM at 0.5 V (mV) |
|---|---|---|---|
| tt | 234.79 | 375.96 | 207.31 |
| ss_cold | 265.79 | 331.56 | 211.96 |
| ss_hot | 227.51 | 386.52 | 198.32 |
| ff_cold | 234.64 | 373.32 | 214.02 |
| ff_hot | 181.03 | 430.44 | 189.98 |
| sf_cold | 276.16 | 296.28 | 199.68 |
| sf_hot | 233.73 | 346.20 | 184.39 |
| fs_cold | 225.27 | 408.12 | 179.99 |
| fs_hot | 174.61 | 469.08 | 176.94 |

The leakage row is given at tt only. The same bench on the schematic at the hot corners (`signoff sim signoff/sherd.toml leakage --schematic --at vdd=0.5 --corner C`, 2026-12-23, not a sign-off) reads more than the tt limit at two of them, which matters for the retention current of a large array:

| Corner | Cell leakage at 0.5 V (nA) |
|---|---|
| ff_hot | 3.94 |
| fs_hot | 1.02 |
| sf_hot | 0.62 |
| ss_hot | 0.055 |

### Planted faults

Neither cell fault is caught at these sizes, and the sizes are not changed to catch them. Both figures are from the fault runs of the same sign-off.

| Fault | Row | Faulted worst | Corner |
|---|---|---|---|
| access_w_doubled (AX 0.40/0.13) | read SNM, at least 100 mV | 117.70 mV | fs_hot |
| pullup_w_tripled (PU 0.45/0.13) | write margin, at least 200 mV | 201.96 mV | sf_hot |

### Benches

| Bench | Figure | Method |
|---|---|---|
| butterfly_read | snm_mv | Q and then QB forced and swept with WL, BL and BLB at VDD. `sherd/snm.py` takes the smaller lobe's largest square. |
| butterfly_hold | snm_mv | as above with WL at 0 |
| write_sweep | margin_mv | BL ramped from VDD to 0 in 1 us with WL at VDD and Q starting at 1. The margin is BL at the flip; a cell that never flips or did not start at 1 reads 0. |
| leakage | cell_na | VDD, BL and BLB at the supply, WL at 0. The larger total of the two stored states. |

The SNM code agrees with a rotated-axes construction done inside ngspice to within 0.01 mV at tt (`tests/test_snm.py`). At tt and 1.2 V the write margin of the ramp (376.2 mV) agrees with a DC sweep of BL from the held state (377.0 mV), and a 1 GOhm resistor added from either storage node to VSS raises the leakage figure by the hand figure of 0.5 nA at 0.5 V in both stored states (`tests/test_benches.py`).
