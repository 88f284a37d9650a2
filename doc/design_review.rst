..
   ==============================================================
   design_review.rst    Plan review findings and covering tests
   ==============================================================

=========================
crest-tile design review
=========================


1  Review of the plan
=====================

The architecture of crest-tile was reviewed before any design work began.
The review took as input only the requirements and the plan, with the two
reference papers that the requirements name. Concrete cases were worked
through the plan step by step (ordinary operation, limits and mode changes,
and the budgets), and a fault was reported only when a failing case could
be shown. The plan was then fixed. The findings on revision 1 are given in
full in the design review of revision 1, section 1, and their fixes are
part of the architecture, revision 2.


2  Findings on revision 1
=========================

Eleven findings remained after merging those reported more than once, and
all of them were accepted. The table below lists them, most severe first,
with the test or run that covers each as asked for in the design review of
revision 1, section 2. The net-name test of R11 exists as a unit test of
the generator, the stage timing of R5 is printed for every stage, and the
inject bench covers R2. The last column says what each other test still
waits for.

.. list-table::
   :header-rows: 1
   :widths: 14 26 7 25 16 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists yet
   * - R1 Nine-row pixels short VDD to VSS
     - A pixel of nine alternating rows has VSS at its bottom and VDD at its
       top, so a plain 4 by 4 array puts the VSS rail of the next pixel on a
       VDD rail at three boundaries per column. The NWell of row 8 also
       covers the substrate tap of the next pixel.
     - high
     - Every other pixel row is mirrored (MX), and the column head and foot
       are turned to match the rail of the edge they meet.
     - tiling test, macro LVS
     - no, needs the macro tiler
   * - R2 Floating h nodes fail a healthy latch
     - With D = 0 nothing drives h2, so a strike leaves it at its new level
       and a check over all storage nodes scores a miss. With six such
       nodes at most 30 to 34% of the triples could pass.
     - high
     - Recovery is judged on n1 to n11, qs and the pin Q within 10% of VDD.
       The leftover level of a struck h node is printed.
     - inject bench singles on h nodes, printed leftover levels
     - yes. The paper and inject benches judge n1 to n11, qs and Q and
       print the leftover level of a struck h node (``crest inject``,
       doc/hardening.rst, section 2)
   * - R3 Second plant lowers the transparent current
     - The clocked element of module one is already off while the latch is
       transparent, so deleting it forms no loop and only removes junction
       capacitance. The current falls, the upper bound still passes and the
       fault goes uncaught.
     - high
     - The plant removes the clocked element and joins its path, so module
       one closes its loop while transparent. The bound is set between the
       healthy and planted figures at both corners before it is locked.
     - fault module1_clocked_element_removed, transparent bench
     - in part. The patch and the transparent bench exist, and the plant
       raises the current 2.2 times (typical) and 2.8 times (slow)
       (doc/hardening.rst, section 7). Not yet: the row and its bound are
       not in the specification, so the fault is not run
   * - R4 n3 cannot be struck
     - With every storage node NMOS-only, n3 at 0 (D = 0) has no PMOS
       diffusion and the polarity rule skips it, although the paper flips
       it from 0 to 1. The triple n2, n3, n4 shrinks to a pair that the MN1
       plant need not fail, and an unlabelled n3 stops the bench under a
       layout fault.
     - high
     - Only the nodes that the paper isolates are NMOS-only, and every
       storage net is labelled. The derived polarity list is compared with
       the paper's lists of struck nodes, and the plant is run once before
       its row gates.
     - polarity test, fault n3_pulldown_min, paper bench
     - in part. The polarity test (make strike-check) runs on the
       two-rail schematic, the paper bench on the extracted cell, and the
       inject bench strikes n3 wherever the rule allows. The MN1 plant is
       built, but its fault check waits while paper_n2n3n4 is 0 on the
       healthy cell too.
   * - R5 Injection study does not fit the CI budget
     - The full study came to 6,300 to 8,000 runs of about 2.4 s, which is
       32 to 40 minutes on 8 cores. Characterisation (about 2 CPU hours),
       the sign-off benches and the fault plants were not yet counted.
     - high
     - Runs start from the stored state, one ngspice process runs a chunk
       of cases, and bisection is bracketed to at most eight runs. The
       study is split into three benches, and the budget is kept in CPU
       minutes for a 2-core machine, with the full set run outside CI as a
       score.
     - CPU time printed by every CI stage, CI wall time
     - yes. scripts/stage.sh times every make step of the tests, and
       ``crest budget`` prints the strike benches' CPU time after sign-off.
       Runs restart from quiet runs, and ``make study-full`` runs the full
       set outside CI
   * - R6 Density deck and drop-in DRC cannot both pass
     - With the density check enabled, TM1.c and TM2.c require 25% global
       density, and the macro has nothing above Metal5. Fill there would
       lie under or within 3 um of the platform's TopMetal1 stripes, which
       cross any macro wider than 37.8 um.
     - high
     - The signed-off macro has no fill above Metal5. ``make density``
       checks a filled copy and prints every rule, with TopMetal1 and
       TopMetal2 reported as left to the chip's fill.
     - ``make density`` report, drop-in DRC
     - no, needs the macro GDS and the drop-in flow
   * - R7 Platform grid does not reach the macro supply
     - The platform joins only Metal1 to TopMetal1 and TopMetal1 to
       TopMetal2, and the macro OBS stops the followpins. Vertical Metal5
       stripes run beside the vertical TopMetal1 stripes, so a via to the
       macro supply appears only by chance of placement.
     - medium
     - Horizontal Metal5 straps run over rails of their own net, so that
       every TopMetal1 stripe crosses both nets. A shipped PDN fragment adds
       a macro grid and a Metal5 to TopMetal1 connection.
     - drop-in LVS
     - no, needs the drop-in flow
   * - R8 No Liberty view for the hard macro
     - Yosys either stops on the undefined crt_* cells or synthesises the
       macro body. A bare blackbox shows 0 fF on MODE, which drives about
       256 cell pins (about 1.2 pF at the slow corner).
     - medium
     - A macro Liberty at the typical and slow corners and a blackbox stub
       are shipped. The column control lines are buffered by crt_buf_x4 in
       each column foot.
     - macro Liberty test, drop-in test
     - no, needs the macro Liberty
   * - R9 A hit held across the read-out clocks bit 0
     - A HIT that rises before SHUT falls and stays high through the
       read-out keeps GHIT high. When MODE falls, the clock of bit 0 goes
       from SCK = 0 to GHIT = 1 and the cleared counter steps.
     - medium
     - crt_shut_x1 takes MODE, and while MODE is high it holds GHIT low and
       clears its latch.
     - Icarus pulse-count case with HIT held across a mode change, pixel
       bench script
     - no, needs the macro Verilog and crt_shut_x1
   * - R10 No extracted pixel for the pixel bench
     - Sign-off extracts only listed cells, so the bench could run only the
       flat macro of about 19,000 transistors, which takes hours.
     - medium
     - crt_pixel is a cell of the macro sign-off configuration with a
       schematic of its own. The bench runs three hits and one read-out at
       a 20 ps maximum step.
     - pixel bench
     - no, needs the extracted crt_pixel
   * - R11 Storage node q and pin Q are one net
     - SPICE ignores case and sign-off keeps the schematic names, so the
       storage node q and the pin Q merged. The output inverter pair then
       acted as a keeper on the storage node and the pin load reached the
       loop.
     - low
     - The storage node is named qs, and the generator rejects two net
       names of a cell that differ only in case.
     - net-name test
     - yes, generator unit test


