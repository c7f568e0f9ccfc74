# onpole

onpole is a delay calculator for sky130 paths. It models each driving cell by a current-source model (CSM) built from its own ngspice runs on the kit's transistor netlists, and it will reduce each RC net to a stable two-pole (S2P) load. This first part builds the CSM of single-stage cells at tt_025C_1v80 and writes it out as Liberty, which the machine's `signoff` command judges against fresh ngspice runs.

## How the model is built

For every timing arc and side-input state of a cell, onpole runs ngspice on the kit netlist with the corner's device models and records:

| quantity | grid | from |
|---|---|---|
| DC output current I_out(V_in, V_out) | 61 x 61, 0.5 V beyond each rail | nested DC sweep |
| capacitance matrix C11, C12, C21, C22 | 29 x 29 | AC at 1 MHz at each bias point, each port driven in turn with the other AC-shorted |
| pin capacitance per edge | one value | charge over swing with the output switching into 5 fF, the largest over the pin's side states |
| logic function and rest voltages | every input state | DC operating points at ngspice's default gmin, as in the transient runs that judge the model |
| leakage | every input state | DC operating points at gmin 1e-15 S |

Leakage is measured at a gmin of 1e-15 S, where every state of the three cells converges. At ngspice's default of 1e-12 S the conductance that ngspice puts across each junction carries more current than the devices leak. signoff's arcs check of the tt_025C_1v80 Liberty shows it: inv_1 with A low draws 3.46 pW at the default gmin and 0.225 pW at 1e-15 S. A test sets the supply power of inv_1 in both states beside the sum of each transistor's supply current in a second, flat deck.

The output node obeys (C22 + C_load) dV_out/dt = -I_out - C21 dV_in/dt, with the Miller term C21 = dQ_out/dV_in.

A quasi-static model lumps every internal node into the output, which fails where a stack node hangs on the output through a transistor that turns off during the edge. onpole therefore models each internal node that the side inputs do not tie to a rail, and that the output or a switching transistor reaches through transistors held on (see `modelled_nodes` in `onpole/cells.py`). Each such node becomes a state of its own.

| modelled nodes | tables | playback |
|---|---|---|
| none | the 2D tables above | one state, the output |
| one | currents into the output and the node on a 41^3 grid over (V_in, V_node, V_out), the 3 x 3 capacitance matrix on a 21^3 grid | two states |
| two or more | node-local tables: for each state, its current on a 41^3 grid and its capacitances on a 21^3 grid, over the three voltages on its own transistors, with the other nodes held | one state a node, and the output |

The node-local tables lose nothing against one table over every modelled voltage, because a node's current and charge depend only on the terminals of the transistors on it. A cell whose node sees more than three modelled voltages is refused.

The Liberty tables come from playing the model into lumped loads with a linear ramp by the kit header's slew thresholds. The grid is 12 x 12 and geometric. Its slew axis spans index_1 of the cell's cell_rise and cell_fall tables in the kit's Liberty of the same corner, and its load axis spans their index_2 up to at least the output's max_capacitance. These ranges are read when the Liberty is written, so a new cell or corner needs no code change.

### Which cells are written

`onpole liberty` writes every cell whose playback completed, less the cells that `signoff/pending` lists as not present at that corner (`onpole:liberty:CELL/CORNER/present`). A cell with a failed playback point is left out, and the command fails until that cell is listed with the error it prints. onpole does not compare the written tables with ngspice itself. That is the work of signoff's liberty and arcs checks. A cell that fails signoff's arcs check is left out by listing it with the error that `build/signoff/onpole/report.json` gives. A listed cell is not played or judged again, so you remove its row when you have improved its model, and the next signoff run judges it.

## Commands

You need the machine's tools on PATH (`ngspice`, `sta`, `yosys`, `signoff`) and `PDK_ROOT` set to the folder that holds sky130A. The first command creates the virtual environment `.venv` in the clone.

| command | what it does |
|---|---|
| `make lib` | characterises the first cells at tt_025C_1v80 into `build/models/` and writes `build/lib/tt_025C_1v80/onpole_sky130_fd_sc_hd__tt_025C_1v80.lib` |
| `make test` | runs `make lib`, then pytest, then `signoff run signoff/onpole.toml` whole |

`make WORKERS=N lib` sets the number of ngspice workers, which is the number of cores by default. Each worker owns one run folder under `build/run/`, and every ngspice run uses one thread.

The `onpole` command behind them has two subcommands.

| subcommand | options |
|---|---|
| `onpole characterise` | `--corner`, `--cells`, `--workers`, `--build`, `--debug` |
| `onpole liberty` | `--corner`, `--cells`, `--build`, `--pending`, `--debug` |

An error in a kit file, a netlist, a model file, the pending list or an ngspice run ends the command with one line that names the file or argument and the reason, and exit status 1. Add `--debug` to see the Python traceback instead.

### Run times

These figures come from `.ci/run` on a clean clone, pinned to 2 cores with `taskset -c 0,1` so that they stand for the 2-core CI machine.

| step | wall time on 2 cores |
|---|---|
| characterisation of inv_1, nand3_2 and a21oi_1 (50 ngspice runs) | 299 s |
| playback of 2,592 waveforms into the Liberty grid | 30 s, 11.5 ms a waveform |
| pytest | 152 s |
| whole CI run, with installs and signoff | 9.3 min |

## Sign-off

`signoff` is the machine's sign-off command and a tool that this project needs. `make test` runs it on `signoff/onpole.toml`, which includes the locked specification `signoff/onpole.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

`signoff/pending` lists every cell, corner, fault and figure of the specification that is not built or not met, one row each with its reason. CI prints it. Rows whose key starts with `onpole:` are signoff items; rows starting with `project:` are the project's own parts that are not built yet.

## Dependencies

| package | why |
|---|---|
| NumPy | tables, the vectorised integrator and the raw-file reader (the ngspice binary format is a short text header and a NumPy record array) |
| SciPy | bicubic and tricubic spline interpolation, root finding |
| liberty-parser | reads the header and the cell table ranges of the kit's Liberty files, and the written Liberty in the tests |
| SymPy | the minimal sum-of-products form of each cell's logic function |
| pytest | the tests |

The LEF reader for cell area is a few lines of Python, because only the SIZE statement of one MACRO is read.

## Layout

| path | contents |
|---|---|
| `onpole/kit.py` | corner names, the model include list, the Liberty header reader, the table range of a kit cell, LEF area |
| `onpole/ngspice.py` | deck templates, run folders, the runner and the raw reader |
| `onpole/spice/` | deck templates |
| `onpole/cells.py` | subcircuit reader, channel-connected stages, logic function, modelled stack nodes |
| `onpole/csm/` | characterisation, model files and interpolation, playback |
| `onpole/liberty.py` | the table grid and the Liberty writer |
| `onpole/cli.py` | the `onpole` command |
| `tools/benchmark_playback.py` | playback cost per waveform |
| `tools/review_cases.py` | exact figures of the design review's RC cases that the wire model is not built to show yet |
| `doc/design_review.rst` | the project's design-review table |

The modules stand in layers. `kit` and `ngspice` come first, then `cells`, then `csm`, then `liberty`, and `cli` on top. Each module imports only from the layers before its own, which `tests/test_layers.py` checks.
