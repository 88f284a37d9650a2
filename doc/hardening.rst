..
   ==============================================================
   hardening.rst    Hardening study of crt_tnul_x1
   ==============================================================

===============================
crt_tnul_x1 hardening study
===============================


1  Design of the study
======================

The study strikes the extracted crt_tnul_x1 (the netlist of ``signoff
extract``) with double-exponential currents and judges whether the latch
ends in its stored state. Each strike has one of two shapes.

=====  =======  =======  ===========  ==================================
shape  tr       tf       spec charge  check after the strike
=====  =======  =======  ===========  ==================================
long   50 ps    200 ps   84 fC        3 ns
short  0.1 ps   3 ps     9.9 fC       1 ns
=====  =======  =======  ===========  ==================================

Every case holds the latch as a counter stage holds it, from one of two
starts. The written start pulses both gates for 2 ns to toggle the latch,
drives D to the complement and strikes 2 ns after the gates fall. The held
start is the DC operating point of the closed latch with D at the
complement. A case is recovered when n1 to n11, qs and Q end on their
stored side of VDD/2 and within 10% of VDD of the range between their
written level and their level before the strike. A case whose write did not
toggle every storage node, or whose held point is in the wrong state, is
not recovered. The rule and its tests are in ``crates/upset/src/cases.rs``.

A node is struck only with the polarity that its diffusions can collect
(a node at 1 with NMOS diffusion is pulled down, a node at 0 with PMOS
diffusion is pulled up), derived from the extracted netlist and the levels
of the quiet written run of each value. The sets are listed below.

=======  ======================================================  ==========
set      members, each with both shapes from both starts          cases
=======  ======================================================  ==========
singles  every strikeable node in each state: storage, h nodes,  200
         write path (mq, m4, dn), the nodes of the clocked
         elements (k1n, k1p, k3n, k3p), qn and clock phases
pairs    every pair of strikeable storage nodes in each state,   292
         and the paper's pair n3, h4
triples  every triple of strikeable storage nodes in each        676
         state, and the paper's triple h4, h8, h12
=======  ======================================================  ==========

The paper's pair h2, h4 and triple h6, h8, n4 are left out, because h2 and
h6 float high with only PMOS diffusion at D = 0 and cannot be struck. The
counts are those of the typical corner. At the slow corner the write does
not toggle the latch (section 3), so the derived lists differ.

Each case restarts from the node voltages of a quiet run of its value and
start, read 10 ps before the strike time and held for the operating point
of the restarted run (``benches/inject.sp``). The restart uses no ``uic``,
because the kit's device models have inner nodes that would start at 0 V.
``crates/upset/tests/restart.rs`` runs eight cases in full and restarted
(n3 at D = 0 and qs at D = 1 with the short shape, the pair n1, n4 at D = 1
and the triple n2, n3, n4 at D = 0 with the long one, each from both starts)
and requires every level at the check and every struck node's extreme to
agree within 10 mV. In ``make inject-check`` at commit 4391774 the largest
difference was 0.02 mV, every verdict agreed, and the restarted runs took
4.0 s of CPU against 7.8 s in full.


2  Results by set
=================

The figures below are from ``make study-inject`` at commit 4391774 (files
``build/study/inject-tnul-CORNER.txt``). They are the figures of the inject
bench that sign-off runs, with the limits of the specification.

===================  ======  =======  ====  ==========
row                  limit   typical  slow  met
===================  ======  =======  ====  ==========
singles_long_pct     90      93.00    0     typical
singles_short_pct    90      100.00   0     typical
pairs_long_pct       90      73.29    0     no
pairs_short_pct      90      96.58    0     typical
triples_long_pct     90      47.34    0     no
triples_short_pct    90      81.95    0     no
qinj_margin_long     1.5     2.258    --    typical
qinj_margin_short    1.5     0.798    --    no
===================  ======  =======  ====  ==========

The pairs and triples at the typical corner are split below by the modules
that their nodes reach. Module one holds n1 to n4, module two n5 to n8 and
module three n9 to n11 and qs, with their h nodes.

=======  =============  =================  =================
set      modules        long, recovered    short, recovered
=======  =============  =================  =================
pairs    one            28 of 38           34 of 38
pairs    two            79 of 108          107 of 108
triples  one            5 of 12            6 of 12
triples  two            103 of 216         165 of 216
triples  three          52 of 110          106 of 110
=======  =============  =================  =================