3  Second review
================

Three cases were raised against the architecture, revision 2, after the
first design work, from a reading of the plan and the specification.
Revision 3 holds their fixes. The cases are listed in the table below, each
with the sections of revision 2 that it concerns. The last column says what
of the covering test or run is in this repository at commit 164d98e.

.. list-table::
   :header-rows: 1
   :widths: 14 26 7 25 16 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists yet
   * - S1 A recovered strike clocks the next counter bit (section 4.1)
     - In the ripple counter bit 1 was clocked by Q of bit 0. A strike on
       the output latch of bit 0 that the latch recovers from still drives
       Q 0-1-0 for some hundred picoseconds, bit 1 toggles, and the pixel
       reads 11111110 after no hit. Strikes on GHIT, on the multiplexer
       output or on a clock buffer of a latch do the same, while every
       injection row passes.
     - high
     - The counter is synchronous, and its clocks run on two rails from the
       shutter gate to every latch. A latch is written only while both
       rails agree, so crt_tnul_x1 takes GATE1 and GATE2. A count bench on
       extracted stages strikes data, clock and driver nodes and requires
       the count to stay unchanged.
     - count bench (count_upsets_long, count_upsets_short), reconstruction
       test of the two-rail crt_tnul_x1
     - in part. The schematic of crt_tnul_x1 has GATE1 and GATE2, and the
       reconstruction test (crates/upset/tests/reconstruction.rs) holds the
       device tables of doc/tnul_reconstruction.rst to it. Not yet: the count bench is
       not written and crt_tcnt_x1 is not drawn.
   * - S2 The injection cases do not hold the latch as the counter does
       (section 6.3)
     - In count mode an opaque latch has D at the complement of its stored
       value, but the cases started from an operating point with D equal
       to it. The off transmission gate then helped to restore a struck
       qs, and the stacked-NMOS nodes stood above the level they have in
       the counter.
     - high
     - Every case writes the value with a gate pulse, drives D to the
       complement and strikes 2 ns after the gates close. Recovery is
       judged against the levels just before the strike.
     - paper bench and inject bench, every case
     - yes. The paper bench and the inject bench (``crest paper``,
       ``crest inject``) write with a pulse of both gates and hold D at the
       complement, from the written and the held start
   * - S3 The macro Liberty has no constraint arcs (sections 4.4 and 5)
     - A MODE edge 1 ns after the rising SCK edge passes static timing
       analysis at the macro's pins and corrupts the read-out, because the
       macro Liberty holds no constraint arc.
     - medium
     - The macro Liberty carries min_pulse_width on HIT and SCK,
       setup_rising and hold_falling of MODE against SCK, and setup and
       hold of SIN. The drop-in test reports them.
     - macro Liberty test, timing report of the drop-in test
     - not yet. The macro Liberty is not written, because crt_hitcnt_4x4
       is not started, and the drop-in flow is not built.


