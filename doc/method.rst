Characterisation method
=======================

etchar simulates each cell in ngspice 45 with the combined sky130 device models
(``libs.tech/combined/sky130.lib.spice``, the section of the corner's process) and
writes one Liberty file per cell and corner. Every number in a table comes from these
runs. Thresholds, derate, units and the index vectors come from the shipped Liberty of
the same library and corner.

Netlists
--------

.. list-table::
   :header-rows: 1

   * - variant
     - netlist
   * - ``hd_plain``
     - the cell's subcircuit cut from the kit's hd SPICE, as it is
   * - ``hdll_plain``
     - the cell's subcircuit from the kit's hdll CDL, converted to SPICE
   * - ``hd``, ``hdll``
     - extracted from the kit layouts with Magic (not built yet)

The CDL conversion joins continuation lines, turns each ``M`` device into an ``X``
instance of the ``sky130_fd_pr__`` model, keeps ``w``, ``l``, ``m`` and the diffusion
lengths ``sa``, ``sb`` and ``sd``, and drops the keys that only CDL tools read. The FET
subcircuits use the diffusion lengths for their stress model, and hdll inv_8 drives
about 15% differently without them. The combined models bin ``nfet_01v8`` from 0.42 um
wide, and hdll's CDL draws dfrtp_1's latch pass devices as 0.36 um ``nfet_01v8``, where
hd's SPICE draws the same devices as ``special_nfet_01v8``; a narrower ``nfet_01v8`` is
therefore converted to ``special_nfet_01v8``, and without that hdll dfrtp_1 does not
load ("could not find a valid modelname"). Pin directions come from ``.PININFO``. A device
letter other than ``M``, a key that is neither kept nor known to be CDL-only, or a
garbled line stops the conversion with the file and line.

Both readers check every device and port line of the subcircuit before anything is
simulated. A parameter value that is not a SPICE number, a key without a value, a
control character on a line, or a port name that is not a plain node name fails with
the file and line of that device or port line.

Stimulus and measurement
------------------------

An input of table index T is driven with the library's driver waveform where it ships
one (hd: the ``ramp`` waveform, interpolated linearly in T between its rows). hdll
ships none, only ``driver_model : "snps_predriver"``, so its inputs are a straight ramp
whose 20 to 80% time is T times the slew derate of 0.75. Every hdll Liberty file says
so in its header comment.

Each delay point drives one input up and then down, with the other inputs held at one
side state, each edge in a transient of its own that starts from the operating point
at the input's level before it, and measures on both output edges:

* delay, from the input crossing its input threshold to the output crossing its output
  threshold;
* transition, the time between the slew thresholds divided by the slew derate;
* the output level before the first edge, at the end of the first transient and at the
  end of the second, which must lie within 2% of the supply of the expected rail.

Each transient runs a window past its edge: the input edge, a settle part of 0.3 ns
and 8/1.5 expected output slews (below). At a slower corner the settle part and the
slews are stretched by the corner's settle_scale k (the square of 1.8 V over the
supply, times 1.6 at ss; 3.16 at ss_n40C_1v28). With only the slews stretched, hd
xor2_1, a21oi_2, mux2_1 and dfrtp_1 at ss_n40C_1v28 had not settled, or not crossed,
by the end of the window at a fast edge into the least load.

An edge whose output is not within 2% of its rail at the window's end runs again, in
the same deck, over four windows, so that only a slow point pays for the longer
transient. With the stretched window alone, hd mux2_1 at ss_n40C_1v28 (A0 falling with
S low, a 10 ps edge into 0.5 fF) was still at 1.21 V of 1.28 V after 1.1 ns, which
failed the cell; run again, its delay there is 1.197 ns (the kit's table gives
2.72 ns). An output still off its rail after four windows fails the point as before.

Both edges once ran in one transient, the second a window after the first. An inner
node of hd xor2_1 then settled for nanoseconds after the first edge, so the second
delay (A falling at 10 ps into 0.5 fF) read 88.80 ps after the window's 0.3 ns settle
part, 88.97 ps after half as long again, 89.36 ps after 1.5 ns, and 90.46 ps from the
operating point. ``etchar steprule`` found it (0.168 ps against its 0.1 ps bound for
settle parts half as long again); from the operating point every window read 90.46 ps.

