# onpole

onpole is a delay calculator for sky130 paths. It models each driving cell by a current-source model (CSM) built from its own ngspice runs on the kit's transistor netlists, and it reduces each RC net to a stable two-pole (S2P) model. Today it builds the CSM of inv_1, nand2_1, nand3_2, a21oi_1 and the two-stage cells mux2i_1, xnor2_1, clkbuf_4 and buf_8 at tt_025C_1v80 and writes it out as Liberty, which the machine's `signoff` command judges against fresh ngspice runs. `onpole wire` reads a SPEF and prints the reduced model and the delays and coupling noise of every load. `onpole stage` joins the two: it drives a net's reduced load with the driver's CSM and sets each receiver's delay and slew beside ngspice on the transistor netlists.

## How the model is built

For every timing arc and side-input state of a cell, onpole runs ngspice on the kit netlist with the corner's device models and records:

| quantity | grid | from |
|---|---|---|
| DC output current I_out(V_in, V_out) | 61 x 61, 0.6 V beyond each rail | nested DC sweep |
| capacitance matrix C11, C12, C21, C22 | 29 x 29 | AC at 1 MHz at each bias point, each port driven in turn with the other AC-shorted |
| pin capacitance per edge | one value | charge over swing with the output switching into 5 fF, the largest over the pin's side states |
| logic function and rest voltages | every input state | DC operating points at ngspice's default gmin, as in the transient runs that judge the model |
| leakage | every input state | DC operating points at gmin 1e-15 S |

Leakage is measured at a gmin of 1e-15 S, where every state of the written cells converges. At ngspice's default of 1e-12 S the conductance that ngspice puts across each junction carries more current than the devices leak. signoff's arcs check of the tt_025C_1v80 Liberty shows it: inv_1 with A low draws 3.46 pW at the default gmin and 0.225 pW at 1e-15 S. A test sets the supply power of inv_1 in both states beside the sum of each transistor's supply current in a second, flat deck.

The output node obeys (C22 + C_load) dV_out/dt = -I_out - C21 dV_in/dt, with the Miller term C21 = dQ_out/dV_in.

A quasi-static model lumps every internal node into the output, which fails where a stack node hangs on the output through a transistor that turns off during the edge. onpole therefore models each internal node that the side inputs do not tie to a rail, that the output or a switching transistor reaches through transistors held on, and that either drives gates or joins the output through transistors that the side inputs do not hold off (see `modelled_nodes` in `onpole/cells.py`). An internal stage output that an arc leaves at a rail counts as a side input, so the transistors it drives are on or off, unless the switching input drives that stage. Such an output is modelled, because the input's gate charge moves it faster than the transistor that ties it to the rail restores it. With A low on xnor2_1, B rising in 10 ps into 0.5 fF lifts the NAND output a_47_47# to 2.01 V in ngspice. Each modelled node becomes a state of its own.

| modelled nodes | tables | playback |
|---|---|---|
| none | the 2D tables above | one state, the output |
| one | currents into the output and the node on a 45^3 grid over (V_in, V_node, V_out), the 3 x 3 capacitance matrix on a 23^3 grid whose points lie on the current grid | two states |
| two or more | node-local tables: for each state one term or more, each a current on a 45^3 grid and capacitances on a 23^3 grid over the three voltages on a group of the state's transistors, with the other nodes held | one state a node, and the output |

A two-stage cell is one coupled system of two stages. Where an arc moves the first stage's output (a_27_47# of buf_8 and clkbuf_4, a_47_47# of xnor2_1 with the other input high, a_283_205# of mux2i_1's select inverter), that output is a modelled node, and onpole refuses an arc that moves an internal stage output that is not modelled. Its row of the capacitance matrix holds the second stage's gate charge, so it carries the feedback term dQ_node/dV_out from the output, and the two rates come from solving the capacitance matrix at every step. A stage output's charge depends on the channel voltages of the transistors it drives, so its state can see four modelled voltages or more. Such a state is split into terms, described below.

Each side state of a pin is an arc of its own. Where a pin has several, the Liberty holds one timing group for each, with `when`, `sdf_cond` and the timing_sense of that state. xnor2_1's A is negative_unate with B low and positive_unate with B high, and mux2i_1's S is an arc only with A0 and A1 different.

