Performance
===========

Loading the sky130 models takes about 9 to 11 s of CPU a process here, against 0.05 to
1.2 s a delay point. etchar therefore keeps one ngspice session a worker and circuit
(a cell of one variant at one corner) and sends it the circuit's points one at a time
across every refinement round, so the models load at most once a worker and circuit.
doc/method.rst describes the pool, the cache and the step rule. Every figure below names
the run that made it. Each is ngspice CPU time, read from ``/proc`` when a session has
loaded its circuit and when it ends, except the transient analysis time of the
benchmark, which ngspice reports itself.

Benchmark
---------

``make bench`` runs 12 fixed delay points of inv_8 (hd_plain, tt_025C_1v80, input
edges 1, 3, 5 and 7 by loads 2, 4 and 6 of the kit's 7 by 7 grid) two ways, with
neither the cache nor the sharing of equal points. Way 1 gives each point an ngspice
process of its own, which loads the circuit, runs the one point and quits, as spot
checks are usually written. Way 2 is the pool, with every point in one session. Way 1
sends the point texts of a build. Each pool point also ends with ``rusage trantime``,
which asks ngspice for its own transient analysis time.

Both figures of merit are taken at build scale. A build sends 422 delay points to
inv_8's hd_plain session, so the bench spreads the pool's one model load over 422
points rather than 12. The pool's CPU a point at build scale is its CPU past the load
over the 12 points plus its load over 422.

.. list-table::
   :header-rows: 1

   * - figure
     - numerator
     - denominator
     - target
   * - 1
     - way 1's CPU a point, every second counted
     - the pool's CPU a point at build scale
     - at least 25
   * - 2
     - the pool's CPU a point at build scale
     - ngspice's own transient analysis time a point
     - at most 1.10

Figure 1 is what a build gains from the pool over one process a point. Figure 2 is
what the pool spends beyond the transient analysis itself, which is its share of the
load and the work of each point around the analysis (sending the point, the
measurements, the result lines and clearing the plot).

ngspice 45 answers ``rusage trantime`` with a line ``Transient analysis time = S``,
in pipe mode as well. S is the running total over every transient the circuit has run
in the session. Loading the frame deck runs no analysis, so the reading after the last
of the 12 points covers exactly those points. The bench fails when a pool point printed
no reading or a garbled one, when the readings fall, when they come from more than one
session or when the total is zero. Note that this time is elapsed time, not CPU time,
so a busy machine raises it and lowers figure 2. A 40 ns transient of an RC deck at a
0.1 ps step read 1.24 s run alone and 2.77 s beside a busy loop on the same core, for
about 1.3 s of CPU each time.

The output of ``ETCHAR_JOBS=1 make bench`` at commit f0c2aca on 2026-12-20 follows. A
clean-clone CI run of the same commit (two workers) shared the eight-core machine.

.. code-block:: text

   etchar bench: inv_8 hd_plain tt_025C_1v80, 12 delay points, commit f0c2aca, 2026-12-20
   way                    points transients sessions     CPU s    load s load % CPU s/point
   1 one ngspice a point      12         12       12     73.08     70.34  96.3%       6.090
   2 the pool                 12         12        1      8.11      5.08  62.6%       0.676
   build scale: the pool's one model load over 422 points (inv_8 hd_plain's delay points in a build)
   the pool at build scale: 0.2645 CPU s a point (0.2525 past its load, 0.0120 of its load)
   ngspice's own transient analysis time of the pool's 12 points: 2.910 s, 0.2425 s a point
   figure 1, CPU a point, one ngspice a point over the pool at build scale: 23.02 (target at least 25, not met)
   figure 2, CPU a point of the pool at build scale over ngspice's transient analysis time a point: 1.09 (target at most 1.10, met)

Both figures scatter from run to run by more than their margins. Four runs gave:

.. list-table::
   :header-rows: 1

   * - run
     - way 1 load s a process
     - pool s a point past its load
     - figure 1
     - figure 2
   * - 77ebc11 with the changes of f0c2aca not yet committed, other test runs sharing
       the machine
     - 4.82
     - 0.196
     - 24.03
     - 1.11
   * - f0c2aca, the output above
     - 5.86
     - 0.253
     - 23.02
     - 1.09
   * - f0c2aca, run again at once
     - 5.81
     - 0.313
     - 18.42
     - 1.09
   * - f0c2aca, a third time
     - 6.22
     - 0.223
     - 27.50
     - 1.10