A point without every measurement, a level off its rail, an ngspice error in its
output or an ngspice session that ends early fails the cell at that corner. The error
names the point, the frame deck and the log, and quotes the first error line (with the
netlist line ngspice names before it). Nothing is cached from the failed point on, and
no value stands in.

Every ngspice session reads the kit's init (``set ngbehavior=hsa`` and
``set ng_nomodcheck``, from ``decks/spiceinit``) as ``.spiceinit`` in its run folder,
where ngspice looks before HOME, so a user's own init cannot change the results. A
session that does not report the ``hs a`` compatibility mode fails.

The transient maximum step is

    h = 0.446 ps (1 + T / 10 ps)^0.25 (1 + S / 1 ps)^0.15, held between 1 ps and 5 ps,

for a table input edge T and an expected output slew S of 1.5 ns times the load over
the grid's largest load (stretched at slower corners). ngspice interpolates its
measurements linearly between time points. Just after a fast input edge a small voltage
error turns into a long delay error on a slow output, so a fast input needs a step near
1 ps at every load, while a slow input into a small load is held at 0.1 ps with 2.5 to
5 ps. A rule that followed the load alone (a sixtieth of S, 1 to 5 ps) missed a 0.1 ps
step by up to 0.57 ps at fast edges into large loads on hdll.

At a slower corner, whose settle_scale k (the square of 1.8 V over the supply, times 1.6
at ss) stretches S and the windows, h is multiplied by 1 over the square root of k
before it is held between 1 ps and 5 ps; a faster corner keeps the rule. hd inv_8 at
ss_n40C_1v28, a 10 ps edge into the largest load, read its second delay (3.13 ns) 0.14
ps off a 0.1 ps step at the tt rule's 1.89 ps, 0.10 ps at 1.5 ps and 0.04 ps at 1 ps.
At ff_n40C_1v95 the same cell's slew at a fast edge into the least load read 0.04 ps
off at 1 ps and 0.28 ps off at 1.5 ps, so no faster corner takes a longer step.

Every maximum step is then multiplied by 1.000713, off the 10 fs grid on which the decks
place their edges. With a step of exactly 1 ps, ngspice now and then came within about
1e-23 s of a source's corner, cut its step below its least step and stopped with
"Timestep too small": 3 of some 10,000 hd dfrtp_1 transients, and an inv_8 delay point
at ss_n40C_1v28 (a 1.77 ns edge into 500 fF).

The constants were set in a step study at tt_025C_1v80, run on 2026-12-20 with the
deck code of commit 4b622a3 and each candidate rule swapped in: every grid entry of inv_8,
xor2_1, a21oi_2 and mux2_1 in both plain variants (first side state of each input,
882 points) against a 0.1 ps step, with the constant the largest that keeps each point
under 0.9 of the step it allows. The worst error there was 0.090 ps. On nand2_1,
nor2_2, buf_4 and o21ai_1 (256 points that did not set the constants) it was 0.068 ps.
The rule costs about 1.2 to 1.3 times the CPU a point of the load-only rule, and no rule
of the maximum step alone halves it at this accuracy (a constant 5 ps halves the time
points and misses by 1.4 ps). The own check ``etchar steprule`` holds a fast point, a
slow point and a fast input edge into the largest load of each cell within 0.1 ps of
the same deck at a 0.1 ps step: the first input's first side state of a gate, every
enable state of a three-state output, and a flop's clock arc. make check runs it on
the CI sample and make release on every release cell. It also runs every deck again
with each settle part half as long again, which must move no value by more than 0.1 ps.

``make release CELLS='inv_8 xor2_1 a21oi_2 mux2_1 ebufn_2'`` at 61ae401 ran both checks
on the five gates at every kit corner of both libraries, 78 values a corner. The worst
against the 0.1 ps step was 0.094 ps (hd ff_100C_1v65, inv_8's rise slew at 10 ps into
0.5 fF), 0.080 ps at hd ss_n40C_1v28 and 0.041 ps at hdll ss_n40C_1v44. The worst
against the longer settle parts was 0.010 ps (hd ss_n40C_1v40). At the six corners
where Z's own capacitance lies above the kit's first load (hd ff_100C_1v95,
ff_100C_1v65, tt_100C_1v80, ss_100C_1v40 and ss_100C_1v60, hdll ff_100C_1v95) the
release's check could not run, and these values come from ``bin/etchar steprule`` at
1146aa3, after the fix of design review 84.

