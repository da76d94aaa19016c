# etchar

etchar characterises sky130 standard cells from the kit's transistor netlists with
ngspice and writes Liberty that OpenSTA and Yosys read. It covers sky130_fd_sc_hd and
sky130_fd_sc_hdll with one method, so that a block mixing both libraries is timed on
tables made the same way. The code is Tcl; the SPICE decks are templates in `decks/`.

## Set-up

etchar runs on Linux with these tools on PATH:

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib | etchar itself and its tests |
| ngspice 45 | every simulation |
| setpriv (util-linux) | ending the ngspice sessions with etchar |
| sha256sum (coreutils) | cache keys |
| GNU make | the sample and the release |
| OpenSTA (`sta`) and Yosys | reading what is written, in the tests |
| `signoff` | judging what was built |

`PDK_ROOT` must name the folder that holds sky130A and sky130_fd_sc_hdll. On a fresh
Debian machine, `.ci/run` installs the packages tcl, tcllib, make, coreutils and
util-linux; ngspice, OpenSTA, Yosys and `signoff` must already be there, with the kit.
Then two commands build and check the CI sample:

```
make          # builds the CI sample
make check    # the tests, the own checks and signoff on the sample
```

Both read `ETCHAR_JOBS` (ngspice workers, default 2) and `ETCHAR_CACHE` (the result
cache, default `build/cache`). A setting that etchar cannot use is named before any file
is written. `.ci/run` runs both on every core, prints signoff/pending, each stage's time
and the CPU time of the whole run, and fails when the run takes longer than the
specification's 60 minutes.

## Commands

