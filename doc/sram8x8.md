# sherd_sram8x8 (cells, sequencer and schematic built, layout not built yet)

`sherd_sram8x8` holds 8 words of 8 bits, one word to a row of bitcells. The array and its periphery (row drivers, precharge, write drivers and sense) sit on a gated rail VDDA, so every word line and bitline swings to the same voltage as the cells. Only the power control, with the input gating described below, and the output isolation stay on VDD. In retention VDDA is held near VRET by an NMOS clamp, and in active mode a PMOS header ties it to VDD. The macro has no clock, and a sequencer outside it drives the phases of a 10 ns cycle.

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | | 1.2 V, always on |
| VRET | supply | | 0.5 V retention supply |
| VSS | ground | | |
| SLEEP | input | VDD | 1 puts the array in retention |
| ADDR[2:0] | input | VDD | word address |
| PCH_N | input | VDD | 0 precharges both bitlines of every column to VDDA |
| WLE | input | VDD | 1 raises the addressed word line |
| WE | input | VDD | 1 drives DIN onto the bitlines while WLE is high |
| DIN[7:0] | input | VDD | write data |
| DOUT[7:0] | output | VDD | read data, valid before WLE falls, held at 0 while SLEEP is 1 |

## Cycle

| Time in the cycle | Event |
|---|---|
| 0 ns | ADDR, DIN, WE and SLEEP change; PCH_N falls |
| 4 ns | PCH_N rises |
| 5 ns | WLE rises |
| 8 ns | WLE falls; DOUT is sampled |
| 8 ns + hold | earliest change of ADDR, DIN and WE, once every word line is below 20 % of VDDA |

ADDR, DIN and WE must hold their values after WLE falls until every word line is low. A new address that reaches the row decoder before the word line has fallen opens a second word while the bitlines still carry the written data, and overwrites it. On the lone bitcell (schematic, no bitline or word-line load), a word-line pulse of 20 ps between 20 ps edges already overwrites the cell at tt, ff, fs_hot and the cold slow corners, so no glitch on a row can be tolerated.

The hold time was measured with the `row_driver` bench on the schematic row driver and a row of eight schematic bitcells at ss_cold, on a rail of 0.6 V (`signoff sim signoff/sherd.toml row_driver --corner ss_cold --schematic` at commit e6f29bd, 2026-12-24). WLE_N came from a NAND2 of kit devices on VDD standing in for the input gating, and the word line was fully up (100 % of its rail) when WLE fell. From WLE falling to the word line below 20 % of the rail took 0.119 ns, with the earlier drive of three PMOS fingers of 0.35 um. After extraction, with today's four fingers of 0.3 um, the sign-off gives 0.228 ns at ss_cold and 0.188 ns at ff_hot (row `row_hold`, in the datasheet; the `.ci/run` of commit 968bf2c). The sequencer keeps ADDR, DIN, WE and SLEEP until the start of the next cycle, 2 ns after WLE falls, which leaves a factor of 8 over the extracted figure. The word line falls through an NMOS whose gate WLE_N swings to VDD, so the hold time barely grows as VDDA drops (0.319 ns on the full 1.2 V rail after extraction at ss_cold, against 0.228 ns at 0.6 V). The macro bench will measure it again with the real gate.

## Periphery

Each column has a precharge cell above the array and a write driver and a sense cell below it. Each row has a row driver at the left of the array. The cells are described with their sizes and figures in the datasheet. Each is clean on its own, and the write driver is also clean butted under the bitcell. The sense cell is not yet clean butted under the write driver: its Metal2 at x 1.105 to 1.305 um and 2.43 to 2.63 um stops 60 nm below its top edge, where the write driver's VSS track (x 1.19 to 1.39 um) and BLB track reach its bottom edge, so the macro must leave a Metal2 space between the two or one of them must be redrawn.

| Cell | Function | Supply |
|---|---|---|
| `sherd_precharge` | two PMOS from VDDA to BL and BLB and a PMOS equaliser between them, gated by PRE_N | VDDA |
| `sherd_write_driver` | BL pulled low through ENABLE (gate WRITE) and DATA (gate DIN_N), BLB through ENABLE and DATA (gate DIN); DIN_N from an inverter | VDDA |
| `sherd_sense` | an inverter on BL whose trip point is the sense threshold, and a NOR of its output with SLEEP that drives DOUT | VDDA, and VDD for the NOR |
| `sherd_row_driver` | DEC_N = NAND3 of the row's address literals, WL = NOR2(DEC_N, WLE_N) | VDDA |