4  Review of revision 3
=======================

Revision 3 went through one review that took the requirements, the plan,
the earlier findings and the two papers as input and looked for faults
between the parts across the whole design. Five faults were reported with
failing cases and all five were accepted. Revision 4 holds the fixes. They
are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 7 25 16 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists yet
   * - T1 One strike can still move both rails (sections 4.5 and 5)
     - Both shutter gates of a pixel sat in one row a few micrometres
       apart, so one particle that reached both latches flipped both while
       HIT was high and added a count. SHUT and EN were also one net per
       column, so a strike on the SHUT buffer just before a HIT edge with
       the shutter closed opened both rails in four pixels.
     - high
     - SHUT and EN are buffered per rail. The rail-1 and rail-2 diffusions
       of a latch, and the two members of every rail pair, are at least
       3 um apart. The spacing script reports these distances, and rail
       pairs are struck together in the count bench as a score.
     - spacing report of the rail separations, rail-pair strikes of the
       count bench (score)
     - in part. crt_tnul_x1 is drawn with its rail-1 phases at the left end
       and its rail-2 phases at the right end, and the unit test
       tnul_is_drawn_as_specified (crates/cells/src/lib.rs) requires the
       Activ of nck1 and clk1 to lie at least 3 um from that of nck2 and
       clk2, and scripts/node_spacing.py measures 61.485 um between them
       from the GDS (doc/hardening.rst, section 6). Not yet: the count bench
       is not written, and crt_buf_x4, crt_shut_x1 and crt_ldmx_x1 are not
       started.
   * - T2 The carry ripple outlasts the 1 ns exclusion (sections 4.1 and
       4.5)
     - Seven CO gates take about 1.0 to 1.15 ns at the slow corner. At the
       count 127, a strike on the output of bit 0 1.5 ns before a HIT edge
       left the carry of bit 7 low at the edge, and the pixel read 0
       instead of 128. A two-bit count bench cannot see the chain.
     - high
     - The window is stated as 2 ns before to 1 ns after each rising edge.
       The count bench measures the real window by bisection on a full
       8-bit counter at the counts 127 and 126.
     - count bench window runs (count_window_long, count_window_short, at
       most 2 ns)
     - not yet. The rows are locked and stand in signoff/pending. The count
       bench is not written and crt_tcnt_x1 is not drawn.
   * - T3 The budget is low and the count bench cannot run as one deck
       (sections 6.6 and 9)
     - With the plan's own scaling the count bench needs about 117 CPU
       minutes, the constraints of crt_tcnt_x1 about 84 and the macro stage
       about 30. A plain deck would run the count bench in one thread for
       about an hour.
     - high
     - The inject and count benches are command benches that hand their
       cases to the crest runner on every core, and cases restart from
       saved node voltages. The budget is stated for the 8-core machine,
       and the 2-core claim is dropped. U4 restates it.
     - CPU time printed by every CI stage, CI wall time
     - in part. scripts/stage.sh prints the CPU and wall time of the make
       stages it wraps. ``crest paper`` and ``crest inject`` are command
       benches on the worker pool of crates/spice, and the inject bench's
       cases restart from the node voltages of a quiet run, held to their
       full runs by crates/upset/tests/restart.rs. Not yet: the count bench
       is not written.
   * - T4 The counter stage's Liberty captures on the wrong rail edge
       (sections 3 and 3.4)
     - The master closes when the first rail rises, but clocked_on
       "CLK1&CLK2" captures when the second one does. With CI rising
       between the edges of the two rails, the transistors keep Q and the
       model toggles it.
     - medium
     - clocked_on "CLK1|CLK2" with clocked_on_also "CLK1&CLK2", and a
       Verilog model with the same two steps. An Icarus case changes the
       data between the edges of the two rails, and a project test checks
       the setup and hold of the extracted stage, because signoff does not
       simulate the constraints of such a cell.
     - counter stage test (Icarus), stage constraint test
     - not yet. crt_tcnt_x1 is not started.
   * - T5 The one-rail rule is tested for 20 ns, but one rail can stay high
       alone for a whole HIT pulse (sections 3.2 and 4.2)
     - A shutter edge that races HIT, a strike on one shutter latch or a
       strike on one MODE buffer leaves one rail high for the rest of the
       pulse. A node held only by its charge drifts by about 1 V per
       microsecond at 125 C.
     - medium
     - The rule is static. A DC operating point with either gate high alone
       and D at the complement, and the 20 ns release case, are checked by
       the rails bench at both corners.
     - rails bench (one_rail)
     - yes. The rails bench (crest rails, benches/rails.sp) runs the DC
       point after a 0.1 s hold and the 20 ns release case for either gate
       and both stored values, and signoff runs it as the bench rails. Its
       row one_rail is not met on the extracted cell and stands in
       signoff/pending with its figures.