| command | what it does |
|---|---|
| `make` | builds the CI sample from the kit's plain netlists: at tt_025C_1v80 inv_8, xor2_1, the three-state buffer ebufn_2 and the flop dfrtp_1 in hd and inv_8 in hdll; at the slowest kit corner, ss_n40C_1v28, inv_8 in hd |
| `make check` | runs the tcltest suite (`tclsh tests/all.tcl`, whose last line is `N passed, N failed`), the slowest side state check, the flop's constraint check, the step rule check and `signoff run` on signoff/hd_plain.toml, signoff/hdll_plain.toml and signoff/hd_plain_slow.toml |
| `make bench` | runs 12 inv_8 delay points one ngspice process a point and through the pool, and prints the two figures of merit (doc/performance.rst holds a run) |
| `make release` | builds all six release cells (inv_8, xor2_1, a21oi_2, mux2_1, ebufn_2, dfrtp_1) in both libraries at every corner each kit ships (16 for hd, 3 for hdll) with every core, judges them with the own checks and with signoff through configurations that `bin/etchar config` writes under build/release/signoff/, and writes the verdicts and kit medians to doc/release.rst and the error against the kit a corner to doc/kit_error.rst; `SUBSET=method` takes tt_025C_1v80 and each library's slowest and fastest kit corner, and `CORNERS=...`, `CELLS=...` and `VARIANTS=...` narrow it |
| `bin/etchar help` | prints the usage of every command; `bin/etchar CMD --help` prints what CMD does and which settings it reads |
| `bin/etchar kit ?LIB ...?` | prints which views the kit ships for every cell of cells/cells.tcl, in the named libraries or both (doc/kit_cells.md holds its output) |
| `bin/etchar char --variant V --corner C ?--build DIR? CELL ...` | characterises cells and writes `DIR/cells/V/C/CELL.lib` (DIR is the project's `build/` by default, and holds every file the run writes) |
| `bin/etchar merge --output F FILE ...` | merges one corner's cell files into one library |
| `bin/etchar slowest FILE ...` | fails where a default group is not the slowest side state of its own sense within 5% or 2 ps |
| `bin/etchar constraints --variant V --corner C ?--build DIR? CELL ...` | checks a flop's setup, hold, recovery and removal tables at four points off the grid against plain bisection (2 ps), and its clock pulse width against pulses 2 ps longer and shorter |
| `bin/etchar steprule --variant V --corner C ?--build DIR? CELL ...` | checks each cell's delays and transitions against the same decks at a 0.1 ps step and with settle parts half as long again, at three places of its grid (0.1 ps) |
| `bin/etchar config --variant V --corners {C ...} --cells {CELL ...} --output F` | writes the signoff configuration of one variant's release libraries at those corners |
| `bin/etchar kitreport --output F --run TEXT CSV ...` | writes the error against the kit a corner and library, with histograms, from signoff's models/reference.CORNER.csv files, and fails where a corner's median is not signoff's |
| `bin/etchar gates signoff/pending` | fails where an accuracy gate stands on the pending list |
| `bin/etchar kiterror --kit KIT --type TYPE FILE ...` | gives the median error against the kit's tables of the timing groups of one type, for tables signoff's reference check leaves out (three_state_disable) |
| `bin/etchar bench ?--build DIR?` | the benchmark behind `make bench` |
| `bin/etchar release --output F --run TEXT CONFIG ...` | writes the release note from the signoff reports of the configurations |

`ETCHAR_JOBS` sets the number of ngspice workers (default 2; `.ci/run` and `make
release` take every core of the machine) and `ETCHAR_CACHE` the result cache (default
`cache/` in the build folder). Each worker keeps one ngspice session open a circuit (a
cell at a corner), so the device models load once a worker and circuit; doc/method.rst
describes the pool and the cache. Options go before the cell names; an unknown or
repeated option, and a cell named twice, are refused.

A clean-clone CI run at commit 2aaa9ee (eight workers, a fresh cache and an empty HOME,
the machine otherwise idle) took 622 s for `make -j2` and 491 s for `make check`, 1,117 s
and 95.3 CPU minutes in all, on a day when the machine ran slower than for earlier runs
(doc/performance.rst, The CI sample).

## Variants

A variant is a library and a netlist kind. The plain netlist is the kit's schematic:
for hd the cell's subcircuit cut from the kit's SPICE, for hdll the kit's CDL
converted to SPICE. The extracted netlist is read from the kit's layout with Magic and
carries its device sizes and coupling capacitance. It is held to the tighter kit
median of signoff (10% against 25%).

| variant | library | netlist |
|---|---|---|
| `hd_plain` | sky130_fd_sc_hd | plain |
| `hdll_plain` | sky130_fd_sc_hdll | plain |
| `hd` | sky130_fd_sc_hd | extracted (not built yet) |
| `hdll` | sky130_fd_sc_hdll | extracted (not built yet) |

## Outputs

`etchar char` writes under its build folder:

| path | contents |
|---|---|
| `cells/VARIANT/CORNER/CELL.lib` | a complete Liberty library holding the one cell, which `etchar merge` joins with the others of its corner into `lib/VARIANT/CORNER.lib` |
| `cells/VARIANT/CORNER/CELL.contamination.txt` | the contamination delay (fastest side state) of every combinational and three-state arc, edge by edge, which the Liberty keeps only in its per-state groups (a flop's clear arc keeps its states in its groups too) |
| `netlists/VARIANT/CELL.spice` | the netlist that was simulated, which signoff simulates again |
| `run/VARIANT.CORNER.HOST.PID/wN/` | one folder a worker, with each circuit's frame deck and ngspice log (see below) |
| `cache/` | one result a point, keyed by the SHA-256 of its deck text, the files it reads and the ngspice version |

A block also needs the kit's Liberty for the cells that etchar does not cover. Read the
kit's library into OpenSTA before etchar's, because OpenSTA times a cell that two
libraries define on the tables and pin capacitances of the library read last. It gives
no warning, and `report_dcalc` names the library read first.

A cell that fails at any stage leaves no Liberty file, so `etchar merge` cannot take an
older one. A run that is refused before it starts (a bad option or setting) leaves the
earlier files alone, and `make release` merges only the files that its own `char`
invocation names on stdout.

Run folders are named by host and process, because a process id alone repeats across
machines and containers. An invocation removes its own run folder when it succeeds. One
that fails keeps it, because the error names the deck and log in it. One that is
interrupted (SIGINT, SIGTERM, SIGKILL) keeps it too, and its ngspice sessions end with
it. The next invocation of the same variant and corner on that host that succeeds
removes both kinds, once their process has ended. `make clean` removes every run folder.
The `constraints`, `steprule` and `bench` commands keep their run folders the same way,
named `check.VARIANT.CORNER`, `steprule.VARIANT.CORNER` and `bench`.

## Adding a cell

1. Add a `define_cell` line to cells/cells.tcl with the cell's inputs and outputs, and
   its three-state, clock, clear and flip-flop roles where it has them. A function
   given there must agree with the one etchar derives from the simulated truth table.
2. Run `bin/etchar kit` to see that both libraries ship the cell's netlist, layout and
   Liberty; it lists every cell of cells/cells.tcl.
3. Characterise it: `bin/etchar char --variant hd_plain --corner tt_025C_1v80 CELL`.
4. Add it to `CELLS` in the Makefile; `bin/etchar config` then puts it in the release's
   signoff configurations. To keep it in CI too, add it to a `CELLS.VARIANT.CORNER` list
   of the sample and to that pair's signoff configuration. Take its row out of
   signoff/pending.

A flop (a cell with an `-ff` group, a `-clock` and optionally a `-clear`) gets its
clock and clear arcs, setup, hold, recovery and removal tables and pulse widths
(doc/method.rst, Flops), and `bin/etchar constraints` checks its tables; add it to
`FLOPS` in the Makefile so that make check and make release run that check.

## Tools

The set-up section lists the tools. OpenSTA reads the timed path of the three-state
tests and a written flop, and Yosys reads a written flop in liberty-6.7. The machine's
sign-off command `signoff run` judges what was built; the last line it prints is the
verdict, and only `SIGNOFF PASS` is signed off. What is not met
yet stands in signoff/pending, which CI prints.

A test that fails stays in the suite when signoff/pending lists it by name
(`etchar:test:NAME` with its reason). The suite prints it as a listed miss and does not
count it as passed or failed. A failure that is not listed, and a listed test that
passes or does not run, fail the suite.

## Layout

| folder | contents |
|---|---|
| bin/ | the `etchar` command |
| lib/etchar/ | one Tcl package per stage |
| decks/ | SPICE deck templates |
| cells/, corners/ | cell definitions and corner sets |
| signoff/ | signoff configurations of the CI sample, the locked limits and the pending list; make release writes its own with `bin/etchar config` |
| tests/ | tcltest files, cases/ (written here), fixtures/ (taken from elsewhere), faults/ (deliberate test bugs) |
| doc/ | method note, design review, generated kit table and sample reports |