The sense's NOR runs on VDD and takes READ_N from VDDA, so its pull-down must win against a PMOS whose gate sits only at VDDA while the rail is low in a wake. It is skewed for that, with NMOS of 0.6 um and series PMOS of 0.3 um, and reads a stored 0 as soon as VDDA passes 0.47 V to 0.58 V over the nine corners (a throwaway DC sweep of VDDA on the schematic devices with VDD at 1.2 V, 2026-12-24, not kept). Below that, DOUT of a 0 reads 1. The `sense` bench prints the figure as `low_rail_mv`, which must stay below 600 mV.

The write driver pulls only the bitline that must go low. The other one stays where the precharge left it, at VDDA, because PCH_N rises 1 ns before WLE. The sense is single-ended, because a cell discharges the bitline of 8 rows (about 8 fF) in well under a nanosecond and a latch would need a timing signal that the macro does not have.

## Input gating

The periphery takes its controls from the VDD domain, gated by SLEEP once for the whole macro in `sherd_gating`, a subcircuit on VDD beside `sherd_power` in the macro's netlist, which is drawn with the macro. Its gates are NAND2, NAND3, NOR2 and inverters of 0.3/0.13 um NMOS and 0.6/0.13 um PMOS (0.6 and 0.3 in the NAND's series NMOS and parallel PMOS), sized by hand: each drives at most eight cells' gates, but for the inverter that makes not SLEEP, which drives fourteen gates of the gating itself. Every gate on VDDA is then driven to 0 or to VDD, which turns a PMOS on VDDA fully off at any rail, and no channel joins VDD to VDDA except the header.

| Signal | Logic | Drives |
|---|---|---|
| PRE_N | PCH_N and not SLEEP | the gates of every precharge cell |
| WLE_N | not (WLE and not SLEEP) | the last stage of every row driver |
| WRITE | WE and WLE and not SLEEP | the enable devices of every write driver |
| ADDR_T[2:0] | ADDR[2:0] and not SLEEP | the row drivers whose address bit i is 1 |
| ADDR_N[2:0] | not ADDR[2:0] and not SLEEP | the row drivers whose address bit i is 0 |
| DIN_G[7:0] | DIN[7:0] and not SLEEP | the DIN input of each column's write driver |

The address and the data are gated too, although no word line can open in retention, because a sequencer that goes on cycling them would otherwise switch every decoder and data inverter on the 0.5 V rail. The review of this gating (design review, P9-1) measured 572 nA from VRET at tt with ADDR and DIN toggling against 0.16 nA with them still, and current pulses of several uA back into VRET.

SLEEP changes only at the start of a cycle, as ADDR, DIN and WE do, because a SLEEP edge inside the WLE window would cut a write short.

## Power control

`sherd_power` holds the header (4 x 2/0.13 um PMOS, VDD to VDDA, n-well on VDD), the clamp (8 x 1/0.13 um NMOS, VRET to VDDA), a decap on VDDA (20 x 2/2 um NMOS, gate on VDDA) and the break-before-make driver on VDD. `sherd size power` chose them on the load of the schematic array (`doc/sizing.md`), and `doc/power_study.md` checks them on the schematic. The decap carries the charge that the precharge draws after a write, about 50 fC in its first nanosecond, so that the header can stay small enough to leak less than the array at every hot corner (design review P10-1).

| Port | Function |
|---|---|
| SLEEP | 1 turns the header off, then the clamp on; 0 turns the clamp off, then the header on |
| VDDA | the gated rail |
| VRET | retention supply, fed through the clamp |
| VDD, VSS | supply of the driver and the header's source and n-well |

The driver makes HG (the header's gate) as SLEEP or CD, and CG (the clamp's gate) as SLEEP and HD, where HD and CD are HG and CG through two inverters of 0.15/1 um each. The clamp therefore turns on only after the header's gate is up, and the header only after the clamp's gate is down; the `power` bench measures the gap between the two (at least 0.1 ns, row `power_gap`). Because every gate sits on VDD, the clamp is off without VDD, and VRET cannot reach VDD at power-up (design review DR-7).

The sequencer's dwell in retention is 260 ns: twice the clamp's slowest settling to VRET + 5 mV, at ss_cold with VDD at 1.08 V, rounded up to whole cycles. That is 128.8 ns on the extracted cell with a bench rail of 0.14 pF (row `power_settle`), and 120.6 ns on the schematic array (`doc/power_study.md`). Each entry sends the rail's charge, about 0.8 pC to 0.9 pC, into VRET, which must take it (design review P10-3).

## Retention

In retention the gating holds PRE_N at 0, WLE_N at VDD, WRITE at 0 and every address literal and DIN_G at 0. The precharge therefore stays on and the bitlines follow VDDA, the word lines stay at 0, the decoders and write drivers sit still, and the sense's NOR holds DOUT at 0. The macro bench never forces a bitline. A bench device that pulled the bitlines to VSS during the dwell would short VDDA through the precharge (design review R3-1).

