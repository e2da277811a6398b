# Jiload

Jiload is a pre-layout delay calculator for the sky130_fd_sc_hd cells with its own SPICE reference bench. It estimates a stage the way OpenSTA does before extraction and measures the same stage in ngspice on cells extracted from their layouts. The project writes the Liberty models that its bench needs, characterised from its own ngspice runs.

## Set-up

Two commands serve every use:

    make          # the main job at tt_025C_1v80
    make test     # what CI runs: unit tests, every built step, then signoff

The first of them makes the Python environment in `.venv` (liberty-parser, numpy, scipy, matplotlib and pytest). `JILOAD_JOBS` sets the number of simulation workers (default: `nproc`). CI runs `.ci/run`, which installs what it uses and then calls `make test`.

## Tools

The flow needs these tools on PATH and the sky130A kit at `$PDK_ROOT`.

| tool | use |
|---|---|
| Magic | extraction of the cells from their `.mag` views |
| ngspice 45 with libngspice | every simulation, through one shared-library session per worker |
| Yosys | mapping of a small design onto the written Liberty |
| OpenSTA (`sta`) | timing of the mapped design |
| `signoff` | the project's sign-off of the written Liberty |

`signoff run signoff/jiload.toml` judges the written Liberty against fresh ngspice runs. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` passed every check that is not listed in `signoff/pending`.

## Steps

Each step writes one folder under `build/`, which is never committed.

| target | writes |
|---|---|
| `make cells` | `build/extracted/CELL.spice`, Magic extraction with every coupling capacitor |
| `make wires` | `build/wires/fits.json` and `wires.md`, per-unit R and C of li1, met1 and met2 from straight wires extracted by Magic |
| `make models` | `build/models/CORNER.spice`, the corner's fet models as `.include` lines into the kit |
| `make lib` | `build/lib/jiload__CORNER.lib`, `states.json` and the characterisation report |
| `make mapcheck` | `build/mapcheck/`, a design mapped by Yosys onto the written Liberty and timed by OpenSTA |
| `make signoff` | `build/signoff/jiload/report.json` |
| `make bench` | prints the throughput of the worker pool |
| `make publish` | copies the Liberty to `lib/` and the short reports to `reports/` |

The steps `placement`, `wireload`, `dcalc`, `study`, `paths` and `sizing` are not built yet and stop with an error. Every part that is not built stands in `signoff/pending` with its reason.
