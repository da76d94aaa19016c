# etchar

etchar characterises sky130 standard cells from the kit's transistor netlists with
ngspice and writes Liberty that OpenSTA and Yosys read. It covers sky130_fd_sc_hd and
sky130_fd_sc_hdll with one method, so that a block mixing both libraries is timed on
tables made the same way. The code is Tcl; the SPICE decks are templates in `decks/`.

## Commands

| command | what it does |
|---|---|
| `make` | builds the CI sample: inv_8, xor2_1, a21oi_2, mux2_1 and the three-state buffer ebufn_2, both libraries, from the kit's plain netlists, at tt_025C_1v80 |
| `make check` | runs the tcltest suite (`tclsh tests/all.tcl`, whose last line is `N passed, N failed`), the slowest side state check and `signoff run` on signoff/hd_plain.toml and signoff/hdll_plain.toml |
| `make bench` | runs 12 inv_8 delay points one ngspice process a point and through the pool, and prints what each way cost (doc/performance.rst holds a run) |
| `make release` | builds and judges everything built so far and writes the verdicts and kit medians to doc/release.rst |
| `bin/etchar kit` | prints which views the kit ships for each release cell (doc/kit_cells.md holds its output) |
| `bin/etchar char --variant V --corner C ?--build DIR? CELL ...` | characterises cells and writes `DIR/cells/V/C/CELL.lib` (DIR is the project's `build/` by default, and holds every file the run writes) |
| `bin/etchar merge --output F FILE ...` | merges one corner's cell files into one library |
| `bin/etchar slowest FILE ...` | fails where a default arc is not its slowest side state within 5% or 2 ps |
| `bin/etchar gates signoff/pending` | fails where an accuracy gate stands on the pending list |
| `bin/etchar bench ?--build DIR?` | the benchmark behind `make bench` |
| `bin/etchar release --output F --run TEXT CONFIG ...` | writes the release note from the signoff reports of the configurations |

`ETCHAR_JOBS` sets the number of ngspice workers (default 2) and `ETCHAR_CACHE` the
result cache (default `cache/` in the build folder). Each worker keeps one ngspice
session open a circuit (a cell at a corner), so the device models load once a worker
and circuit; doc/method.rst describes the pool and the cache. Options go before the cell names;
an unknown or repeated option is refused. `PDK_ROOT` must name the folder that holds
sky130A and sky130_fd_sc_hdll.

## Tools

The project needs tclsh 8.6 with tcllib, ngspice 45, GNU make, sha256sum and the
machine's sign-off command `signoff`. `signoff run` judges what was built; the last
line it prints is the verdict, and only `SIGNOFF PASS` is signed off. What is not met
yet stands in signoff/pending, which CI prints.

## Layout

| folder | contents |
|---|---|
| bin/ | the `etchar` command |
| lib/etchar/ | one Tcl package per stage |
| decks/ | SPICE deck templates |
| cells/, corners/ | cell definitions and corner sets |
| signoff/ | signoff configurations, the locked limits and the pending list |
| tests/ | tcltest files, cases/ (written here), fixtures/ (taken from elsewhere), faults/ (deliberate test bugs) |
| doc/ | method note, design review, generated kit table and sample reports |
