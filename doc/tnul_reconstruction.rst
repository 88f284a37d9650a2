..
   ==============================================================
   tnul_reconstruction.rst    Reconstruction of the TNU latch
   ==============================================================

==========================================
crt_tnul_x1 reconstruction and schematic
==========================================


1  Design
=========

crt_tnul_x1 is the triple-node-upset self-recovering latch of "A Low
Area-Overhead and Low Delay Triple-Node-Upset Self-Recoverable Design Based
on Stacked Transistors" (section III), re-sized for the SG13G2 low-voltage
devices. The paper's schematic figure is not in its text, so the latch is
rebuilt here from the sentences of section III that name devices and nodes.
The circuit source is ``cells/crt_tnul_x1/crt_tnul_x1.spice``, with the pins
D, GATE, Q, VDD and VSS. The latch is transparent while GATE is high.

The storage is three modules of the same structure. Each holds four storage
nodes and four stack nodes, and each module is restored by the one before it
(module three restores module one). Two nodes of each module are pulled up
only through a stacked NMOS, so they carry NMOS diffusion alone and collect
only negative charge (section II.A of the paper). The other two carry both
diffusion types.

While GATE is high, D is written into all three modules at once. Two
transmission gates drive qs (the paper's Q) and n4, and single NMOS devices
drive the stacked nodes n1, n5 and n9 from D and n2, n6 and n10 from the
inverted D. The clocked elements of modules one and three sit in the drivers
of n4 and qs, so the transmission gates write those nodes unopposed and no
loop closes in modules one and three. Module two has no clocked element. Its
nodes n7 and n8 follow from modules one and two through ratioed pull-downs.
While GATE is low the three modules hold each other. The pin Q is driven
from qs by an output inverter pair, so the load on Q never reaches the loop.

The paper's node Q is named qs, because SPICE ignores case and a node q
would be the pin Q. The latch has one GATE pin here. The split into two
clock rails (GATE1 and GATE2) is a later change of the project, listed in
section 4.


2  Nodes
========

The storage nodes of the three modules fall into four roles, listed below
with their levels when D = 0 is stored. Every level is inverted when D = 1
is stored.

=====  ==========  ==========  ============  ========  ===================
role   module one  module two  module three  at D = 0  diffusion
=====  ==========  ==========  ============  ========  ===================
A      n1          n5          n9            0         NMOS only (stacked)
B      n2          n6          n10           1         NMOS only (stacked)
C      n3          n7          qs            0         NMOS and PMOS
E      n4          n8          n11           1         NMOS and PMOS
=====  ==========  ==========  ============  ========  ===================

Each stacked node has a pull-up stack of two PMOS and one NMOS, whose inner
nodes are the paper's high-impedance nodes. The stack of a B node (h1 and
h3 in module one) is on while its module holds 0, and the stack of an A node
(h2 and h4) while it holds 1. The other pair floats.

The connections of one module are given below for module one. Module two
takes its inputs from module one, and module three from module two.

=======  ==================================  ==================================
node     pulled up by                        pulled down by
=======  ==================================  ==================================
n4 (E)   MP1, gate n3, through MP7           MN4, gate n9, through MN7
n3 (C)   MP3, gate n4                        MN1, gate n10 (large)
n2 (B)   MP2 and MP5, gate n3, then MN2,     MN5, gate n1
         gate n4
n1 (A)   MP4 and MP6, gate n4, then MN3,     MN6, gate n2
         gate n3
=======  ==================================  ==================================


3  Devices
==========

Every device of the schematic is listed below with its terminals and size
and the sentence that places it. Sections are those of the paper. A device
that no sentence places is marked as inferred, with the reasoning, and every
device larger than 0.15 um by 0.13 um gives the reason for its size after
"size:". The contacted width of 0.30 um is Cnt.a (0.16 um) plus twice Cnt.c
(0.07 um) of the kit's rules, the narrowest diffusion that takes a contact
without widening under it.