Figure 1 is way 1's model load over the pool's CPU a point past its load, and both
move with what else the machine runs, so 12 points give it to within about 20%. It
met its target in one run of four. Figure 2 met its target in three runs and missed
by 0.01 in one. Both stay in signoff/pending until they hold with a margin. Of the
pool's CPU a point at build scale in the output above, ngspice's transient analysis
takes 92%, its share of the model load 4.5% and the work around the analysis 3.8%, so the
simulation itself is what is left to reduce.

Builds
------

.. list-table::
   :header-rows: 1

   * - run
     - cells
     - sessions
     - transients
     - ngspice CPU s
     - loading share
   * - ``bin/etchar char`` hd_plain, fresh cache, ``ETCHAR_JOBS=2``, commit 986b457
     - inv_8, xor2_1
     - 3
     - 1,711
     - 532.4
     - 5.8%
   * - the same, hdll_plain
     - inv_8, xor2_1
     - 3
     - 1,386
     - 352.5
     - 8.1%
   * - CI build (``.ci/run`` on a clean clone, ``ETCHAR_JOBS=2``, commit 986b457),
       hd_plain
     - inv_8, xor2_1, a21oi_2, mux2_1
     - 6
     - 4,517
     - 1,371.1
     - 4.0%
   * - the same CI build, hdll_plain
     - inv_8, xor2_1, a21oi_2, mux2_1
     - 6
     - 3,443
     - 720.6
     - 7.3%

That CI run took 1,525 s in all: 1,093 s to build, 428 s to check (tests, the slowest
side state check, signoff and its fault copy) and 4 s to install. The same machine ran
the benchmark and the two ``bin/etchar char`` runs above at the time, so every figure
here carries some contention.

ebufn_2
-------

.. list-table::
   :header-rows: 1

   * - run
     - cells
     - sessions
     - transients
     - ngspice CPU s
     - loading share
   * - ``bin/etchar char`` hd_plain, fresh cache, ``ETCHAR_JOBS=2``, the code of commit
       aa80c1f, 2026-12-20
     - ebufn_2
     - 2
     - 603
     - 323.6
     - 4.0%
   * - the same, hdll_plain
     - ebufn_2
     - 2
     - 489
     - 205.2
     - 6.3%
   * - CI build (``.ci/run`` on a clean clone, ``ETCHAR_JOBS=2``, commit aa80c1f),
       hd_plain
     - inv_8, xor2_1, a21oi_2, mux2_1, ebufn_2
     - 7
     - 5,120
     - 1,966.6
     - 3.4%
   * - the same CI build, hdll_plain
     - inv_8, xor2_1, a21oi_2, mux2_1, ebufn_2
     - 8
     - 3,932
     - 1,075.0
     - 7.5%
   * - CI build (``.ci/run`` on a clean clone, ``ETCHAR_JOBS=2``, commit 851db98, with
       nothing else running), hd_plain
     - inv_8, xor2_1, a21oi_2, mux2_1, ebufn_2
     - 7
     - 5,120
     - 1,495.6
     - 3.5%
   * - the same CI build, hdll_plain
     - inv_8, xor2_1, a21oi_2, mux2_1, ebufn_2
     - 8
     - 3,932
     - 887.3
     - 8.2%
   * - CI build (``.ci/run`` on a clean clone, ``ETCHAR_JOBS=2``, commit f0c2aca, with
       ``make bench`` sharing the machine for part of it), hd_plain
     - inv_8, xor2_1, a21oi_2, mux2_1, ebufn_2
     - 7
     - 5,234
     - 1,121.7
     - 4.1%
   * - the same CI build, hdll_plain
     - inv_8, xor2_1, a21oi_2, mux2_1, ebufn_2
     - 8
     - 4,160
     - 596.4
     - 6.1%

ebufn_2 costs 528.8 core-seconds in the two plain variants, about as much as inv_8
and xor2_1 together in hd_plain. Most of it is in the enable and disable points, each
of which simulates the disable through 1.7 R C of the 100 kohm pull (22 ns at hd's
largest index) at a step of at most 1 ps (doc/method.rst, Three-state outputs). The
test suite was running on the same machine at the time.

The CI run at aa80c1f took 2,310 s in all: 1,612 s to build, 692 s to check and 6 s to
install. Further builds and tests were running on the same machine during its build,
which spent 950 ngspice CPU-seconds more than the run at 986b457. The run at 851db98
had the machine to itself. It took 1,863 s: 1,234 s to build, 624 s to check and 5 s
to install. Its build spent 291 ngspice CPU-seconds more than the run at 986b457, which
shared the machine with the benchmark, so neither difference is ebufn_2's cost alone.