Pin capacitance is the charge drawn from the input source over the swing, on the
rising and the falling edge apart, at the middle of the grid, at every state of the
other inputs; the pin takes the largest state, and ``capacitance`` is the mean of rise
and fall. Leakage is the power delivered by VPWR and VPB at every input vector, from an
operating point with gmin lowered to 1e-15, because ngspice's default of 1 pS across
every junction carries more current than an off inverter leaks. abstol is lowered to
1e-16 A for the same operating point. At the default of 1 pA a leakage of a few pA
settles anywhere within about 1 pA of its value, depending on the operating point
before it: hdll ebufn_2 read 2.61 pW with Z held low after an operating point with Z
floating, and 3.47 pW alone or with abstol lowered (threestate-2.9).

Arcs
----

A DC operating point at every input vector gives each output's truth table. Levels
within 10% of a rail are logic values; anything between fails. The function string is
a minimal sum of products of that table, and a function stated in ``cells/cells.tcl``
must agree with it on every vector.

For each input and output pair, every assignment of the other inputs under which the
input toggles the output is a side state. Each state is written as its own timing
group with ``when``, ``sdf_cond`` and its own ``timing_sense``. The pair's default
group (no ``when``) holds the propagation delay, the slowest state at each entry, and
the largest transition over the states at that entry. The transition is not that of
the state that set the delay, because that state can change between neighbouring
entries and the table would jump there (hd xor2_1 A to X fall_transition read 0.150,
0.408 and 0.564 ns over three loads in the first build, where the slowest state
changed from !B to B).

Where the states of a pair disagree in sense (mux2_1's S, both inputs of xor2_1), the
pair has two default groups, as the kit writes them: a ``positive_unate`` group over
the positive states and a ``negative_unate`` group over the negative ones, each the
slowest delay and the largest transition of its own states. The propagation delay of
an input edge is the slowest of the states in which that edge gives that output edge,
and a single ``non_unate`` group would hand a rising input the slowest fall of every
state. With hd mux2_1 written that way at tt (commit 180f541), OpenSTA timed S rising
to X falling at a 0.651 ns edge into 3.51 fF as 429.2 ps, the fall of S under !A0&A1.
The only state in which S rising makes X fall is A0&!A1, whose own group gives
258.8 ps, and OpenSTA reads 258.8 ps from the groups a sense. Note that OpenSTA leaves
the default groups of a pair out once another group's ``when`` holds under
``set_case_analysis``, so with A0 and A1 held it read 258.8 ps from either library.

The contamination delay, the fastest state, stays in the per-state groups and in the
per-arc report written beside each Liberty file. There is no minimum library.

Three-state outputs
-------------------

A three-state output (ebufn_2's Z) carries a pull branch in its frame deck: a
voltage-controlled switch, a resistor and a rail source, set by every point.

* **Truth table.** At each input vector Z is read three times: free, under a 1 Mohm
  pull to ground and under a 1 Mohm pull to the supply. Z is driven where both pulled
  readings give the same logic level, and floats where each follows its pull. The
  function is the minimal sum of products of the driven rows, with the floating rows
  as don't-cares, and ``three_state`` is that of the floating rows. Both must agree
  with ``cells/cells.tcl`` (``-three_state {Z TE_B}``).
* **Leakage** at a vector where Z floats is the larger of the readings with Z held at
  either rail, because another driver of the net holds it there.
* **Z's capacitance** is measured with the driver off (TE_B high) and no external load,
  from the rail source driven straight onto Z through the closed switch. It is charge
  over swing, rise and fall apart, at each state of A, and the pin takes the largest
  state. Liberty gets one ``capacitance`` for Z, the mean of rise and fall, with no
  rise and fall values, so that OpenSTA adds the very value that the decks subtract.
* **Input capacitance** of a pin at a state where Z floats at both of its levels (A
  with TE_B high) is measured with Z held at ground through the closed switch, as
  another driver would hold the net. Under the weak pull alone Z follows the input's
  coupling to below ground (hd A: -0.13 V). Where Z is driven at either level, Z has
  only the 1 Mohm pull to ground, because a held Z would short its own driver. Z's
  levels in these points are held only to the logic levels (10% of a rail), because a
  floating Z moves with the input's coupling (hd TE_B with A low: -0.05 V).

The load index of every Z table is a total capacitance, because OpenSTA adds a
three-state pin's own capacitance to its net: with the kit's hd library, OpenSTA gives
the net from ebufn_2 to inv_8 0.01959 to 0.02122 pF, inv_8's A pin (0.01684 to
0.01847 pF) plus Z (0.00275 pF). Every Z deck therefore places an external load of the
index less Z's capacitance, and an index below that capacitance is an error. The kit's
hd and hdll indices start at 0.0005 pF plus their own Z capacitance.

The data arc A to Z is measured as any combinational arc, with TE_B at its enabling
level. TE_B is left out of the arc's ``when``, because it holds that level in every
state.

Each TE_B point measures one enable and one disable in one transient, at each state of
A:

#. Z is held at the other rail through the closed switch and the rail source until
   20 ps before TE_B falls, and is then left free.
#. The enable delay runs from TE_B's input threshold to Z's output threshold, and the
   enable transition is Z's slew, as for any arc (``three_state_enable``, Liberty's
   cell_rise for Z to 1 and cell_fall for Z to 0).