The seven singles that miss at the typical corner are all long strikes
from the written start. n4 at D = 0 and k1n (the node between MN4 and the
clocked element) at D = 0 leave n4 at about -0.26 V at the check. n3, qs and
k3n at D = 1 leave n3 or qs on the wrong side, below ground. mq and nck1
at D = 1 keep every node on its side, but n9 ends 0.140 V and 0.165 V
outside the range between its written level and its level before the
strike, where 0.12 V is allowed.
Every single strike with the short shape recovers.

qinj_margin is the spec charge over the largest flip charge among the nodes
that the pairs and triples strike, because those are the nodes whose flip
the spec charge must make sure of. The clock phases and the data inverter
need more charge (85.5 fC long at clk2, 18.2 fC short at clk1) but are
struck only alone. At the typical corner the short charge of 9.9 fC does not
flip qs at D = 0 (12.4 fC), so the short spec charge would have to be
18.6 fC.


3  The slow corner
==================

At the slow corner (ss, 1.08 V, 125 C) the 2 ns write of both gates leaves
n6 and n10 (D = 0) and n1, n5, n7, n8 and n9 (D = 1) on the old side of
VDD/2. Every case therefore fails its write, every row is 0, and no flip
search starts, so qinj_margin is not measured there. The same write failure
holds the paper and one-rail rows at 0 at this corner. The cure is the
sizing search of the issue "crt_tnul_x1 sized for both corners by a logged
search", and no figure of this page at the slow corner says anything about
upsets yet.


4  Node-flip charges
====================

The flip charge of a node is the least charge that moves it past VDD/2,
found by bisection on a log scale between 0.1 fC and 2 pC to 2%, from the
written start, the short shape bracketed from the long one. The storage
nodes of crt_tnul_x1 at the typical corner are listed below (``make
study-inject`` at commit 4391774). A storage node with NMOS diffusion
alone at 0 (n1, n5, n9 at D = 0, n2, n6, n10 at D = 1) cannot be struck.

=====  =========  =========  =========  =========
node   D = 0      D = 0      D = 1      D = 1
       long fC    short fC   long fC    short fC
=====  =========  =========  =========  =========
n1     --         --         1.72       0.82
n2     2.12       1.17       --         --
n3     28.93      6.17       25.76      5.92
n4     37.20      9.83       33.77      11.80
n5     --         --         1.53       0.65
n6     1.42       0.56       --         --
n7     30.66      4.64       11.21      3.87
n8     13.61      5.53       33.77      6.34
n9     --         --         2.79       1.48
n10    2.12       1.19       --         --
n11    19.27      4.32       26.26      4.81
qs     32.49      12.40      28.37      10.83
=====  =========  =========  =========  =========

The other strikeable nodes are listed below in the same form.

=====  =========  =========  =========  =========
node   D = 0      D = 0      D = 1      D = 1
       long fC    short fC   long fC    short fC
=====  =========  =========  =========  =========
h3     9.98       1.12       1.04       1.01
h4     1.62       1.56       10.58      1.52
h7     11.00      1.80       1.53       1.47
h8     2.53       2.37       12.84      2.92
h11    11.65      2.24       1.44       1.41
h12    4.18       3.87       14.14      3.69
k1n    5.70       1.13       --         --
k1p    --         --         2.43       0.77
k3n    --         --         6.16       1.59
k3p    1.24       0.44       --         --
mq     1.72       1.67       1.28       1.27
m4     1.68       1.60       3.13       3.01
dn     65.19      12.09      54.77      11.82
nck1   62.71      14.61      61.51      14.33
clk1   76.09      17.95      76.09      18.18
nck2   56.93      13.43      56.93      13.43
clk2   85.46      17.76      85.46      17.76
qn     26.78      2.70       35.79      2.91
=====  =========  =========  =========  =========

The same bench runs on the kit latch sg13g2_dlhq_1, extracted by ``signoff
extract`` (``crest inject --latch kit``, same study run). Its storage nodes
are qint (which follows D) and qint_b. Its flip charges are listed below.

=======  ===  ========  =========  ========  =========
node     D    typical   typical    slow      slow
              long fC   short fC   long fC   short fC
