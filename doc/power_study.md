# Header study

The array and its periphery sit on the gated rail VDDA. `sherd_power` joins it to VDD through a PMOS header in active mode and to VRET through an NMOS clamp in retention, with a break-before-make driver on VDD and a MOS decap on VDDA. `sherd size power` chose the sizes below (`doc/sizing.md`, section "Power switches"). This study checks them on the schematic, and measures the rejected rival, a stack of two diode-connected NMOS from VDD.

| Device | Size (fingers x W/L, um) |
|---|---|
| Header, sg13_lv_pmos | 4 x 2/0.13 |
| Clamp, sg13_lv_nmos | 8 x 1/0.13 |
| Decap, sg13_lv_nmos | 20 x 2/2 |
| Header's gate driver | 1 x 0.5/0.13 each polarity |
| Delay inverters | 0.15/1 |

## Method

`doc/power_study.py` builds the 8x8 array from the schematic netlists in build/netlists with `sherd.array`, as the sizing does: a row driver on each row, and a precharge, a write driver and a sense on each column. `sherd_power` drives the rail. Every control is a bench source at its retention level: address literals, WRITE and DIN at 0, PRE_N at 0 (precharge on), WLE_N and SLEEP at VDD. The cells hold the checkerboard. Transients use gear, because the trapezoidal rule rings on the rail's capacitance (design review R3-2).

- Retention: the array and the power cell each sit on a rail held by a bench source swept down from 0.8 V. The array's current at VRET comes from `sherd.array`, which fails unless every cell holds its data there. The power cell adds its own current on the same rail: header leakage less decap leakage, and the clamp. VRET sources the sum at VRET, and the rail sits below VRET by that sum over the clamp's conductance. A single operating point of the whole circuit landed with all 64 cells near their metastable point at ss_hot, sf_hot and fs_hot, drawing up to 3.5 uA, so it was not used.
- Rival: the array alone on the swept rail, with the diode stack (1/0.13 um each) from VDD on it. Its level is where the held source carries nothing.
- Power-up (design review DR-7): VRET at 0.5 V, VDD ramping from 0 to 1.2 V in 1 us, and SLEEP tied to VDD ("high"), tied to VSS ("low"), or left on 1 GOhm to half of VDD ("floating"). The table gives the largest currents while VDD is still below VRET, when only VRET can drive the rail.
- Entry and wake: the array starts active with its data set by initial conditions, SLEEP rises at 5 ns and falls at 405 ns. Settling is to VRET + 5 mV, and the wake to VDD - 50 mV, both from SLEEP's edge.
- Droop: the load cycles of the sizing (idle, two writes of inverted data, two reads; 10 ns each) through the kit's header, against the sizing's EKV droop on loads measured in the same run.

## Results

All tables come from the run of 2026-12-24: `taskset -c 0-3 .venv/bin/python doc/power_study.py --jobs 4`, on the netlists of commit 9eb91cf.

### Retention

| Corner | Rail at 1.2 V, mV | From VRET at 1.2 V, nA | From VDD at 1.2 V, nA | Rail at 1.32 V, mV | From VRET at 1.32 V, nA | Diode-stack rail, mV |
|---|---|---|---|---|---|---|
| tt | 500.0 | 0.674 | 0.763 | 500.0 | 0.643 | 699 |
| ss_cold | 500.0 | 0.0609 | 0.0489 | 500.0 | 0.0598 | 625 |
| ss_hot | 500.0 | 2.31 | 4.61 | 500.0 | 2.07 | 642 |
| ff_cold | 500.0 | 1.08 | 0.843 | 500.0 | 1.05 | 697 |
| ff_hot | 499.9 | 249 | 161 | 499.9 | 243 | 567 |
| sf_cold | 500.0 | 0.125 | 0.149 | 500.0 | 0.119 | 615 |
| sf_hot | 500.0 | 14.7 | 52.6 | 500.0 | 11.8 | 552 |
| fs_cold | 500.0 | 0.519 | 0.342 | 500.0 | 0.509 | 718 |
| fs_hot | 500.0 | 78.8 | 25.7 | 500.0 | 78.3 | 614 |

VRET sources current at every corner at 1.2 V and 1.32 V, so VDD never feeds VRET through the header (design review R3-3). The least margin is at sf_hot, where the header leaks 34 nA of the array's 45.3 nA at 1.32 V and VRET is left to source 11.8 nA. The clamp holds the rail within 0.1 mV of VRET. The decap's gate leakage is part of VRET's current: at tt it draws about 0.4 nA, as much as the 64 cells (0.364 nA), and at ss_cold it is most of the 0.06 nA (design review P10-2).

The rival's figures are those of the first part of this study, run again: with 1/0.13 um diodes it holds the rail from 552 mV (sf_hot) to 718 mV (fs_cold). The level follows the array's leakage at each corner, and no corner falls inside the 480 mV to 520 mV of the retention row. The plan's estimate of 0.27 V to 0.66 V came from a throwaway deck of other sizes, and it also spans more than the row allows. The regulated VRET stays the choice.

### Power-up

