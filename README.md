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
| `make run` | the main job: builds the schematic netlist and the bench netlists, runs every bench that the specification's rows need at tt, and prints each figure beside its limit |
| `make test` | the tests: builds everything from source, runs pytest and `signoff run signoff/csa.toml`, then prints `signoff/pending` |
| `make crossings` | runs every bench case at the 36 corner points of the specified ranges on the extracted netlist and writes `doc/crossings.rst`; outside CI, 19.7 minutes on six cores in the run of 2026-12-22 17:19 UTC |
| `make margins` | runs the operating points of the saturation margin of every MOS device at the two points where headroom is least, and writes the committed `doc/margins.rst` over; outside CI, under a minute |
| `make worst` | writes `doc/worst.rst`, the worst figure of each row of the specification over `doc/crossings.csv` and the last signoff report, with the point where it occurs and its margin; outside CI, after `make crossings` and `make test` or `make signoff` |

`make run` and `make test` do all set-up themselves. They create the virtual environment `.venv`
with the packages of `pyproject.toml` (again whenever that file changes) and the folder
`$HOME/.xschem` that xschem needs, so a fresh clone needs nothing typed before them. The tools
below must be on PATH, and `$PDK_ROOT` must hold sky130A. The corner model files in `build/models`
name the kit's files, so `make` writes them again whenever `PDK_ROOT` changes, and a run refuses a
model file that was written under another `PDK_ROOT`. `.ci/run` installs the Debian packages it
lacks and calls `make test`. Each stage of `make` prints its time. `JOBS` sets how many ngspice
runs `make run`, `make test` (signoff's `-j`) and `make crossings` start at a time, one thread
each; it defaults to the cores that `nproc` gives, for example `make run JOBS=2`.

`make run` judges the schematic netlist `build/csa/csa.spice`, which has none of the wiring of the
layout. The figures that are signed off are those of the extracted netlist, and the schematic
alone is less stable: it lacks the 28 fF of wiring on the high-impedance node `hz`, so its phase
margin at C_D = 30 fF is lower than the extracted netlist's (see doc/csa.rst, Schematic and
extracted netlist). The schematic's ENC at tt is higher too, 76.5 e against 65.2 e on the
extracted netlist, although its step for 160 aC is larger (31.5 against 28.5 mV). Its loop crosses
over at 100.6 against 49.8 MHz, and its output noise from 10 kHz to 1 GHz is 2.42 against 1.86 mV
rms, all of the excess lying above 50 MHz (noise, pulse and loop benches at tt, code 8,
C_D = 50 fF, high gain, fast mode, runs of 2026-12-22 21:19 UTC on the netlist of
`signoff extract` of 21:15 UTC). A row that the schematic misses is printed as UNMET, and
`make run` fails only when a bench cannot run. `inigm run --dut build/extracted/csa.spice` judges the netlist that
`signoff extract signoff/csa.toml` writes, and `--corner ss` or `--corner ff` another corner.

`inigm margins POINT` runs a plain operating point of the schematic netlist at a corner point
named as in the crossings, such as `ff_low_1v62_100c`, and writes an RST table of the saturation
margin |V_DS| - |V_dsat| of every MOS device of the table, at the trim table's bias code or at
each code of `--codes`. A point outside the specified ranges of supply and temperature is refused
unless `--outside-ranges` is given. Switches, inverters, MOS capacitors, diodes and the lower
devices of a stack are listed but not judged. Each run has its own folder
`build/margins/NETLIST/POINT_codeN/`, and the command fails when a run does not give every
device's figures.

`inigm` is on PATH only inside the virtual environment (after `. .venv/bin/activate`, or as
`.venv/bin/inigm`); `.venv/bin/python -m inigm` is the same command, and `inigm COMMAND --help`
describes each command. The modules also run as `python3 -m inigm.runner`, `inigm.crossings` and
so on. They work from any folder of the checkout. Paths given on their command line are taken from
the folder they start in, and their defaults from the checkout's root. `inigm run` prints a line
for each bench case as it ends. Each bench run has its own folder under
`build/runs/NETLIST/CORNER/`, one for each bench and set of conditions, where NETLIST names the DUT
netlist by its path (`build_csa_csa` for the schematic, `build_extracted_csa` for the extracted
netlist), so runs of two netlists never replace each other. A folder is emptied before the next
run of the same case, and only after the inputs have been checked: the DUT netlist must hold a
`.subckt csa` with the ports of the device table, and ngspice, the model files and the bench
netlists must be there. A failing bench names its folder and the line of the ngspice or xschem
log that names the error.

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