=======  ===  ========  =========  ========  =========
qint     0    28.93     3.71       17.50     3.04
qint_b   0    70.43     5.59       44.27     4.53
qint     1    16.83     3.41       11.00     2.91
qint_b   1    94.14     6.02       55.84     4.78
db       0    60.33     3.62       33.77     2.82
db       1    48.77     3.41       28.93     2.74
gate_b   0    51.68     4.83       31.87     3.89
gate_b   1    51.68     4.71       31.87     3.79
gate_bb  0    85.46     4.24       48.77     3.16
gate_bb  1    85.46     4.30       48.77     3.20
net8     0    0.79      0.25       0.45      0.20
net9     1    0.92      0.13       0.42      0.11
=======  ===  ========  =========  ========  =========

The kit latch's storage nodes need more charge than the stacked nodes of
crt_tnul_x1 (n1, n2, n5, n6, n9, n10 flip at 0.6 to 2.8 fC), and as much
as its C and E nodes or more, but a flipped storage node of the kit latch is
a lost value. Its singles recover in 41.7% (long) and 83.3% (short) of the
cases at the typical corner and 25.0% and 83.3% at the slow corner, and
its one pair (qint, qint_b) never recovers. Against that, crt_tnul_x1
recovers 93% and 100% of its singles at the typical corner.

One more run at 2 pC from the written start tells whether a lone strike can
leave the latch in the wrong state. At the typical corner 28 of the 100
strikes on crt_tnul_x1 were not recovered at the check and 11 left a node
on the wrong side of VDD/2. On the kit latch 14 of 24 left it in the wrong
state at both corners.

The flip charge of n3 at D = 0 with the short shape (6.156 fC) was compared
with a second simulation that forces n3 from its written level to VDD/2
along a 3 ps ramp and holds it there for 3 ps, and integrates the forcing
source's charge (5.804 fC). The ratio is 1.061 against a bound of 1.35
either way (``crates/upset/tests/flip_second_method.rs``, in ``make
inject-check``).


5  Every triple of strikeable nodes
===================================

``make study-full`` strikes every triple of strikeable nodes of each state,
the h nodes, write-path nodes and clock phases included, with both shapes
from both starts, at the spec charges. It is a score and gates nothing.

At the typical corner (``make study-full`` at commit e2ee134, 18,404 runs
and 158 CPU minutes) 72.87% of the 9,200 long cases and 97.02% of the 9,200
short cases recovered. They are split below by the modules that their
nodes reach, where a triple with a node outside the three modules (a clock
phase, a write-path node, k1n, k1p, k3n, k3p, dn or qn) forms its own class.

===================  =================  =================
modules              long, recovered    short, recovered
===================  =================  =================
one                  84 of 120          99 of 120
two                  778 of 1,200       1,076 of 1,200
three                313 of 500         493 of 500
outside the modules  5,529 of 7,380     7,258 of 7,380
===================  =================  =================

At the slow corner (13,248 runs and 134 CPU minutes, the same run) every
case failed its write, as in section 3, so the score there is 0.


6  Node spacing
===============

``scripts/node_spacing.py`` extracts the nets of the cell's GDS with the
kit's layers and measures the least distance between the source and drain
diffusions (Activ outside GatPoly) of every pair of storage nodes and of h
nodes. Its test draws islands at known distances and requires each within
1 nm. The closest pairs of each class are listed below (``make
study-inject`` at commit 4391774, file ``build/study/spacing-tnul.csv``).

=============  ============  ========  ========
kind           class         pair      distance
=============  ============  ========  ========
storage        same module   n5, n6    0.210 um
storage        two modules   n1, n8    0.430 um
h nodes        same module   h1, h3    0.130 um
h nodes        two modules   h8, h12   2.222 um
=============  ============  ========  ========

The spacing does not decide a case, because both nodes of a pair are
struck at the spec charge whatever their distance. The closest storage
pairs are never struck together. n5 and n6 (0.210 um) are the A and the B
node of module two, and in each state one of them stands at 0 with NMOS
diffusion alone. The same holds for n1 and n2, n9 and n10 and six other
pairs of an A and a B node. The pairs that were struck
and missed at the typical corner, with their distance, are listed below.