The paper's 52 devices (section IV, Table I) are the 20 PMOS and 20 NMOS of
the three modules, the data inverter (MI1, MI2), the two transmission gates
(MT1 to MT4) and the six write devices (MW1 to MW6). The GATE buffer
(MC1 to MC4) and the output pair (MO1 to MO4) are the project's.

Module one holds n1 to n4 and h1 to h4.

======  ====  =====  =====  ======  =====  =====  ============================================
device  type  drain  gate   source  W um   L um   placed by, and the reason for its size
======  ====  =====  =====  ======  =====  =====  ============================================
MP1     p     k1p    n3     VDD     0.60   0.13   III, SNU case 3: "node N3 drives MP1 ON, and node N4 is restored". In series with MP7 at n4. size: twice the contacted width, because MP7 in series halves its drive and n4 must come back soon after a strike
MP2     p     h1     n3     VDD     0.30   0.13   III, SNU case 1: "Because MP2, MP5, and MN2 are in the ON-state, the value of node N2 can be restored", gate n3 by SNU case 2. size: contacted width
MP3     p     n3     n4     VDD     0.30   0.13   III, SNU case 3: turned on when N4 falls, while N3 holds only because MN1 is large, so it pulls n3 up. size: contacted width
MP4     p     h2     n4     VDD     0.30   0.13   III, SNU case 3 (gate n4) and TNU case 1, where MP4, MP6 and MN3 on flip N1. size: contacted width
MP5     p     h3     n3     h1      0.30   0.13   III, SNU cases 1 and 2, and "H1 = H3 = N2 = 1", which places it between h1 and h3. size: contacted width
MP6     p     h4     n4     h2      0.30   0.13   III, SNU case 3 (gate n4) and TNU case 1. Order in the stack inferred from the pair (N3, H4) of section IV. size: contacted width
MP7     p     n4     clk    k1p     0.60   0.13   III, hold mode, listed in module one only. Inferred: the PMOS half of the clocked element, in series with MP1 at n4, so that the transmission gate writes n4 unopposed. size: as MP1
MN1     n     n3     n10    VSS     1.20   0.13   III, SNU case 2: "node N3 can be restored by node N10 driving MN1". DNU case 1: "MN1 is ON-state and has a large size". size: the large restoring pull-down, which must beat the pull-up of its node from a gate that a stacked NMOS holds below VDD
MN2     n     n2     n4     h3      0.30   0.13   III, SNU case 1 (on with N2 at 1) and SNU case 3: "MN2 is temporarily turned OFF" when N4 falls. The NMOS that isolates n2 from the PMOS (II.A). size: contacted width
MN3     n     n1     n3     h4      0.30   0.13   III, SNU case 2: "MN3 is temporarily turned ON" when N3 rises. TNU case 1 places it in the stack of n1. size: contacted width
MN4     n     k1n    n9     VSS     1.20   0.13   Inferred from MN11 in TNU case 1 ("causing node N1 to flip, which leads to MN11 turn ON"), module three feeding module one. III, hold mode lists it in module one. In series with MN7. size: driven from a stacked-NMOS node, it must flip its node against the pull-up when the latch is written and after a strike
MN5     n     n2     n1     VSS     0.15   0.39   Inferred: no sentence names the pull-down of N2. n2 needs one at D = 1, and n1 is the gate that SNU cases 2 and 3 leave free. size: long, so that the stack overpowers it once the C and E nodes of its module are restored, and the A and B nodes of a module cannot hold a wrong state between them
MN6     n     n1     n2     VSS     0.15   0.39   III, transparent mode: "MN6, MN13, and MN20 turn ON to strongly pull-down nodes N1, N5, and N9". SNU case 1: off when N2 falls, so its gate is n2. size: long, so that the stack overpowers it once the C and E nodes of its module are restored, and the A and B nodes of a module cannot hold a wrong state between them
MN7     n     n4     nck    k1n     1.20   0.13   III, hold mode, listed in module one only. Inferred: the NMOS half of the clocked element, in series with MN4 at n4. size: driven from a stacked-NMOS node, it must flip its node against the pull-up when the latch is written and after a strike
======  ====  =====  =====  ======  =====  =====  ============================================