The node-local tables lose nothing against one table over every modelled voltage, because a node's current and charge are sums over the transistors on it, and each transistor's share depends only on its own terminals. Transistors joined by a free node, one that is neither modelled nor a rail, share one table, since that node follows all of them. onpole groups the transistors on a state in netlist order into as few terms as keep three modelled voltages a term. Each term is characterised in a deck whose other transistors see a copy of the state's node that a unity voltage-controlled source holds at the same voltage, so the forcing source carries the term's current and charge alone. On xnor2_1's B with A high the output splits into X1 over (V_in, V_a_377_297#, V_out) and X2 with X9 over (V_in, V_a_47_47#, V_out). A group of transistors joined by free nodes that sees more than three modelled voltages is refused. Then an arc that moves an internal stage output models that output alone with the one-node tables and leaves its stack nodes quasi-static.

The Liberty tables come from playing the model into lumped loads with a linear ramp by the kit header's slew thresholds. Each arc's grid starts with 12 geometric points an axis. Its slew axis spans index_1 of the cell's cell_rise and cell_fall tables in the kit's Liberty of the same corner, and its load axis spans their index_2 up to at least the output's max_capacitance. These ranges are read when the Liberty is written, so a new cell or corner needs no code change.

`onpole liberty` then refines each arc's grid until linear interpolation holds between its points. It plays the midpoint of every interval of both axes and the centre of every grid cell. Where one of the arc's four tables departs there from the mean of the neighbouring grid points by more than 40 % of the Liberty bound (the larger of 5 % and 2 ps), that midpoint becomes a grid point, and the new intervals are played in turn. An axis may hold at most 40 points. Last, the command plays one point inside every grid cell that refinement never played, a third of the way along its slew interval and two thirds along its load interval. A table that departs there from the playback by more than half the bound fails its cell, which leaves the other half of the bound to the model's own error against ngspice. The four tables of an arc share its axes, and each table shape has a template of its own, such as `onpole_delay_17x15`.

`onpole liberty --corner tt_025C_1v80` on the models of the commit that made the grids adaptive gives tables of 12 x 12 to 17 x 15 points. Its worst departure between points is 40 % of the bound, in a21oi_1's rise_transition at 183.4 ps and 0.69 fF. The command prints each cell's table sizes and its worst departure between points, and it plays the cells in parallel, one worker a core unless you give `--workers`.

### Which cells are written

`onpole liberty` writes every cell whose playback completed, less the cells that `signoff/pending` lists as not present at that corner (`onpole:liberty:CELL/CORNER/present`). A cell with a failed playback point, or with a table that departs from the playback between grid points by more than half the bound, is left out, and the command fails until that cell is listed with the error it prints. onpole does not compare the written tables with ngspice itself. That is the work of signoff's liberty and arcs checks. A cell that fails signoff's arcs check is left out by listing it with the error that `build/signoff/onpole/report.json` gives. A listed cell is not played or judged again, so you remove its row when you have improved its model, and the next signoff run judges it.

### Mapping a design onto the written Liberty

`tests/test_mapping.py` maps the 4-bit magnitude comparator `tests/cases/designs/comparator4.v` onto every Liberty under `build/lib/` with Yosys and `abc -liberty` (`onpole/mapping.py`). A mapping passes only when the netlist uses cells of that library alone and Yosys proves it equivalent to the source with equiv_make, equiv_simple, equiv_induct and `equiv_status -assert`, after reading each cell's function from the same Liberty. A library without an inverter or a two-input NAND is a failed mapping with that reason, since ABC cannot map onto it.

## How the wire model works

`onpole wire` follows "S2P: a stable two-pole RC delay and coupling noise metric". It reads each net of a SPEF as a tree of resistors rooted at the net's driving pin, with grounded and coupling capacitors. One downstream and one upstream pass per order give the driving-point admittance moments y1 to y4 and the voltage moments m0* to m3* at every load, at a cost linear in the node count. The net's order comes first, then its poles and the transfer to each load.