======================  =========  ==============  ==========
pair                    distance   class           recovered
======================  =========  ==============  ==========
n2, n4                  0.430 um   same module     3 of 4
n1, n8                  0.430 um   two modules     3 of 4
n3, n4                  0.795 um   same module     6 of 8
n11, qs                 0.795 um   same module     6 of 8
n7, n8                  0.860 um   same module     7 of 8
n6, n8                  1.155 um   same module     2 of 4
n1, n3                  1.470 um   same module     3 of 4
n4, n8                  1.540 um   two modules     7 of 8
n3, n8                  2.270 um   two modules     7 of 8
n1, n7                  2.585 um   two modules     2 of 4
n9, qs                  3.895 um   same module     1 of 4
n4, n7                  4.019 um   two modules     7 of 8
n2, n8                  4.275 um   two modules     2 of 4
n5, n7                  4.403 um   same module     3 of 4
n3, n7                  4.425 um   two modules     7 of 8
n5, qs                  7.180 um   two modules     2 of 4
n4, n6                  7.369 um   two modules     3 of 4
======================  =========  ==============  ==========

Thirteen more cross-module pairs between 11.6 and 34.7 um apart missed one
to three of their cases, and the paper's pair n3, h4 (12.743 um) recovered 3
of 4. Modules one and two touch in the NMOS row (n1 of module one ends the
row where n8 of module two begins), so n1 and n8 are 0.430 um apart, and
only modules one and three are separated by a whole module.

The rail-1 phase nets (nck1, clk1) and the rail-2 phase nets (nck2, clk2)
are 61.485 um apart (clk1 to nck2), which meets the 3 um of the rail rule.
The devices that a rail gates have their diffusions on storage and write
nets (MP7 and MP21 share n4 and k1p), and that figure does not cover them.


7  Transparent supply current
=============================

``benches/transparent.sp`` holds GATE1 and GATE2 high and toggles D with a
20 ns period and 150 ps edges, and averages the VDD current over ten
periods after the first two. The healthy cell and the plant of
``tests/faults/module1_clocked_element_removed.patch``, which removes the
clocked element of module one and joins its path so that module one closes
its loop while transparent, give the figures below (``signoff sim
signoff/crest.toml transparent`` on the extracted cells at commit 6ce78f5,
with the patch applied in a copy).

===============  ========  ========  =====
corner           healthy   planted   ratio
===============  ========  ========  =====
typical          13.28 uA  29.41 uA  2.22
slow             12.98 uA  36.07 uA  2.78
===============  ========  ========  =====

The specification has no row for this figure yet. The plant's extra current
is contention during each write, not a standing current, so it depends on
the edge rate and on the strength of the write path. The healthy figure at
the typical corner is held to C V f of the 26 nets that toggle with D
(226.0 fF at 1.2 V and 50 MHz, 13.56 uA) within a factor of 1.5 by
``tests/transparent/hand_check.py`` in ``make transparent-check`` (ratio
0.979).


8  CPU time
===========

The inject bench took 18.78 CPU minutes at the typical corner (2,306 runs)
and 5.53 at the slow corner (646 runs, the flip searches left out) in
``make study-inject`` at commit 4391774. The architecture gives 45 CPU
minutes for the paper, rails, inject and transparent benches at both
corners. CI prints the figure of its own run after sign-off (``crest
budget``), without the transparent bench, whose single run sign-off makes.
In CI at commit 3e0a0ad it printed 25.53 CPU minutes for the inject bench
at the typical corner and 7.79 at the slow one, and 36.25 for the paper,
rails and inject benches together, within the 45. The inject figures are
higher there than in the study because sign-off runs other checks beside
the bench.
Once the slow corner writes and its flip searches run, the inject bench
will take about 38 CPU minutes at both corners by the study's figures and
about 51 by those of CI, which would pass the 45. The remedy then is a
faster method, for example several restarted cases in one ngspice process,
because a run of the extracted cell spends most of its time starting up
(a 50 ps transient of one case took 0.28 s of CPU, a whole restarted case
about 0.45 s).


9  Misses
=========

Every row of section 2 that is not met stands in ``signoff/pending`` with
its figures. The weaknesses of the study itself are listed below.

- The slow corner gives no upset figure until the write toggles there.
- The outcome table of ``crest inject --outcomes`` records a failed write
  only as a case that did not recover, so the spacing join cannot tell the
  two apart. The chunk lines of the bench's output say which it was.
- The transparent hand check runs at the typical corner only, and its
  agreement is partly offsetting errors (nets charged from the D source,
  stacked nodes that swing less than the supply, coupling counted at both
  ends, no short-circuit current).
- The spacing report measures the rail separation between the phase nets
  only.