The precharge stays on because floating bitlines leak towards VSS over a long sleep, and the first word line after wake would then open a cell onto bitlines near 0 V. On the lone bitcell (schematic), a 5 ns word line at 1.2 V onto both bitlines held at 0.35 V or below loses a stored 1 at fs_hot, and at 0.4 V it keeps it at all five corner types run. With the precharge on, the bitlines sit at VDDA and rise with it in the wake.

## Sequencer

In the macro bench, `rtl/sherd_sequencer.v` drives the macro's inputs. It runs from a 1 ns clock and counts ten clocks to a cycle, and every output comes from a flop, so each edge of the cycle table falls on a clock edge. PCH_N is low from 0 ns to 4 ns and WLE is high from 5 ns to 8 ns, and ADDR, DIN, WE and SLEEP change only at the start of a cycle.

We first write the checkerboard into words 0 to 7 in order, 0x55 into the even words and 0xAA into the odd ones. SLEEP is then held at 1 for the dwell, and as soon as it falls the words are read back three times, 24 read cycles without a pause. The whole sequence runs again with the inverse pattern (0xAA into the even words), and then done rises. A sequence takes 58 cycles, 8 writes, 26 in the dwell and 24 reads.

No cycle of the dwell raises WLE or WE. PCH_N stays low through it, which is where the input gating holds the precharge anyway, and ADDR and DIN rest at 0. The dwell is the parameter DWELL_CYCLES, 26 cycles for the 260 ns given under Power control. Until rst_n rises the outputs stay idle (SLEEP 0, WLE 0, WE 0 and PCH_N 0, so the precharge holds the bitlines at VDDA), and the first cycle starts at the next clock edge. They return to the same state once done is 1. With PCH_N high in reset, the first precharge of the macro bench charged every bitline from where the operating point left it, and the rail dipped 90 mV at tt.

Beside the macro's inputs, the sequencer gives the cycle's place in the sequence and the word that DOUT must carry. The macro bench's post-processing does not use them yet: it reads ADDR and DOUT from the traces and works the expected word out from the address.

| Port | Direction | Function |
|---|---|---|
| clk | input | 1 ns clock from the bench |
| rst_n | input | 0 holds the outputs idle |
| SLEEP, ADDR[2:0], PCH_N, WLE, WE, DIN[7:0] | output | to the macro |
| sample | output | high from 8 ns to 9 ns of every read cycle, so its rising edge is the sampling edge of DOUT |
| inverse | output | 0 in the first sequence, 1 in the second, which writes the inverse pattern |
| pass[1:0] | output | the read pass, 0 to 2, in a read cycle |
| expected[7:0] | output | the word that DOUT must carry at the sampling edge of a read cycle |
| done | output | 1 once the last read of the second sequence has finished |

The testbench `tb/sherd_sequencer_tb.v` checks the sequencer from its outputs alone. It times every edge against the cycle table, samples every output halfway between clock edges, and reads the order of writes, dwell and reads back from a record of each cycle. It prints `TB PASS`, or a `TB FAIL` line with the first cycle at which each check failed, and then exits with an error. `make tb` builds and runs it in Icarus Verilog, and `make test` runs it before the unit tests. `tests/test_sequencer.py` plants a bug just past each bound of the table and of the sequence, with patches in `tests/cases/sequencer/`, and checks that the testbench names it. The macro bench will build the same RTL with Verilator, so the RTL is kept to plain Verilog-2005 that also passes `verilator --lint-only -Wall`.

## Macro bench