| order | when | load at the driving point | transfer to a load |
|---|---|---|---|
| 0 | y2 is zero against y1 times the net's largest RC product | a capacitor | H = m0* |
| 1 | either normalised Hankel determinant is zero | the exact pi load from y1, y2 and y3 | one pole and a direct term, matching m0* and m1* |
| 2 | otherwise | two series-RC branches from the Padé fit of Y(s)/s | the paper's [1/2] form, matching m0* and m1*, and the [2/2] form with a direct term, matching m0* to m2* |

"Zero" is against `ORDER_TOLERANCE` in `onpole/wire/s2p.py`. A positive or complex pole, or a negative branch, is a failed result that carries its values.

For a linear ramp at the driving point, onpole finds each load's 50 % delay by a root solve on the two-pole ramp response, for both forms, and looks the paper's delay up in a table over T/tau1, Elmore/tau1 and tau2/tau1. A load outside the table gets the root solve, and the command counts it. The paper's [1/2] form puts the net's poles on a load next to the driver, as the design review found, so the product uses the [2/2] form or PRIMA. Each relation is derived in `doc/s2p.rst`, which also lists where the paper's printed equations differ.

Two poles do not hold on every net. The two driving-point poles mix every branch of a star, while a load needs its own branch's modes. onpole therefore also reduces each net by PRIMA (block Arnoldi on the net's G and C matrices, six states, `onpole/wire/prima.py`) and decides net by net. The net keeps S2P only where every load's [2/2] ramp delay and slew agree with the PRIMA model's within 1.5 %, or within 0.6 ps for short delays. Otherwise the product's delay is PRIMA's. The m3* that the [2/2] form predicts is printed beside the path-traced m3* and decides nothing.

For a coupled net, each victim load gets two noise figures for a 1 V aggressor ramp, with the victim's driving pin held to ground through a resistor. The product's figure is the peak of a two-port PRIMA model whose second port is the victim's driving pin. The paper's closed-form peak of the two-pole model and its m1*/T bound are printed beside it.

Coupling capacitors to quiet nets are grounded for the delays. The noise calculation couples the aggressor and the victim tree and grounds any other coupling.

### Test nets

`tools/make_cases.py` writes the SPEF nets of `tests/cases/nets` from fixed seeds, with wire R and C per um from the sky130hd platform's setRC.tcl. Each class has 12 development nets and 12 validation nets from disjoint seed ranges, and further files hold the degenerate nets, the nets of the design review and the lone capacitors of the light-load stages. `tests/cases/nets/README.md` lists the files.

Each net gets exactly one class from `classify` in `onpole/wire/classes.py`, which takes the first class whose rule the net meets, in this order.

| class | rule |
|---|---|
| coupled | coupling capacitance is at least 5 % of the wire capacitance |
| star | the paths to the loads part at one point only, into three or more branches whose time constants differ by a factor of 4 or more |
| tree | three or more loads |
| resistive | at least half of the resistance lies in li1-like resistors (over 10 ohm and at least 50 ohm/fF) |
| long | the largest driver-to-load resistance times the wire capacitance is at least 4 ps |
| short | every other net |

## How a stage is calculated

A stage is a driver arc (cell, input pin and side state), an input waveform, one SPEF net and its receivers. `onpole/stage.py` reduces the net as `onpole wire` does, with each receiver's charge-over-swing pin capacitance for the arriving edge, and makes the model choice at the stage's own driving-point slew. The load at the driving pin is then a capacitor, the exact pi load, the two S2P branches or the PRIMA state space. A branch much faster than the integration step is merged into the driving pin's capacitance. The driver's CSM and the load's states are integrated together by the trapezoidal step of the Liberty playback, many stages in one NumPy batch. Each receiver's waveform follows from the driving-point waveform through the load's [2/2] transfer, by a recursion that is exact for a piecewise-linear waveform, or from the PRIMA output row.

The input waveform is any piecewise-linear waveform. The generated ones are the Liberty ramp, a ramp with a resistive tail and a ramp carrying a glitch before or after its edge (`onpole/waveform.py`). The delay runs from one input instant, fixed by the input waveform alone, to the main output edge. The input instant is the 50 % crossing of the ramp that carries the edge, or for your own waveform its first 50 % crossing toward the final level. The main output edge is the first 50 % crossing after that instant, toward the final level, after which the output reaches the far slew threshold before it crosses 50 % again. Every other 50 % crossing and each glitch bump is reported separately. The same measurement serves onpole and the truth.