Module two holds n5 to n8 and h5 to h8. It has no clocked element.

======  ====  =====  =====  ======  =====  =====  ============================================
device  type  drain  gate   source  W um   L um   placed by, and the reason for its size
======  ====  =====  =====  ======  =====  =====  ============================================
MP8     p     n8     n7     VDD     0.15   0.26   III, transparent mode: "Nodes N7 and Q drive MP8 and MP14 to turn ON", pulling N8 and N11 up. size: long and narrow, so that the pull-down from the module before overpowers it when module two is written, because module two has no direct write of this node
MP9     p     h5     n7     VDD     0.30   0.13   III, TNU case 2: "since MP9 and MP12 are ON-state, N6 can be restored". size: contacted width
MP10    p     n7     n8     VDD     0.15   0.26   III, TNU case 2: turned on when N8 falls. Module two of the hold-mode list. The counterpart of MP3. size: long and narrow, so that the pull-down from the module before overpowers it when module two is written, because module two has no direct write of this node
MP11    p     h6     n8     VDD     0.30   0.13   III, TNU case 2 (gate n8) and the hold-mode list. The counterpart of MP4. size: contacted width
MP12    p     h7     n7     h5      0.30   0.13   III, TNU case 2, with MP9. The counterpart of MP5. size: contacted width
MP13    p     h8     n8     h6      0.30   0.13   III, TNU case 2 (gate n8) and the hold-mode list. The counterpart of MP6. size: contacted width
MN8     n     n7     n2     VSS     1.20   0.13   III, transparent mode: "The ON-state of MN8 will pull down nodes N7". SNU case 1 (gate n2). TNU case 2: "the transistor size of MN8 is large". size: the large restoring pull-down, which must beat the pull-up of its node from a gate that a stacked NMOS holds below VDD
MN9     n     n6     n8     h7      0.30   0.13   III, TNU case 2: "Node N8 drives MN9 ON ... N6 can be restored". size: contacted width
MN10    n     n5     n7     h8      0.30   0.13   III, hold-mode list of module two. The counterpart of MN3, gate n7. size: contacted width
MN11    n     n8     n1     VSS     1.20   0.13   III, TNU case 1: "node N1 to flip, which leads to MN11 turn ON, node N8 is flipped". size: driven from a stacked-NMOS node, it must flip its node against the pull-up when the latch is written and after a strike
MN12    n     n6     n5     VSS     0.15   0.39   Inferred as the counterpart of MN5. size: long, so that the stack overpowers it once the C and E nodes of its module are restored, and the A and B nodes of a module cannot hold a wrong state between them
MN13    n     n5     n6     VSS     0.15   0.39   III, transparent mode (pulls N5 down) and TNU case 2 (off when N6 falls). size: long, so that the stack overpowers it once the C and E nodes of its module are restored, and the A and B nodes of a module cannot hold a wrong state between them
======  ====  =====  =====  ======  =====  =====  ============================================


Module three holds n9, n10, n11, qs and h9 to h12.