#. Once Z has settled, the switch closes again with the rail source at Z's driven
   rail, and the source then moves 10% of the supply towards the other rail over
   50 ps. The driver now holds Z against the source, so it pushes a current into the
   source when it drives high and draws one when it drives low.
#. TE_B rises. The disable delay runs from its input threshold until that current
   falls to a tenth of its value just before the edge (``three_state_disable``,
   cell_rise for 0 to Z and cell_fall for 1 to Z, as OpenSTA reads them).

The disable is therefore the driver letting go, and Z's load plays no part, because a
source holds Z: the tables are flat in load (hd, 0 to Z, at most 0.3 ps across the
index at any input edge), as the kit's are. A slow disabling edge can let the driver
go before TE_B reaches its threshold, so a disable delay may be negative (hd, 1 to Z:
-34.5 ps at 1.5 ns). A disabled driver makes no edge, so the disable transitions are
written as zero with Liberty's ``scalar`` template, as the kit writes them, and
OpenSTA's ``report_dcalc`` gives the disable arcs a slew of zero. A point fails when Z
is held more than 1% of the supply off its held level, when the driven current flows
the wrong way, or when more than a hundredth of it still flows at the end of the
point.

We first measured the disable as Z moving 10% of the supply under a 100 kohm pull to
the other rail. That delay grew with load by R ln(1/0.9), about 10.5 ps a fF, and its
transition R C ln 4 reached 17.7 ns at hd's largest index. OpenSTA passed that slew on
to Z's loads. With the hd samples of ebufn_2 and inv_8, the worst path from TE_B ran
through the disable arc at 0.598 ns, with a 2.62 ns slew on Z and 0.328 ns in inv_8.
With the current method it runs through the enable arc at 0.210 ns, and ngspice gives
the same path 0.211 ns (threestate-3.1). The pull is now used only to read a floating
level and the floating leakage.

signoff's reference check leaves the disable tables out, so we compare them with the
kit's ourselves (``bin/etchar kiterror --type three_state_disable``, on the committed
samples against the kit's tt_025C_1v80 Liberty, at every entry of the kit's 7 by 7
grid). The median error is 30.7% in hd (cell_rise 29.8%, cell_fall 37.1%) and 28.1%
in hdll (26.9% and 42.2%), against 272% and 271% under the pull. Our disable is
shorter than the kit's at slow edges in both directions (hd 0 to Z at 1.5 ns: 61.2 ps
against the kit's 157.1 ps; 1 to Z: -34.5 ps against -103.7 ps), so the kit measured
the release of the driver some other way, which its Liberty does not state. This is
a finding, not a gate: signoff's kit median covers the other tables.

Two checks stand in for signoff, which does not simulate the disable arcs:

* threestate-1.5 and 2.5 compare four disable entries (0 to Z and 1 to Z, at the
  fastest and slowest input edge and between the last two, into the largest load)
  with a standalone deck that holds Z with a source of its own.
