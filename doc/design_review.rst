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
the generator, and the stage timing of R5 is printed for the stages built
so far. Every other test waits for the part named in the last column.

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
     - in part: the paper bench judges n1 to n11, qs and Q and prints the
       leftover level of a struck h node; the inject bench is not written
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
     - no, needs crt_tnul_x1 and the transparent bench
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
     - in part: the polarity test (make strike-check) and the paper bench
       run on the schematic; the extracted cell and the MN1 plant wait for
       the layout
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
     - yes for the stages built so far (scripts/stage.sh in every make
       step of the tests); the injection stages do not exist yet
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

Three further cases were filed against the architecture, revision 2, from
a reading of the plan and the specification, with nothing simulated. They
were filed without a severity, and the grade given below follows the scale
of section 2. None of the parts concerned is built yet, so the fix of each
case is stated as the rule that the part must keep when it is built.

The three cases are listed in the table below, each with the sections of the
architecture, revision 2, that it concerns.

.. list-table::
   :header-rows: 1
   :widths: 13 24 7 22 14 7 13

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists yet
     - Status
   * - Case 1 A recovered strike clocks the next counter bit (sections 4.1
       and 6.3)
     - In a cleared pixel a strike pulls qs of the output latch of bit 0 to
       1, and the latch recovers, but its Q pulses high for some hundred
       picoseconds. Bit 1 toggles and the ripple leaves 11111110 (two hits),
       while the study of a lone latch scores the case as recovered. A
       strike on GHIT, on the crt_ldmx_x1 output or on a latch clock buffer
       does the same.
     - high
     - A glitch on the Q of a recovered latch or on a clock node must not
       reach the next bit as a clock edge. The suggested means is two
       separately filtered copies of each bit clock (delay and C-element),
       with latches that open only when both copies agree.
     - two-bit counter injection bench on the extracted cells, striking Q
       and clock nodes and requiring an unchanged count
     - no
     - not built yet, the counter, latch and injection benches do not
       exist
   * - Case 2 The injection bench does not hold the latch as the counter
       does (section 6.3)
     - In count mode the toggle path feeds back NOT Q, so an opaque latch
       has D opposite to its stored value, but the bench starts from an
       operating point with D equal to it. When qs = 1 is struck below
       ground, the off transmission gate then helps to restore qs from
       D = 1, which it cannot do in the counter, and nodes charged through
       stacked NMOS creep above VDD minus the threshold.
     - high
     - Every injection case writes the value with a GATE pulse, closes the
       latch, drives D to the complement as the counter does and strikes a
       few nanoseconds later. Recovery is judged against the levels just
       before the strike.
     - inject bench and paper bench, every case
     - no
     - not built yet, the inject bench does not exist
   * - Case 3 The macro Liberty has no constraint arcs (sections 4.4 and 5)
     - MODE must be stable 5 ns before the first SCK edge and may change
       only while SCK is low, but the macro Liberty holds only capacitances
       and the SCK to DOUT and OE to DOUT arcs. OpenSTA checks nothing at
       MODE, so a late MODE corrupts the read-out while the drop-in test
       passes.
     - medium
     - The macro Liberty carries setup and hold of MODE and SIN against SCK
       for both MODE edges, the rule that MODE changes only while SCK is
       low, and minimum pulse widths of SCK and HIT. The drop-in test
       reports each of these checks.
     - macro Liberty test, timing report of the drop-in test
     - no
     - not built yet, the macro Liberty does not exist


4  Later changes
================

A later change of the architecture is reviewed in the same way before
design work on it begins, and its findings are added to this document with
the tests that cover them. The columns that show whether a test exists are
brought up to date as each test and bench is added.