======  ====  =====  =====  ======  =====  =====  ============================================
device  type  drain  gate   source  W um   L um   placed by, and the reason for its size
======  ====  =====  =====  ======  =====  =====  ============================================
MP14    p     n11    qs     VDD     0.15   0.13   III, transparent mode: driven by Q, pulls N11 up. TNU case 2: off when Q rises. The text numbers it MP14, so the clocked PMOS of module three takes MP15.
MP15    p     qs     clk    k3p     0.30   0.13   Inferred: the PMOS half of the clocked element of module three, numbered from the gap the text leaves, in series with MP17 at qs. size: contacted width
MP16    p     h9     qs     VDD     0.30   0.13   III, TNU case 2: off when Q rises. The counterpart of MP2. size: contacted width
MP17    p     k3p    n11    VDD     0.30   0.13   III, hold-mode list of module three. The counterpart of MP3, in series with MP15. size: contacted width
MP18    p     h10    n11    VDD     0.30   0.13   III, hold-mode list of module three. The counterpart of MP4. size: contacted width
MP19    p     h11    qs     h9      0.30   0.13   III, TNU case 2: off when Q rises. The counterpart of MP5. size: contacted width
MP20    p     h12    n11    h10     0.30   0.13   III, hold-mode list of module three. The counterpart of MP6. size: contacted width
MN14    n     qs     nck    k3n     1.20   0.13   Inferred: the NMOS half of the clocked element of module three, the number the text leaves free, in series with MN15 at qs. size: the large restoring pull-down, which must beat the pull-up of its node from a gate that a stacked NMOS holds below VDD
MN15    n     k3n    n6     VSS     1.20   0.13   III, TNU case 2: "the correct value of node N6 drives MN15 ON, so node Q can be restored". TNU case 1: "MN15 has a large size". size: the large restoring pull-down, which must beat the pull-up of its node from a gate that a stacked NMOS holds below VDD
MN16    n     n10    n11    h11     0.30   0.13   Inferred as the counterpart of MN2 in the stack of n10, gate n11. size: contacted width
MN17    n     n9     qs     h12     0.30   0.13   III, TNU case 2: turned on when Q rises. Hold-mode list of module three. The counterpart of MN3. size: contacted width
MN18    n     n11    n5     VSS     1.20   0.13   III, hold-mode list of module three, and TNU case 1: "if N5 is flipped, it will affect N11". size: driven from a stacked-NMOS node, it must flip its node against the pull-up when the latch is written and after a strike
MN19    n     n10    n9     VSS     0.15   0.39   Inferred as the counterpart of MN5. size: long, so that the stack overpowers it once the C and E nodes of its module are restored, and the A and B nodes of a module cannot hold a wrong state between them
MN20    n     n9     n10    VSS     0.15   0.39   III, transparent mode (pulls N9 down). size: long, so that the stack overpowers it once the C and E nodes of its module are restored, and the A and B nodes of a module cannot hold a wrong state between them
======  ====  =====  =====  ======  =====  =====  ============================================


The write path is listed below.

======  ====  =====  =====  ======  =====  =====  ============================================
device  type  drain  gate   source  W um   L um   placed by, and the reason for its size
======  ====  =====  =====  ======  =====  =====  ============================================
MI1     n     dn     D      VSS     0.42   0.13   III: "to nodes N2, N6, and N10 through the inverter". size: drives the transmission gate to n4 and three write devices within the 2 ns gate pulse
MI2     p     dn     D      VDD     0.64   0.13   III, the same inverter. size: half as wide again as MI1, so that dn rises about as fast as it falls
MT1     n     qs     clk    D       0.42   0.13   III: "Nodes Q and N4 are derived through the transmission gate". size: the paper strengthens its transmission gates (IV), and 0.42 um writes qs and n4 well inside the 2 ns gate pulse at the slow corner
MT2     p     qs     nck    D       0.42   0.13   III, the same transmission gate. size: the paper strengthens its transmission gates (IV), and 0.42 um writes qs and n4 well inside the 2 ns gate pulse at the slow corner
MT3     n     n4     clk    dn      0.42   0.13   III, the transmission gate to N4, fed from the inverter. size: the paper strengthens its transmission gates (IV), and 0.42 um writes qs and n4 well inside the 2 ns gate pulse at the slow corner
MT4     p     n4     nck    dn      0.42   0.13   III, the same transmission gate. size: the paper strengthens its transmission gates (IV), and 0.42 um writes qs and n4 well inside the 2 ns gate pulse at the slow corner
MW1     n     n1     clk    D       0.30   0.13   III: "D supplies values directly to the nodes N1, N5, and N9". Inferred as one NMOS, so that n1 keeps the NMOS-only diffusion that the D = 0 lists imply. size: contacted width
MW2     n     n5     clk    D       0.30   0.13   III, as MW1, for n5. size: contacted width
MW3     n     n9     clk    D       0.30   0.13   III, as MW1, for n9. size: contacted width
MW4     n     n2     clk    dn      0.30   0.13   III: "and to nodes N2, N6, and N10 through the inverter". Inferred as one NMOS, as MW1. size: contacted width
MW5     n     n6     clk    dn      0.30   0.13   III, as MW4, for n6. size: contacted width
MW6     n     n10    clk    dn      0.30   0.13   III, as MW4, for n10. size: contacted width
======  ====  =====  =====  ======  =====  =====  ============================================