5  First simulations of the latch
=================================

The reconstructed crt_tnul_x1 was simulated on its schematic, and three
findings changed the plan. Revision 5 of the architecture holds their
fixes. They are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 7 25 16 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists yet
   * - F1 Two paper triples recover after the check at the slow corner
       (sections 3.2 and 6.3)
     - With the first sizing, n2, n3, n4 struck with the long pulse left
       module two flipped at the 3 ns check (n8 came back 3.57 ns after the
       strike). n6, n8, qs struck with the short pulse left Q wrong until
       1.24 ns after the strike, past the 1 ns check. Both recovered at
       the typical corner.
     - high
     - The latch is sized by a bounded, logged search at both corners, with
       the spec charges restated from the flip charges of each point. A
       point is accepted only when both triples recover at both corners
       from both starts.
     - paper bench (paper_n2n3n4, paper_n6n8q) at both corners and from
       both starts, the search log cited by the reconstruction document
     - in part. The paper bench runs both triples with both shapes from
       both starts at both corners. On the extracted cell both rows read 0
       at both corners (``crest strike paper`` at commit a35bda9, listed in
       doc/tnul_reconstruction.rst, section 12), and signoff/pending holds
       them with reasons. Not yet: the sizing search and its log are to be
       built in the issue "crt_tnul_x1 sized for both corners by a logged
       search".
   * - F2 A latch that has held its value fails every case on the level
       rule (section 6.3)
     - From the DC point of the holding latch a stacked node stands at
       0.96 V (typical) and 0.84 V (slow), against 0.75 V and 0.65 V 2 ns
       after a write. A struck stacked node comes back to the lower level
       within nanoseconds, so all eight paper cases from that start failed
       the 10% rule, although seven kept their value.
     - high
     - A held start beside the written one, judged against the range
       between the written level of each node and its level before the
       strike.
     - paper bench and inject bench from the held start, recovery judge
       test
     - in part. The paper bench runs every case from the written and the
       held start, and the judge tests held_above_written_spans_the_band
       and held_below_written_spans_the_band (crates/upset/src/cases.rs)
       cover the held level above and below the written one. On the
       extracted cell the stacked nodes of D = 0 stand at 0.962 V
       (typical) and 0.844 V (slow) at the held point. The inject bench runs
       every case from both starts as well.
   * - F3 A sampled strike source can lose charge to the solver's steps
       (section 6.1)
     - A current source sampled at fixed points delivered 6.9 fC into a
       resistor in the project's test, but 7.24 fC into a capacitor with a
       10 ps maximum step, because ngspice stepped over its corners.
     - medium
     - A source whose charge is exact by construction, tested in a
       capacitor with the benches' options and with a 1 ps maximum step.
     - injection shape test
     - yes. The source of crates/upset/src/strike.rs is a 1 V step through
       two lags whose second capacitor current is copied into the node at
       the gain Q / 1 pC. The test sources_deliver_their_charge_into_a_capacitor
       (crates/upset/tests/strike_shape.rs, ``make strike-check``) delivers
       6.9 fC and 84 fC of both shapes and both polarities into 1 pF with
       the benches' options and with 10 ps and 1 ps maximum steps, and
       requires each within 1%. The unit test
       charge_check_holds_at_one_percent_and_fails_just_past_it covers the
       comparison.


