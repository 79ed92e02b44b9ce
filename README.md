# SHERD

SHERD sizes SRAM for duty-cycled sensor nodes in IHP SG13G2. The memory spends most of its life in retention, with its array on a 0.5 V rail, and wakes to 1.2 V to be read and written. The tool is a Python package that turns the kit's device models into cell and power-switch sizes, and it is proved on a 6T bitcell (`sherd_bitcell`) and an 8x8 retention macro (`sherd_sram8x8`). Every netlist and layout is built from one file of device sizes, `design/sizes.toml`.

| Block | State |
|---|---|
| `sherd_bitcell` | schematic, layout and benches built, signed off on the extracted netlist |
| periphery cells and `sherd_sram8x8` | not built yet (see `signoff/pending`) |
| EKV device fit | sweeps at every corner, fit and gm/ID check built, run in `make test` |
| cell and power sizing | not built yet (see `signoff/pending`) |

The datasheet is `doc/datasheet.md` and the review record is `doc/design_review.rst`.

## Tools

The project needs the `signoff` command, which judges what the project has built. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`.

| Step inside sign-off | Tool |
|---|---|
| DRC | the kit's KLayout deck |
| LVS and extraction | Magic and Netgen |
| Benches | ngspice with the kit's PSP models |

Beside those it needs Python 3.11 or newer, GNU make and the IHP SG13G2 kit under `$PDK_ROOT`. The Python packages are pinned in `requirements.txt` and installed into `.venv` by make.

## Commands

    make         # build every view, fit and check the device model, and sign off
    make test    # unit tests, every layout and netlist built from source, the device fit and its check, then `signoff run signoff/sherd.toml`

Both create the virtual environment on a fresh machine. `make views` builds only the netlists and layouts from `design/sizes.toml`, which is what a planted size fault uses. `make` also copies the fresh netlists into `netlists/`, where they are committed.

The EKV fit has three steps, which `make fit-check` runs in order.

| Command | Writes |
|---|---|
| `sherd sweep` | build/sweeps/MODEL_wW_lL_CORNER.csv, one ngspice run a file |
| `sherd fit` | build/fit/ekv.json, build/fit/table.md and the gm/ID plots in build/fit/plots/ |
| `sherd fit --check` | the worst gm/ID error of each device, size and corner, and exit 1 above 15 % |

## Layout of the repository

| Folder | Contents |
|---|---|
| `sherd/` | the Python package (`python -m sherd netlist`, `sweep`, `fit`) |
| `design/` | `sizes.toml` |
| `netlists/` | generated cell netlists |
| `layout/` | klayout.db scripts, one per cell, and the shared drawing module |
| `benches/` | ngspice decks and their post-processing |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests, the inputs we wrote (`cases/`) and planted faults (`faults/`) |
| `doc/` | datasheet and design review |