* threestate-1.6 and 2.6 compare the same entries with a second observable. With Z
  held and the gate of the output transistor on Z steady, that transistor's current
  follows its inner node (hd ``a_392_47`` and ``a_320_309``, hdll ``sndA`` and
  ``sndTEB``). A DC sweep of TE_B gives the inner node's level at a tenth of the
  driven current, and the transient gives the time the node crosses it. In standalone
  decks of both libraries at four of the kit's input edges (0.01, 0.053, 0.28 and
  1.5 ns) the two observables agreed within 1.3 ps.

The step of an enable and disable point is held to the step rule's least step of
1 ps. ``etchar steprule`` holds every enable state at three places within 0.1 ps of a
0.1 ps step.

Flops
-----

dfrtp_1 is written with an ``ff ("IQ", "IQ_N")`` group (``clocked_on : "CLK"``,
``next_state : "D"``, ``clear : "!RESET_B"``) and Q's function IQ. Every point of a flop
starts from the operating point with the clear asserted, so its state is known, and a
loading sequence sets Q before the edges that are measured: the clear released, or D
set and one clock pulse. Its edges are the grid's fastest, 0.25 ns apart at tt, and the
measured edges follow 0.5 ns of quiet time. hd's hold at the fastest edges read -20.16,
-21.54, -21.83 and -21.90 ps after 0.25, 0.35, 0.5 and 1 ns of quiet time. A level that
moves while the clear is held (D before a recovery or removal edge) is set in the
operating point instead: moved during the clear, an inner node of hd's master keeps its
charge for microseconds, and removal at 1.21 ns release edges read 446.6 ps, where the
flop still loads at 468.8 ps from the settled state (signoff's arcs check found this).

The arcs are these:

* CLK to Q ``rising_edge`` (``non_unate``), from a point with two clock edges that load
  D high and then low, on the delay grid with its refinement.
* RESET_B to Q ``clear`` (``positive_unate``, Q falling) at each of the four states of
  CLK and D. The default group takes the slowest of the four, and one group a CLK level
  (``when`` CLK or !CLK) the slower of its two D states.
* ``setup_rising`` and ``hold_rising`` of D (rise and fall tables),
  ``recovery_rising`` and ``removal_rising`` of RESET_B, over CLK's transition
  (``index_1``) and the constrained pin's (``index_2``).
* ``min_pulse_width`` of CLK (high and low) and of RESET_B (low), over the pin's own
  transition, the largest over the data levels (CLK) or clock levels (RESET_B).

Leakage is read at all twelve stored states (Q cleared under the clear, either level
otherwise), after a hold of 1 ms with Gear steps. Some inner nodes settle through
leakage alone: hd's cleared state with CLK and D high read 99, 21.2, 20.6 and 20.56 pW
after 50 ns, 10 us, 100 us and 1 ms (20.55 pW after 10 ms).

Constraint searches
~~~~~~~~~~~~~~~~~~~

Setup, hold and recovery are the offset between the threshold crossings of the
constrained and the clock edge at which the flop loads with a clock to output delay at
most 10% above its value with the data (or the release) far from the edge. Removal is
the offset at which Q stays within 10% of the supply of its cleared level from the
clock edge until both edges and Q have settled. A pulse width is the shortest pulse
after which the flop loads (CLK, delay within 10% of a long pulse's) or clears
(RESET_B). A full-swing pulse cannot be shorter than its own edges. Where the shortest
full-swing pulse already works, the table takes its width, as the kit's do (hd
CLK high at 1.5 ns edges: 2500 ps).

Each point reports whether Q loaded, and the delay only where it did, so a point that
does not load is an outcome and not a failed run. The search runs in one ``.control``
loop of ngspice (decks/search.sp):

* The bracket is the corner's grid: twice the largest transition of the kit's constraint
  index plus the largest clock to output delay at the search's load, either side of the
  clock edge (5.28 ns at hd tt). The far end is simulated first and gives the
  reference delay. A far end that fails or a near end that works is an error naming
  the point ("not bracketed"), except a pulse width limited by its edges as above.
* Then a false position search with the Illinois rule where both bracket ends have a
  delay (or, for removal, a level between the rails), and bisection elsewhere, until
  the bracket is 0.1 ps wide, in at most 30 steps after the ends (a seed of hdll's setup
  at ss_n40C_1v44, searched over its whole 23.5 ns bracket, crept along a flat part of
  the delay curve and had 0.72 ps left after 20). The value is the bracket's working
  end.
* A search without a guess (the seeds below) runs the near end second. A search whose
  table neighbours are known tries their interpolation after the far end and probes
  around it 4 ps, 16 ps and so on until the bound is bracketed; its near end runs only
  where every probe works, since a failing probe bounds the search from below.
* Points after the far end run with a maximum step of 10 ps until one lies within 5% of
  the reference delay (or of the supply, for removal), which runs again at the fine
  step, as does every later point. Running a guessed search at the fine step from its
  guess on cost more (hd dfrtp_1: 1,871 against 1,619 CPU seconds), since the coarse
  probes away from the bound are cheap. The fine step is three times the step rule: of
  six hd searches, five moved by under 0.04 ps from the rule's step, and recovery at
  1.5 ns edges by 0.35 ps. The own check's bisection runs at the rule itself.
  A removal decides on a level that jumps from rail to rail and is never near, so it
  runs at the fine step once its bracket is 20 ps wide (hd at 10 ps and 1.21 ns edges:
  446.6 ps with the coarse step throughout, 447.1 ps with the fine one). A RESET_B
  pulse runs at the fine step throughout.

Constraint tables
~~~~~~~~~~~~~~~~~

Each setup, hold, recovery and removal table has an index of its own, placed from its
own shape (lib/etchar/constraint.tcl):

* **First grid.** Transitions from the first to the last value of the kit's index,
  spaced evenly in their logarithm with neighbours at most three times apart: 10, 27.2,
  74.2, 202, 551 and 1500 ps at tt_025C_1v80, and seven transitions up to 5 ns at
  ss_n40C_1v28. The tables bend at fast edges, where the first grid must be dense enough
  for its second differences to be trusted (a review run at hd ss_n40C_1v28 found the
  shape between about 10 and 700 ps of edge). A grid even in the square root of the
  transition leaves one interval from 10 to 277 ps at ss_n40C_1v28. A larger first grid
  only costs, because every one of its points stays in the table and is tested. Its ends
  and middle on each axis are searched without a guess, and the rest are guessed from
  them.
* **Placement.** Each grid line's second differences give each interval's bilinear
  error h^2 f''/8, with f'' the mean of the second differences at the interval's two
  ends (the one that exists at an end interval). An axis takes the largest magnitude
  over the other axis's lines. An interval whose estimate E exceeds 0.8 ps is split
  evenly into ceil(sqrt(E / 0.8 ps)) parts, in one round. Where that would give an axis
  more than 16 transitions, the parts go one at a time to the interval whose estimate
  is then largest, and the tests decide. A table that would then still estimate more
  than 1.6 ps on an axis would miss its tests there, and the cell fails before its
  placed points are searched, naming every such table with the transitions it needs.
* **Acceptance.** The table is tested at every cell's middle and at the middle of every
  grid line's interval (decks/middle.sp): the far end for the reference delay (not for
  removal), then the table's value there plus 1.6 ps, which must work, and less 1.6 ps,
  which must not, at the search's fine step. A grid line's test is needed because a bend
  along one axis whose sign changes along the other leaves the cell's middle on the
  table while a grid line is off (a review run found hd's setup of rising data at
  ss_n40C_1v28 2.9 ps off at 160 ps clock edges and 0.03 ps off at that cell's middle).
  A line's miss splits its own interval. A middle's miss splits the axis whose signed
  estimate there has the miss's sign, the larger where both have it, and both where
  neither has it or the two are equal. Splitting both wherever both had the sign took
  hdll's recovery at tt past 16 clock transitions, where the release axis alone (0.74
  against 0.48 ps) explained the miss.
