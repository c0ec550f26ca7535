# orishift

orishift sizes, draws and signs off a dual-VDD level-converting row decoder for a 16-word register file, and the 16x16 register file around it (`rf16x16`: the decoder, sixteen rows of its own 6T bit cell and a column periphery). The decoder takes its address and enable at VDDL, lifts each of them to VDDH once with a replica-biased pseudo-NMOS level converter, and decodes and gates its word lines at VDDH. SKY130 (0.9 V and 1.8 V) is laid out and signed off in this release. SG13G2 (0.6 V and 1.2 V) is sized and netlisted from the same Hdl21 generators, and its layout follows in the next release.

## Set-up

On a fresh machine of the project's kind, from the project's root:

```
make        # fits and sizes both kits, builds every netlist and layout from source and runs signoff on SKY130
make signoff-sg13g2   # signoff of the SG13G2 decoder on its schematic
make test   # the tests
make yield  # outside CI: the convert walk in 1,000 mismatch samples at each slow corner (YIELD_CORES=N)
```

`make` creates the project's venv (`.venv`, from `requirements.txt`) on first use.

The venv needs Python 3.11 or 3.12. Hdl21 7.0.0 and its kit packages are published for Python below 3.13, and NumPy 2.4 and SciPy 1.17 need 3.11 or later. `make venv` takes the first of `python3.12`, `python3.11` and `python3` on PATH that is one of these, and stops with a message if none is. Another interpreter can be named with `PYTHON_FOR_VENV`. It is then the only one tried, so an unfit choice stops the build instead of falling back to the search.

```
make venv PYTHON_FOR_VENV=/path/to/python3.12
```

An existing `.venv` of 3.11 or 3.12 is kept, and it must be deleted to move the project to another interpreter. One of any other version is built again.

## Tools

The project needs these tools on the machine, as installed on its kind:

| tool | use |
|---|---|
| `signoff` | the project's sign-off: kit DRC (KLayout and Magic), LVS, parasitic extraction, benches against the specification table |
| ngspice | the tool's own simulations, among them the alpha-power fits |
| Magic, Netgen, KLayout | called by `signoff` |
| the SKY130 and SG13G2 kits under `PDK_ROOT` | models and rules |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints on every run.

## Layout of the repository

| path | content |
|---|---|
| `orishift/` | the tool: kit table, ngspice runner, alpha-power fit, device capacitance, threshold shift, delay model, sizing search, stage timing in ngspice, prediction accuracy and the shifted walk, sizing file reader, netlist writer, command line |
| `orishift/circuits/` | Hdl21 generators (bitcell, row16, addrconv, enconv, replica, predecoder, lcdrv, rowdec, rowdec_rc, column, colperiph, rf16x16, reference, inbuf) |
| `benches/` | ngspice decks that signoff runs (convert, delay, delay_rc, pattern); the accuracy bench is `orishift accuracy --signoff` |
| `layout/sky130/` | klayout.db generators, one per cell, writing `build/gds/` |
| `checks/` | own layout checks that `make` runs before signoff: the n-well split of VDDH and VDDL (`make nwell`) and each implant's enclosure of diffusion and tap (`make implants`) |
| `fits/K.json` | the alpha-power fit, device capacitances and mismatch spreads of each kit, written by `orishift fit`; `make views` refreshes it and the plots in `doc/fits/` |
| `sizing/K.json` | the sizing of each kit, written by `orishift size` with its predicted figures and search counts |
| `netlist/K/` | generated netlists, committed; `make views` refreshes them after a sizing change |
| `signoff/` | sign-off configuration, locked limits (copies), pending list |
| `tests/` | pytest; `tests/cases/` own inputs, `tests/fixtures/` files from elsewhere, `tests/faults/` planted faults |
| `doc/` | design review table, notes on the cells, the array, the fits and the sizing, prediction accuracy (`make accuracy-doc` after both sign-off runs), CI budget |

## Commands

```
.venv/bin/orishift fit --kit sky130 [--out FILE] [--plots DIR] [--workers N]
.venv/bin/orishift size --kit sky130 [--fits FILE] [--out FILE] [--verify N] [--workers N] [--second]
.venv/bin/orishift netlist --kit sky130 [--sizing FILE] [--out DIR]
.venv/bin/orishift accuracy --kit sky130 [--corner C ...] [--fits FILE] [--sizing FILE] [--out FILE] [--workers N]
.venv/bin/orishift accuracy-doc [--out FILE] [--run CONFIG=FOLDER ...]
.venv/bin/orishift margins --kit sky130 [--corner C ...] [--wire-ff X] [--extraction FILE] [--out FILE] [--workers N]
.venv/bin/orishift merge-fingers IN OUT
.venv/bin/python -m layout.sky130.bitcell
.venv/bin/python scripts/record_fit_case.py sky130 ff_cold
.venv/bin/python scripts/fit_noise.py sky130 [--relative 1e-6] [--seeds 5]
sh scripts/mismatch_failures.sh VALUES_CSV ROW SAMPLES
signoff sim tests/cases/mismatch/pinned.toml convert_pinned
```

Every package named in the plan is served by PyPI at the pinned version, so no stand-in is used. matplotlib draws the fit plots.

Tests that fail on a known weakness stay in as listed misses: they are marked expected failures with their reason, and pytest prints each one.