The truth (`onpole/truth.py`) is ngspice on the kit netlists: the driver with its side inputs held, the same piecewise-linear source, the whole RC net, and each receiver with its side inputs held to pass the edge and its output into 5 fF, at a maximum step of 1 ps. Its results are cached as small JSON files under `build/truth/stage/`.

`tests/cases/stages/development.json` holds the development stages that `tools/make_cases.py` writes from its own seeds. There are 42, one for each net class with each input pin of three driver cells (inv_1, nand3_2 and a21oi_1), with the three waveform kinds in turn. Another 18 light-load stages drive the lone capacitors of `tests/cases/nets/light.spef` from four arcs of xnor2_1 and mux2i_1 whose tables once missed at fast or slow inputs into light loads. Each arc runs a 10 ps and a 1.5 ns ramp of both edges into 0.5 fF, and xnor2_1's B with A high also runs the two points between grid points where it missed. Their names begin with `light_`. `make stages`, which `make test` runs, sets the CI sample of six stages beside ngspice. The sample covers every class, cell and waveform kind.

## Commands

You need the machine's tools on PATH (`ngspice`, `sta`, `yosys`, `signoff`) and `PDK_ROOT` set to the folder that holds sky130A. The first command creates the virtual environment `.venv` in the clone.

| command | what it does |
|---|---|
| `make lib` | characterises the cells at tt_025C_1v80 into `build/models/` and writes `build/lib/tt_025C_1v80/onpole_sky130_fd_sc_hd__tt_025C_1v80.lib` |
| `make study` | runs the wire study on the validation nets and judges the wire gate |
| `make stages` | runs the CI sample of the development stages with `--truth` |
| `make budget` | runs the error budget study on the CI sample of the development stages |
| `make test` | runs `make lib`, then pytest, `make study`, `make stages` and `make budget`, then `signoff run signoff/onpole.toml` whole |

`make WORKERS=N lib` sets the number of ngspice workers, which is the number of cores by default, and `make study`, `make stages` and `make budget` pass it on in the same way. N must be a whole number of 1 or more. Every ngspice run uses one thread.

Each command that runs ngspice owns a folder named by its process id, such as `build/run/tt_025C_1v80/pid12345/`, with one run folder a worker inside it, and removes that folder when it ends. It touches no other folder under `build/run/`, so two commands can run in one build folder at once. A command that was killed with SIGKILL leaves its folder behind, and you may remove it when that command is gone.

`make lib` prints one line per finished ngspice run with the count done and left, such as `characterise: 5 of 10 ngspice runs done, 5 left (nand2_1 pin charge A rise with B=1)` when nand2_1 is characterised alone. `onpole characterise` keeps a cell's model file when the file is complete and was made from the same netlist path and subcircuit text, corner, device model lines, grids and characterisation code (the deck templates and `onpole/cells.py`, `onpole/csm/characterise.py` and `onpole/csm/build.py`). It prints one line for each kept cell, and one line with the reason for each cell whose file it redoes. `--force` redoes every cell. A stopped `make lib` therefore resumes with the cells that it had not finished. CI starts from a clean build, so it characterises every cell as before.

Ctrl-C (SIGINT) stops a command without waiting for its runs. A command with a pool of workers kills every ngspice run that it started, cancels the runs that had not started, removes its run folder and prints one line such as `onpole characterise: interrupted; 2 ngspice runs stopped`, with exit status 130. SIGTERM and SIGHUP stop a command with a pool in the same way, with status 143 and 129. A model file is written through a temporary file, so an interrupted command leaves either the old file or the new one.

The `onpole` command behind them has these subcommands.