`benches/array_wake.sp` drives the schematic macro (`sherd netlist` writes it with every cell's subcircuit and `sherd_gating`) with the sequencer, built by vlnggen from `rtl/sherd_sequencer.v` at the start of each run and run by ngspice's d_cosim. The 1 ns clock, the reset and the bridges are bench elements, not part of the macro. Before reset the bridges give 0, the idle level of every input, and every cell starts from the inverse of the checkerboard, held by the operating point, so that the first writes flip them all. The bench integrates with gear (design review R3-2) and keeps its largest step at 1 ns, and it never forces a bitline. `sherd.wake` takes the figures from the traces the deck writes, each the worse of the two sequences.

| Figure | How it is read |
|---|---|
| `wake_ns` | from SLEEP falling to the sampling edge (WLE falling) of the first read after which every read of the sequence is right; 250 ns when none is |
| `errors` | wrong words in the third read pass of both sequences |
| `rail_retention_mv` | VDDA 1 ns before SLEEP falls, the one farther from VRET |
| `rail_ns` | from SLEEP falling to VDDA at VDD - 50 mV, unquantised |
| `droop_mv` | VDD less the lowest VDDA in the active cycles: all but the dwell and the cycles of the wake up to the first that starts with the rail within 50 mV of VDD |
| `retention_na`, `vret_na` | the current from VDD and VRET together, and from VRET alone, averaged over the 50 ns before the dwell's end |
| `wl_strays` | word-line excursions above 20 % of VDDA outside the cycles that address their row, from WLE rising to 2 ns after it falls |
| `bitline_drop_mv` | the largest gap between VDDA and a bitline at the dwell's end |

The figures on the schematic come from `signoff sim signoff/sherd.toml array_wake --corner C --schematic` with the bench of commit 20f6a28, whose entry then stood in `signoff/sherd.toml` and now stands in `signoff/macro.toml` (2026-12-24), one run a corner on one thread each, and `sherd.wake` of commit d51ab30 on the traces those runs wrote.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Wake, ns | at most 100 | 8.03 | 8.02 | 8.01 | 8.03 |
| Wrong words | at most 0 | 0 | 0 | 0 | 0 |
| Rail at the end of the dwell, mV | 480 to 520 | 500.0 | 500.0 | 500.0 | 499.9 |
| Rail to VDD - 50 mV, ns | | 2.03 | 2.13 | 2.71 | 1.94 |
| Droop in the active cycles, mV | at most 50 | 37.9 | 36.6 | 37.7 | 40.5 |
| Current from VDD and VRET at the dwell's end, nA | | 4.74 | 0.763 | 14.3 | 574 |
| Current from VRET alone, nA | above 0 | 1.33 | 0.311 | 3.35 | 245 |
| Stray word lines | at most 0 | 0 | 0 | 0 | 0 |
| Bitline below VDDA at the dwell's end, mV | at most 20 | 0.006 | 0.039 | 0.024 | 0.170 |
| Run time on one thread, s | | 422 | 517 | 442 | 438 |

The wake is the first read at every corner: its sampling edge comes 8 ns into the first cycle after SLEEP falls, and the rail is within 50 mV of VDD after about 2 ns. Read from the traces at tt, in the first sequence SLEEP falls at 344.54 ns and WLE at 352.54 ns, 8.00 ns later, with DOUT at 0x55 (word 0) and VDDA at 1.1999 V, and VDDA stands at 1.149 V 2.03 ns after SLEEP falls. The figure, 8.03 ns, is the second sequence's, the worse of the two.

The current at the dwell's end is compared with a DC operating point of the same circuit in retention: the array and `sherd_power` from the header study, from VRET and from VDD together (1.44 nA at tt, 6.92 nA at ss_hot and 410 nA at ff_hot), plus `sherd_gating`'s own leakage (0.76 nA, 4.72 nA and 169 nA, ngspice operating points of the schematic gating with SLEEP high and every input low), 2.20 nA, 11.6 nA and 579 nA in all. At ff_hot the bench agrees within 1 % (574 nA), at ss_hot it reads 23 % more (14.3 nA), and at tt 2.2 times more (4.74 nA): after 260 ns of dwell the floating nodes of the periphery and the cells' internal charge are still relaxing, which the DC point has finished. The bench's figure is what a macro draws at the end of a short dwell, not its steady state.

`sherd predict wake`, on the loads of the power sizing, gives 8.93 ns at tt, 9.02 ns at ss_cold, 9.14 ns at ss_hot and 8.80 ns at ff_hot: within 25 % of the bench's rail time plus the read access of 8 ns (10.03 ns, 10.13 ns, 10.71 ns and 9.94 ns), 11 % to 15 % short. Its rail time alone, 0.93 ns at tt, is 54 % short of the macro's 2.03 ns, because it leaves out the driver's delay from SLEEP to the header's gate, about 1.1 ns. The check belongs to the extracted macro, so `sizing:wake_prediction` stays in `signoff/pending`.

The bench is not in CI. One run takes 7 to 9 minutes on one thread, so the four corners take about 18 minutes on CI's two cores, and with the header fault's runs of the wake row about twice that. A whole `.ci/run` without them took 2666 s and 2873 s on cores 0,1 (2026-12-24, at commits 0a2fd8b and 8c8f18d, each with a second CI and other runs on the machine's other cores), so the macro runs would take it past an hour. `signoff/macro.toml` holds the bench and the rows of our own on it, `vret_current` (above 0), `wl_strays` (at most 0) and `bitline_drop` (at most 20 mV, review cases R3-3, R3-5 and R3-1), for runs outside CI.
