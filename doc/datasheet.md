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

## EKV device fit

The sizing tool describes each kit device by the EKV model of "Ultra-Low-Voltage IC Design Methods" (section 2.1 and 2.2). `sherd sweep` simulates every device geometry that `design/sizes.toml` draws, and a 1/1 um reference of each device, at the nine sign-off corners in ngspice with the kit's PSP models. `sherd fit` fits the model to the device's channel current (PSP's `ids`, so gate, junction and impact-ionisation currents are left out), and `sherd fit --check` compares the model with the sweeps. The sweeps are made for each width as well as each length, because the kit's narrow-width effect is large. In a throwaway deck at tt with VGS = VDS = 1.2 V (2026-12-23), the 0.13 um NMOS carried 548 uA/um at W = 0.15 um and 390 uA/um at W = 0.3 um.

| Figure | Sweep | Method |
|---|---|---|
| VTH, n, I_spec (Eq. 1) | ID against VGS from -0.3 V to 1.2 V in 2 mV steps, VDS = 1.2 V, VBS = 0 | least squares on the log of the current over the points with IC from 0.01 to 30, repeated until that set of points repeats |
| gamma, 2 phiF (Eq. 3) | the same at VBS = -0.2 V to -0.8 V | VTH at each VBS with n and I_spec held, then Eq. 3 through those values with VTH0 held |
| VTH at 50 mV | ID against VGS at VDS = 50 mV | VTH of I_spec W/L (IC_f - IC_r) with n and I_spec held |
| Knee | ID against VDS at the gate voltage nearest IC = 0.01 | ln ID fitted with ln(1 - exp(-VDS/(m UT))) plus a cubic in VDS for barrier lowering, knee at m UT ln 50, the 98 % point |
| gm/ID error | the Eq. 1 sweep | Eq. 2 with the fitted n and I_spec against dID/dVGS / ID, largest relative error over IC 0.1 to 10 |
| Current error | the Eq. 1 sweep at every VBS | Eq. 1 with VTH from Eq. 3 against ID, largest relative error over IC 0.1 to 10 |

Voltages are taken in each device's own sense, so the PMOS figures are magnitudes. I_spec is the current of one square (ID = I_spec W/L IC). The check fails above 15 % on either error. The bar on gm/ID is the specification's, and the bar on the current is our own, so that a wrong VTH, Eq. 3 or kT/q can't pass with a good gm/ID. It also fails on a slope factor outside 1 to 2.

### Check

The check passes at all 45 fits in the same run. The worst errors of each geometry are given below. Every worst gm/ID error lies near IC = 10, where Eq. 2 falls below the simulated gm/ID. Every worst current error lies at VBS = -0.8 V, where n has fallen below its value at VBS = 0.

| Device | W/L (um) | Worst gm/ID error | Corner | IC | Worst current error | Corner |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.30/0.13 | 13.11 % | ff_cold | 9.93 | 10.06 % | ff_hot |
| sg13_lv_nmos | 0.20/0.13 | 12.43 % | ff_cold | 9.84 | 8.07 % | ff_hot |
| sg13_lv_nmos | 1/1 | 10.60 % | sf_hot | 9.96 | 8.90 % | ss_hot |
| sg13_lv_pmos | 0.15/0.13 | 9.56 % | ff_hot | 8.18 | 10.98 % | ff_hot |
| sg13_lv_pmos | 1/1 | 9.73 % | ss_hot | 9.91 | 7.75 % | ff_hot |

The fit window decides how close the short NMOS comes to the bar. The same sweeps, fitted again with other windows in place of IC 0.01 to 30 by a script that called `sherd fit`'s own code (2026-12-23, not kept), gave these worst gm/ID errors over all 45 fits. Eq. 1 fitted to itself shows why no window reaches zero, since the gm/ID of Eq. 1 lies up to 10.86 % above Eq. 2 near IC = 8.3 (`tests/test_fit.py`).

| Fit window (IC) | Worst gm/ID error | At |
|---|---|---|
| 0.1 to 10 | 16.61 % | sg13_lv_nmos 0.30/0.13, ff_cold |
| 0.01 to 10 | 15.37 % | sg13_lv_nmos 0.30/0.13, ff_cold |
| 0.1 to 30 | 14.83 % | sg13_lv_pmos 0.15/0.13, ss_cold |
| 0.01 to 30 (used) | 13.11 % | sg13_lv_nmos 0.30/0.13, ff_cold |
| 0.001 to 100 | 14.75 % | sg13_lv_nmos 0.20/0.13, ff_hot |

The planted fault gmid_sqrt_dropped (Eq. 2 without its square root) reads 69.97 % at the same fit and fails the check at all 45 fits in the sign-off's faults check.

### Fit table

The knee lies between 0.85 and 1.08 times 4 kT/q at every fit, so the weak-inversion floor of the reference text holds for the kit's devices once barrier lowering is taken apart from it. Barrier lowering itself is large. At 50 mV the threshold of the 0.13 um devices is 37 mV to 62 mV above the saturated one (23 mV to 31 mV for the long NMOS, whose pocket implants act the same way, and within 2 mV for the long PMOS). The cell sizing must take this into account for a pull-down in its linear region.

Figures from `make test` in a clean clone (`.ci/run` on two cores, 2026-12-23, with ngspice 45 and the kit's PSP models), copied from build/fit/table.md.

| Device | W/L (um) | Corner | VTH (mV) | n | I_spec (nA) | gamma (V^0.5) | 2 phiF (V) | VTH at 50 mV (mV) | Knee (mV) | 4 kT/q (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.2/0.13 | tt | 427.6 | 1.266 | 476.2 | 0.221 | 0.612 | 475.7 | 99.9 | 103.5 |
| sg13_lv_nmos | 0.2/0.13 | ss_cold | 527.6 | 1.177 | 244.4 | 0.220 | 0.806 | 565.0 | 75.1 | 80.4 |
| sg13_lv_nmos | 0.2/0.13 | ss_hot | 436.5 | 1.132 | 515.5 | 0.217 | 0.506 | 485.6 | 119.0 | 137.2 |
| sg13_lv_nmos | 0.2/0.13 | ff_cold | 388.3 | 1.369 | 368.9 | 0.222 | 0.664 | 432.5 | 85.0 | 80.4 |
| sg13_lv_nmos | 0.2/0.13 | ff_hot | 294.0 | 1.267 | 743.8 | 0.216 | 0.374 | 350.7 | 129.2 | 137.2 |
| sg13_lv_nmos | 0.2/0.13 | sf_cold | 493.3 | 1.248 | 280.6 | 0.223 | 0.767 | 533.1 | 78.5 | 80.4 |
| sg13_lv_nmos | 0.2/0.13 | sf_hot | 400.0 | 1.178 | 575.5 | 0.218 | 0.470 | 451.8 | 122.7 | 137.2 |
| sg13_lv_nmos | 0.2/0.13 | fs_cold | 423.5 | 1.344 | 344.3 | 0.223 | 0.696 | 466.8 | 83.1 | 80.4 |
| sg13_lv_nmos | 0.2/0.13 | fs_hot | 328.7 | 1.246 | 690.4 | 0.218 | 0.404 | 384.2 | 127.8 | 137.2 |
| sg13_lv_nmos | 0.3/0.13 | tt | 419.3 | 1.277 | 366.0 | 0.214 | 0.660 | 473.1 | 99.1 | 103.5 |
| sg13_lv_nmos | 0.3/0.13 | ss_cold | 513.3 | 1.181 | 180.9 | 0.214 | 0.847 | 555.2 | 73.9 | 80.4 |
| sg13_lv_nmos | 0.3/0.13 | ss_hot | 422.2 | 1.132 | 408.3 | 0.207 | 0.546 | 477.2 | 116.6 | 137.2 |
| sg13_lv_nmos | 0.3/0.13 | ff_cold | 386.6 | 1.386 | 273.8 | 0.216 | 0.714 | 435.8 | 84.8 | 80.4 |
| sg13_lv_nmos | 0.3/0.13 | ff_hot | 293.2 | 1.272 | 587.2 | 0.205 | 0.420 | 355.7 | 128.0 | 137.2 |
| sg13_lv_nmos | 0.3/0.13 | sf_cold | 482.1 | 1.257 | 208.0 | 0.217 | 0.812 | 527.0 | 78.1 | 80.4 |
| sg13_lv_nmos | 0.3/0.13 | sf_hot | 389.2 | 1.181 | 457.2 | 0.208 | 0.512 | 447.2 | 120.7 | 137.2 |
| sg13_lv_nmos | 0.3/0.13 | fs_cold | 418.6 | 1.359 | 254.9 | 0.217 | 0.743 | 467.1 | 83.0 | 80.4 |
| sg13_lv_nmos | 0.3/0.13 | fs_hot | 324.8 | 1.252 | 549.1 | 0.207 | 0.451 | 386.6 | 126.4 | 137.2 |
| sg13_lv_nmos | 1/1 | tt | 215.5 | 1.083 | 437.5 | 0.235 | 0.776 | 242.5 | 101.6 | 103.5 |
| sg13_lv_nmos | 1/1 | ss_cold | 314.6 | 1.073 | 363.3 | 0.242 | 0.928 | 338.9 | 78.5 | 80.4 |
| sg13_lv_nmos | 1/1 | ss_hot | 174.5 | 1.080 | 419.4 | 0.238 | 0.640 | 205.8 | 132.1 | 137.2 |
| sg13_lv_nmos | 1/1 | ff_cold | 220.3 | 1.090 | 412.9 | 0.230 | 0.852 | 243.4 | 80.8 | 80.4 |
| sg13_lv_nmos | 1/1 | ff_hot | 81.8 | 1.094 | 471.5 | 0.227 | 0.563 | 111.1 | 134.8 | 137.2 |
| sg13_lv_nmos | 1/1 | sf_cold | 290.4 | 1.079 | 376.2 | 0.239 | 0.912 | 314.5 | 79.2 | 80.4 |
| sg13_lv_nmos | 1/1 | sf_hot | 150.6 | 1.085 | 432.6 | 0.236 | 0.622 | 181.4 | 133.0 | 137.2 |
| sg13_lv_nmos | 1/1 | fs_cold | 243.4 | 1.089 | 402.3 | 0.233 | 0.871 | 266.9 | 80.1 | 80.4 |
| sg13_lv_nmos | 1/1 | fs_hot | 104.4 | 1.093 | 459.4 | 0.229 | 0.579 | 134.2 | 134.4 | 137.2 |
| sg13_lv_pmos | 0.15/0.13 | tt | 401.8 | 1.187 | 275.9 | 0.217 | 0.522 | 443.2 | 103.2 | 103.5 |
| sg13_lv_pmos | 0.15/0.13 | ss_cold | 530.9 | 1.124 | 182.6 | 0.215 | 0.714 | 571.6 | 79.3 | 80.4 |
| sg13_lv_pmos | 0.15/0.13 | ss_hot | 425.8 | 1.144 | 315.1 | 0.220 | 0.435 | 465.0 | 127.7 | 137.2 |
| sg13_lv_pmos | 0.15/0.13 | ff_cold | 340.4 | 1.262 | 242.1 | 0.219 | 0.550 | 382.7 | 86.7 | 80.4 |
| sg13_lv_pmos | 0.15/0.13 | ff_hot | 230.3 | 1.261 | 426.2 | 0.224 | 0.288 | 272.5 | 135.2 | 137.2 |
| sg13_lv_pmos | 0.15/0.13 | sf_cold | 389.3 | 1.225 | 223.6 | 0.218 | 0.595 | 431.2 | 84.9 | 80.4 |
| sg13_lv_pmos | 0.15/0.13 | sf_hot | 280.6 | 1.229 | 393.1 | 0.222 | 0.324 | 322.0 | 133.4 | 137.2 |
| sg13_lv_pmos | 0.15/0.13 | fs_cold | 485.2 | 1.160 | 197.6 | 0.215 | 0.671 | 526.3 | 81.3 | 80.4 |
| sg13_lv_pmos | 0.15/0.13 | fs_hot | 378.3 | 1.170 | 338.3 | 0.221 | 0.400 | 418.2 | 129.7 | 137.2 |
| sg13_lv_pmos | 1/1 | tt | 331.4 | 1.082 | 131.3 | 0.354 | 0.879 | 331.1 | 104.6 | 103.5 |
| sg13_lv_pmos | 1/1 | ss_cold | 413.1 | 1.058 | 96.2 | 0.361 | 1.067 | 413.9 | 80.0 | 80.4 |
| sg13_lv_pmos | 1/1 | ss_hot | 311.7 | 1.107 | 171.7 | 0.362 | 0.712 | 309.9 | 141.3 | 137.2 |
| sg13_lv_pmos | 1/1 | ff_cold | 315.4 | 1.070 | 102.6 | 0.345 | 0.973 | 316.3 | 80.9 | 80.4 |
| sg13_lv_pmos | 1/1 | ff_hot | 213.4 | 1.118 | 190.1 | 0.348 | 0.628 | 212.1 | 142.3 | 137.2 |
| sg13_lv_pmos | 1/1 | sf_cold | 340.5 | 1.067 | 100.6 | 0.350 | 0.999 | 341.4 | 81.1 | 80.4 |
| sg13_lv_pmos | 1/1 | sf_hot | 238.7 | 1.115 | 185.1 | 0.352 | 0.649 | 237.3 | 141.4 | 137.2 |
| sg13_lv_pmos | 1/1 | fs_cold | 389.5 | 1.062 | 97.7 | 0.357 | 1.044 | 390.3 | 80.6 | 80.4 |
| sg13_lv_pmos | 1/1 | fs_hot | 287.8 | 1.110 | 175.9 | 0.359 | 0.692 | 286.2 | 140.9 | 137.2 |