| subcommand | options |
|---|---|
| `onpole characterise` | `--corner`, `--cells`, `--workers`, `--force`, `--build`, `--debug` |
| `onpole liberty` | `--corner`, `--cells`, `--workers`, `--build`, `--pending`, `--debug` |
| `onpole wire SPEF --ramp TIME` | `--net`, `--no-pin-cap`, `--edge`, `--hold`, `--json`, `--corner`, `--build`, `--debug` |
| `onpole study wire [SPEF ...]` | `--ramps`, `--holders`, `--gate`, `--pending`, `--workers`, `--corner`, `--build`, `--debug` |
| `onpole study budget` | `--cases`, `--sample`, `--name`, `--pending`, `--workers`, `--corner`, `--build`, `--debug` |
| `onpole stage SPEF --net NAME --cell CELL --pin PIN` | `--state`, `--edge`, `--ramp` or `--pwl`, `--truth`, `--json`, `--workers`, `--corner`, `--build`, `--debug`, or `--cases FILE` with `--sample` and `--name` |

An error in a kit file, a netlist, a model file, the pending list, an option such as `--workers 0` or an ngspice run ends the command with one line that names the file or argument and the reason, and exit status 1. Add `--debug` to see the Python traceback instead. `onpole --version` prints the installed version, and `-h` after a subcommand explains each of its options.

### The wire command

`onpole wire tests/cases/nets/review.spef --ramp 20ps` prints one block a net with the class, order and poles, and one line a load with the product's delay and slew and the figures of each model. Times are in ps, whatever the SPEF header's unit, and run from the ramp's 50 % point. Where a load lies outside the delay table, or the net is below order two, the table column holds the root solve and carries a `*`, which a legend line under the table explains. onpole reads a gzip-compressed SPEF as it reads a plain one.

| option | meaning |
|---|---|
| `--ramp TIME` | 0 to 100 % duration of the linear ramp at the driving pin, such as `20ps` or `0.02ns`, or a bare number in the SPEF's time unit; `0` is an ideal step |
| `--net NAME` | one net only |
| `--no-pin-cap` | takes the SPEF's capacitance alone; by default each instance load adds onpole's own characterised pin capacitance from `build/models/CORNER/` |
| `--edge rise` or `fall` | the edge whose pin capacitance the loads get (rise by default) |
| `--hold OHMS` | the victim's holding resistance for the noise of a coupled net, which the command needs when a chosen net has coupling capacitors |
| `--json` | one JSON list of objects, one a load |

The driving pin is the net's output pin in `*CONN` (or an input port), and the loads are its input pins (or output ports). A load on a port gets no pin capacitance. A net that the wire model cannot take ends the command with one line in the form `FILE:LINE: net NAME: reason`, with values in the SPEF's own units. These are a capacitor below zero, a resistor that is not above zero, a node that no resistor path reaches from the driver, a resistor that ends at a node with no capacitor, pin or other resistor, a resistor loop, and a `*CONN` without exactly one driving pin.

With `--json` each object has these keys.

| key | value |
|---|---|
| `net`, `class`, `load` | the net, its class and the load pin |
| `order`, `poles` | the net's order and poles in 1/s, slow pole first |
| `model`, `product_s`, `product_slew_s` | the chosen model (`s2p` or `prima`), and its delay and slew in s |
| `prima_s`, `two_two_slew_s`, `prima_slew_s` | the PRIMA delay, and the [2/2] and PRIMA slews by the kit header's slew thresholds, in s |
| `choice_worst` | the load and figure that lie furthest from agreement, with the difference and its share of the allowed difference |
| `s2p_table_s`, `s2p_root_s` | the paper's [1/2] delay from the table and from the root solve, in s |
| `two_two_s` | the [2/2] delay in s |
| `elmore_s`, `elmore07_s` | Elmore and 0.7 Elmore in s |
| `m3_traced_s3`, `m3_two_two_s3` | the path-traced m3* and the m3* that the [2/2] form predicts |
| `in_table` | whether the table gave `s2p_table_s` |
| `aggressor`, `noise_prima_v`, `noise_prima_time_s` | on victim loads: the aggressor with the largest PRIMA peak, that peak in V and its time |
| `noise_closed_form_v`, `noise_time_s`, `noise_bound_v` | on victim loads: the paper's closed-form peak and its time, and the m1*/T bound |
| `failure` | null, or the failed fit, transfer or delay with its values |

The command exits with status 1 when any load has a failure, after printing every load.

