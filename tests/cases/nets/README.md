# Generated SPEF nets

You regenerate every file in this folder with `.venv/bin/python tools/make_cases.py` from the repository root, with FLOW_HOME set.
The generator reads wire R and C per um and via R from `$FLOW_HOME/platforms/sky130hd/setRC.tcl` and draws each net from a fixed seed.
Running it again writes the same bytes, and tests/test_make_cases.py checks that the committed files are its output.

| file | nets |
|---|---|
| development_CLASS.spef | 12 nets of CLASS from seeds 1000 on, for model and grid choices |
| validation_CLASS.spef | 12 nets of CLASS from seeds 2000 on, for the accuracy gates |
| degenerate.spef | nets with fewer than two poles, from the design review's rows 1 and 27 |
| review.spef | nets of the design review's rows 14, 18, 22, 28 and 33 |
| light.spef | lone capacitors of 0.5 to 0.825 fF at xnor2_1 and mux2i_1 outputs, for the light-load development stages |

CLASS is one of coupled, star, tree, resistive, long, short. A coupled case is a pair of nets, so its files hold 6 cases.
Each SPEF file has a Verilog netlist of the same stem whose module is the SPEF design.
Every driver input and every load output is a module port, so OpenSTA reads each pair on its own.
Each SPEF file begins with one comment line per net that gives its class, seed and shape.