6  Review of revision 5
=======================

Revision 5 went through one review that took the requirements, the plan,
the earlier findings, the locked limits and the latch's paper as input.
Five faults were reported with failing cases and all five were accepted.
The fixes are in revision 5 as committed. They are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 7 25 16 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists yet
   * - U1 Nothing covers the slave latch closing on the falling edge
       (sections 4.5 and 6.6)
     - A long strike on the master's qs about 0.3 ns before the first rail
       falls leaves the master's Q wrong for some hundred picoseconds while
       the slave is transparent. The slave closes holding the wrong bit in
       all three modules, and nothing is left to recover. The window was
       defined around rising edges only.
     - high
     - A second window before the first falling rail, measured by the count
       bench with strikes on the master's qs and Q and on the slave's D
       inverter. The rows count_window_fall_long and
       count_window_fall_short are locked at 2 ns.
     - count bench falling-edge window runs
     - not yet. The two rows are locked and stand in signoff/pending. The
       count bench is to be built in the issue "Count bench: single strikes
       on extracted counter stages, and the windows before the rising and
       the falling edge", after crt_tcnt_x1.
   * - U2 The written level can come from a write that did not toggle
       (section 6.3)
     - A run that opened at an operating point already holding the value
       left the stacked nodes at their DC level after the write, and a
       struck node then missed a healthy latch by about 0.2 V.
     - high
     - Every written run starts transparent at the complement, and a run in
       which a storage node did not cross VDD/2 during the write fails.
     - written runs of the paper and inject benches, recovery judge test of
       a write that did not toggle
     - in part. The paper bench starts transparent at the complement and
       measures every storage node before the write opens. A case whose
       write did not toggle is never recovered, and a flip trial after such
       a write is an error (tests a_write_that_did_not_toggle_is_never_recovered
       and a_flip_trial_after_a_write_that_did_not_toggle_fails,
       crates/upset/src/cases.rs). Not yet: the inject bench is to be built
       in the issue "Hardening study of crt_tnul_x1".
   * - U3 A held point in the wrong state makes every held case pass
       (section 6.3)
     - With the held point converged to the other stored value, the range
       between the written and held levels spans both rails, and every
       strike scores as recovered. A sizing search could exploit this.
     - high
     - Every held run checks that n1 to n11, qs and Q stand on their stored
       side at the held point and fails otherwise. Every judged node must
       also end on its stored side. The judge has tests just past each side
       of the band, with the held level above and below the written one,
       and with a held point in the wrong state.
     - recovery judge tests, held runs of the paper and inject benches
     - in part. Every held run of the paper bench checks the held point,
       and the judge tests of crates/upset/src/cases.rs cover a level just
       past each side of the band, the held level above and below the
       written one, a node on the wrong side inside the band and a held
       point in the wrong state. Not yet: the inject bench is to be built
       in the issue "Hardening study of crt_tnul_x1".
   * - U4 The count bench's mid-phase strikes fall inside the window, and
       its stage is over budget (sections 6.6 and 9)
     - A 6 ns case fits one cycle only with a clock of about 4.8 ns, which
       puts the strike in the middle of the low phase 1.2 ns before a
       rising edge.
     - medium
     - Clock phases of 5 ns, and restarted cases that end once every node
       is within 5 mV of the unstruck run. Window runs are counted at
       3.5 ns, and the stage is restated at 120 CPU minutes (379 in all,
       about 53 minutes on 8 cores).
     - count bench, count judge test, CPU time printed by every CI stage
     - not yet. The count bench and its judge are to be built in the issue
       "Count bench: single strikes on extracted counter stages, and the
       windows before the rising and the falling edge". scripts/stage.sh
       prints the CPU time of the make stages it wraps.
   * - U5 The sizing search never checks the rows that CI gates (section
       3.2)
     - A point chosen on the paper triples and section IV alone, sized to
       the edge of n2, n3, n4, could miss same-module triples such as n6,
       n7, n8 and push triples_long below 90%, or break the one-rail rule.
     - medium
     - The best few points are run on every lone-latch row that CI gates,
       and the chosen point is the one with the fewest enumerated misses
       that meets them.
     - search log, inject bench rows, rails bench
     - not yet. The sizing search is to be built in the issue "crt_tnul_x1
       sized for both corners by a logged search", and the inject bench in
       the issue "Hardening study of crt_tnul_x1". The rails bench exists.