### The stage command

`onpole stage tests/cases/nets/development_long.spef --net long_1000 --cell sky130_fd_sc_hd__inv_1 --pin A --ramp 50ps --truth` prints a table with a header row and one line a receiver. Each line gives the driver's side state, the input and output edges, the model used, onpole's delay and slew, and with `--truth` the ngspice figures, the errors and a `MISS` mark where the delay or the slew error is past the larger of 5 % and 2 ps of ngspice's figure. A net with no receivers, such as a lumped load, gives one line for its driving pin, with the figures at that pin. Times are in ps.

| option | meaning |
|---|---|
| `--net NAME`, `--cell CELL`, `--pin PIN` | the net, and the driver's cell and input pin; the net's driving pin in `*CONN` must be an output of a CELL |
| `--state A=1,B=0` | the driver's side inputs; by default the first state that passes the edge |
| `--edge rise` or `fall` | the input's edge; with `--ramp` both if you leave it out, and with `--pwl` the file's edge, which the option must not contradict |
| `--ramp TIME` | a Liberty ramp whose table slew by the header's slew thresholds is TIME, such as `50ps`; a bare number is in the Liberty header's time unit |
| `--pwl FILE` | your own waveform, two columns of time in s and volts, starting and ending at a rail |
| `--truth` | runs ngspice on the transistor netlists too |
| `--cases FILE` | the stages of a stage set, with `--sample` for its CI sample or `--name` for some of them |

The input must lie within the driver's slew range, the slew axis of the cell's kit tables over which onpole plays its model. For inv_1 at tt_025C_1v80 the kit's tables span 10 ps to 1.5 ns. Each segment of the input counts as the Liberty ramp of its slope. The steepest segment must not be faster than the range, and the slowest segment that crosses part of the band between the slew thresholds must not be slower, so the slow end of a tail past the band is not judged. An input outside the range fails at once with one line that names the range and the segment's slew.

The ramp options of `onpole stage`, `onpole wire` and `onpole study wire` read a time by one rule. A bare number is in the Liberty header's time unit for `onpole stage --ramp` and in the SPEF's time unit for the other two, and times in a `--pwl` file are in seconds. A negative time is an error, and so is a positive time under a femtosecond, which is likely a unit slip. Zero is an ideal step for `onpole wire`. It is an error for `onpole stage`, because a step is not a Liberty ramp, and for `onpole study wire`, whose ngspice runs need a ramp that takes time. Each error names the option and quotes your text.

With `--json` each receiver is one object with the keys `net`, `load`, `state`, `input_edge`, `output_edge`, `order`, `model`, `delay_s` and `slew_s`, and with `--truth` also `truth_delay_s`, `truth_slew_s`, `delay_error_s`, `slew_error_s` and `miss`. `state` holds the driver's side inputs as 0 or 1, and `miss` is true past the bound and null where a figure failed. The objects also carry `stage`, `class`, `cell`, `pin`, `waveform` and `failure`. In a stage set given by `--cases`, a stage may name the driver's side state as an object such as `"state": {"B": 1, "C": 1}`.

The command exits with status 1 when any line fails or, with `--truth`, misses, after printing every line and a summary line. `tools/benchmark_stage.py` integrates a stage set in one batch and prints its cost per stage against the ngspice run's.

### The wire study and the wire gate

`onpole study wire` sets the wire models beside ngspice on the linear RC network of each validation net (`tests/cases/nets/validation_*.spef`), with an ideal ramp at the driving pin and no receiver pins. It measures every load's 50 % delay at ramps of 20 and 200 ps, and the peak at every victim load of a coupled pair, each net the victim of the other, with holders of 300 ohm and 3 kohm. The ngspice results are cached as small JSON files under `build/truth/wire/`, keyed by the network, the ramp, the thresholds and the deck, so a second study runs no ngspice.

The study prints, for each net class, text histograms of the relative error of the product's delay, the paper's S2P, Elmore and 0.7 Elmore, and of PRIMA and the closed form for noise, and the worst case of each model by net and load. It writes `build/study/CLASS.png` and `build/study/records.json`, and it counts the nets that the model choice sent to PRIMA.

