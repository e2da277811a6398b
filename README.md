# Jiload

Jiload is a pre-layout delay calculator for the sky130_fd_sc_hd cells with its own SPICE reference bench. It estimates a stage the way OpenSTA does before extraction and measures the same stage in ngspice on cells extracted from their layouts. The project writes the Liberty models that its bench needs, characterised from its own ngspice runs.

## Set-up

Two commands serve every use:

    make          # the main job at tt_025C_1v80
    make test     # what CI runs: unit tests, every built step, then signoff

The first of them makes the Python environment in `.venv` (liberty-parser, numpy, scipy, matplotlib and pytest). `JILOAD_JOBS` sets the number of simulation workers (default: `nproc`). It must be a whole number of at least 1, and any other value stops the command with one line that names it. CI runs `.ci/run`, which installs what it uses and then calls `make test`.

## Tools

The flow needs these tools on PATH and the sky130A kit at `$PDK_ROOT`.

| tool | use |
|---|---|
| Magic | extraction of the cells from their `.mag` views |
| ngspice 45 with libngspice | every simulation, through one shared-library session per worker |
| Yosys | synthesis of the placed designs, and mapping of a small design onto the written Liberty |
| OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`) | placement of the designs on sky130hd, and the Steiner length of each net |
| OpenSTA (`sta`) | timing of the mapped design, the wire-load round trip, and the figures that the delay calculator is compared with |
| `signoff` | the project's sign-off of the written Liberty |

`signoff run signoff/jiload.toml` judges the written Liberty against fresh ngspice runs. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` passed every check that is not listed in `signoff/pending`. It also plants each fault of `tests/faults/` in a copy of the project, and the check that the fault names must fail there.

## Steps

Each step writes one folder under `build/`, which is never committed.

| target | writes |
|---|---|
| `make cells` | `build/extracted/CELL.spice`, Magic extraction with every coupling capacitor |
| `make wires` | `build/wires/fits.json` and `wires.md`, per-unit R and C of li1, met1 and met2 from straight wires extracted by Magic |
| `make placement` | `build/placement/nets.csv`, fanout, Steiner and half-perimeter length of every signal net of `designs/crc32_byte` and `designs/mac8`, placed by OpenROAD |
| `make wireload` | `build/wireload/wireload.json` and `wireload.md`, the fanout-length table, its slope and each layer's per-unit R and C |
| `make models` | `build/models/CORNER.spice`, the corner's fet models as `.include` lines into the kit |
| `make lib` | `build/lib/jiload__CORNER.lib` with the wire_load groups `jiload_li1`, `jiload_met1` and `jiload_met2`, `states.json` and the characterisation report |
| `make roundtrip` | `build/wireload/roundtrip.json`, the wire capacitance and Rpi of each group read back through OpenSTA and Jiload against `wireload.json` |
| `make dcalc` | `build/dcalc/dcalc.md` and `parity.json`, Jiload's delay calculator against OpenSTA's `report_dcalc` on every arc of the kit's Liberty and of the project's, within 3% |
| `make reference` | `build/reference/reference.md` and `reference.json`, a fixed set of nets measured in ngspice as one stage of a chain of their own cell, beside Jiload's estimate on the project's Liberty and on the kit's and OpenSTA's `report_dcalc`, with two checks against a directly simulated chain of seven stages |
| `make mapcheck` | `build/mapcheck/`, a registered design mapped by Yosys onto the written Liberty and timed by OpenSTA on its clock |
| `make signoff` | `build/signoff/jiload/report.json` |
| `make bench` | prints the throughput and overhead ratio of the worker pool on the kit grids and on a whole characterisation from a cold start, the time of the delay calculator against OpenSTA on the placed designs, and the cost of the reference bench on two workers (`build/reference/bench.md`) |
| `make publish` | copies the Liberty to `lib/` and the short reports to `reports/` |

`jiload dcalc` computes one arc of a cell under a wire_load group and prints every figure of the driver and each sink (doc/dcalc.rst). `jiload reference CELL GROUP FANOUT [--length UM]` measures one net of a studied cell's principal arc in ngspice as a stage of an infinite chain of that cell, and prints it beside Jiload's and OpenSTA's estimates of the same net, each judged by the stage limit of 5% or 2 ps (doc/reference.rst). The steps `study`, `paths` and `sizing` are not built yet and stop with an error. Every part that is not built stands in `signoff/pending` with its reason.