The GATE buffer and the output pair are listed below.

======  ====  =====  =====  ======  =====  =====  ============================================
device  type  drain  gate   source  W um   L um   placed by, and the reason for its size
======  ====  =====  =====  ======  =====  =====  ============================================
MC1     n     nck    GATE   VSS     0.42   0.13   The project's GATE buffer, nck = not GATE. The paper takes CLK and NCK. size: each phase drives eight or more gates
MC2     p     nck    GATE   VDD     0.64   0.13   GATE buffer. size: PMOS half as wide again as the NMOS, to balance the edges
MC3     n     clk    nck    VSS     0.42   0.13   GATE buffer, clk = not nck. size: as MC1
MC4     p     clk    nck    VDD     0.64   0.13   GATE buffer. size: PMOS half as wide again as the NMOS, to balance the edges
MO1     n     qn     qs     VSS     0.30   0.13   The project's output pair, qs to qn, so that the load on Q never reaches the loop. size: contacted width
MO2     p     qn     qs     VDD     0.42   0.13   Output pair. size: PMOS wider than the NMOS to balance the edges
MO3     n     Q      qn     VSS     0.74   0.13   Output pair, qn to Q. size: the drive of the kit's x1 output stage
MO4     p     Q      qn     VDD     1.12   0.13   Output pair. size: the drive of the kit's x1 output stage
======  ====  =====  =====  ======  =====  =====  ============================================


4  Inferences and changes
=========================

The text fixes the gates and the roles of most devices through the devices
it says turn on or off when a node flips. The following points are inferred,
each with its reason.

- Module numbering. Devices are numbered MN1 to MN7 and MP1 to MP7 in module
  one, MN8 to MN13 and MP8 to MP13 in module two, and MN14 to MN20 and MP14
  to MP20 in module three. The counterparts of module one's devices are
  seven numbers on in module two and fourteen on in module three, as the
  hold-mode lists show (MP3, MP10, MP17). The exceptions are MP14, which the
  text names as the pull-up of N11 driven by Q, and the clocked element of
  module three, which takes the numbers the text leaves free (MP15, MN14).
- Clocked elements. The paper says only that they are off while the latch
  is transparent. They are placed in series with the drivers of the nodes
  that the transmission gates write (n4 and qs), which is where a loop would
  otherwise fight the write.
- Stack order. "H1 = H3 = N2 = 1" puts h1 and h3 on the path from VDD to n2,
  and the pair (N3, H4) of section IV puts h4 next to MN3, whose gate is n3.
- Pull-downs of the B nodes (MN5, MN12, MN19). No sentence names them. A B
  node at 0 needs one, and its gate is the A node of the same module, the
  one input left after SNU cases 2 and 3 list every device that n3 and n4
  drive.
- Write devices. "D supplies values directly to the nodes N1, N5, and N9" is
  read as one NMOS each, so that these nodes keep the NMOS-only diffusion
  that the D = 0 lists of section III imply. Without a direct write the
  latch cannot be written at all, because MN1 holds n3 at 0 until n10 falls,
  and n10 would fall only after n3 rose.
- Count. The 20 PMOS, 20 NMOS, inverter, two transmission gates and six
  write devices come to 52, the count of section IV, Table I.

Two changes are the project's own and are not part of the paper's latch:
the GATE buffer and the output pair. The split of the write path into two
clock rails (GATE1 and GATE2, with each transmission gate a series pair)
follows in the next revision of the cell, so that the counter survives a
strike on a clock node.


SIZING


LEVELS


POLARITY


FLIPS


PAPER


SECTION4


MISSES