With `--gate` the study judges the wire gate. A load misses when the product's delay differs from ngspice by more than the larger of 5 % and 2 ps, and a victim load misses when the PRIMA peak differs by more than the larger of 5 % of the peak and 5 mV. A miss is charged to the net's class. The gate passes only when every class that misses stands in `signoff/pending` as `project:wire:miss:CLASS`, with a reason that names the failing net, load and error, and when every listed class still misses. A failed model or a missing ngspice result fails the gate. `make test` runs `make study`, which judges the gate on the defaults.

### The error budget study

`onpole study budget` splits each development stage's error into the shares of the driver model, the reduced load, the receiver capacitance and the integration, by swapping one part at a time in ngspice, and splits today's kit table plus Elmore the same way. `doc/stage.rst` describes the runs, the options and the results on the development set. On those stages the receiver share is the one that exceeds its budget line, and it stands in `signoff/pending`.

The study ends with its verdict on a line of its own, `verdict: within budget` or `verdict: over budget` with the shares over their lines. It exits with status 1 when a share is over its line and the pending list (`--pending`, by default `signoff/pending`) has no `project:budget:NAME_share` row for it, or when a stage fails.

### Run times

These figures come from `.ci/run` on a clean clone of the commit that refines the Liberty grids, pinned to 2 cores with `taskset -c 0,1` so that they stand for the 2-core CI machine. The figures of the studies, the stages and signoff come from running those commands again alone in the same clone, pinned the same way, after the truth caches were removed. This machine ran ngspice about half as fast on that day as in the CI run of the commit before, which took 1037 s to characterise the same cells with the same code.

| step | wall time on 2 cores |
|---|---|
| characterisation of the eight cells (162 ngspice runs) | 1922 s |
| playback of 35,916 waveforms into the refined Liberty grids, on 2 workers | 202 s |
| pytest (1330 tests) | 377 s |
| wire study and gate, 420 records with their ngspice runs (`make study`) | 20 s |
| six development stages with their ngspice runs (`make stages`) | 11 s |
| error budget of the six stages, with their ngspice runs (`make budget`) | 22 s |
| `signoff run signoff/onpole.toml`, with its three faults | 225 s |
| whole CI run, with installs | 47.0 min |

Characterisation is the largest item. The time that ngspice spent on each cell in the same run, summed over its runs on the two workers, shows where it goes:

| cell | ngspice runs | ngspice time |
|---|---|---|
| inv_1 | 6 | 4 s |
| nand2_1 | 10 | 49 s |
| nand3_2 | 18 | 351 s |
| a21oi_1 | 26 | 272 s |
| mux2i_1 | 44 | 1575 s |
| xnor2_1 | 46 | 1296 s |
| clkbuf_4 | 6 | 76 s |
| buf_8 | 6 | 126 s |

The node tables take most of it: a 45^3 DC set and a 23^3 AC set with three drives for each node-local term and for each one-node arc. xnor2_1 has 17 terms and one one-node arc, and mux2i_1 has 11 terms and four one-node arcs. The architecture asks 6 min a corner for the eight cells on 2 cores, and the measured 32 min stands in `signoff/pending`.

## Sign-off

`signoff` is the machine's sign-off command and a tool that this project needs. `make test` runs it on `signoff/onpole.toml`, which includes the locked specification `signoff/onpole.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

signoff's faults check plants each patch of `tests/faults` in a copy of the project and runs the command that its `[[fault]]` entry names. Both wire faults (the Padé fit from y0 to y3, and load residues from the driving-point moments) must make `tests/test_reference_nets.py` fail on a pole or moment value against the dense solve of the same net.

The third fault, `current_table_transposed.patch`, reads the CSM current table of every arc without a modelled node with its input and output axes swapped. Such an arc then stalls at many of its playback points, with the output resting near a threshold voltage. inv_1, for example, stalls at 468 of the 1,058 points of its first refinement pass, and its falling output stops at 0.3730 V at a 10 ps input into 4.26 fF, short of the 20 % slew threshold at 0.36 V. `onpole liberty` prints each stalled point with its last voltage, leaves the cell out and fails, so the `[[fault]]` entry runs that replay of the stored models of inv_1, nand2_1, nand3_2 and a21oi_1, the cells with such arcs, and expects "output did not reach its thresholds". The architecture asks signoff's arcs check to catch this fault on the rebuilt Liberty. That cannot happen while every affected cell has a stalled point and is left out whole, so that part stays in `signoff/pending`.

