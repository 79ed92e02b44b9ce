# SHERD

SHERD sizes SRAM for duty-cycled sensor nodes in IHP SG13G2. The memory spends most of its life in retention, with its array on a 0.5 V rail, and wakes to 1.2 V to be read and written. The tool is a Python package that turns the kit's device models into cell and power-switch sizes, and it is proved on a 6T bitcell (`sherd_bitcell`) and an 8x8 retention macro (`sherd_sram8x8`). Every netlist and layout is built from one file of device sizes, `design/sizes.toml`.

| Block | State |
|---|---|
| `sherd_bitcell` | sized by `sherd size cell`, schematic, thin-cell layout and benches (data-retention voltage included) built, signed off on the netlist extracted with R and C |
| `sherd_precharge`, `sherd_write_driver`, `sherd_sense`, `sherd_row_driver` | sized by `sherd size periphery`, schematic, layout on the bitcell's pitch and function benches, signed off on the netlist extracted with R and C |
| `sherd_power` | header, clamp, decap and break-before-make driver, sized by `sherd size power`, schematic, layout (header and decap folded into rows) and the `power` bench, signed off on the netlist extracted with R and C |
| `sherd_sram8x8` | schematic written by `sherd netlist` (the cells with the input gating `sherd_gating`), and the `array_wake` bench with its post-processing; the bench runs outside CI with `signoff/macro.toml`, and the layout is not built yet (see `signoff/pending`) |
| sequencer | `rtl/sherd_sequencer.v` and its Icarus Verilog testbench built, run in `make test` by `make tb`; the macro bench runs the same RTL through Verilator and ngspice's d_cosim |
| EKV device fit | sweeps at every corner, fit, gm/ID check and output-family check built, run in `make test`; the short-channel current misses its 10 % bar at 26 of 531 cold-corner fits (see `signoff/pending`) |
| cell sizing | EKV cell model, grid search and bench confirmation built, run in `make test` |
| periphery sizing | EKV currents on the loads of the extracted bitcell, run in `make test` |
| power sizing | EKV currents on the loads of the schematic array measured in ngspice, run in `make test`; the header study is `doc/power_study.md` |

The datasheet is `doc/datasheet.md`, the cell sizing is explained in `doc/sizing.md` and confirmed in `doc/confirm.md`, the periphery sizing is in `doc/periphery.md`, the macro is described in `doc/sram8x8.md`, and the review record is `doc/design_review.rst`.

## Tools

The project needs the `signoff` command, which judges what the project has built. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`.

| Step inside sign-off | Tool |
|---|---|
| DRC | the kit's KLayout deck |
| LVS and extraction | Magic and Netgen |
| Benches | ngspice with the kit's PSP models |

Beside those it needs Python 3.11 or newer, GNU make, Icarus Verilog and Verilator (for the sequencer) and the IHP SG13G2 kit under `$PDK_ROOT`. The Python packages are pinned in `requirements.txt` and installed into `.venv` by make.

## Commands

    make         # fit and check the device model, size the cell, the periphery and the power switches, build every view, confirm the sizes and sign off
    make test    # every layout and netlist built from source, our own rule checks, the sequencer's testbench, unit tests, the device fit and its check, the sizing and its confirmation, then `signoff run signoff/sherd.toml`

Both create the virtual environment on a fresh machine. `make tb` builds the sequencer's testbench with Icarus Verilog and runs it. The macro bench, one run of which takes about 8 minutes on one thread, runs outside CI: `signoff sim signoff/macro.toml array_wake --corner CORNER --schematic` builds the sequencer with vlnggen and prints the wake, the read-back errors and the rail's figures. It prints `TB PASS`, or a `TB FAIL` line for each check that fails and exits with an error. `make views` builds only the netlists and layouts from `design/sizes.toml`, which is what a planted size fault uses. `make rules` runs our own LU.b and wide-metal spacing measurement (`rules/check.py`) on the layout of every cell that `make layouts` draws. `make` also copies the fresh netlists, sizes, sizing reports and confirmation into `netlists/`, `design/` and `doc/`, where they are committed. `make test` leaves those alone and writes its own under build/, and the sign-off's rebuilt check compares the two.

The EKV fit has three steps, which `make fit-check` runs in order.

| Command | Writes |
|---|---|
| `sherd sweep` | build/sweeps/MODEL_wW_lL_CORNER.csv, one ngspice run a file |
| `sherd fit` | build/fit/ekv.json (Eq. 1 to Eq. 3 and the short-channel current), build/fit/table.md and the gm/ID plots in build/fit/plots/ |
| `sherd fit --check` | the worst gm/ID and Eq. 1 current errors of each device, size and corner, exit 1 above 15 %, and the worst short-channel current error over the output family, exit 1 above 10 % (above 15 % while `sizing:gmid_fit:output_family` stands in `signoff/pending`), with the worst error at reverse body bias as a figure |

The sweeps cover every size that `design/sizes.toml` draws and every size in the cell search grid, `design/search.toml`. The cell sizing then has two steps, which `make` runs after the fit.

| Command | Writes |
|---|---|
| `sherd size cell` | the bitcell part of `design/sizes.toml`, `doc/sizing.md`, and the model's figures in build/size/model.json |
| `sherd confirm` | `doc/confirm.md`: the benches on the schematic of the chosen sizes at every corner, beside the model |

The periphery is sized after the bitcell's views exist, because its loads are measured on the extracted bitcell. `make size-periphery` extracts the bitcell with `signoff extract` and runs the step below.

| Command | Writes |
|---|---|
| `sherd size periphery` | the periphery part of `design/sizes.toml` (precharge, write driver, word-line driver and sense threshold) and `doc/periphery.md` |

The power switches are sized last, on the load that the schematic array with its periphery draws from the rail. `make size-power` runs the step below and writes its section at the end of `doc/sizing.md`.

| Command | Writes |
|---|---|
| `sherd size power` | the power part of `design/sizes.toml` (header, decap, clamp and the header's gate driver) and the section "Power switches" of `doc/sizing.md` |

The wake of the gated rail is predicted from the fit before the macro exists. By default the header is the sizes file's, and the rail's capacitance (the array's and the decap's) and the read load are those that `sherd size power` measured at each corner, in build/size/power.json.

| Command | Prints |
|---|---|
| `sherd predict wake [--header W L FINGERS] [--rail-f C] [--load-a I]` | at each corner, the time for the rail to rise from VRET to VDD - 50 mV through the PMOS header (EKV current, gate at 0) against the read cycles' load (I at VDD, in proportion to the rail), integrated as C dV / (I_header - I_load), plus one read access of 8 ns |

## Layout of the repository

| Folder | Contents |
|---|---|
| `sherd/` | the Python package (`python -m sherd netlist`, `sweep`, `fit`, `size cell`, `size periphery`, `size power`, `confirm`, `predict wake`) |
| `design/` | `sizes.toml` and the cell search grid `search.toml` |
| `netlists/` | generated cell netlists |
| `layout/` | klayout.db scripts, one per cell, and the shared drawing module |
| `rules/` | our own LU.b and wide-metal spacing check, in KLayout Python |
| `benches/` | ngspice decks and their post-processing |
| `rtl/`, `tb/` | the sequencer and its testbench |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests, the inputs we wrote (`cases/`, with the sequencer's planted bugs in `cases/sequencer/`) and planted faults (`faults/`) |
| `doc/` | datasheet, sizing reports, confirmation, the header study and its script, the plot scripts of the cell's curves, and the design review |
