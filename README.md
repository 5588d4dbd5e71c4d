# inigm

inigm sizes and trims the charge front end of a pixel readout on SKY130. Its proof block is `csa`,
the charge-sensitive amplifier of a short-circuit-mode PIN-diode pixel for electron counting: 160 aC
collected in 1.8 ns on a 50 fF detector gives a step of about 30 mV at `out`, with an equivalent
noise charge near 65 electrons at tt (extracted netlist, signoff run of 2026-12-22 16:32). The
block holds its own PTAT bias with a 4-bit trim, a folded cascode with a filtered replica
reference, a source follower and a current attenuator that discharges the feedback capacitor.
[doc/csa.rst](doc/csa.rst) describes the circuit, its ports and where it departs from the plan.

The circuit exists once, as the device table `design/csa/sizes.yaml`. The xschem schematic
`design/csa/csa.sch` and the Magic layout script `layout/csa.tcl` are both drawn from it. The five
testbenches (pulse, noise, supply, loop, powerup) are xschem schematics in CACE's convention under
`cace/templates`; inigm's batch runner netlists and runs them, and signoff runs them as command
benches through `python3 -m inigm.bench NAME`. The trim codes for each process and passive level
are in `trim/csa.csv`.

## Commands

| Command | What it does |
|---|---|
| `make run` | builds the schematic netlist and the bench netlists, runs every bench that the specification's rows need at tt, and prints each figure beside its limit |
| `make test` | builds everything from source, runs pytest and `signoff run signoff/csa.toml`, then prints `signoff/pending` |
| `make crossings` | runs every bench case at the 36 corner points of the specified ranges on the extracted netlist and writes `doc/crossings.rst`; outside CI, about 20 minutes on six cores (run of 2026-12-22 17:19 UTC) |
| `make margins` | runs the operating points of `doc/margins.rst`, the saturation margin of every MOS device at the two points where headroom is least; outside CI, under a minute |

Both commands do their own set-up. They create the virtual environment `.venv` with the packages
of `pyproject.toml` (again whenever that file changes) and the folder `$HOME/.xschem` that xschem
needs, so a fresh clone needs nothing typed before them. The tools below must be on PATH, and
`$PDK_ROOT` must hold sky130A. `.ci/run` installs the Debian packages it lacks and calls
`make test`. Each stage of `make` prints its time.

`make run` judges the schematic netlist `build/csa/csa.spice`, which has none of the wiring of the
layout. The figures that are signed off are those of the extracted netlist, and the schematic
alone is less stable: it lacks the 28 fF of wiring on the high-impedance node `hz`, so its phase
margin at C_D = 30 fF is lower than the extracted netlist's (see doc/csa.rst, Schematic and
extracted netlist). A row that the schematic misses is printed as UNMET, and `make run` fails
only when a bench cannot run. `inigm run --dut build/extracted/csa.spice` judges the netlist that
`signoff extract signoff/csa.toml` writes, and `--corner ss` or `--corner ff` another corner.

`python3 -m inigm.margins POINT` (also `inigm margins`) runs a plain operating point of the
schematic netlist at a corner point named as in the crossings, such as `ff_low_1v62_100c`, and
writes an RST table of the saturation margin |V_DS| - |V_dsat| of every MOS device of the table,
at the trim table's bias code or at each code of `--codes`. Switches, inverters, MOS capacitors,
diodes and the lower devices of a stack are listed but not judged. Each run has its own folder
`build/margins/POINT_codeN/`, and the command fails when a run does not give every device's figures.

`inigm` and `python3 -m inigm.*` work from any folder of the checkout. Paths given on their command
line are taken from the folder they start in, and their defaults from the checkout's root. Each
bench run has its own folder under `build/runs/CORNER/`, one for each bench and set of conditions,
emptied before the next run of the same case; a failing bench names its folder.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, every row of the specification over corners and mismatch, and the planted faults |
| ngspice | every simulation |
| xschem | netlisting the schematic and the testbenches |
| Magic | drawing the layout from `layout/csa.tcl` |
| netgen, KLayout | called by signoff |
| sky130A in `$PDK_ROOT` | device models, symbols, device generators |

`signoff` is the sign-off of this project, and only a last line of `SIGNOFF PASS` from
`signoff run signoff/csa.toml` is signed off. `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`, the list of what is not met or not built yet; no release is cut while
it holds a row.

## Specification

The specification is `signoff/csa.limits.toml`, a locked copy that the project never edits;
`signoff/csa.toml` includes it and adds the cell, its views, the benches and the planted faults.
The rows hold at tt (1.8 V, 27 C), ss (1.62 V, 100 C, high passives) and ff (1.98 V, 0 C, low
passives), on the netlist extracted from the layout, and over 30 mismatch samples at tt. The
conditions of every bench run (`inigm run`, the tests) are read from the rows' `at` tables there.
The specification holds the block over the whole supply, temperature, process and passive ranges
too. `make crossings` runs those ranges' corner points; where a CI corner reaches a point that
misses a row, `signoff/csa.toml` holds that row there as a row of its own, and every other miss is
listed in `signoff/pending` (doc/csa.rst, Crossings).