At f0c2aca the disable is timed to the driver letting go, so an enable and disable
point ends 0.3 ns after the disabling edge instead of 1.7 R C of the pull after it.
The other cells' decks did not change, and that CI build spent 374 and 291 ngspice
CPU-seconds less than the one at 851db98 in hd_plain and hdll_plain, although
ebufn_2's hd grid went from 10 by 10 to 9 by 13. A miss of the flat disable tables
between two input edges stands at every load, and each miss adds the middle of its
load interval as well as of its input edge interval. The CI
run took 1,386 s in all: 888 s to build, 494 s to check and 4 s to install, with 43.1
CPU minutes (``time``: 40.1 user and 3.0 system).

dfrtp_1 in hd_plain at tt_025C_1v80, from a fresh cache, took 2,853 ngspice
CPU-seconds in 12,942 transients at commit 5498b61 (ETCHAR_JOBS=8, 1.5% loading the
circuit, 6.2 minutes), with the searches' fine step at twice the step rule. At three
times the rule (commit f040a25, ETCHAR_JOBS=5, sharing the machine with a CI run) it
took 2,203 CPU-seconds in 13,346 transients and 7.7 minutes, and the own check's worst
point moved from 0.91 to 0.93 ps. Its delay points (the clock arc and the four clear
states) are 425; nearly all the rest are the constraint searches: 72 seeds on the
kit's grid, 624 points on the ten-point grids and 538 of their middles, then 86 grid
points and 109 middles in the first refinement round and 8 and 16 in the second. A
seed search runs about 17 transients and one that starts from a guess about 7. Eight
points an axis in place of ten took 2,305 CPU-seconds, because the refinement then
added 316 grid points and 432 middles.

