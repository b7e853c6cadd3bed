# hakdropsizer

hakdropsizer sizes a comparator-based digital LDO for an SRAM supply domain and writes its views. It is a Tcl tool run under tclsh. It drives ngspice in batch for characterisation, writes xschem schematics, symbols and testbenches, and writes the Magic Tcl that draws the layout. The first target is the sky130 regulator (VIN 1.8 V, VREF 1.5 V, 10 MHz clock, 100 pF MIM output capacitor). Its first cell, the StrongARM comparator `dldo_comparator`, is sized, drawn, laid out and signed off today. The unit switch is sized and the loop predictor gives the regulator's ripple and mean error per corner and load. The whole regulator `dldo` (comparator, the 64-bit controller `dldo_controller` on `sky130_fd_sc_hd` with its rows clocked only where the code's edge is, the switch row `dldo_switches` of 64 unit switches and the MIM capacitor array `dldo_capacitor`) is laid out whole: the controller and the switch row under the capacitor's plates, the comparator in the place that the array's last row leaves empty. Each cell is signed off in DRC, LVS and extraction. The build also writes our own extraction of the whole block, which carries Magic's resistance on `vin`, `vout` and the controller's row-spanning nets and the capacitance of every net. The whole-block benches run with 1 Tohm from every node to ground (ngspice's `rshunt`), without which every regulation run on our extraction stopped at a clock edge, and all but the register-timing bench with ngspice's `bypass`, which kept every code the same period by period in its trials. Every CI run judges the whole regulator on its layout: DRC, LVS and extraction of `dldo`, and every row on our extraction at the five corners. The switch row's extracted wiring resistance goes back into the unit sizing.

## Set-up

    make          # size the comparator and the unit switch, predict the loop, write the views, the layouts of the four cells and of the whole regulator and our extraction of it, measure the switch row's wiring, run the model check (embedded sky130 target)
    make test     # all that CI runs: the build, our tests beside signoff run, the open items, and the datasheet of the run against the committed one

`make SPEC=specs/NAME.tcl` takes another target. Generated GDS, netlists and runs stay under `build/`.

`make test` starts with the reference run, one `comparator_offset` sample at tt on the schematic with one ngspice thread (the fixed deck `tests/cases/reference_run.sp`), and prints the CPU time of each part (the build with its sizing, each test file, `signoff run`) and of the whole, in seconds and in reference runs, with each part's wall time and the share of the cores that it kept busy, then `hakdropsizer run-times`. Machines of our kind differ about four times in speed, so costs are compared in reference runs. The test files run side by side, each in its own tclsh and run folder (`tclsh tests/all.tcl [FILE ...]`; `HAKDROPSIZER_TEST_JOBS` sets how many at once), and the whole suite runs at a lower priority beside `signoff run`, so that it takes the cores that the sign-off's last benches leave idle.

## Tools

The project needs tclsh 8.6 with tcllib, ngspice 45, xschem 3.4, Magic 8.3, Netgen, KLayout, Icarus Verilog (the model's tests), the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`. `.ci/run` installs the Debian packages that are missing.

`signoff run signoff/dldo_sky130.toml` judges the design: DRC, LVS and extraction of each cell, and our benches on the extracted netlists over corners and mismatch. Its last line is the verdict. Only a last line `SIGNOFF PASS` is signed off. It judges the whole regulator on its layout and our extraction (`dldo_layout` and `dldo_extracted` in its `[vars]`). `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, cell and fault of the specification that is not built or not met yet.

## Commands

| Command | What it does |
|---|---|
| `bin/hakdropsizer size [--only PART] [SPEC]` | matching study and comparator sizing, and the unit switch sizing from DC sweeps at every corner and temperature; writes `build/NAME/sizing.tcl` and `sizing.rpt` (`--only comparator` or `--only switch` redoes one part) |
| `bin/hakdropsizer predict [SPEC]` | the loop predictor's table of maximum load, ripple and mean error per corner for 0.1 to 1 mA, with the design figure (the worse mode within +-1% of the map) and the thesis's loop (Section 5.2, Figure 30) as a second mode beside it; writes `build/NAME/prediction.rpt` |
| `bin/hakdropsizer thesis-loop NAME VALUE ...` | the thesis's loop on given inputs for any target (fclk, unit_current, units, load, step_load, step_period, periods, window, dv_over_i, esr, capacitance): the steady ripple, the peak or valley after the load step and the settling time |
| `bin/hakdropsizer datasheet --table T --values V --prediction P --pending F --config C --run TEXT [--stretch FOLDER --stretch-run TEXT] [-o OUT]` | the datasheet of the regulator from a `signoff run`'s `spec/table.md` and `spec/values.csv`, the predictor's `prediction.rpt`, `signoff/pending` and the configuration: pins, operating conditions and corners, every row of the specification with its limit, worst figure, place and status (a row of `signoff/pending` as open), the stretch rows at every corner from the run logs of a `signoff sim -D stretch=all` (its `--out` folder), the prediction beside the benches, and the open items. `make datasheet` writes `doc/datasheet.rst` from the tables of the CI run kept in `tests/fixtures/datasheet/` |
| `bin/hakdropsizer datasheet-compare FILE FILE` | two datasheets' specification rows; exits 1 where a row is in one only, its limit or status differs, or its worst figure moved by more than 1% of the larger of its limits and the figure. `make test` writes the datasheet of its own run to `build/NAME/datasheet.rst` and compares it with the committed one |
| `bin/hakdropsizer reference` | the reference run of the cost accounting; writes its CPU seconds to `build/reference_cpu_s` |
| `bin/hakdropsizer run-times [SPEC]` | the stretches of the last `signoff run` from its folders' file times (extraction, DRC, the bench runs, the start-up run against them, each fault), the longest serial chain, and the wall time of `make test` scaled to the slowest reference run of the last three CI runs in `tests/ci_runs`, to 5.9 s and to the record's slowest where it is slower, against the hour, 90 and 120 minutes |
| `bin/hakdropsizer sizing-test [SPEC]` | the sizing test: a fresh run of the 64 sized units at every corner and temperature against the margin at VOUT 1.47 V |
| `bin/hakdropsizer models [--cells LIST] [SPEC]` | the model check: one operating point of every device size in the netlists that we and `signoff` simulate, at tt, ss and ff and -40, 27 and 125 C, without `ng_nomodcheck`, beside the kit's separate corner files; fails on any model error and marks a wrong corner order or a current more than 25% from the separate files; writes `build/NAME/models.rpt` (`--cells` adds kit cells, to try a cell before using it) |
| `bin/hakdropsizer compare-models BENCH CORNER [SPEC]` | the register_timing or dropout bench at one corner with the kit's combined library and with its separate corner files, side by side, for a size that the model check marked |
| `bin/hakdropsizer views [SPEC]` | xschem schematics, symbols and testbenches of the comparator, the controller, the switch row, the capacitor, the top cell `dldo` and its regulation, dropout, start-up and register-timing benches, and the behavioural Verilog model `dldo.v` with its parameters `dldo_parameters.vh` (SystemVerilog real ports, `iverilog -g2012`), under `sky130/`, netlists under `build/NAME/` |
| `bin/hakdropsizer layout [--only comparator] [SPEC]` | writes and runs the Magic scripts of the comparator, the controller, the switch row, the capacitor array and the whole regulator `dldo`, then our extraction of `dldo`; `build/NAME/dldo_comparator.gds`, `dldo_controller.gds`, `dldo_switches.gds`, `dldo_capacitor.gds`, `dldo.gds`, `dldo.lef`, `dldo_extracted.spice` and `floorplan.rpt`, which sets the rows' outline against the capacitor's and gives the whole block's area, and the committed LEF `sky130/dldo.lef` (Magic's `lef write -hide`: the ports' label shapes as pins, every other shape under an obstruction); `--only comparator` draws the comparator alone |
| `bin/hakdropsizer wiring [SPEC]` | Magic's resistance extraction of the switch row, its network solved with each unit as a current source; writes the resistance per unit at the source and at the drain, with the hand figure beside them, to `sky130/dldo_switches_wiring.tcl`, which `size` reads in place of the target's estimate. The build must leave that committed file unchanged |
| `bin/hakdropsizer centroid [SPEC]` | the centroid check of the input quad on Magic's flat extraction |
| `bin/hakdropsizer bench comparator_noise` | the noise bench, run by `signoff` as a command bench |
| `bin/hakdropsizer bench regulation [--stretch CORNERS] [--solver NAME] [--bubble BITS] [--entry NAME]` | the regulation bench of the whole regulator, run by `signoff` as a command bench at each corner and load (reads `SIGNOFF_CORNER` and `SIGNOFF_ILOAD`); the load and VIN steps of the stretch rows are appended at tt, or at the corners given (a comma list, or `all`, or `none`); the solver is one of the bench's list (`shunt_bypass`, the default, `shunt`, `plain`, `bypass`, `sparse`, and the trials `shunt_reltol`, `shunt_trtol`); the bits of BITS (a comma list, or `none`) start off below the predicted code; `--entry reset`, `light` or `heavy` starts from that entry state of the predictor and settles over its 80 periods before the window, in place of the saved worst start. Every run writes the register's code at each period's start to `codes.txt` and prints the unit counts; its post step runs the loop predictor on the run's own map, capacitance, update delay, noise, trip point, kickback and start state, prints the predicted code at each period start beside the run's, and prints the predicted ripple, mean error and lowest VOUT and, at 0.5 mA, `prediction_error_pct` (the Regulator notes, "The predictor on the run's own inputs"). In `signoff sim`, `-D stretch=all`, `-D solver=NAME`, `-D bubble=BITS` and `-D entry=NAME` set the four |
| `bin/hakdropsizer compare-codes RUN RUN [SPEC]` | two regulation runs' codes compared bit by bit at the start of each period (RUN: a run folder, or the `--out` folder of one `signoff sim` run); exits 1 where they part, naming the first period |
| `bin/hakdropsizer decisions RUN [SPEC]` | a regulation run's decisions as a case for the Verilog model: the code at each period start and VOUT minus VREF at each rising clock edge, failing where a step of the code goes against the sign |
| `bin/hakdropsizer bench dropout [--solver NAME]` | every switch on and the load ramped: the load at which VOUT falls to its limit, against the sizing table's figure (reads `SIGNOFF_CORNER`) |
| `bin/hakdropsizer bench startup [--solver NAME]` | power-up with `rst_n` low from a mixed code, then the climb and the mean VOUT after it (reads `SIGNOFF_CORNER` and `SIGNOFF_ILOAD`); the climb's run writes the register's code at each period's start to `codes.txt`, which `compare-codes` reads |
| `bin/hakdropsizer bench register_timing [--solver NAME]` | the register's setup margin and its gated rows: the pair code turning down, in which two rows must hold, and a step up and two down at each row boundary, every bit checked after each step, the four cases of a corner in one deck (reads `SIGNOFF_CORNER`; `shunt` by default) |

A target (`specs/*.tcl`) is a Tcl dict. Without one the tool takes `specs/dldo_sky130.tcl`. Kit tables are in `kits/`.

## Layout of the repository

| Path | Holds |
|---|---|
| `bin/`, `lib/hakdropsizer/` | the tool |
| `kits/`, `specs/` | kit tables and targets |
| `sky130/` | generated views, committed: xschem schematics, symbols and benches, the LEF and the Verilog model; each says which command wrote it |
| `signoff/` | sign-off configuration, the locked limits and `pending`, and the configuration of the corner crossings (`dldo_sky130_crossings.toml`), which `signoff sim` runs outside CI |
| `tests/` | tcltest files; `cases/` for inputs we write, `faults/` for planted test bugs |
| `doc/` | the datasheet (generated), design review table, measurements and notes |