`lib/tt_025C_1v80/` holds a committed sample of the Liberty that `make lib` writes. The `[[rebuilt]]` entry of `signoff/onpole.toml` has signoff's rebuilt check compare it with the file just built under `build/lib/`, and the check fails unless their figures agree within 1 %. When a change alters the written Liberty, you commit the rebuilt file with it.

`signoff/pending` lists every cell, corner, fault and figure of the specification that is not built or not met, one row each with its reason. CI prints it. Rows whose key starts with `onpole:` are signoff items; rows starting with `project:` are the project's own parts that are not built yet.

## Dependencies

| package | why |
|---|---|
| NumPy | tables, the vectorised integrator and the raw-file reader (the ngspice binary format is a short text header and a NumPy record array) |
| SciPy | bicubic and tricubic spline interpolation, root finding |
| liberty-parser | reads the header, the cell table ranges and the delay tables of the kit's Liberty files and onpole's own, and the written Liberty in the tests |
| SymPy | the minimal sum-of-products form of each cell's logic function |
| Matplotlib | the histogram pictures of the wire and budget studies |
| pytest | the tests |

The LEF reader for cell area is a few lines of Python, because only the SIZE statement of one MACRO is read.

## Layout

| path | contents |
|---|---|
| `onpole/kit.py` | corner names, the model include list, the Liberty header reader, the table range of a kit cell, LEF area |
| `onpole/ngspice.py` | deck templates, run folders, the runner and the raw reader |
| `onpole/histogram.py` | the histogram bins and panels of the studies |
| `onpole/spice/` | deck templates |
| `onpole/cells.py` | subcircuit reader, channel-connected stages, logic function, modelled stack nodes |
| `onpole/csm/` | characterisation, model files and interpolation, playback |
| `onpole/liberty.py` | the table grids and their refinement, and the Liberty writer |
| `onpole/mapping.py` | Yosys mapping of a design onto a written Liberty, with its equivalence proof |
| `tests/cases/designs/` | the comparator that the mapping test maps |
| `lib/` | the committed sample of the written Liberty, which signoff's rebuilt check compares with the built one |
| `onpole/cli.py` | the `onpole` command |
| `onpole/wire/` | SPEF reader and writer, net classes, path-traced moments, the S2P fit, the delay table and the per-load figures |
| `tools/make_cases.py` | generator of the test nets in `tests/cases/nets` |
| `tools/make_delay_table.py` | generator of `onpole/wire/delay_table.npz` from the root solve |
| `tools/benchmark_wire.py` | cost of an S2P delay against an Elmore delay on the same nets |
| `onpole/waveform.py` | input waveforms and the delay, slew and bump measurement |
| `onpole/stage.py` | the stage calculation |
| `onpole/truth.py` | the transistor-level stage deck, with its pin-capacitor, reduced and lumped variants, and its cached results |
| `onpole/nldm.py` | the delay and transition tables of a Liberty arc and their lookup |
| `onpole/budget.py` | the stage error budget study |
| `doc/stage.rst` | the stage error budget, its runs and its results on the development set |
| `tools/benchmark_stage.py` | cost of a stage against its ngspice run |
| `tests/faults/` | deliberate-bug patches that signoff's faults check plants in a copy of the project |
| `doc/s2p.rst` | derivation of every relation of the wire model |
| `tools/benchmark_playback.py` | playback cost per waveform |
| `tools/review_cases.py` | exact waveform figures of the design review's rows 22 and 27, in closed form |
| `doc/design_review.rst` | the project's design-review table |

The modules stand in layers. `kit`, `ngspice` and `histogram` come first, then `cells`, then `csm`, then `liberty`, `nldm` and `mapping`, then `wire`, then `waveform`, then `stage`, then `truth`, then `budget`, and `cli` on top. Each module imports only from the layers before its own, which `tests/test_layers.py` checks.