7  First drawing of the latch
============================

The two-rail crt_tnul_x1 was drawn on the device grid and extracted, and
six findings followed from its figures (architecture, revision 6). The
three that concern its drawing, and later faults of the Liberty and a model, are
listed below with the tests and runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 14 26 7 25 16 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists yet
   * - L1 The power grid shorts the latch's outer tracks (section 3.1)
     - The via stacks that the platform drops on the rails under every
       TopMetal1 stripe reach 0.145 um from the rail line on Metal2 and
       0.10 um on Metal3. The latch ran inner nets on Metal2 inside that
       reach, and VDD met gates and diffusions of the routed block's four
       latches.
     - high
     - Metal2 stays between y = 0.355 and 3.425 um and Metal3 between 0.31
       and 3.47 um in every cell.
     - rail-band test of crates/cells/src/bands.rs, routed block's LVS
     - in part. The test exists and passes on crt_ce2_x1 and crt_rdz_x2.
       crt_tnul_x1 fails it with 279 Metal2 and 16 Metal3 shapes outside
       the bands, a miss that the test reads from signoff/pending. The
       bands hold 8 tracks of each layer at its least pitch, while 14
       nets cross the busiest cut of the latch, and no drawing of it has
       yet routed on them (section 8).
   * - L2 The cell is twice as wide as its devices need (section 3.2)
     - 72.48 um, of which 42.88 um are device rules, 2.27 um gate pads,
       11.46 um via pitch, 14.10 um empty columns, 1.45 um pin tracks and
       0.34 um rounding.
     - high
     - Columns ordered for shared diffusion and short nets, no empty
       column, the via pitch only between columns that both carry a via,
       and a limit of 104 sites.
     - width table of ``crest build``, the 104-site limit
     - in part. ``crest build`` prints the width of a grid cell by cause.
       The limit is not met, because an ordering of 47.5 um of columns
       found no routing on the tracks that L1 leaves (section 8).
   * - L3 Long wires slow the clock phases and couple them into storage
       nodes (section 3.2)
     - n9 has 8.85 of its 20.5 fF coupled to nck1 and n6 3.19 of its
       11.4 fF to clk1, and the falling gates lift n9 to 0.42 V.
     - high
     - Storage nets never beside phase nets, a coupling report with a 15%
       bound, phase drivers sized for the extracted load, and a hold time
       below 0.2 ns.
     - coupling report (``make coupling``) and its tests, hold in the
       Liberty
     - in part. The report and its tests exist. On the drawing of 151
       sites twelve storage nodes lie above 15% (n9 at 48.3%), each a
       pending row. The routing rule waits for a drawing that keeps the
       bands. The drivers and the hold time belong to the issue
       "crt_tnul_x1 buffered, and written at both corners on the extracted
       cell".
   * - C1 Setups shorter than the settled latch needs (section 3.4)
     - Typical, D falling against GATE1: table -43 ps, clean capture
       near 115 ps.
     - high
     - Settled start for setup and hold, least pulse widths written.
     - capture bench, row setup_at_table
     - yes
   * - C2 The C-element model moves Y on a swap (section 3.4)
     - A and B swap at one instant: cell holds Y, model moves it.
     - high
     - State moves after the inputs agree for the cell's delay.
     - swap bench, block testbench
     - yes
   * - C3 A table point short by its deck's time step (section 3.4)
     - Slow enable of crt_rdz_x2, slowest OE slew: 24.86 ps against 27.28 ps
       at a fixed 1 ps step.
     - low
     - Steps bounded by the output's own edge.
     - char-check
     - yes
   * - C4 The slow Liberty taken to bound the latch at 25 °C (section 3.4)
     - D rising is not stored at the file's setups at 25 °C.
     - medium
     - README and datasheet say so.
     - none
     - in part. No setup is characterised there.


