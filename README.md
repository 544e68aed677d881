# nemora

nemora sizes, draws and signs off subthreshold bump, sine and cosine (on-centre off-surround) cells on IHP SG13G2 with the 3.3 V devices sg13_hv_nmos and sg13_hv_pmos. Its first laid-out cell, nemora_cosine, gives a Mexican-hat output current against a differential input voltage and is meant to sit beside an image sensor's column readout.

## Set-up

The project keeps its own Python environment in `.venv`. It is made with the system's site packages, so that KLayout's Python module, which is installed with the tools and not from a package registry, stays in reach. Make it, activate it and run the tests:

    make install
    source .venv/bin/activate
    make test

`make install` runs `python3 -m venv --system-site-packages .venv` and installs nemora into it with its test packages (`pip install -e '.[test]'`). Every `make` target runs `.venv/bin/python` once it exists, so only the `nemora` command itself needs the activated environment. `make test` runs the tests (pytest). In CI's run of commit f23e19e on a fresh clone pinned to two cores, its 956 tests took 15.0 minutes (951 passed, 5 listed misses). Tests that simulate the same deck share one run of the session: the sweep and step benches on the cosine cell's schematic at every corner run once, and the test of the Verilog-A writer also writes the model from fresh runs and holds the two alike.

## Signing off the cosine cell

    make cosine

