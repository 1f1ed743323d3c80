# CAVMIN

CAVMIN characterises sky130_fd_sc_hd combinational cells below their nominal supply of 1.80 V and writes a near-threshold Liberty (NLDM) that OpenSTA and Yosys read. Every table comes from ngspice transients that CAVMIN runs on the kit's own cell netlists with the kit's combined device models. No table of a shipped Liberty is copied into a written file. Only the units, thresholds and slew derate of the shipped `sky130_fd_sc_hd__tt_025C_1v80` header are read, together with the index values of the shipped tables at the corner that the kit also ships.

The library now holds sky130_fd_sc_hd__inv_2 and sky130_fd_sc_hd__nor3_1 at two corners.

| Corner | Process | VDD (V) | Temperature (°C) | Written to |
|---|---|---|---|---|
| ntv | tt | 0.70 | 25 | build/lib/ntv/cavmin__tt_025C_0v70.lib |
| ss_n40C_1v28 | ss | 1.28 | −40 | build/lib/ss_n40C_1v28/cavmin__ss_n40C_1v28.lib |

The method, its grids and its measured errors are described in doc/characterisation.rst. The design review of the plan is kept in doc/design_review.rst, and the parts of the plan that are not built yet stand in signoff/pending.

## Set-up and use

The machine needs Python 3.11 or newer, GNU make, ngspice 45, OpenSTA (`sta`), Yosys, the `signoff` command, and `PDK_ROOT` naming the folder that holds sky130A. Each of the two commands below creates the virtual environment `.venv` with the packages of requirements.txt when it is missing, so nothing else has to be set up on a fresh machine.

| Command | Does |
|---|---|
| `make lib` | characterises the cells at both corners, runs the own off-grid check and writes the Liberty files under build/lib/ |
| `make test` | removes the built models and tables, builds them afresh as `make lib`, `make dc`, `make transient` and `make vmin` do, with a2bb2oi_1, mux2i_1, xnor2_1 and buf_8 on the reduced sample of CI and inv_2 alone at 100 °C, and runs the unit tests with pytest, printing the wall time of each of these targets |
| `make benchmark` | after `make lib`, `make dc` and `make transient`, measures the CPU time of the solver and of ngspice per DC point and per transient sample of the six study cells, and projects the study's cost from the measured evaluation costs (not part of `make test`) |

`make dc` builds the device tables of both transistors at tt and at 15, 25, 50 and 100 °C, checks each against direct ngspice operating points, fits A_VT to the kit's mismatch Monte Carlo at 25 °C and compares VM and SNM of CAVMIN's own DC solver with ngspice for the six study cells (inv_2, nor3_1, a2bb2oi_1, mux2i_1, xnor2_1 and buf_8) at 25 °C, and at 15 and 100 °C at 0.15, 0.20 and 0.70 V. Each of these fails on a missed bound. `make transient` compares the delay and slew of the solver's transient with ngspice for the same cells at nine points of the index of the ntv library at 0.70 V, and at its middle point at 0.40, 1.10 and 1.80 V (CI leaves out 1.10 V), and fails on an error of more than 5 % or where either engine takes a transistor past an edge of the device tables. a2bb2oi_1, mux2i_1, xnor2_1 and buf_8 are not in the library yet, so they take the index of the first pass of their ntv characterisation. The tables, the solver, the margin code and their figures are described in doc/solver.rst.

`make vmin` finds Vmin of the six cells at 25 °C, and of inv_2 at 100 °C, at 3σ over 256 Sobol pairs with the solver, and fails where the solver's Vmin over the 64-sample reference set, or the per-sample Vmin of one of its samples, lies more than 10 mV from the ngspice bisection on the same samples. `make schemes` compares per-sample Vmin of plain Sobol draws with the kit's own Monte Carlo draws for inv_2 and nor3_1. Both are described in doc/vmin.rst.