* **Limits.** At most three rounds of splits and 16 transitions an axis. A table that
  still misses fails the cell, which then stays out of that corner's library. The
  message names every such table with its first missed test, the table's value there,
  what the flop did and how many of its tests hold.

At tt the tables take 9 to 16 transitions an axis in both libraries. At the slowest
corners (hd ss_n40C_1v28, hdll ss_n40C_1v44) they need up to 26, and at hd
ff_n40C_1v95 the setup of falling data climbs from 82 to 214 ps between 1.23 and 1.5 ns
clock edges, so dfrtp_1 stays out of those libraries (doc/performance.rst, Constraint
tables placed from their shape).

A test's id names the value it tests, because a grid line added at a cell's middle puts
its own test where the cell's was, against another value. The far end is each test's
own: a reference shared along a row of the grid, taken at a fast constrained edge,
moved hd's recovery at 22 ps clock and 1.38 ns release edges by 2.5 ps, because the
reference itself moves with the release edge (167.22 ps after a 10 ps release, 167.02
ps after a 1.38 ns one, the same at a 0.1 ps step).

Pulse widths keep one index a group, because the table takes the larger of two data
(or clock) levels: ten transitions spaced evenly in their square root, seeded by a search
at each of the kit's, and each interval's middle searched. A pulse width table that
changes within an interval from a width of its own to the edge-limited width is split
where the two meet, so that both parts are smooth, and in its middle, since the table
that misses may be the group's other one. At most five rounds and 24 points (hd's CLK
high pulse at tt takes 17, most of them about its kink).

