Performance
===========

Loading the sky130 models takes about 9 to 11 s of CPU a process here, against 0.05 to
1.2 s a delay point. etchar therefore keeps one ngspice session a worker and circuit
(a cell of one variant at one corner) and sends it the circuit's points one at a time
across every refinement round, so the models load at most once a worker and circuit.
doc/method.rst describes the pool, the cache and the step rule. Every figure below is
ngspice CPU time, read from ``/proc`` when a session has loaded its circuit and when it
ends, and names the run that made it.

Benchmark
---------

``make bench`` runs 12 fixed delay points of inv_8 (hd_plain, tt_025C_1v80, input
edges 1, 3, 5 and 7 by loads 2, 4 and 6 of the kit's 7 by 7 grid) two ways, with
neither the cache nor the sharing of equal points. Way 1 gives each point an ngspice
process of its own, which loads the circuit, runs the one point and quits, as spot
checks are usually written. Way 2 is the pool, with every point in one session. The
output of ``ETCHAR_JOBS=1 make bench`` at commit 986b457 on 2026-12-20 follows.

.. code-block:: text

   etchar bench: inv_8 hd_plain tt_025C_1v80, 12 delay points, commit 986b457, 2026-12-20
   way                    points transients sessions     CPU s    load s load % CPU s/point
   1 one ngspice a point      12         12       12    114.33    110.10  96.3%       9.528
   2 the pool                 12         12        1     12.55      9.47  75.5%       1.046
   CPU a point, way 1 over the pool, every CPU second counted: 9.11
   CPU a point, way 1 over the pool, the pool's one model load left out (a loaded session, as in a build of hundreds of points a circuit): 37.12

With every CPU second counted the ratio cannot exceed 12 on 12 points, because way 1
pays at least twelve loads and the pool one. A build spreads each load over hundreds of
points, so the second ratio (37) is the one a build approaches.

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

The CI sample
-------------

The plan puts every later cell in hd_plain, and in hdll_plain only where the whole
sample stays within 90 core-minutes (45 minutes on two workers).

* **a21oi_2 and mux2_1.** The CI run at 986b457 used at most 51 core-minutes (the build
  36.4 on two workers, the check at most 14.3), so both cells are in both variants.
* **ebufn_2.** The CI run at 851db98 used at most 62 core-minutes (the build 41.1 on two
  workers, the check at most 20.8) and 31.1 minutes, and the run at aa80c1f, on a busy
  machine, at most 77 and 38.5. So ebufn_2 is in both variants too.

``make release`` judges the same libraries (doc/release.rst).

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
   * - inv_8 and xor2_1 in both plain variants in at most 530 core-seconds (half the
       first build's 1,060)
     - 884.9 core-seconds (532.4 hd_plain and 352.5 hdll_plain, the build rows above)
     - no
   * - ``make bench`` ratio of at least 20
     - 9.11 with every CPU second counted, 37.12 with the pool's one load left out
     - no, with every second counted
   * - CI within 45 minutes with ``ETCHAR_JOBS=2``
     - 1,863 s (31.1 minutes), the CI run at 851db98; 1,525 s (25.4 minutes) at 986b457
     - yes

The loads are no longer the cost. What is left is the simulation itself, and the step
rule that holds every delay and transition within 0.1 ps of a 0.1 ps step costs about
1.2 to 1.3 times the CPU a point of the earlier rule of the load alone, which missed by
up to 0.57 ps. The step study found no rule of the maximum step alone that halves the
CPU a point at that accuracy, and the grid is larger than at the first build (hd xor2_1
grew from 9 by 13 to 11 by 14 when the default arc took the largest transition). The
two missed targets stand in signoff/pending with these figures.
