Design review
=============

Each row is a case that fails the design as first planned, with its severity, the fix
(or the reason there is none) and the test or run that covers it. Rows for parts that
are not built yet name the signoff/pending row that holds them. Severity is high where
a stage fails or a gate passes falsely, and medium where a fault escapes or a budget
breaks. Rows 25 to 28 are the findings of the plan's design review, section "Review of
the pool change", on loading the models once a worker and circuit. Rows 29 to 35 came
up while ebufn_2 was built, rows 36 to 43 from a review of the landed a21oi_2, mux2_1
and ebufn_2, rows 44 to 51 while dfrtp_1 was built, rows 52 to 55 while its cost was
cut after CI ran past 60 minutes, rows 56 to 62 while the kit's slow and fast corners
were built, rows 63 to 69 while the constraint tables were placed from their own shape,
rows 70 to 79 when the landed build was run from a fresh clone with the README alone,
rows 80 to 86 while every kit corner of both libraries was built, and row 87 from
reading etchar's libraries beside the kit's.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix or reason
     - covered by
   * - 1
     - The hdll Liberty files ship no ``normalized_driver_waveform``, only
       ``driver_model "snps_predriver"`` and a derate of 0.75, so a header reader that
       requires a waveform stops every hdll build.
     - high
     - The waveform is optional. Without it the input is a straight ramp whose 20 to
       80% time is the index times the derate, and every hdll Liberty file says so in
       its header comment.
     - header-1.7, decks-1.4, measure-1.3; hdll_plain in CI
   * - 2
     - A V/T fit in log space fails on inv_8 cell_fall, whose kit entries are negative
       (-72.7 ps at 1.5 ns and 0.5 fF) and change sign with temperature.
     - high
     - The fit is linear in a per-entry offset and weighted by the bound. Not built.
     - pending ``etchar:vtmodel``
   * - 3
     - A V/T miss only drops the class, so the planted sign flip of k would pass every
       check, and no configuration judged a model-written corner.
     - high
     - The playback fails on an unlisted miss and on a listed class that passes;
       hd_vt and hdll_vt judge the model-written corners. Not built.
     - pending ``etchar:vtmodel``, ``etchar:fault:vt_sign``
   * - 4
     - A dfrtp_1 setup search visits offsets where Q never switches, removal has no
       measurement, and a bracket sized at tt pins slow-corner values to its end.
     - high
     - Each point reports whether Q loaded and its delay only where it did; removal is
       Q held within 10% of its rail; the bracket comes from the corner's grid (twice
       the largest transition plus the clock to output delay), both ends simulated
       first, and a far end that fails or a near end that works is an error naming the
       point. Held at slow corners by issue 15's tests.
     - sequential-4.1 to 4.6, bisect-3.1 to 3.5; dfrtp_1 in CI (make check runs
       ``etchar constraints``)
   * - 5
     - The kit's 3 by 3 constraint grid leaves about 10 ps between points on dfrtp_1
       setup at tt, against a 2 ps bound.
     - high
     - Six points an axis were not enough either: spaced evenly in the logarithm they
       left 12 ps in the widest interval at the top of hd's setup table, and evenly in
       the transition 5 to 12 ps at fast edges. Ten points spaced evenly in the square
       root, refined where a cell's middle misses by more than 1.6 ps, hold the own
       check's four points off the grid within 0.93 ps at hd tt.
     - bisect-1.1 to 2.5; ``etchar constraints`` in make check
   * - 6
     - The cache fault escapes at tt_100C_1v80, whose load index differs from
       tt_025C_1v80, so delay decks hash apart with or without temperature.
     - medium
     - The fault pair is tt_025C_1v80 and tt_125C_1v80 on one grid. The key itself is
       built and keeps temperature through the rendered deck.
     - cache-1.1; fault pending ``etchar:fault:cache_temperature``
   * - 7
     - ebufn_2's Z tables index total capacitance, so placing the index as the external
       load makes every Z arc about 2.75 fF slow.
     - high
     - The external load is the index less Z's own capacitance, which Liberty gets as
       Z's only ``capacitance``. OpenSTA adds that value to the net (0.00275 pF on the
       kit's ebufn_2 driving inv_8). signoff places the index itself as the external
       load, so its Z arc items stand in signoff/pending as ``tool:`` rows.
     - threestate-1.1, threestate-2.1 (a deck with the external load as a number is
       within 5% or 2 ps), threestate-1.2, threestate-2.2 (the index as the load
       misses); decks-6.1, decks-6.2
   * - 8
     - tcllib's SHA-256 takes about 9 s on the 2 MB FET model file, paid for every key.
     - medium
     - Model files are digested once a run with ``sha256sum``.
     - cache-1.x; CI stage times
   * - 9
     - The budget left out model loads, dfrtp_1's clear states, pulse-width searches,
       the signoff configurations and the fault rebuilds.
     - medium
     - The models are loaded once a worker and circuit, the maximum step is stated, and
       CI prints its time per stage and each build's ngspice CPU and model-load share.
     - .ci/run stage times; rows 25 to 28
   * - 10
     - Two-cell libraries (inv_8 and xor2_1) cannot map the flop design, so Yosys and
       the timed paths cannot run on them.
     - medium
     - A parity chain for two-cell libraries. Not built.
     - pending ``etchar:paths:timed``
   * - 11
     - A minimum library of contamination default arcs would fail the slowest side
       state rule or go unchecked.
     - medium
     - No minimum library; contamination stays in the per-state arcs and in the
       per-arc report.
     - reduce-1.x, reduce-5.1, sample-1.x; ``bin/etchar slowest`` in make check;
       the planted fault ``contamination_as_propagation`` (row 21)
   * - 12
     - The V/T model's temperature slope b k V/(V - Vt)^alpha has one sign at every
       supply, so inversion that changes sign with supply (an entry falling 20% from
       -40 to 125 C at the lowest supply and rising 12% at the highest) cannot be
       fitted and low-supply libraries lose their cells.
     - high
     - The offset gets its own temperature term, a + c (T - T0), still linear per
       entry; to be shown first on ss across its supply span. Not built.
     - pending ``etchar:vtmodel:supply_inversion``
   * - 13
     - The cache key left out the cell netlist, which decks include by path, so a
       corrected extraction would reuse old results.
     - high
     - The key holds the digest of every file a deck reads: the model files of its
       section and the cell netlist.
     - cache-1.2 (one capacitor changed), cache-1.4, cache-1.6
   * - 14
     - No check times a path that crosses between hd and hdll cells, whose derates
       differ (1.0 and 0.75), so an unconverted slew would go unseen.
     - high
     - A timed design with crossings both ways at slow transitions, read with both
       libraries and compared with ngspice. Not built.
     - pending ``etchar:paths:mixed_libraries``
   * - 15
     - A missed V/T class dropped from a model-written library can leave a cell without
       a timing check (a setup table gone) while signoff judges another file.
     - high
     - A missed class takes its whole cell out of that model-written library, and
       signoff judges the file that is delivered. Not built.
     - pending ``etchar:vtmodel:whole_cell``
   * - 16
     - The hdll CDL gives each device its diffusion lengths (sa, sb, sd), which the
       sky130 FET subcircuits use for stress. Dropped, hdll inv_8 came out 15% off a
       simulation of the kit's CDL (A to Y rise at 711 fF).
     - high
     - The conversion keeps sa, sb and sd and drops only keys no simulator reads.
     - netlist-2.2, netlist-2.3; hdll_plain in CI
   * - 17
     - At ngspice's default gmin of 1 pS the supply current of an off inv_8 is mostly
       junction gmin current (27.7 pW against 1.8 pW at 1e-15).
     - medium
     - Leakage points lower gmin to 1e-15 and restore it for the transients.
     - measure-3.1; signoff arcs leakage items
   * - 18
     - A 10 ps maximum step puts transitions 0.27 ps off a 1 ps step, and 5 ps puts the
       fast output edges of small loads up to 1 ps off, because ngspice's measurements
       interpolate linearly between time points.
     - medium
     - The step grows with both the input edge and the expected output slew, from
       1 ps to 5 ps; a rule of the load alone still missed by up to 0.57 ps at fast
       edges into large loads on hdll.
     - ``etchar steprule`` (three places of each cell against a 0.1 ps step: the CI
       sample in make check, every release cell in make release), decks-3.1
   * - 19
     - The kit's grid leaves up to 3.4 times the arc bound between points (inv_8
       cell_fall at 1075 ps and 14.6 fF).
     - high
     - Every grid cell's centre is simulated; where the table misses it by more than
       0.8 of the bound, the grid gains that cell's middle edge and load, for at most
       three rounds and 16 entries an index.
     - reduce-3.x; signoff arcs ``between`` items
   * - 20
     - The default arc's transition came from the state that set the delay, so it
       jumped where that state changed (hd xor2_1 A to X fall_transition read 0.150,
       0.408 and 0.564 ns over three loads as the slowest state went from !B to B),
       and the refinement could hold it only to the span of the states.
     - medium
     - The default arc takes the largest transition over the states at each entry, and
       the refinement holds it to the largest of the states' centre points (since row
       78, each default group to those of its own sense's states).
     - reduce-1.1, reduce-1.2, reduce-1.7, reduce-3.5; the rebuilt samples
   * - 21
     - signoff's arcs check passes a default arc anywhere between its side states when
       per-state arcs stand beside it: the planted contamination default on xor2_1 A
       to X fall (62.18 ps against states of 62.2 to 131.1 ps) passed, so the plan's
       catch for that fault does not happen.
     - high
     - ``bin/etchar slowest`` holds every default arc to its slowest side state within
       5% or 2 ps and runs in make check. Since row 78 the default groups of xor2_1 hold
       one state each, and signoff compares each with its own sense's states, so its
       arcs check catches the fault on A to X (``A-X~pos/fall``: table 83.46 ps, ngspice
       236.7 ps) and the ``tool:`` row that stood for it is gone. A default group of
       several states may still lie anywhere between them in signoff's check, so the
       own check stays.
     - liberty-4.x, liberty-8.x, sample-1.2, sample-2.2; faults
       ``contamination_as_propagation`` and ``contamination_as_propagation_slowest``
   * - 22
     - The Liberty reader kept the last file in memory keyed by time stamp and size,
       so a file of our own rewritten within the second with the same size was read
       stale.
     - medium
     - Only kit files under PDK_ROOT are kept in memory.
     - liberty-4.7
   * - 23
     - A cache entry cut by one byte still parses (``level_stop 1.44`` becomes
       ``1.4``), so the cell fails on every rerun, and the message does not say that the
       value came from the cache.
     - high
     - An entry holds the SHA-256 of its result lines. One that fails the check is
       removed and its job run again, and a failure on a point that came from the
       cache names the entry.
     - cache-2.3, cache-3.3, command-2.2
   * - 24
     - No run read the kit's ngspice init, so the models were read with no
       compatibility mode, while the kit's spinit and signoff's own runs set
       ``ngbehavior=hsa``.
     - high
     - Every run folder holds the kit's init as ``.spiceinit``, which ngspice reads
       before HOME's. The init is part of the cache key, and a log without the ``hs a``
       mode fails the job.
     - cache-3.5; every CI build
   * - 25
     - (Review of the pool change, finding 12.) The budget cannot be met by loading the
       models once alone: loads were 270 of the first build's 1,060 core-seconds, and
       20 s of loads a circuit come back, so later cells overrun the 45-minute hold.
     - medium
     - Both levers are taken: the models are loaded once a worker and circuit, and the
       step rule is made cheaper a point. A later cell enters hdll_plain in CI only where
       the measured rates allow; the bench runs outside CI.
     - CI stage times and the ngspice figures each ``etchar char`` prints;
       ``make bench`` (doc/performance.rst)
   * - 26
     - (Review of the pool change, finding 13.) A session keeps every plot, so 400 inv_8
       points in one ``ngspice -p`` grew from 77 MB to 1.97 GB, and a21oi_2 or the flop
       searches would get ngspice killed.
     - high
     - Each point saves only the nodes it measures and ends with ``destroy all``.
     - pool-3.1 (300 points stay under 40 MB; 84 MB without ``destroy all``); the largest
       session each build prints
   * - 27
     - (Review of the pool change, finding 14.) A batch written whole before reading
       fills the 64 KiB pipe after about 42 points; ngspice and the writer both block and
       CI hangs with no message.
     - high
     - Points are sent one at a time after the previous marker is read, and the output
       is read through ``fileevent`` as it comes. ngspice's parameter-error question,
       which would wait on stdin, is turned off, so ngspice exits instead.
     - pool-3.1 (300 points, 0.9 MB of output), pool-3.2 (one point printing over 2 MB),
       pool-2.6 (a frame with a parameter error)
   * - 28
     - (Review of the pool change, finding 15.) ``make bench`` ran both ways through the
       cache and the in-run sharing of equal points, so after any build the ratio
       measured lookups.
     - medium
     - Both ways bypass the cache and the sharing, and the bench fails when a way ran
       fewer transients than points or its CPU time could not be read.
     - bench-1.1, bench-1.2, bench-2.1
   * - 29
     - A three-state output that floats during a DC operating point settles wherever its
       leakage puts it (hd ebufn_2 Z at 0.35 V), so a truth table read without a pull
       fails as undecided or reads a false level.
     - high
     - Z is read under a 1 Mohm pull to each rail. It is driven where both readings
       agree, and floats where each follows its pull.
     - function-9.x, function-10.x; ebufn_2 in hd_plain and hdll_plain in CI
   * - 30
     - An enable measured from a Z that the cell itself drove and then let float starts
       away from the rail, because A changing while TE_B is high shares charge from the
       output stack into Z.
     - high
     - Z is held at the other rail through the closed switch and the rail source until
       20 ps before the enabling edge.
     - threestate-1.4, threestate-2.4 (a second deck that starts Z with ``.ic``)
   * - 31
     - A three_state_disable group without transition tables makes OpenSTA warn
       "missing rise_transition" and "missing fall_transition", and signoff's liberty
       check fails.
     - medium
     - The disable transitions are written as zero with Liberty's ``scalar`` template,
       as the kit writes them, because a disabled driver makes no edge (row 36). They
       were first measured under the 100 kohm pull.
     - liberty-5.3, liberty-5.5; signoff liberty item on hd_plain and hdll_plain
   * - 32
     - Leakage read at ngspice's default abstol of 1 pA settles within about 1 pA of its
       value, depending on the operating point before it: hdll ebufn_2 with Z floating
       read 2.61 pW against 3.47 pW from a second deck.
     - medium
     - Leakage operating points lower abstol to 1e-16 A with gmin.
     - threestate-1.9, threestate-2.9
   * - 33
     - A slow disabling edge lets the driver go before TE_B reaches its threshold, so a
       disable delay can be negative, and a check that wants it positive fails the cell
       (hd e.TE_B.1 at 650.7 ps read -26.3 ps under the pull, and -34.5 ps at 1.5 ns
       with the driver held).
     - medium
     - A negative disable delay is kept, as a negative delay is.
     - reduce-6.8
   * - 34
     - The step rule lets the step grow with the expected output slew, but a disabling
       edge turns the driver off within a few ps and the slow move after it carries any
       error: hd state 1 at the fastest edge into the largest load read a disable delay
       (under the pull) 0.14 ps off a 0.1 ps step at the rule's 1.59 ps.
     - medium
     - Enable and disable points hold the step to the rule's least step of 1 ps (0.05 ps
       off there).
     - ``etchar steprule`` (every enable state of ebufn_2 at three places: hd in make
       check, both variants in make release)
   * - 35
     - A test file that calls ``cleanupTests`` outside its own run resets the totals that
       tests/all.tcl shares between files, so the suite printed ``0 passed, 0 failed``
       after 381 passing tests and ``make check`` passed.
     - medium
     - Every test file calls ``cleanupTests`` only when run alone, and tests/all.tcl
       fails when it counted no test.
     - the suite's last line in every CI run
   * - 36
     - The disable delay was Z moving 10% of the supply under a 100 kohm pull, so it
       grew by R ln(1/0.9), about 10.5 ps a fF, to about 1.35 ns at hd's largest index,
       and its transition R C ln 4 reached 17.7 ns, an edge that no driver makes. The
       kit's disable tables are flat in load (hd ebufn_2 cell_rise 46.7 to 159 ps over
       the input edges, under 3 ps across the load index) with zero transitions.
     - high
     - The disable delay is the driver letting go: Z is held by a source 10% of the
       supply off its driven level, and the delay runs to the current through that
       source falling to a tenth of its driven value. The disable transition is zero.
       The pull stays only for the floating level and leakage.
     - threestate-1.5 to 1.7 and 2.5 to 2.7 (a second deck, the output transistor's
       inner node against a DC sweep, flat in load); reduce-6.4 to 6.6; decks-5.4,
       decks-7.1, decks-7.2
   * - 37
     - With the disable measured under the pull, OpenSTA passed the pull's slew on to
       Z's loads. With the kit's inv_8 after the hd sample's Z (0.1 ns at TE_B) the
       worst path from TE_B ran through the disable arc at 1.000 ns, with a 2.67 ns
       slew on Z, against 0.337 ns through the enable arc with the kit's ebufn_2. With
       the hd samples of ebufn_2 and inv_8 it was 0.598 ns, with a 2.62 ns slew.
     - high
     - Fixed with row 36. With the same samples rebuilt, the worst path from TE_B runs
       through the enable arc at 0.210 ns, against 0.211 ns from ngspice on the plain
       netlists, and OpenSTA's ``report_dcalc`` gives both disable arcs a slew of zero.
     - threestate-3.1, threestate-3.2
   * - 38
     - ``etchar kit hdll`` printed the rows of both libraries, so a table asked for one
       library could not be told from one of both.
     - medium
     - The table and its markdown list only the named libraries, and both when none is
       named.
     - kit-2.6, command-3.1, command-3.2
   * - 39
     - After a good run, a ``char`` that failed (a broken ``define_cell``) exited 1 but
       left the cell's earlier Liberty in place, and ``etchar merge`` took it into the
       library.
     - high
     - Once the variant, corner and cell names are checked, the named cells' Liberty
       and contamination files are deleted before anything else can fail.
     - command-5.1 (a function that disagrees), command-5.2 (a file that does not load)
   * - 40
     - Every subcommand answered ``--help`` with "unknown option" and exit 2, commands
       without options listed "(known: )", and an unknown command or a ``char`` without
       ``--corner`` printed only the usage.
     - medium
     - ``etchar help`` and ``etchar CMD --help`` print the usage and exit 0; a refused
       command line says what is wrong before the usage.
     - command-1.4 to command-1.6
   * - 41
     - A bad variant, corner or PDK_ROOT first printed a line of ngspice figures with
       zero sessions and left run folders with their ``.spiceinit`` behind.
     - medium
     - Run folders are made when a session opens, and the figures are printed only
       once the pool has been asked for points.
     - command-4.1
   * - 42
     - Two ``etchar char`` runs of one cell at once wrote the same decks and logs under
       ``run/w1``, so a failure could name a log that the other run had overwritten.
     - medium
     - Each invocation owns ``run/VARIANT.CORNER.PID``, removed when it succeeds; the
       netlist and the contamination report are written through a temporary file and
       renamed, as the Liberty and the cache entries already were.
     - command-6.1 (two runs at once), netlist-4.5
   * - 43
     - The two performance targets in signoff/pending were set wrong by the plan: 12
       points cannot reach a ratio of 20 with each way's model loads counted, and no
       maximum-step rule halves the CPU at 0.1 ps.
     - medium
     - ``make bench`` gives two figures of merit at build scale, where the pool's one
       load is spread over inv_8 hd_plain's 422 points: one process a point over the
       pool (at least 25) and the pool over ngspice's own transient analysis time (at
       most 1.10). A missed one stays in signoff/pending with its figure.
     - bench-1.3 to bench-1.7, bench-2.1; doc/performance.rst
   * - 44
     - Leakage of a stored state read at the end of a few ns of trapezoidal steps rang
       by some 0.1 uA, and inner nodes of the flop that settle through leakage alone
       were still moving after 50 ns (hd, the cleared state with CLK and D high: 99 pW
       after 50 ns, 20.56 pW after 1 ms).
     - high
     - A stored state is held for 1 ms with Gear steps before its supply is read (20.55
       pW after 10 ms).
     - signoff's leakage items on dfrtp_1 in CI
   * - 45
     - With a maximum step of exactly 1 ps, ngspice now and then came within about
       1e-23 s of a source's corner and stopped with "Timestep too small" (3 of some
       10,000 transients of hd dfrtp_1), which failed the whole cell.
     - high
     - Every maximum step of a flop's transients is multiplied by 1.000713, off the
       10 fs grid of the decks' edges; the failing transients then ran. Row 57 extends
       it to every deck.
     - dfrtp_1 in CI
   * - 46
     - D moved while the clear was held leaves an inner node of hd's master charged for
       microseconds, so removal at 1.21 ns release edges read 446.6 ps, where the flop
       still loads at 468.8 ps from the settled state. signoff's arcs check found it.
     - high
     - Levels that change under the clear are set in the operating point instead; the
       same removal now reads 514.7 ps.
     - signoff arcs on dfrtp_1 (removal) in CI
   * - 47
     - A removal's level jumps from rail to rail, so its search was never near its
       bound and ended on the coarse step.
     - medium
     - A removal runs at the fine step once its bracket is 20 ps wide (446.6 against
       447.1 ps in the case above).
     - ``etchar constraints`` (bisection at the step rule)
   * - 48
     - A full-swing pulse cannot be shorter than its own edges, so a pulse width search
       at slow edges finds its near end working and would stop as not bracketed; the
       table then kinks where the width meets the edges.
     - medium
     - Such a width is the shortest full-swing pulse, as in the kit's tables, and the
       interval holding the kink is split where the two lines meet and in its middle.
     - sequential-4.3, sequential-9.1
   * - 49
     - hdll dfrtp_1's CDL has nfet_01v8 devices 0.36 um wide, for which the combined
       models find no bin, so its frame deck does not load.
     - high
     - The CDL conversion turns an nfet_01v8 narrower than 0.42 um into
       special_nfet_01v8, as hd's SPICE draws the same latch pass devices.
     - netlist-2.6; hdll dfrtp_1 in make release
   * - 50
     - hdll's slow clock edges load Q well past their threshold, so a setup search's far
       end (data falling, 1.5 ns clock edge) ended before Q moved and stopped as not
       bracketed.
     - high
     - A search's far end runs to the settle part of the window after the clock edge's
       end, not after its threshold.
     - hdll dfrtp_1 in make release
   * - 51
     - The plan's budget gave dfrtp_1 10 core-minutes in CI; with its refined
       constraint tables it took 2,853 ngspice CPU-seconds (47.6 core-minutes) at hd
       tt from a fresh cache, and 2,203 with the searches' fine step at three times the
       step rule.
     - medium
     - a21oi_2 and mux2_1 left both CI libraries and ebufn_2 hdll's, as the plan sets
       for when dfrtp_1 enters; they stay judged by make release.
     - CI stage times (doc/performance.rst)
   * - 52
     - The landing machine ran the CI of commit b9a6838 in 3,913 s, past the 60 minutes
       that CI must end within with two workers; this machine ran it in 2,382 s. Most
       of dfrtp_1's cost was its constraint searches, and the middle of every grid cell
       was searched in full to 0.1 ps only to learn whether it lay within 1.6 ps of the
       table.
     - high
     - A grid cell's middle is tested, not searched: the far end, then the table's value
       plus and less 1.6 ps (three transients, where a search took some nine). A search
       that starts from a guess runs its near end only where no probe fails. hd dfrtp_1
       from a fresh cache fell from 13,404 to 9,451 transients; its CPU seconds are in
       doc/performance.rst. The step rule's 0.1 ps comparison left the tests for a
       command over the CI sample (row 55).
     - search-1.1 to 2.5, sequential-12.3 to 12.6; CI stage times (doc/performance.rst)
   * - 53
     - A reference delay shared by every search of a grid row, taken at one constrained
       edge, moved hd's recovery at 22 ps clock and 1.38 ns release edges by 2.5 ps
       against the bisection (the own check's worst point, past its 2 ps bound),
       because the far end's delay itself moves with the release edge: 167.22 ps after
       a 10 ps release and 167.02 ps after a 1.38 ns one, the same at a 0.1 ps step.
     - high
     - Not adopted: every search and middle test runs its own far end, as the bisection
       does.
     - ``etchar constraints`` (bisection at the step rule, 2 ps)
   * - 54
     - The own check judged its clock pulses 2 ps longer and 2 ps shorter than the table
       against the delay after the longer pulse, so "2 ps longer works" held whatever
       the pulse, and the shorter one was judged against a reference already pushed out.
     - medium
     - The check runs a long pulse at the same edge first and judges both against its
       delay.
     - search-3.1 (a bisection given its reference), ``etchar constraints``
   * - 55
     - Test measure-5.1 compared the step rule with a 0.1 ps step on ten cells, four of
       them outside the CI sample since dfrtp_1 entered it, and never on a flop: about
       a third of CI's check stage.
     - medium
     - ``etchar steprule`` makes the comparison for the cells it is given, a flop's clock
       arc included: make check gives it the CI sample and make release every release
       cell.
     - steprule-1.1 to 4.1, ``make steprule``
   * - 56
     - A delay point ran both input edges in one transient, the second a window after the
       first. An inner node of hd xor2_1 settled for nanoseconds after the first edge,
       so the second delay (A falling, 10 ps, 0.5 fF) read 88.80 ps after the window's
       0.3 ns settle part, 88.97 ps after half as long again (0.168 ps, past the 0.1 ps
       bound) and 89.36 ps after 1.5 ns. No window of a usable length holds it.
     - high
     - Each edge runs in a transient of its own from the operating point at the input's
       level before it: 90.46 ps at every window. Every combinational table is rebuilt.
     - ``etchar steprule`` (settle parts half as long again, the CI sample in make check,
       the release cells at their corners in make release)
   * - 57
     - The maximum step's detune from the decks' 10 fs grid was applied to the flop's
       decks only; inv_8 at ss_n40C_1v28 stopped with "Timestep too small" at a 1.77 ns
       edge into 500 fF.
     - high
     - Every deck's maximum step is detuned (decks::maxstep), and the step rule check's
       0.1 ps step too.
     - decks-3.2; hd_plain_slow in CI
   * - 58
     - The step rule was set at tt, where an expected output slew stretched at a slower
       corner grows the step. hd inv_8 at ss_n40C_1v28, a 10 ps edge into the largest
       load, then read its second delay (3.13 ns) 0.14 ps off a 0.1 ps step at 1.89 ps.
     - high
     - At a slower corner the step shrinks by the square root of its settle_scale before
       it is held to 1 to 5 ps; a faster corner keeps the rule (at ff_n40C_1v95 a fast
       edge's slew into the least load read 0.28 ps off at 1.5 ps). hd ss_n40C_1v28 then
       read 0.051 ps at worst, hdll ss_n40C_1v44 0.040 ps and hd ff_n40C_1v95 0.046 ps on
       the CI cells.
     - decks-3.2, ``etchar steprule`` (hd_plain_slow in CI, the release's corners)
   * - 59
     - A window's settle part of 0.3 ns was not stretched at a slower corner, only its
       expected output slews: at ss_n40C_1v28 hd xor2_1 and a21oi_2 ended a fast edge
       into the least load off their rail and mux2_1 and dfrtp_1 before the output
       crossed, which failed those cells.
     - high
     - The settle part is stretched by the corner's settle_scale (3.16 there), as the
       disable window's already was.
     - decks-3.2; make release's method subset at b768c07, where inv_8 and a21oi_2 then
       built at ss_n40C_1v28
   * - 60
     - A three-state output's load index is a total capacitance, but hdll's first index
       at ff_100C_1v95 (3.51 fF) lies below ebufn_2's own Z capacitance there (3.83 fF),
       so no external load can make it, and the error stopped the whole corner.
     - high
     - An index below the output's own capacitance is raised to it.
     - stage-3.1 (hdll ff_100C_1v95 not run again yet)
   * - 61
     - A delay window is sized from the edge, a settle part and the expected output slew
       of the load, so a cell whose delay is long at a small load is cut off: hd mux2_1
       at ss_n40C_1v28, A0 falling with S low at a 10 ps edge into 0.5 fF, was still at
       1.21 V of 1.28 V at the window's end (1.1 ns); the kit's table gives that delay as
       2.64 ns, where A0 rising takes 0.36 ns.
     - high
     - An edge whose output is not within 2% of its rail at the window's end runs again
       in the same deck over four windows, so that only slow points pay for it. mux2_1
       at ss_n40C_1v28 then built (that delay 1.197 ns). The deck change reran every
       delay point of the release.
     - measure-1.4 to 1.6; ``bin/etchar char`` of hd mux2_1 at ss_n40C_1v28 at a56833e
   * - 62
     - At the slowest corners the kit's 7 by 7 grid needs more than the 16 entries an index
       that refinement may grow to: hd xor2_1's fall_transition missed its own
       simulation between grid points (table 84.14 ps, simulated 78.46 ps) and ebufn_2's
       disable (table 77.35 ps, simulated 100.2 ps) after one round, as did hdll ebufn_2's
       disable at ss_n40C_1v44 (table 48.47 ps, simulated 62.09 ps).
     - high
     - Open: these cells are left out of their corners' libraries and stand in
       signoff/pending with these figures.
     - make release's method subset at b768c07 (its rows in signoff/pending)

   * - 63
     - Constraint refinement halved both axes of every grid cell whose middle missed by
       more than 1.6 ps, so hd dfrtp_1's tables grew to 1,481 points in their second
       round at ss_n40C_1v28 (hdll 1,278 at ss_n40C_1v44) and both runs were stopped.
       A review run found the search repeatable to about 0.1 ps and the shape real, and
       a middle test alone blind to a bend on a grid line (hd setup of rising data at
       ss_n40C_1v28: 2.9 ps off at 160 ps clock edges, 0.03 ps off at the cell's
       middle).
     - high
     - Each table is placed from its own second differences, per axis, in one round
       (each interval's estimate h^2 f''/8 at most 0.8 ps), on an index of its own.
       Every grid line's interval midpoint is tested as well as every cell's middle, and
       a miss splits only the axis that explains it. Limits stay counts: 16 transitions
       an axis and three rounds of splits.
     - constraint-1.1 to 6.7 (the bend caught by its grid-line test alone is
       constraint-6.5), liberty-6.8 to 6.10; ``etchar constraints`` at tt in CI
   * - 64
     - A cell's miss split both axes wherever both estimates had the miss's sign. hdll
       dfrtp_1's recovery at tt, placed on 15 by 9 transitions, missed two cells'
       middles on one release edge interval (table -105.0 ps, the flop works at
       -106.6 ps), where the release axis estimated 0.74 ps and the clock axis 0.48 ps,
       so splitting both took the clock axis to 17 and failed the cell.
     - high
     - Where both axes have the miss's sign, the larger estimate explains it and only
       that axis splits; both split only where neither has the sign or they are equal.
       The table then passed after one round (12 by 13 and 15 by 10 transitions among
       its tables).
     - constraint-6.3, 6.4; the hdll tt run in doc/performance.rst
   * - 65
     - Point names joined their numbers with dots, so 10.5 ps into 2 fF and 10 ps into
       5.2 fF were both ``d.A.0.10.5.2``. A second point of one name is taken as the
       first and never simulated. Placed constraint transitions lie on a 10 fs grid, so
       names of this form could meet.
     - medium
     - The numbers of a name are joined by an underscore.
     - reduce-2.6, constraint-4.4
   * - 66
     - A search that starts without a guess runs over its whole bracket. At hdll
       ss_n40C_1v44 a seed of setup (5 ns clock and 224 ps data edges, a bracket of
       23.5 ns) crept along a flat part of the delay curve (1.77 to 1.86 ns in its last
       ten steps against a bound of 1.85 ns) and had 0.72 ps left after its 20 steps,
       which failed the cell.
     - high
     - A search may take 30 steps after its ends, as the bisection does.
     - the hdll ss_n40C_1v44 run at d75c370, whose seeds all closed
   * - 67
     - At the slowest kit corners dfrtp_1's constraint tables need more transitions than
       the entry limit of 16 for an estimate of 0.8 ps an interval: setup 23 and 24 and
       recovery 25 clock transitions at hd ss_n40C_1v28, recovery 26 at hdll
       ss_n40C_1v44. A run that searched and tested hd's tables at 16 by 16 took 13,334
       ngspice CPU seconds before setup of rising data missed a test (table 202.3 ps,
       the flop works at 200.7 ps).
     - high
     - A table that would still estimate more than its tests' 1.6 ps on an axis at the
       limit is refused after its first grid (hd ss_n40C_1v28: 1,872 CPU seconds). The
       limit stays the plan's, so dfrtp_1 is left out at both corners and stands in
       signoff/pending with these figures.
     - constraint-3.5, 3.6; the ss runs in doc/performance.rst
   * - 68
     - At hd ff_n40C_1v95 the setup of falling data climbs from 82 to 214 ps between
       1.23 and 1.5 ns clock edges (10 ps data edges). The first grid's last interval
       (551 to 1500 ps) gave only its mean curvature, placement split it into seven, and
       16 of the table's 573 tests missed there, so the splits would take the clock axis
       past 16.
     - high
     - Open: dfrtp_1 is left out of that corner's library and stands in signoff/pending
       with these figures; the plan's one placement round and entry limit stay.
     - the hd ff_n40C_1v95 run in doc/performance.rst
   * - 69
     - The placed tables cost more than the ten-point grids they replace: hd dfrtp_1 at
       tt ran 16,808 transients where the target was at most half of 9,451, because the
       estimator asks 10 to 16 transitions an axis (on the 10 by 10 sample of 9262f0f it
       gives up to 1.55 ps an interval) and every table entry brings about three tests
       of three transients.
     - medium
     - None within the plan's rule. CI stays within its 110 CPU minutes
       (doc/performance.rst, The CI sample), and the target stands in signoff/pending.
     - CI's ``time`` line; the hd tt run in doc/performance.rst
   * - 70
     - README's "Adding a cell" says to run ``bin/etchar kit`` to see a new cell, but
       kit listed a fixed list of the six release cells, so a cell added to
       cells/cells.tcl never appeared.
     - medium
     - kit lists every cell of cells/cells.tcl, and the README says so.
     - command-3.3
   * - 71
     - ``char`` and ``config`` at an hdll corner the kit does not ship said the other
       corners are model-written by the V/T model, which is not built.
     - medium
     - The message says that etchar characterises only the corners a kit ships, and
       names the signoff/pending row of the corner (etchar:corner:hdll_hd_only_set for
       an hd-only corner, etchar:corner:NAME for a model-written one).
     - command-4.2, kit-1.8, kit-1.9
   * - 72
     - An ngspice session interrupted while it loaded the models was reported as not
       having read the kit's init, while its log said "Interrupted once . . .".
     - medium
     - ngspice's interrupt line is one of the trouble lines a failure quotes, as for a
       failed point.
     - pool-2.9 (SIGINT a second into a real model load), cache-4.5
   * - 73
     - ``ETCHAR_JOBS`` of 0, abc, -1 or 1.5 was refused only after the netlist was
       written and a zero figure line printed, and ``ETCHAR_CACHE`` or ``--build``
       naming a file gave a raw Tcl error that named neither.
     - medium
     - ``char``, ``constraints``, ``steprule`` and ``bench`` check every setting and
       tool (ngspice, setpriv, sha256sum) before they write a file, and name the
       setting.
     - command-4.3, cache-4.4
   * - 74
     - A usage error left the cell's earlier Liberty, and ``make release`` merged every
       ``.lib`` it found, so it would take a stale file. A cell named twice was accepted.
     - high
     - ``char`` names every file it wrote on stdout, also when other cells fail, and
       the release stamp keeps that list, which is all the merge takes. A cell named
       twice is refused with exit 2, as a repeated option is.
     - command-4.4 (make in a copy of the project, with the committed inv_8 sample as
       the earlier file), command-1.8
   * - 75
     - After SIGINT to etchar one ngspice session lived on for about 9 s, and the
       interrupted run's folder stayed after a later good run.
     - medium
     - Each session runs under ``setpriv --pdeathsig KILL``, so the kernel ends it with
       etchar however etchar ends. A good run removes its own folder and those of ended
       invocations of the same variant and corner on its host. The README says which
       run folders stay and when they go.
     - command-7.1
   * - 76
     - Key texts, cache entries and run folders were named by process id alone, so two
       invocations on machines or containers that share a cache and an id could
       overwrite each other's key texts before hashing, and a point would take the
       other's values for good (plan review row 27).
     - medium
     - Every temporary file is made by ``file tempfile`` and renamed into place, and run
       folders are named by host and process.
     - cache-5.1 (two interpreters of one process key texts in one cache, the second
       between the first's writes and sums), command-6.1
   * - 77
     - The README had no set-up section, and ``bin/etchar CMD --help`` printed the whole
       synopsis.
     - medium
     - A set-up section names the tools, PDK_ROOT and the two make commands, and
       ``CMD --help`` prints what the command does and which settings it reads.
     - command-1.4, command-1.7
   * - 78
     - The default group of a pair whose side states disagree in sense was one
       ``non_unate`` group, so OpenSTA applied its cell_fall, the slowest fall of every
       state, to a rising input too. On hd mux2_1 at tt (commit 180f541) OpenSTA timed
       S rising to X falling at a 0.651 ns edge into 3.51 fF as 429.2 ps, the fall of S
       under !A0&A1, where the one state in which S rising makes X fall (A0&!A1) gives
       258.8 ps.
     - high
     - A pair whose states disagree gets a ``positive_unate`` and a ``negative_unate``
       default group, each the slowest of its own states, as the kit writes mux2_1's S
       and xor2_1; the per-state groups stay. The refinement tests the groups a sense,
       and ``bin/etchar slowest`` holds each to the slowest state of its own sense.
       With case analysis on A0 and A1 OpenSTA leaves the default groups out, so it
       read 258.8 ps from either library.
     - stage-4.1, stage-4.2 (OpenSTA on a written mux2_1, with and without case
       analysis), reduce-1.8 to 1.10, reduce-3.6 to 3.8, liberty-8.1 to 8.7; the
       rebuilt mux2_1 and xor2_1 samples
   * - 79
     - The release note's run line named ``CORNERS`` but neither ``CELLS`` nor
       ``VARIANTS``, so a run of two cells read as the whole method subset, and
       ``CORNERS`` with two corners was quoted inside the quoted ``--run`` argument, so
       the shell split it into words.
     - medium
     - The run line names every variable given on the command line or in the
       environment that narrows the release, each in single quotes.
     - command-4.5; doc/release.rst of the run at 7b72d8c
   * - 80
     - ebufn_2's 1 to Z disable, timed to the current into the holding source falling to a
       tenth of its driven value, jumps with the enable's edge away from tt, so no table
       holds it between grid points. The driver's current falls slowly to about a tenth of
       its driven value, and then dips and comes back as the TE_B inverter's output falls and
       couples into Z (hd ss_n40C_1v28, 150 ps edge: 0.82 uA 200 ps after the edge starts,
       0.01 uA at 240 ps and 0.67 uA at 280 ps, where a tenth of the driven current is 0.669
       uA), so the crossing moves between the two. Standalone decks at hd ss_n40C_1v28 into
       0.1 fF read 97.1, 57.1, 68.7, 81.3, 98.4 and 55.2 ps at 30, 50, 80, 100, 150 and 200
       ps edges. Holding Z half the supply off its level still jumps (hd ss: 150.2 to 100.1
       ps between 120 and 125 ps edges), as does that with the last crossing of the tenth
       (hdll tt: 39.4 to 33.7 ps between 45 and 53 ps edges). The 0 to Z disable is smooth.
     - high
     - Open: ebufn_2 is left out where its disable misses between grid points, at 8 of
       the 19 library corners of ``make release`` at 5c8d20a (hd ff_100C_1v65,
       ss_n40C_1v28, ss_n40C_1v35, ss_n40C_1v40, ss_n40C_1v44 and tt_100C_1v80, hdll
       ff_100C_1v95 and ss_n40C_1v44), and stands in signoff/pending a corner. A
       definition that is continuous in the edge is needed; the plan's one is kept
       until then.
     - threestate-4.3 and 4.4, listed misses; ``make release`` at a56833e and 5c8d20a
   * - 81
     - A test that failed could only be fixed, weakened or dropped, because any failure
       failed the suite: a check written for a part that misses had no way to stay in.
     - medium
     - A failed test that signoff/pending lists as ``etchar:test:NAME`` is printed as a
       listed miss and does not fail the suite; an unlisted failure, a listed pass and a
       listed test that did not run do.
     - pending-2.1, pending-2.2
   * - 82
     - Refinement halved both axes of every grid cell whose centre missed. At the hd
       corners whose kit index runs to 10 ns (ss_100C_1v40: 10 ps to 10 ns and 0.5 fF
       to 3.26 pF), inv_8's last transition interval missed by 10.2 times the target
       at its least load, where the delay crosses zero, so halving took three rounds
       of splits on both axes and passed 16 entries; inv_8 and a21oi_2 were left out
       at ss_100C_1v40 and ss_100C_1v60 at a56833e.
     - high
     - A missed interval is cut into ceil(sqrt(1.25 r)) parts for a miss r times the
       target, along the axis whose second differences explain it (at least twice the
       other's), or along both. A delay index may grow to 24 entries, since inv_8 at
       ss_100C_1v40 holds the target on 20 transitions and 18 loads; constraint
       tables keep the plan's 16.
     - stage-3.2 to 3.8; ``make release`` at 5c8d20a
   * - 83
     - ebufn_2's TE_B capacitance point with A high holds Z with the weak pull to ground,
       so once TE_B lets Z float, Z drifts down from its driven level into the grid's
       middle load. At hd ss_n40C_1v76 it read 1.55 V of 1.76 V at the window's end,
       past the 10% of the logic levels, which failed the cell.
     - medium
     - Open: ebufn_2 is left out at ss_n40C_1v76 and stands in signoff/pending. The
       pull should go to the level Z is driven to in the point's side state, which the
       truth table gives only after the capacitance points are made today.
     - ``make release`` at 5c8d20a
   * - 84
     - The step rule check placed ebufn_2's points on the kit's load index, where the
       build raises a Z index below Z's own capacitance to it, so at the fast corners
       (hd ff_100C_1v95: 3.307 fF against Z's 3.443 fF) the check's deck failed and the
       check stopped.
     - medium
     - The build and the check take the context with the own capacitance and the
       raised loads from one procedure.
     - stage-3.9; ``bin/etchar steprule`` at the fast corners after ``make release`` at
       61ae401
   * - 85
     - The Liberty writer gave every number seven significant digits, also the kit's
       driver waveform index that it copies. hd's ss_n40C_1v60 index holds 1.7747680,
       1.7747683 and 1.7747700 ns, written as 1.774768, 1.774768 and 1.77477, so
       OpenSTA warned of a non-increasing table index and signoff's liberty check failed
       that corner's library.
     - high
     - The waveform's index is copied with ten digits.
     - liberty-2.3; signoff's liberty check in ``make release`` at 61ae401 found it
   * - 86
     - A free worker joined a circuit that another already served while 40 points
       waited, and every worker is free at a round's start, so a one-cell circuit took
       all eight sessions: in CI at 513a4c6 hdll inv_8 spent 58.9 of its 74.5 ngspice
       CPU s and hd inv_8 at ss_n40C_1v28 65.2 of 299.5 loading models, with CI at
       109.8 of its 110 CPU minutes.
     - medium
     - A worker joins a served circuit only while 40 points wait for each worker
       already on it. Results do not change, only which session runs a point.
     - pool-1.2, pool-1.3; the CI run of the closing note
   * - 87
     - OpenSTA times a cell defined twice on the last library read, under the first
       one's name, and no document said which to read last.
     - medium
     - The README says to read the kit's Liberty first.
     - OpenSTA on inv_8 in both orders