The own check, ``etchar constraints``, compares every constraint table at four points
off the grid (one in the last interval of both axes) with plain bisection in its own
deck (decks/bisect.sp): both ends simulated and their bracket checked, then halving to
0.1 ps, at the step rule itself. The bound is the specification's 2 ps, and the check
fails on a miss, a point that is not bracketed, or a result that is missing or not a
number. It also runs CLK's high pulse at the fastest edge 2 ps longer (which must work
at both data levels) and 2 ps shorter (which must fail at one), each judged against the
delay after a long pulse at the same edge, which runs first. make check runs it on the
CI sample and make release on every flop.

Grid
----

The grid starts from the kit's index vectors of the cell at that corner. Every grid
cell's centre is simulated as well, and where the table's interpolation there (the
mean of the four corners) misses the simulation by more than 0.8 of the arc bound (4%
or 1.6 ps, whichever is larger), the cell's intervals are split:

* An interval whose centre misses by r times the target is cut into ceil(sqrt(1.25 r))
  equal parts, at least two, because the bilinear error falls with the square of the
  interval.
* The split goes along the axis that explains the miss: each axis's bilinear error at
  the cell, h^2 f''/8 from the grid's own second differences over the cell's two
  bounding grid lines, is taken against the target, and an axis at least twice the
  other's is split alone. Otherwise both are.

This repeats for at most three rounds and up to 24 entries an index; a cell that still
misses fails. Halving both axes of every missed cell grew hd inv_8 at ss_100C_1v40,
whose kit index runs from 10 ps to 10 ns and from 0.5 fF to 3.26 pF, past 16
transitions, and it holds the target on 20 transitions and 18 loads. A default group of more than one state is held to the same bound,
against the slowest delay and the largest transition of its own states' centre points.
A default group of one state is that state's table, which is tested already. hd
xor2_1 at tt took 9 by 13 entries, against 11 by 15 when its one default group of
both states was tested too, because the slower of two states bends where they cross.
Split along the axis that explains each miss, it takes 9 by 10 (inv_8 12 by 13 where
it took 13 by 15) at 5c8d20a.
The enable and disable tables of a three-state output are held to it state by state.

Pool and cache
--------------

A circuit is one cell of one variant at one corner: the frame deck holds the models,
the netlist, the supplies, the input sources and the output loads, and no analysis.
Every point of a circuit (truth table and leakage, pin capacitance, delay) is a short
list of ngspice commands that sets the sources and loads with ``alter``, runs one
analysis, measures, prints its results and ends with ``destroy all``.

All points go through one pool of ``ETCHAR_JOBS`` workers (default 2). A worker owns a
run folder and drives one ngspice process at a time, with one thread. It runs ngspice
in pipe mode (``ngspice -p``), sources the frame deck once, and then sends the points
one at a time, each followed by ``echo etchar-done N``; the next point is sent only
after that marker has been read. Output is read through ``fileevent`` as it comes, so a
full pipe never stalls ngspice. The session stays open for the circuit's later
refinement rounds and is ended with ``quit`` after its last round, so the models (about
10 s of CPU here) are loaded at most once a worker and circuit. A free worker keeps to
a circuit it already has open. Otherwise it opens the circuit with the most points
waiting that no worker serves, and joins a circuit that another worker serves only
while at least 40 of its points wait, because a model load costs about as much as 30
delay points.