8  Routing room of the latch
============================

The bands of L1 leave 8 tracks of Metal2 and 8 of Metal3 at their least
pitch (0.41 um), against 9 of each on the drawing of 151 sites, whose
outer tracks lie over the rails. The latch has six nets that run through
all three modules (clk1, nck1, clk2, nck2, D and dn) and two that run from
module three back to module one (n9 and n10). With the nets of the module
under it, the busiest cut of the cell is crossed by 14 nets, a count that
``crest build`` prints and that does not fall as the cell narrows. The
vias of the contacts and the gate pads take a further share of the tracks
near every terminal.

No ordering of the columns has yet been routed on the 8 tracks, neither
one packed to 47.5 um nor one widened to 65 um, and the columns of the
drawing of 151 sites do not route on them either. A single-row latch
within the bands therefore needs more routing room than Metal2 and Metal3
give: a further routing layer inside crt_tnul_x1 and crt_tcnt_x1, phase
and data drivers inside each module so that fewer nets run through all
three, or a latch two rows high. Each is a change of the architecture and
is reviewed before it is drawn.


9  Later changes
================

A later change of the architecture is reviewed in the same way before
design work on it begins, and its findings are added to this document with
the tests that cover them. The columns that show whether a test exists are
brought up to date as each test and bench is added.
