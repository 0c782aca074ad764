# hvlib

A small thick-oxide cell library for IHP SG13G2 at 3.3 V, built from
sg13_hv_nmos and sg13_hv_pmos only. It holds a row template of its own
(HvCoreSite, 6.30 um high), static cells and footed domino gates with three
output stages: the standard stage and two stages that hold Y while the clock
is low. The client's logic idles with the clock held low, so standby leakage
is the figure that decides.

## Commands

On a fresh machine, from the top of a clone:

| command | what it does |
|---|---|
| `make` | builds every view of every built cell: layout in build/gds, abstracts in build/lef, Liberty in build/lib, Verilog in build/verilog |
| `make test` | builds the block, then runs the project's tests, `signoff run signoff/hvlib.toml` and the loop's re-run test on that run's figures |

A test named in a `misses:` row of signoff/pending still runs under `make test`. Its failure is printed as a miss with the row's reason and does not fail the run, and a listed test that passes fails until its row is removed.

`make` characterises each cell from its rebuilt abstract in build/lef, so a new cell needs no committed view to build. `make views` copies the rebuilt abstracts, Liberty files and Verilog models over the committed ones in lef/, lib/ and cells/, and writes the benches' CLK timing (benches/held_timing.inc) from the Liberty files. There is no separate target for the abstracts alone.

`make block` places and routes the control block of doc/block.rst with OpenROAD after `make`, with a clock tree of hv_buf_x2, merges its GDS with KLayout and writes an OpenSTA report at tt and ss, all into build/block/. `make electrical` then fails on any pin of the routed block past its max_transition or max_capacitance.

## Adding a cell

The cell list is the one of the locked limits file, and every tool takes from it the cells that have a folder. A new cell needs these files and nothing else:

1. cells/CELL/cell.tcl, its descriptor: `kind` (tap, fill, static, tie, domino, held), `pins` with their roles (input, data, clock, output) in port order, the Liberty `function` (an OR or an AND of the data pins for a held cell, whose side states the characteriser and the loop take from it), the `benches` it has (paper, standby, retention, stopped), and for domino and held cells the output `stage` (std, hold1, hold2). A cell may add `clock_limit`, `load_limit` or `hold_falling`.
2. cells/CELL/CELL.cdl, the schematic by hand.
3. cells/CELL/CELL.tcl, the Magic generator, and for logic cells cells/CELL/sizes.tcl.
4. cells/CELL/CELL.v, the Verilog model, for every kind but tap and fill. `make views` adds its specify block.
5. cells/CELL/sweep.tcl, the loop's grid, for domino and held cells.
6. A `[[cell]]` entry with the ports in signoff/hvlib.toml (with `precharge = "!CLK"` for domino and held cells), and a `[[bench]]` entry for each bench of the descriptor.
7. benches/CELL_BENCH.sp, the deck of each such bench.

Then run `make`, `make views` and `make test`, and drop the cell's rows from signoff/pending as they pass. tests/cells.test fails while a `[[cell]]` entry and a folder disagree.

The first `make` of a new held cell stops at build/benches/held_timing.inc, because that file is written from the committed Liberty, which does not hold the cell yet. `make views` characterises the cell and writes the committed views, and `make` then passes.

After `make`, two targets run the benches of doc/benches.rst through `signoff sim` and write a table of each figure against its limit into build/reports/.

| command | what it does |
|---|---|
| `make leakage-slow-hot` | the standby and stopped benches at ss_3p00V_125C, into build/reports/leakage_slow_hot.md |
| `make corners` | every bench at every corner and at the temperatures of its rows, into build/reports/corners.md |

## Sizing loop

`make loop CELL=dom_or2_hold1` runs the sizing loop of one domino cell after
`make`, and `make loop` runs it for every domino and held cell. It sweeps the grid of cells/CELL/sweep.tcl in run folders
under build/loop/CELL/, writes doc/loop/CELL_pareto.csv and, where a point
passes every locked row at every corner, cells/CELL/sizes.tcl and the widths
of the CDL. Run `make` and `make views` after it so that the committed views
follow the new sizes. doc/loop.rst describes the method and the results.

## Tools

The project needs these on the machine, as the CI script checks.

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, abutment, LEF, extraction, models and specification |
| Magic 8.3 | draws every layout from cells/CELL/CELL.tcl with the kit's tech file |
| KLayout Python module (`$PYTHON_EXE`) | finishing step that adds the outline-wide ThickGateOx and pSD bands, and the merge of the block GDS |
| ngspice | characterisation, and simulation inside `signoff` |
| tclsh with tcltest | generators' shared code and the tests |
| Icarus Verilog (`iverilog`) | the gate-level test of the Verilog models |
| OpenROAD with OpenSTA (`openroad`) | the routed block, its timing report and the pin access test |
| IHP SG13G2 under `$PDK_ROOT` | tech files, device models and rule decks |

Only a run of `signoff run signoff/hvlib.toml` whose last line is SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failing item stands in
signoff/pending, which lists what is not built or not met yet.

## Layout of the repository

| folder | content |
|---|---|
| template/ | the row template numbers and their readers |
| magic/ | drawing procedures shared by the generators, and the build script |
| cells/CELL/ | descriptor (cell.tcl), schematic (CDL), sizes, Magic generator, Verilog model and, for domino cells, the loop's grid (sweep.tcl) of each cell |
| finish/ | the KLayout finishing step |
| char/ | the Tcl characteriser, the specify writer, the job pool and the readers of the limits file, ngspice figures and Liberty that the loop and the benches use too |
| loop/ | the Tcl sizing loop, its decks and its per-point extraction configuration |
| block/ | the control block's netlist, SDC, netlist rules, OpenROAD flow, GDS merge and timing script |
| lib/ | committed Liberty files, generated by `make views` |
| lef/ | committed abstracts, generated by `make views` |
| benches/ | paper, standby and retention decks run by `signoff`, their CLK timing and the report writer |
| signoff/ | sign-off configuration, locked limits and the open items |
| tests/ | tcltest suite (tests/all.tcl) with its cases |
| doc/ | row template, held cells, tie cell, benches, characterisation, sizing loop with its Pareto tables, control block, design review |