`make cosine` makes everything that the whole run reads and then runs it. Its phases are `make install` (as above), `make netlist` (the netlist from the design record), `make layout` (the layout drawn, its guard ring checked and signoff's drc, lvs and pex run, under a minute), `make views` (the layout extracted, then every committed view written again under build/views), `make vacheck` (the layout extracted and the Verilog-A model checked against it) and `make signoff`, the whole sign-off `signoff run signoff/cosine.toml`. The environment need not be activated, since make puts `.venv/bin` first on the PATH of every command it runs. The whole run simulates every bench on the extracted netlist at the three corners and over 40 mismatch samples, compares the committed views with fresh ones and plants every fault in a copy of the project. Each phase prints a line as it starts and its wall time as it ends. CI runs the set-up, the tests and then `make cosine`, so that it signs off exactly as the README does.

The phases of CI's run of commit f23e19e on a fresh clone with an empty HOME, pinned to two cores (`taskset -c 0,1 bash .ci/run`) while other jobs ran on the other six, took the times in the following table, 39.8 minutes in all.

| phase | two cores |
|---|---|
| system packages and install | 22 s |
| tests | 902 s |
| install, netlist and layout again | 22 s |
| views, with the extraction that the Verilog-A model's step fit reads | 351 s |
| vacheck | 181 s |
| signoff (spec 290 s, faults 616 s) | 908 s |

The results land in these places:

| file | holds |
|---|---|
| build/gds/nemora_cosine.gds | the layout |
| build/signoff/cosine/report.json | the verdict, every check with its items, and the main figures |
| build/signoff/cosine/spec/table.md | each row of the specification with its limit, worst value, corner and status |
| build/signoff/cosine/spec/values.csv | every figure at every corner and mismatch sample |
| build/signoff/cosine/spec/BENCH/CORNER/ | each bench's deck, log and waveform table |

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that fails is listed in `signoff/pending`, which is the one list of what is not met or not built yet.

## Views of the cosine cell

The committed views of the cosine cell are listed in the following table with the command that writes each and the check that holds it.

| view | file | written by | checked by |
|---|---|---|---|
| SPICE netlist | cells/nemora_cosine.spice | `nemora netlist cosine` | signoff's lvs |
| schematic and symbol | xschem/nemora_cosine.sch, .sym | `nemora views cosine --root .` | tests: xschem's netlist equals the written one |
| testbench | xschem/nemora_cosine_tb.sch | `nemora views cosine --root .` | tests: it netlists cleanly with `xschem -n` and runs in ngspice within 40 pA of the profile bench |
| CACE datasheet | cace/nemora_cosine.yaml | `nemora views cosine --root .` | `make verify` |
| LEF abstract | lef/nemora_cosine.lef | `nemora lef cosine` | signoff's lef |
| Verilog-A model | veriloga/nemora_cosine.va | `nemora veriloga cosine` | `nemora vacheck cosine` |
| datasheet | doc/nemora_cosine.rst and doc/nemora_cosine/*.png | `nemora datasheet cosine` | its own comparison with signoff's values |

`nemora views cosine` writes the record's netlist, schematic, symbol, testbench and CACE datasheet exactly as `nemora size cosine` wrote them, without sizing again. `make views` writes every view again under build/views: the bump and the sine cell are sized again, the cosine cell's views come from its record, and its LEF and Verilog-A model are written from the layout and the schematic. signoff's rebuilt check then compares each committed view with the one just built, byte for byte.

`nemora lef cosine` writes the LEF abstract of the drawn cell from build/gds/nemora_cosine.gds, so the cell is drawn first (`nemora layout cosine --no-check`). Each pin of the record is a PIN on its labelled Metal2 pin shape, and every other metal shape is an obstruction.

`nemora veriloga cosine` writes a behavioural model of the cell. Its law is the bump's law, 1 / (1 + (4/S) cosh^2(dV / 2 Vs)), taken once for the output correlator and once, with its own slope voltage, for the comparator's sink, with the DC level and the supply current. The start values come from the sized model, and the law is fitted to a DC sweep of the schematic (benches/sweep.sp) at each corner of the specification, because the sized model alone reads iout far off the centre peak. The law is taken of lagging shapes: u and w each follow their value at the present dV at the rate ((m / u0)^alpha + 0.001) / tau, u0 being u at the centre and m the larger of the lagging u and its target, because the cell's slow nodes in the surround are charged by currents that follow the bump. alpha is the slope of ln(settling) against ln(u0 / u) over the counted steps of the step bench on the extracted netlist (`--steps build/extracted/nemora_cosine.spice`, as `make views` runs it), and tau is scaled, over a few runs of the model, until the model's worst step settles as the netlist's does. The model takes a parameter `corner` (0 typical, 1 slow_cold, 2 fast_hot), and its currents scale with the ibias current. It holds only with vc and vdc at vcm, as in the benches. `make vacheck` extracts the layout (`signoff extract signoff/cosine.toml`), compiles the model with OpenVAF into build/veriloga, and runs the sweep bench and the step bench on the model and on the extracted netlist at the three corners. It prints the largest error of iout in % of the centre peak and of the supply current (limit 5 % each), the error of the worst step's settling time (limit 25 %), and `veriloga: PASS` or `veriloga: FAIL`. Since tau is taken from the same netlist, the settling part of the check tests only that the model's worst step is timed as the netlist's; the model's other steps are not held to the cell's one by one (nemora_cosine, section 7.3). In CI's run of commit f23e19e, `make vacheck` printed iout errors of 0.83, 0.97 and 0.73 % of the centre peak and supply errors of 0.76, 0.43 and 0.91 % at typical, slow_cold and fast_hot, and worst steps of 12.86, 23.32 and 40.95 us against the extracted netlist's 12.86, 23.31 and 40.90 us.

`nemora datasheet cosine` writes doc/nemora_cosine.rst and its plots from the last whole run in build/signoff/cosine and the input-range section of doc/verify_cosine.rst. It refuses a run that was not whole or that failed, and it recomputes every worst value of the specification table from values.csv.

## Tools

The flow needs ngspice, KLayout, Magic, Netgen, xschem and OpenVAF on PATH, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`, which is installed on the machine and not part of this repository.

The kit's latch-up tie distances (LU.a, LU.b) and its wide-metal spacing rules are judged only by the kit's own DRC deck inside signoff's drc check. The project keeps no script of its own for them.

## Layout of the repository

| folder | holds |
|---|---|
| nemora/ | the package: design records, netlist and schematic writers, the models of the bump, sine and cosine cells, their one search and one prediction check, layout generator and guard ring check, LEF and Verilog-A writers, bench figures, matching budget, Monte Carlo score, verification with CACE and plain ngspice, the datasheet writer |
| designs/ | design records, one JSON file a cell |
| cells/ | SPICE netlists written from the records |
| xschem/ | xschem schematics, symbols and the cosine cell's testbench, written from the records |
| cace/ | CACE datasheets, their testbenches and the post-processing script of the offset's spread |
| lef/ | the LEF abstract of the cosine cell |
| veriloga/ | the Verilog-A model of the cosine cell |
| benches/ | ngspice benches for signoff (profile, step, asym), for the matching budget (budget), the sine cell's sweep (sine) and the Verilog-A check (sweep) |
| signoff/ | the signoff configuration, the locked specification and the pending list |
| tests/ | pytest; tests/faults holds the planted faults |
| doc/ | the cosine cell's datasheet, design notes and the design review table |

## Sizing and characterisation

The device fits that the sizing steps use are written by `make char` (`nemora char --dev sg13_hv_nmos --corners tt,ss,ff`, and the same for sg13_hv_pmos) to tests/cases, where they are committed. `make fit-check` (`nemora fitcheck --dev all`) compares the pMOS and nMOS fits and the correlator law with ngspice on stand-alone current correlators.

`make bump` (`nemora size bump --fwhm 0.25 --ib 100n`) sizes the bump cell nemora_bump for the least gate area on the fitted model and writes designs/bump.json, cells/nemora_bump.spice, xschem/nemora_bump.sch with its symbol, and the CACE datasheet cace/nemora_bump.yaml. A target that the devices cannot reach stops with a message and writes nothing. `nemora predict bump` (one of the three checks of `make predict`) holds the model's FWHM and peak current against ngspice at tt, on the sized bump and on two fixed test correlators (S = 0.5 and S = 2), and prints `predict: PASS` or `predict: FAIL`. CACE runs the datasheet's testbench at tt with `cace cace/nemora_bump.yaml --source schematic -j 1 --parallel-parameters 1` (HOME must hold a `.xschem` folder); its runs go to build/cace. `nemora predict bump --mc 200` also sets the model's sigma and offset of the peak beside 200 mismatch samples at every corner.

`make sine` (`nemora size sine --fwhm 0.25 --ib 100n`) sizes the sine cell nemora_sine, whose output is a DC level plus an odd, sine-like profile of two lobes against dV, for the least layout box on its model. The target is the width of each lobe at half its height at tt. It starts from the sized bump in designs/bump.json, holds the lobe widths, heights, the zero crossing's abs(mean) + 3 sigma, the DC level, the supply current and the devices' inversion at the three corners, and writes designs/sine.json, cells/nemora_sine.spice, xschem/nemora_sine.sch with its symbol, and cace/nemora_sine.yaml. It took 66 s with `-j 4` on two cores (`taskset -c 4,5`), against 210 s before the model kept the solutions of its pairs by their exact inputs, and wrote the same bytes. `nemora predict sine` holds the model's height and width of each lobe against the sweep bench benches/sine.sp at tt, `--corner slow_cold` runs the same at another corner, and `--mc 40` sets the model's sigma of the zero crossing and of the other figures beside 40 mismatch samples at every corner. The cell is documented in doc/sine.rst. Its layout is not drawn in this release.

The sizing of the three cells shares one search (nemora/search.py) and one prediction check (nemora/predict.py), and each cell's model, record and views live in its own module (nemora/bump.py, nemora/sine.py, nemora/cosine.py). The corners and the specification's rows are read by nemora/spec.py.

The sizing benchmark (`pip install -e '.[bench]'`, then `python3 -m nemora.sizing_bench -j 4 --trials 200 --seeds 16`) sets the model sizing beside an optuna search with ngspice in the loop. It takes about 16 minutes on 4 workers and is not part of the tests.

`make size-cosine` (`nemora size cosine --s-bump 0.5 --s-bias 0.48 --arrangements 'thin columns;thin columns, three pMOS rows;replica pair turned'`) sizes the cosine cell for the least layout box on a model of the whole cell, built from the fits, drawn in the arrangements that turn the thin devices into columns; without `--arrangements` the search draws every arrangement that nemora/cosine.py lists. It first reports what the given ratio S_bias / S_bump would do at each corner (a centre lobe under 1 pA is printed as `no centre lobe`), then searches r and every device size from eleven starts, one process each (`-j`), against every binding row of the specification at every corner, with the matching budget's 3 sigma bounds inside the mismatch rows. It writes designs/cosine.json, cells/nemora_cosine.spice, xschem/nemora_cosine.sch with its symbol and testbench, and the CACE datasheet cace/nemora_cosine.yaml. The run that wrote the record took 29 minutes with `-j 4` on four cores (nemora_cosine, section 6.3). `nemora predict cosine` holds the model's centre lobe width, centre peak and surround depth against the profile bench at tt.

`make verify` (`nemora verify cosine`) characterises the cosine cell with CACE. It runs the datasheet cace/nemora_cosine.yaml, whose xschem testbenches in cace/templates instantiate the cell's symbol: the profile (a slow ramp of dV, as in signoff's bench) and the step response, each at the three corners of the specification without mismatch and again for each of the mismatch seeds 1 to 40 that the datasheet names. Where CACE is not installed or stops, the same testbenches run in plain ngspice with the same conditions and seeds, and the report names the engine that ran. It writes one table a figure, with the value at each corner and the worst sample beside the specification's limit, to a section of doc/verify_cosine.rst, and every figure to build/verify/cosine_schematic.csv. The run of the report's schematic section took 1980 s on four cores. `--source extracted` runs the netlist that `signoff extract signoff/cosine.toml` writes, `--crossings` runs each testbench once on it at the crossings of the process, supply and temperature ranges, `--vcm 0.9:2.1:0.1` moves vcm, vc and vdc together at typical and reports the input range over which every row holds, and `--agreement` sets CACE beside plain ngspice at typical and the extracted netlist's figures beside those of signoff's last whole run. CI runs the tests of these commands but not the commands themselves.

The matching budget of the comparison is printed by `nemora budget cosine` (`--corners slow_cold,fast_hot` for some corners only). For every device it shifts VT and beta by one Pelgrom sigma of the fitted AVT and Abeta, simulates the budget bench (benches/budget.sp) on a copy of the schematic, and ranks each device's share of the spread of r, the centre peak, the centre lobe width and the surround. With `--mc 40 --seed 1` it also runs 40 mismatch samples and sets their standard deviation beside its own. `nemora calibrate cosine` sets the sizing model's mean, sigma and 3 sigma bound of r, the centre peak, the width, the surround and the peak position beside the committed samples in tests/cases/calibration (200 a corner, seeds 3001 to 3200, on the record kept there), with the 90 % interval of each sample deviation and the bound of a normal or log-normal fit; `--run` draws the samples again. `nemora levers cosine` prices the area levers of the cosine cell (the comparator's area and inversion level, the bias) on the model and measures each on 40 samples a corner of its schematic, `--lower-bound` searches the model for the least gate, and `--quad` prices the input pair as a common-centroid quad, in box and in offset, against the mirrored pair. Both are described in doc/area_study.rst.

`make mc CORNER=slow_cold N=200 SEED=7` scores the extracted cell under mismatch. It runs the profile bench on build/extracted/nemora_cosine.spice for N samples from the given seed and prints, for each profile row of the specification, how many samples lie outside its limit. It is a score and gates nothing.

The layout is written to `build/gds/nemora_cosine.gds` by `nemora layout cosine`, which then checks the guard ring with `nemora ringcheck cosine` and runs `signoff run signoff/cosine.toml --only drc,lvs,pex`. The ring check prints `ring: PASS` when one closed ptap ring, on Activ and on Metal1, holds every transistor and every n-well holds an ntap on vdd, and `ring: FAIL` with the first gap, uncovered device or untied well otherwise. The layout packs each series stack onto one diffusion, turns the thin nMOS devices into columns of rotated PCells beside the comparator, draws the comparator and its diodes as a common-centroid array of three rows, ties the n-well with one tap line between the two pMOS rows, and wires sources and drains over their own rows where the fingers are tall enough (nemora_cosine, section 5). `nemora layout cosine --text` prints a text drawing of the plan with the gate share of each row and block, and draws nothing. GDS files, extracted netlists and waveforms stay in `build/` and are never committed.