Commit c036f25 tests a constraint grid cell's middle in three transients instead of
searching it, and runs a guessed search's near end only where no probe fails. From a
fresh cache at hd tt (ETCHAR_JOBS=8) dfrtp_1 then ran 9,451 transients where it had run
13,404 (commit b9a6838's code, the same day), and the own check's worst point moved from
0.93 to 1.25 ps of its 2 ps bound. Its ngspice CPU read 1,619 and 2,013 seconds in two
runs of the same decks an hour apart (the first code read 2,226), so the CPU seconds of
one run on this machine scatter by some 25% and the transient count is the steadier
figure. Running a guessed search at the fine step from its guess on cut the transients
to 8,884 but took 1,871 CPU seconds in one run, and was dropped.

The CI sample
-------------

The plan puts every later cell in hd_plain, and in hdll_plain only where the whole
sample stays within 90 core-minutes (45 minutes on two workers).

* **a21oi_2 and mux2_1.** The CI run at 986b457 used at most 51 core-minutes (the build
  36.4 on two workers, the check at most 14.3), so both cells are in both variants.
* **ebufn_2.** The CI run at 851db98 used at most 62 core-minutes (the build 41.1 on two
  workers, the check at most 20.8) and 31.1 minutes, and the run at aa80c1f, on a busy
  machine, at most 77 and 38.5. So ebufn_2 is in both variants too. With the disable
  timed to the driver letting go, the CI run at f0c2aca used 43.1 CPU minutes and
  23.1 minutes.

* **dfrtp_1.** The plan estimated it at 10 core-minutes; with its refined constraint
  tables it takes 37 to 48 (above). As the plan sets for when the flop enters, a21oi_2
  and mux2_1 left both CI libraries and ebufn_2 hdll_plain's, and dfrtp_1 is in hd_plain
  only. The clean-clone CI run at 97aab78 (ETCHAR_JOBS=2, the machine otherwise idle)
  took 2,038 s: 1,433 s to build, 603 s to check and 1 s to install, with 64.7 CPU
  minutes (``time``: 61.4 user and 3.3 system). Its hd_plain build (inv_8, xor2_1,
  ebufn_2, dfrtp_1) spent 2,592 ngspice CPU-seconds in 15,832 transients and its
  hdll_plain build 200 in 1,386.

* **The slow corner, and hdll's xor2_1.** The landing machine ran the CI of b9a6838 in
  3,913 s, against this machine's 2,382 s, so it runs about 1.64 times slower. With
  the cuts of c036f25 (above) and inv_8 at ss_n40C_1v28 in a configuration of its own
  (hd_plain_slow), the clean-clone CI at b768c07 took 2,042 s (1,315 s to build with
  ``make -j2``, 724 s to check) and 68.0 CPU minutes (``time``: 64.2 user and 3.8
  system). Six release workers shared the eight-core machine for all of it, so both
  figures are high. Its builds spent 2,410 ngspice CPU-seconds in hd_plain at tt (inv_8,
  xor2_1, ebufn_2, dfrtp_1), 175 in hdll_plain (inv_8, xor2_1) and 195 at
  ss_n40C_1v28 (inv_8). At 1.64 times slower that is some 56 minutes on two workers,
  too near the limit, so xor2_1 left hdll_plain's CI library: hd's xor2_1 holds the
  code path of an arc with side states, and hdll's inv_8 that of hdll's header, netlist
  and input ramp. make release still judges hdll's xor2_1.

* **Every core, and tables placed from their shape.** From commit 2bee86f CI sets
  ETCHAR_JOBS to the machine's cores (at least two) and dfrtp_1's constraint tables are
  placed from their own shape. The clean-clone CI run at 2bee86f (eight workers, an
  empty HOME, the machine otherwise idle) took 699 s: 402 s to build with ``make -j2``,
  295 s to check and 2 s to install, with 63.7 CPU minutes (``time``: 62.2 user and 1.5
  system) against the budget of 110. Its hd_plain build spent 2,799 ngspice
  CPU-seconds in 21,403 transients (inv_8, xor2_1, ebufn_2, dfrtp_1), its hdll_plain
  build 25.7 and its ss_n40C_1v28 build 148.0. The suite gave ``539 passed, 0
  failed``, the own check's worst point was 0.953 ps, and the verdicts were hd_plain
  SIGNOFF OPEN (its 'tool:' rows only), hdll_plain and hd_plain_slow SIGNOFF PASS.

* **Default groups a sense.** From commit 2aaa9ee a pair whose side states disagree
  has a default group a sense, and only those groups are tested between grid points,
  so hd xor2_1 at tt takes 9 by 13 entries where it took 11 by 15. The clean-clone CI
  run at 2aaa9ee (eight workers, an empty HOME, the machine otherwise idle) took
  1,117 s: 622 s to build, 491 s to check and 4 s to install, with 95.3 CPU minutes
  (``time``: 90.6 user and 4.7 system) against the budget of 110. Its hd_plain build
  spent 4,179 ngspice CPU-seconds in 20,507 transients, its hdll_plain build 68.2 in
  523 and its ss_n40C_1v28 build 305.8 in 559. The suite gave ``558 passed, 0
  failed``, and the verdicts were hd_plain SIGNOFF OPEN (its 'tool:' rows only),
  hdll_plain and hd_plain_slow SIGNOFF PASS.

  The machine ran slower that day than for the run at 2bee86f, and the change is not
  the cause. The hd_plain tt build alone, from a fresh cache with eight workers, took
  4,568 ngspice CPU-seconds in 20,507 transients at 2aaa9ee and 4,472 in 21,403 at
  180f541, run one after the other on the idle machine, where the CI at 2bee86f had
  spent 2,799 in 21,403. So the CI's margin to 110 CPU minutes is some 15 on such a
  day.

``make release`` judges all six cells in both libraries with configurations that
``bin/etchar config`` writes for the corners it builds (doc/release.rst).

Kit corners
-----------

``make release CELLS='inv_8 xor2_1 a21oi_2 mux2_1 ebufn_2'`` ran the five gates at every
kit corner of both libraries on 2026-12-21, three corners at a time with ETCHAR_JOBS=2
each, on the eight-core machine. Its first run, at a56833e, stopped part way when the
grid refinement changed. The second, at 5c8d20a, took from the cache every point the
first had made on the same grid, so at the seven corners the first had finished its
figures are what the new placement added, and elsewhere nearly the whole cost. The
first run's figures are from a cache that held only the truth table and capacitance
points of some corners. Each row is one ``bin/etchar char`` invocation:

.. list-table::
   :header-rows: 1

   * - library and corner
     - transients at 5c8d20a
     - ngspice CPU s at 5c8d20a
     - transients at a56833e
     - ngspice CPU s at a56833e
   * - hd tt_025C_1v80
     - 344
     - 40.7
     - 8,778
     - 1,008.2
   * - hd ss_n40C_1v44
     - 2,704
     - 972.7
     - 8,243
     - 2,727.9
   * - hd ff_100C_1v95
     - 2,716
     - 299.1
     - 10,465
     - 1,332.8
   * - hd tt_100C_1v80
     - 2,464
     - 441.8
     - 7,854
     - 1,136.9
   * - hd ss_100C_1v40
     - 1,472
     - 438.6
     - 9,130
     - 3,639.8
   * - hd ss_100C_1v60
     - 5,036
     - 997.7
     - 8,972
     - 2,488.5
   * - hd ss_n40C_1v28
     - 1,214
     - 485.6
     - 7,582
     - 2,512.3
   * - hd ss_n40C_1v35
     - 2,636
     - 1,204.7
     - not reached
     - not reached
   * - hd ss_n40C_1v40
     - 1,034
     - 399.6
     - not reached
     - not reached
   * - hd ss_n40C_1v60
     - 1,680
     - 527.9
     - not reached
     - not reached
   * - hd ss_n40C_1v76
     - 1,886
     - 464.4
     - not reached
     - not reached
   * - hd ff_100C_1v65
     - 8,666
     - 1,769.5
     - not reached
     - not reached
   * - hd ff_n40C_1v56
     - 6,609
     - 1,240.3
     - not reached
     - not reached
   * - hd ff_n40C_1v65
     - 6,507
     - 1,109.9
     - not reached
     - not reached
   * - hd ff_n40C_1v76
     - 7,161
     - 1,083.7
     - not reached
     - not reached
   * - hd ff_n40C_1v95
     - 7,829
     - 1,075.2
     - not reached
     - not reached
   * - hdll tt_025C_1v80
     - 2,020
     - 158.9
     - not reached
     - not reached
   * - hdll ss_n40C_1v44
     - 7,103
     - 2,215.9
     - not reached
     - not reached
   * - hdll ff_100C_1v95
     - 6,315
     - 714.0
     - not reached
     - not reached

The second run simulated 75,396 transients in 15,640 ngspice CPU s over the 19 library
corners, and the first 61,024 in 14,846 CPU s over the seven it finished. An ss corner
cost two to three times tt on the first run (3,640 CPU s at ss_100C_1v40, whose kit index
runs to 10 ns, against 1,008 at tt). The flop is not in these runs: hd dfrtp_1 alone
took 16,808 transients at tt from a fresh cache (Constraint tables placed from their
shape), and hdll dfrtp_1 at tt took 14,973 transients in 3,494 CPU s at a56833e with one
worker. A third run at 61ae401, with ETCHAR_JOBS=8 and one corner at a time, took every
point from the cache and ran the step rule checks and signoff; its release note
(doc/release.rst) gives each corner's verdict and kit median.

Constraint tables placed from their shape
-----------------------------------------

Commit d75c370 places each constraint table from its own second differences and tests
every grid line's interval as well as every cell's middle (doc/method.rst, Constraint
tables). Each run below is one ``bin/etchar char`` of dfrtp_1 alone from a fresh cache,
with ETCHAR_JOBS=4, two such runs at once on the eight-core machine, on 2026-12-21. The
own check is ``bin/etchar constraints`` on the library written.

.. list-table::
   :header-rows: 1

   * - corner and library
     - transients
     - ngspice CPU s
     - constraint tables (clock by constrained transitions)
     - own check, worst of 24 points
   * - hd tt_025C_1v80
     - 16,808
     - 2,561.0
     - setup 13 by 13 and 12 by 13, hold 10 by 13 and 12 by 12, recovery 16 by 9,
       removal 13 by 13; every test held in the first round
     - 0.953 ps (removal at 388 and 280.6 ps)
   * - hdll tt_025C_1v80
     - 15,058
     - 2,078.9
     - setup 12 by 13 and 12 by 11, hold 10 by 12 and 11 by 12, recovery 15 by 10,
       removal 13 by 10; recovery missed two of its tests and gained a release
       transition in one round
     - 1.310 ps (removal at 388 and 359 ps)
   * - hd ff_n40C_1v95
     - 16,258
     - 2,201.4
     - refused after one round of tests: setup of falling data, placed on 15 by 14,
       missed 16 of its 573 tests between 1.23 and 1.5 ns clock edges, where it climbs
       from 82 to 214 ps (at 10 ps data edges), and splitting them would take the clock
       axis past 16
     - not run, no library
   * - hdll ff_100C_1v95
     - 12,774
     - 1,583.8
     - setup 11 by 12 and 11 by 10, hold 10 by 11 and 11 by 11, recovery 13 by 9,
       removal 12 by 9; one round of splits (20 searches, 91 tests)
     - 0.594 ps (recovery at 388 and 167 ps)
   * - hd ss_n40C_1v28
     - 4,029
     - 1,871.7
     - refused after the first grid: setup needs 23 and 24 clock transitions for 0.8 ps
       an interval and recovery 25 clock and 24 release transitions, and at 16 one
       interval still estimates 1.65 to 2.51 ps
     - not run, no library
   * - hdll ss_n40C_1v44
     - 3,869
     - 1,317.2
     - refused after the first grid: recovery needs 26 clock transitions, and at 16 one
       interval still estimates 2.24 ps; the other tables need 16 to 21 and would leave
       0.68 to 1.54 ps
     - not run, no library

Before a table was refused at the entry limit, one run searched and tested hd's tables
at ss_n40C_1v28 on 16 by 16 transitions each (the code of 57547d7 without its rule for a
middle's miss and its point names, ETCHAR_JOBS=6): 26,295 transients and 13,334 ngspice
CPU seconds in 39 minutes, after which setup of rising data missed a grid-line test at
151.5 ps clock and 10 ps data edges (table 202.3 ps, the flop works at 200.7 ps). The
refusal ends such a run after its first grid. The slowest corners' tables need more
than the 16 transitions an axis that the entry limit allows, because their last first-grid
interval alone (1.8 to 5 ns) estimates 20 to 90 ps, so dfrtp_1 stays out of both.

At tt the placed tables cost more than the ten-point grids they replace: hd dfrtp_1 ran
9,451 transients at c036f25 and 16,808 now, and 2,561 ngspice CPU seconds against 1,619
to 2,013 in two runs of the earlier decks. Its constraint work is 54 seeds searched
without a guess (about 17 transients each), 162 first-grid and 696 placed searches (about
9), and 2,444 tests (three transients, two for removal). The rule asks for 10 to 16
transitions an axis where the earlier grid had ten: on the committed hd sample's 10 by 10
tables (commit 9262f0f) its estimator gives up to 1.55 ps an interval (setup of rising
data, 122 to 225 ps clock edges), twice its target, and every table entry brings about
three tests (its cell's middle and two grid-line midpoints). The target of at most half
of the 9,451 transients is therefore missed by the method as the plan sets it, and
stands in signoff/pending.

Targets
-------

.. list-table::
   :header-rows: 1

   * - target
     - measured
     - met
   * - model loads at most 10% of ngspice CPU in the CI build
     - 125.4 of 2,382.9 s (5.3%) in the CI build at 851db98; 107.6 of 2,091.7 s (5.1%)
       at 986b457
     - yes
   * - ``make bench`` figure 1, one process a point over the pool at build scale, CPU a
       point, of at least 25
     - 23.02, 18.42 and 27.50 in three runs of ``ETCHAR_JOBS=1 make bench`` at
       f0c2aca, 24.03 in one before it (the table above)
     - no, in three runs of four
   * - ``make bench`` figure 2, the pool at build scale over ngspice's transient analysis
       time a point, of at most 1.10
     - 1.09, 1.09 and 1.10 in the same three runs, 1.11 in the one before
     - not with a margin
   * - CI within 60 minutes with ``ETCHAR_JOBS=2``, on the landing machine too
     - 3,913 s there at b9a6838 (2,382 s here); here 2,042 s at b768c07 with the machine
       shared (above)
     - no at b9a6838; the sample was cut for it (above)
   * - CI within 110 CPU minutes on every core, whole-run ``time``
     - 63.7 CPU minutes and 699 s at 2bee86f (above)
     - yes
   * - hd dfrtp_1 at tt_025C_1v80 from a fresh cache in at most half of the 9,451
       transients of c036f25, with the own check passing
     - 16,808 transients and 2,561 ngspice CPU seconds at d75c370; own check 0.953 ps
     - no (Constraint tables placed from their shape, above)

The two bench figures replace two earlier targets that could not be met as they were
set. A ratio of 20 on the 12 points with every CPU second counted cannot be reached,
because way 1 pays twelve model loads and the pool one, which caps that ratio near 12.
Halving the core-seconds of inv_8 and xor2_1 in both plain variants (530 against the
first build's 1,060) needs a cheaper point, and the step study found no rule of the
maximum step alone that halves the CPU a point while every delay and transition stays
within 0.1 ps. Both figures are missed in the run above and stand in signoff/pending.