`make test` runs a2bb2oi_1, mux2i_1, xnor2_1 and buf_8 on the reduced sample of CI (`SAMPLE=reduced`): DC at 0.20, 0.40 and 0.70 V with two fixed samples, the transient of one arc state of each pin and sense at the middle point at 0.70 V with two samples, and Vmin over 64 pairs with an 8-sample reference set. inv_2 and nor3_1 run their full transient sample there, less the supply of 1.10 V. It builds the tables at 25 and 100 °C only, skips the DC agreement at 15 and 100 °C, and runs inv_2 at 100 °C on the reduced Vmin sample. `make all` runs everything on the full sample.

Other targets are `make all` (`lib`, `dc`, `transient`, `vmin` and `schemes`), `make report`, which writes the short tables of doc/results/ from the last `make all` and copies the Liberty files to lib/ from the last build, and `make clean`. The copies under lib/ are committed samples, and sign-off requires them to equal the files that CI builds, within 1 %. `CAVMIN_JOBS` sets the number of ngspice runs in parallel (default: the cores that `nproc` counts). Each run uses one thread.

## Sign-off

`signoff run signoff/cavmin.toml` is the project's sign-off and is run whole by CI. It reads the written Liberty files with OpenSTA and Yosys, simulates their arcs again in ngspice and compares the ss_n40C_1v28 tables with the kit's. Its last line decides: only SIGNOFF PASS is signed off. CI runs `.ci/run`, which installs what it uses, runs `make test`, runs `signoff run` and prints signoff/pending, with the wall time of each step. The CI time budget is kept in doc/ci.rst.

## Packages

The Python packages are numpy, scipy, scikit-learn, pandas, matplotlib, pytest and numba (with its llvmlite) at the versions of requirements.txt, all served as named. No package had to be replaced. numba compiles the solver's kernel (cavmin/solver/kernel.py) on its first use after a change and caches it beside the module. Without numba the solver refuses to load, as it has no slower path to fall back to.

## Layout

| Path | Contents |
|---|---|
| cavmin/kit.py | kit paths, corners, model deck, shipped Liberty header reader, cell netlist reader, cell functions |
| cavmin/spice/ | ngspice deck templates, the batch runner, the open session of a search, and the transfer-curve sweeps and input ramps with threshold shifts |
| cavmin/tables.py | device tables from ngspice dc sweeps, their overlap and junction charges from ngspice ramps, and their interpolation |
| cavmin/solver/ | the DC and transient nodal solver on the device tables, with its compiled kernel of table lookups, nodal equations and Newton steps |
| cavmin/margins.py | switching point VM and the signed noise margin SNM, for both engines |
| cavmin/mismatch.py | the Pelgrom fit of A_VT, the Sobol threshold shifts and the kit's own draws read back from delvto |
| cavmin/failure.py | the solver and ngspice failure tests behind one interface |
| cavmin/vmin.py | the bisection, per-sample Vmin, the reference set and the reach of a sample set |
| cavmin/study.py | the comparison of the two sampling schemes |
| cavmin/measure.py | crossing times, delay, slew and charge from a waveform |
| cavmin/arcs.py | arc states and timing groups of a cell from its Liberty function |
| cavmin/liberty/ | characterisation, table lookup, Liberty reader and writer |
| cavmin/checks/ | the own off-grid check, the check of left-out cells against signoff/pending, the table check, and the solver's agreement with ngspice on VM, SNM, delay, slew and Vmin |
| cavmin/cli.py | the command `python -m cavmin`, one subcommand per stage (char, offgrid, liberty, index, listed, report, tables, tablecheck, tablereport, pelgrom, agreement, dcreport, transient, transientreport, vmin, schemes, vminreport, benchmark) |
| cavmin/benchmark.py | the benchmark of both engines and the projection of the study's cost |
| lib/ | the Liberty files of the last `make report`, committed as samples |
| signoff/ | cavmin.toml and pending |
| tests/ | pytest; tests/cases holds inputs written here, tests/faults the planted faults |
| doc/ | reference manual, design review and doc/results |