Each point saves only the nodes it measures (``delete all`` and ``save``), because a
session that keeps every node of every plot grows by megabytes a point. ngspice asks on
stdin whether to run a netlist with parameter errors anyway. The session unsets
``interactive`` first, so ngspice exits instead of waiting for an answer.

A point fails when it leaves a measurement out, when its output holds an ngspice error
line, or when ngspice ends before its marker. The circuit then gets no Liberty, nothing
is cached from that point on, and the message names the circuit, the point, the frame
deck and the log and quotes the first error line. There is no time-out, because
ngspice's own iteration limits end a transient that does not converge.

Results are cached a point at a time. A point's key is the SHA-256 of its own command
text and of the circuit's key, which covers the frame deck, the digests of every file
the deck reads (the model files of its section, found through their ``.include`` and
``.lib`` lines, and the cell netlist), the ngspice init and the ngspice version line.
Keys therefore do not depend on ``ETCHAR_JOBS`` or on how points were shared among
workers. The build folder and the project folder are taken out of paths, so a copy of
the project, or a build folder elsewhere, finds the same entries. Files are digested
once a run and point texts once a round, with ``sha256sum``. An entry holds its key,
the SHA-256 of its result lines and the lines, and is written through a temporary file
made by ``file tempfile`` and renamed. Point texts are hashed from temporary files made
the same way, because invocations on several machines or containers that share a cache
may share a process id too. An entry whose lines fail their digest (a file cut short, a changed byte)
or do not parse is removed and its point run again. Two points with the same key in one
run simulate once. Where a cell fails on a point whose result came from the cache, the
message names the entry.

``etchar char`` writes everything under one build folder (``build/`` of the project,
or ``--build``): netlists, run folders, cell files and, unless ``ETCHAR_CACHE`` names
another, the cache. Each invocation owns its run folder,
``run/VARIANT.CORNER.HOST.PID``, with one folder a worker inside it, so two invocations
of one cell never share a deck or a log. The folder is made when the first ngspice
session opens, and a line on stderr names it. It is removed when the invocation
succeeds and kept when it fails, because the error names the deck and log inside it.
The next invocation of the same variant and corner on that host that succeeds removes
the kept folders whose process has ended. Each ngspice session runs under ``setpriv
--pdeathsig KILL``, so it ends with etchar however etchar ends (an interrupt leaves no
session finishing its point). Netlists, cell files and contamination reports are
written through a temporary file and renamed. Every setting (``ETCHAR_JOBS``,
``ETCHAR_CACHE``, ``--build``, ``PDK_ROOT``) and tool is checked, and the named cells'
earlier files are deleted, before anything else can fail, so a cell that fails leaves
no Liberty that ``etchar merge`` would take. ``etchar char`` names on stdout the files
it wrote, also when other cells fail, and ``make release`` merges only those.

As a round runs ``etchar char`` prints a line on stderr at every tenth of a circuit's
points, with the cell, variant, corner, round, the points done of the round's total
and how many came from the cache. Once the pool has been asked for points it prints,
at the end, the sessions opened, the transients run, the ngspice CPU time, the share
of it spent loading circuits and the largest resident size of a session. An error in
the variant, the corner or PDK_ROOT stops it before then, with no figures and no run
folder.

Rules for parts not built yet
-----------------------------

These parts stand in signoff/pending until built, and must be built to these rules.

* V/T model: each entry is fitted as
  d = a + c (T - T0) + b V / (V - Vt)^alpha (1 + k (T - T0)), linear in a, c, b and
  b k for each (alpha, Vt), so that temperature inversion can change sign with supply
  within one class. It is shown first on ss over its whole supply span.
* A class that misses the V/T playback takes its whole cell out of that model-written
  library, and hd_vt and hdll_vt judge the very file that is delivered. The class and
  its error are listed.
* The timed designs include one that crosses from hd to hdll cells and back at slow
  transitions, read with both libraries in OpenSTA and compared with ngspice, because
  the two libraries' slew derates differ (1.0 and 0.75).