| Corner | SLEEP | Largest current into VDD, nA | Largest current from VRET, nA | Highest rail, mV |
|---|---|---|---|---|
| tt | high | 0.0416 | 918 | 177.0 |
| tt | low | 0.0416 | 3.61 | 495.8 |
| tt | floating | 0.0416 | 3.61 | 44.6 |
| ss_cold | high | 0.0000922 | 0.000166 | 46.2 |
| ss_cold | low | 0.0000922 | 11.3 | 46.2 |
| ss_cold | floating | 0.0000922 | 0.000166 | 46.2 |
| ff_hot | high | 7.87 | 1460 | 266.9 |
| ff_hot | low | 7.87 | 28.1 | 497.9 |
| ff_hot | floating | 7.87 | 28.2 | 497.9 |

The current into VDD stays below 8 nA in every case, and it is the same whatever SLEEP does, so it is junction and channel leakage at VDD near 0, not a path from VRET. The plan's failing case drove 1.6 uA to 6 uA into VDD (design review DR-7). With SLEEP tied to VDD, the clamp turns on as soon as VDD gives its gate a few hundred mV, and VRET charges the rail and the decap (up to 1.46 uA at ff_hot). That charge goes to VDDA, which stays below VRET. With SLEEP low, the header takes the rail up with VDD.

### Entry into retention, dwell and wake

| Corner | VDD, V | Settling to VRET + 5 mV, ns | Rail at the end of a 400 ns dwell, mV | Wake to VDD - 50 mV, ns |
|---|---|---|---|---|
| tt | 1.2 | 6.7 | 500.0 | 2.03 |
| ss_cold | 1.2 | 14.1 | 500.0 | 2.14 |
| ss_hot | 1.2 | 7.8 | 500.0 | 2.74 |
| ff_cold | 1.2 | 5.4 | 500.0 | 1.52 |
| ff_hot | 1.2 | 4.2 | 499.9 | 1.97 |
| sf_cold | 1.2 | 10.6 | 500.0 | 1.72 |
| sf_hot | 1.2 | 6.3 | 500.0 | 2.20 |
| fs_cold | 1.2 | 6.8 | 500.0 | 1.95 |
| fs_hot | 1.2 | 5.0 | 500.0 | 2.45 |
| ss_cold | 1.08 | 120.6 | 500.0 | 2.62 |
| ss_cold | 1.32 | 5.3 | 500.0 | 1.87 |

The clamp's source at VRET raises its threshold, so at ss_cold and 1.08 V its gate has almost no overdrive left and the settling takes 120.6 ns, against 14.1 ns at 1.2 V (design review R3-4). The sizing's EKV figure for the same case is 116 ns on 1.1 pF. After extraction, the `power` bench gives 128.8 ns for the same case on a bench rail of 0.14 pF (row `power_settle`; `signoff run signoff/sherd.toml --only drc,lvs,pex,spec` at commit 8c8f18d, 2026-12-24), the slowest figure. With a factor of two in time, the sequencer's dwell is 260 ns, 26 cycles of 10 ns. The macro's rail will add the wiring's capacitance, so the macro bench checks the dwell again with `rail_retention`.

The rail reaches VDD - 50 mV 1.5 ns to 2.7 ns after SLEEP falls, without reads. The wake row's limit is 100 ns.

`sherd predict wake`, on the loads that `sherd size power` measured (1.07 pF to 1.15 pF with the decap, and 6.2 uA to 7.0 uA of reads), gives a rail time of 0.93 ns at tt, 1.02 ns at ss_cold, 1.14 ns at ss_hot and 0.80 ns at ff_hot, before the read access of 8 ns (run of 2026-12-24 on the loads of commit 3995a8d). The study's figures from SLEEP's edge are 1.1 ns to 1.6 ns longer. That is the driver's delay before the header's gate falls: the clamp's gate first, then the two delay inverters of the break-before-make gap. The prediction leaves it out, which the comparison with the macro's wake must mend (`sizing:wake_prediction` in `signoff/pending`).

### Droop

| Corner | Droop in ngspice, mV | EKV droop, mV |
|---|---|---|
| tt | 39.2 | 33.0 |
| ss_cold | 37.1 | 33.1 |
| ss_hot | 39.2 | 33.8 |
| ff_hot | 38.6 | 38.1 |

Through the kit's header the rail dips at most 39.2 mV below VDD, within the 50 mV of the `active_droop` row. The EKV figure is 1 % to 16 % lower, most at tt, and the sizing's 15 % guard band covers it only just there. The deepest dip comes in the first nanosecond of the precharge that follows a write, when eight bitlines at 0 V draw about 50 fC. Without the decap the header would need about 34 um of width for the droop (`sherd size power` on the bare rail), and would then leak more than the array at ss_hot (design review P10-1).

## Not done

- The droop at 1.32 V and the settling at other corners with 1.08 V belong to the crossing study (`study:crossings` in `signoff/pending`).
- The study uses the schematic. The power cell's own figures after extraction are the `power` bench's, in the datasheet; the macro's are the macro bench's, which is not built.
