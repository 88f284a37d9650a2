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
devices and split onto two clock rails. The paper's schematic figure is not
in its text, so the latch is rebuilt here from the sentences of section III
that name devices and nodes. The circuit source is
``cells/crt_tnul_x1/crt_tnul_x1.spice``, with the pins listed below.

=====  =========  ==============================================
pin    direction  function
=====  =========  ==============================================
D      input      data
GATE1  input      rail-1 gate, transparent while GATE1 and GATE2
                  are both high
GATE2  input      rail-2 gate
Q      output     stored value, driven from qs by the output pair
VDD    supply     1.2 V
VSS    supply     ground
=====  =========  ==============================================

The storage is three modules of the same structure. Each holds four storage
nodes and four stack nodes, and each module is restored by the one before it
(module three restores module one). Two nodes of each module are pulled up
only through a stacked NMOS, so they carry NMOS diffusion alone and collect
only negative charge (section II.A of the paper). The other two carry both
diffusion types.

While GATE1 and GATE2 are both high, D is written into all three modules at
once. Two transmission gates drive qs (the paper's Q) and n4, and NMOS write
devices drive the stacked nodes n1, n5 and n9 from D and n2, n6 and n10 from
the inverted D. The clocked elements of modules one and three sit in the
drivers of n4 and qs, so the transmission gates write those nodes unopposed
and no loop closes in modules one and three. Module two has no clocked
element. Its nodes n7 and n8 follow module one through ratioed pull-downs.
While both gates are low the three modules hold each other. The pin Q is
driven from qs by an output inverter pair, so the load on Q never reaches
the loop.

The paper's latch has one clock. Here each rail has its own phase
inverters, which make clk1 and nck1 from GATE1 beside module one and clk2
and nck2 from GATE2 beside module three. Every transmission gate and write
device of the paper is on rail 1 and is followed in series by a device of
the same kind on rail 2, so D reaches a storage node only while both rails
are high. The clocked element of module one is on rail 1 and that of module
three on rail 2, and each has a device of the other rail in parallel, so
that it conducts unless both rails are high. With GATE1 and GATE2 tied, the
cell is the paper's latch with a longer write path. The split is the project's change, listed beside
the paper's devices in section 3 and with its reason in section 4.

The paper's node Q is named qs, because SPICE ignores case and a node q
would be the pin Q.

Note that sections 5 to 11 give simulations of the one-rail schematic,
which had a single GATE pin. None of them has been repeated on the two-rail
schematic.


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
(MT1 to MT4) and the six write devices (MW1 to MW6). The project adds 26
devices, so the schematic holds 78: the rail-2 halves of the write path
(MT5 to MT8 and MW7 to MW12), the other-rail devices of the clocked elements
(MP21, MN21, MP22, MN22), the phase inverters of both rails (MC1 to MC8) and
the output pair (MO1 to MO4). The devices of the two-rail change are
placed by section 3.2 of the crest-tile architecture and by case S1 of the
second design review, and their rows cite those as "architecture 3.2" and
"review S1".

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
MP7     p     n4     clk1   k1p     0.60   0.13   III, hold mode, listed in module one only. Inferred: the PMOS half of the clocked element, in series with MP1 at n4, so that the transmission gate writes n4 unopposed. On rail 1, by architecture 3.2. size: as MP1
MN1     n     n3     n10    VSS     1.20   0.13   III, SNU case 2: "node N3 can be restored by node N10 driving MN1". DNU case 1: "MN1 is ON-state and has a large size". size: the large restoring pull-down, which must beat the pull-up of its node from a gate that a stacked NMOS holds below VDD
MN2     n     n2     n4     h3      0.30   0.13   III, SNU case 1 (on with N2 at 1) and SNU case 3: "MN2 is temporarily turned OFF" when N4 falls. The NMOS that isolates n2 from the PMOS (II.A). size: contacted width
MN3     n     n1     n3     h4      0.30   0.13   III, SNU case 2: "MN3 is temporarily turned ON" when N3 rises. TNU case 1 places it in the stack of n1. size: contacted width
MN4     n     k1n    n9     VSS     1.20   0.13   Inferred from MN11 in TNU case 1 ("causing node N1 to flip, which leads to MN11 turn ON"), module three feeding module one. III, hold mode lists it in module one. In series with MN7. size: driven from a stacked-NMOS node, it must flip its node against the pull-up when the latch is written and after a strike
MN5     n     n2     n1     VSS     0.15   0.39   Inferred: no sentence names the pull-down of N2. n2 needs one at D = 1, and n1 is the gate that SNU cases 2 and 3 leave free. size: long, so that the stack overpowers it once the C and E nodes of its module are restored, and the A and B nodes of a module cannot hold a wrong state between them
MN6     n     n1     n2     VSS     0.15   0.39   III, transparent mode: "MN6, MN13, and MN20 turn ON to strongly pull-down nodes N1, N5, and N9". SNU case 1: off when N2 falls, so its gate is n2. size: long, so that the stack overpowers it once the C and E nodes of its module are restored, and the A and B nodes of a module cannot hold a wrong state between them
MN7     n     n4     nck1   k1n     1.20   0.13   III, hold mode, listed in module one only. Inferred: the NMOS half of the clocked element, in series with MN4 at n4. On rail 1, by architecture 3.2. size: driven from a stacked-NMOS node, it must flip its node against the pull-up when the latch is written and after a strike
MP21    p     n4     clk2   k1p     0.60   0.13   The project's, not the paper's: in parallel with MP7 on rail 2, so that n4 is pulled up through MP1 unless both rails are high (architecture 3.2, the one-rail rule). size: as MP7
MN21    n     n4     nck2   k1n     1.20   0.13   The project's, not the paper's: in parallel with MN7 on rail 2, so that n4 is pulled down through MN4 unless both rails are high (architecture 3.2, the one-rail rule). size: as MN7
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
MP15    p     qs     clk2   k3p     0.30   0.13   Inferred: the PMOS half of the clocked element of module three, numbered from the gap the text leaves, in series with MP17 at qs. On rail 2, by architecture 3.2. size: contacted width
MP16    p     h9     qs     VDD     0.30   0.13   III, TNU case 2: off when Q rises. The counterpart of MP2. size: contacted width
MP17    p     k3p    n11    VDD     0.30   0.13   III, hold-mode list of module three. The counterpart of MP3, in series with MP15. size: contacted width
MP22    p     qs     clk1   k3p     0.30   0.13   The project's, not the paper's: in parallel with MP15 on rail 1, so that qs is pulled up through MP17 unless both rails are high (architecture 3.2, the one-rail rule). size: as MP15
MP18    p     h10    n11    VDD     0.30   0.13   III, hold-mode list of module three. The counterpart of MP4. size: contacted width
MP19    p     h11    qs     h9      0.30   0.13   III, TNU case 2: off when Q rises. The counterpart of MP5. size: contacted width
MP20    p     h12    n11    h10     0.30   0.13   III, hold-mode list of module three. The counterpart of MP6. size: contacted width
MN14    n     qs     nck2   k3n     1.20   0.13   Inferred: the NMOS half of the clocked element of module three, the number the text leaves free, in series with MN15 at qs. On rail 2, by architecture 3.2. size: the large restoring pull-down, which must beat the pull-up of its node from a gate that a stacked NMOS holds below VDD
MN22    n     qs     nck1   k3n     1.20   0.13   The project's, not the paper's: in parallel with MN14 on rail 1, so that qs is pulled down through MN15 unless both rails are high (architecture 3.2, the one-rail rule). size: as MN14
MN15    n     k3n    n6     VSS     1.20   0.13   III, TNU case 2: "the correct value of node N6 drives MN15 ON, so node Q can be restored". TNU case 1: "MN15 has a large size". size: the large restoring pull-down, which must beat the pull-up of its node from a gate that a stacked NMOS holds below VDD
MN16    n     n10    n11    h11     0.30   0.13   Inferred as the counterpart of MN2 in the stack of n10, gate n11. size: contacted width
MN17    n     n9     qs     h12     0.30   0.13   III, TNU case 2: turned on when Q rises. Hold-mode list of module three. The counterpart of MN3. size: contacted width
MN18    n     n11    n5     VSS     1.20   0.13   III, hold-mode list of module three, and TNU case 1: "if N5 is flipped, it will affect N11". size: driven from a stacked-NMOS node, it must flip its node against the pull-up when the latch is written and after a strike
MN19    n     n10    n9     VSS     0.15   0.39   Inferred as the counterpart of MN5. size: long, so that the stack overpowers it once the C and E nodes of its module are restored, and the A and B nodes of a module cannot hold a wrong state between them
MN20    n     n9     n10    VSS     0.15   0.39   III, transparent mode (pulls N9 down). size: long, so that the stack overpowers it once the C and E nodes of its module are restored, and the A and B nodes of a module cannot hold a wrong state between them
======  ====  =====  =====  ======  =====  =====  ============================================


The write path is listed below, with each rail-2 device after the paper's
device that it is in series with. The middle nodes mq, m4 and w1 to w6 are
not storage nodes of the paper. Whether the series pairs write qs and n4
within the 2 ns gate pulse at the slow corner has not been simulated yet.

======  ====  =====  =====  ======  =====  =====  ============================================
device  type  drain  gate   source  W um   L um   placed by, and the reason for its size
======  ====  =====  =====  ======  =====  =====  ============================================
MI1     n     dn     D      VSS     0.42   0.13   III: "to nodes N2, N6, and N10 through the inverter". size: drives the transmission gate to n4 and three write devices within the 2 ns gate pulse
MI2     p     dn     D      VDD     0.64   0.13   III, the same inverter. size: half as wide again as MI1, so that dn rises about as fast as it falls
MT1     n     mq     clk1   D       0.42   0.13   III: "Nodes Q and N4 are derived through the transmission gate". The rail-1 half of the gate to qs, which reaches qs through MT5 and MT6. size: the paper strengthens its transmission gates (IV), and on the one-rail schematic 0.42 um wrote qs and n4 well inside the 2 ns gate pulse at the slow corner
MT2     p     mq     nck1   D       0.42   0.13   III, the same transmission gate, rail-1 half. size: as MT1
MT5     n     qs     clk2   mq      0.42   0.13   Project's change, architecture 3.2 and review S1: the rail-2 half of the gate to qs, in series with MT1 and MT2 through mq, so that D reaches qs only while both rails are high and one disturbed rail cannot write the latch. size: as MT1, so that both halves of the pair are alike
MT6     p     qs     nck2   mq      0.42   0.13   Project's change, architecture 3.2 and review S1: the PMOS of the rail-2 half of the gate to qs, as MT5. size: as MT1, so that both halves of the pair are alike
MT3     n     m4     clk1   dn      0.42   0.13   III, the transmission gate to N4, fed from the inverter. The rail-1 half, which reaches n4 through MT7 and MT8. size: as MT1
MT4     p     m4     nck1   dn      0.42   0.13   III, the same transmission gate, rail-1 half. size: as MT1
MT7     n     n4     clk2   m4      0.42   0.13   Project's change, architecture 3.2 and review S1: the rail-2 half of the gate to n4, in series with MT3 and MT4 through m4, as MT5. size: as MT1, so that both halves of the pair are alike
MT8     p     n4     nck2   m4      0.42   0.13   Project's change, architecture 3.2 and review S1: the PMOS of the rail-2 half of the gate to n4, as MT5. size: as MT1, so that both halves of the pair are alike
MW1     n     w1     clk1   D       0.60   0.13   III: "D supplies values directly to the nodes N1, N5, and N9". Inferred as one NMOS, so that n1 keeps the NMOS-only diffusion that the D = 0 lists imply. The rail-1 half, which reaches n1 through MW7. size: twice the contacted width, to speed the write of the stacked nodes, which on the extracted cell at the slow corner still fall short of VDD/2 within the 2 ns pulse (section 12)
MW7     n     n1     clk2   w1      0.60   0.13   Project's change, review S1: the rail-2 NMOS in series with MW1 through w1, so that D reaches n1 only while both rails are high. Architecture 3.2 names only the transmission gates, and the write devices are split the same way because a write device on one rail would let that rail alone write the latch. An NMOS, so that n1 keeps its NMOS-only diffusion. size: twice the contacted width, to speed the write of the stacked nodes, which on the extracted cell at the slow corner still fall short of VDD/2 within the 2 ns pulse (section 12)
MW2     n     w2     clk1   D       0.60   0.13   III, as MW1, for n5, rail-1 half. size: twice the contacted width, to speed the write of the stacked nodes, which on the extracted cell at the slow corner still fall short of VDD/2 within the 2 ns pulse (section 12)
MW8     n     n5     clk2   w2      0.60   0.13   Project's change, review S1: the rail-2 NMOS in series with MW2 through w2, as MW7. size: twice the contacted width, to speed the write of the stacked nodes, which on the extracted cell at the slow corner still fall short of VDD/2 within the 2 ns pulse (section 12)
MW3     n     w3     clk1   D       0.60   0.13   III, as MW1, for n9, rail-1 half. size: twice the contacted width, to speed the write of the stacked nodes, which on the extracted cell at the slow corner still fall short of VDD/2 within the 2 ns pulse (section 12)
MW9     n     n9     clk2   w3      0.60   0.13   Project's change, review S1: the rail-2 NMOS in series with MW3 through w3, as MW7. size: twice the contacted width, to speed the write of the stacked nodes, which on the extracted cell at the slow corner still fall short of VDD/2 within the 2 ns pulse (section 12)
MW4     n     w4     clk1   dn      0.60   0.13   III: "and to nodes N2, N6, and N10 through the inverter". Inferred as one NMOS, as MW1. The rail-1 half, which reaches n2 through MW10. size: twice the contacted width, to speed the write of the stacked nodes, which on the extracted cell at the slow corner still fall short of VDD/2 within the 2 ns pulse (section 12)
MW10    n     n2     clk2   w4      0.60   0.13   Project's change, review S1: the rail-2 NMOS in series with MW4 through w4, as MW7. size: twice the contacted width, to speed the write of the stacked nodes, which on the extracted cell at the slow corner still fall short of VDD/2 within the 2 ns pulse (section 12)
MW5     n     w5     clk1   dn      0.60   0.13   III, as MW4, for n6, rail-1 half. size: twice the contacted width, to speed the write of the stacked nodes, which on the extracted cell at the slow corner still fall short of VDD/2 within the 2 ns pulse (section 12)
MW11    n     n6     clk2   w5      0.60   0.13   Project's change, review S1: the rail-2 NMOS in series with MW5 through w5, as MW7. size: twice the contacted width, to speed the write of the stacked nodes, which on the extracted cell at the slow corner still fall short of VDD/2 within the 2 ns pulse (section 12)
MW6     n     w6     clk1   dn      0.60   0.13   III, as MW4, for n10, rail-1 half. size: twice the contacted width, to speed the write of the stacked nodes, which on the extracted cell at the slow corner still fall short of VDD/2 within the 2 ns pulse (section 12)
MW12    n     n10    clk2   w6      0.60   0.13   Project's change, review S1: the rail-2 NMOS in series with MW6 through w6, as MW7. size: twice the contacted width, to speed the write of the stacked nodes, which on the extracted cell at the slow corner still fall short of VDD/2 within the 2 ns pulse (section 12)
======  ====  =====  =====  ======  =====  =====  ============================================


The phase inverters of both rails and the output pair are listed below. The
paper takes CLK and NCK from outside the latch.

======  ====  =====  =====  ======  =====  =====  ============================================
device  type  drain  gate   source  W um   L um   placed by, and the reason for its size
======  ====  =====  =====  ======  =====  =====  ============================================
MC1     n     nck1   GATE1  VSS     0.42   0.13   Project's change, architecture 3.2: rail-1 phase inverter beside module one, nck1 = not GATE1. size: nck1 drives MT2, MT4, MN7 and the clk1 inverter, one gate fewer than the one-rail nck, so the one-rail width is kept
MC2     p     nck1   GATE1  VDD     0.64   0.13   Rail-1 phase inverter. size: PMOS half as wide again as the NMOS, to balance the edges
MC3     n     clk1   nck1   VSS     0.42   0.13   Rail-1 phase inverter, clk1 = not nck1. size: clk1 drives MT1, MT3, MW1 to MW6 and MP7, one gate fewer than the one-rail clk, so the one-rail width is kept
MC4     p     clk1   nck1   VDD     0.64   0.13   Rail-1 phase inverter. size: PMOS half as wide again as the NMOS, to balance the edges
MC5     n     nck2   GATE2  VSS     0.42   0.13   Project's change, architecture 3.2: rail-2 phase inverter beside module three, nck2 = not GATE2. size: as MC1, because nck2 drives MT6, MT8, MN14 and the clk2 inverter
MC6     p     nck2   GATE2  VDD     0.64   0.13   Rail-2 phase inverter. size: PMOS half as wide again as the NMOS, to balance the edges
MC7     n     clk2   nck2   VSS     0.42   0.13   Rail-2 phase inverter, clk2 = not nck2. size: as MC3, because clk2 drives MT5, MT7, MW7 to MW12 and MP15
MC8     p     clk2   nck2   VDD     0.64   0.13   Rail-2 phase inverter. size: PMOS half as wide again as the NMOS, to balance the edges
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
  latch could not be written through its loop alone, because MN1 holds n3
  at 0 until n10 falls, and n10 falls only after n3 has risen and the change
  has passed through modules two and three.
- Count. The 20 PMOS, 20 NMOS, inverter, two transmission gates and six
  write devices come to 52, the count of section IV, Table I.

The changes that are the project's own and not part of the paper's latch
are listed below with their reasons.

===================  ======================  ==================================
change               devices                 reason
===================  ======================  ==================================
two clock rails      MT5 to MT8, MW7 to      A counter built from the latch
                     MW12, and the rail of   must survive a strike on a clock
                     each clocked element    node (architecture 3.2, review
                     (MP7, MN7, MP15, MN14)  S1). D reaches a storage node only
                                             while both rails are high, so one
                                             disturbed rail cannot write the
                                             latch.
clocked elements on  MP21, MN21, MP22, MN22  The one-rail rule (architecture
both rails                                   3.2): with one gate high alone,
                                             n4 and qs must stay driven.
phase inverters in   MC1 to MC8              Each rail is buffered by its own
the cell                                     inverters beside the module whose
                                             clocked element it drives, so
                                             that module two can lie between
                                             the diffusions of the two rails
                                             in the layout.
output pair          MO1 to MO4              The load on Q never reaches the
                                             loop.
===================  ======================  ==================================

A clocked element on one rail only breaks the one-rail rule. With GATE1
alone high, MP7 and MN7 are off and the write path is closed, so n4 is held
by its charge alone against the leakage of the off rail-2 half (MT7, MT8),
whose far side m4 stands at dn, the complement of n4. With GATE2 alone high,
qs is held in the same way against the off rail-1 half (MT1, MT2). The
rails bench (``crest rails``) ran this schematic without MP21, MN21, MP22
and MN22 and found n4 on the wrong side of VDD/2 at the DC operating point
with GATE1 alone at both corners, and qs (and with it Q) on the wrong side
with GATE2 alone in one state at each corner. The four devices in parallel
keep each clocked element conducting unless both rails are high. The same
bench on the schematic with them holds all eight cases at both corners.
They add the capacitance of MN22 to qs, and its short-pulse flip charge
rises (section 8).


5  Sizes chosen by simulation
=============================

The sizes were chosen by simulating the one-rail schematic with the
write-then-strike case of section 9 at both corners. Three findings set
them.

- Module two has neither a clocked element nor a direct write of n7 and n8,
  so its pull-ups fight the write. MN11 and MN8 must flip n8 and n7 from
  gates that a stacked NMOS holds about 0.4 V below VDD. With 0.30 um
  pull-ups the write of module two had not finished 2 ns after the gate
  closed at the slow corner, so MP8 and MP10 are 0.15 um wide and 0.26 um
  long. Modules one and three need no such weak pull-up, because their
  clocked elements and transmission gates write n4 and qs directly.
- The pull-downs of the C and E nodes (MN1, MN8, MN15 with MN14, and MN4,
  MN11, MN18 with MN7) are 1.2 um wide, so that they win over a pull-up of
  their own module from a stacked-node gate.
- The pull-downs that join the A and B nodes of a module (MN5, MN6 and their
  counterparts) are 0.39 um long. With them at 0.13 um, a triple strike could
  leave n1 and n2 holding each other at a wrong state after n3 and n4 had
  recovered.

A larger MN1 group does not help, because it raises the flip charge of n3
and with it the spec charge of section 8. The widths of the pull-up and
pull-down groups were varied around the chosen values at 16 points, each
judged on the section IV cases at both corners with the spec charge restated
from its own flip charges. No point had fewer than the six misses of
section 10, and of the points with six misses the chosen sizes have the
lowest spec charge. The devices of the two-rail change were not part of
this variation. They take the sizes of the devices they pair with
(section 3).


6  Stacked-NMOS levels
======================

A node pulled up through a stacked NMOS rises quickly to about VDD less the
NMOS threshold, then creeps up by subthreshold current for microseconds. The
table below gives, for every such node, its level 2 ns after the write (the
level the strike cases start from), its DC level with the gate closed and D
at the complement, and its level at the check after it was struck down alone
at the spec charge. The figures are from ``crest strike`` at commit e946efe, run for each set and corner as ``make tnul-study`` runs it.

=====  ====  =======  ==========  ======  ===========  ============  ==========
D      node  corner   written V   DC V    long, 3 ns   short, 1 ns   gates
=====  ====  =======  ==========  ======  ===========  ============  ==========
0      n2    typical  0.751       0.960   0.735        0.711         MN6 MN8
0      n6    typical  0.755       0.960   0.735        0.713         MN13 MN15
0      n10   typical  0.753       0.960   0.735        0.711         MN1 MN20
1      n1    typical  0.752       0.960   0.735        0.710         MN5 MN11
1      n5    typical  0.753       0.960   0.735        0.714         MN12 MN18
1      n9    typical  0.751       0.960   0.735        0.712         MN4 MN19
0      n2    slow     0.644       0.843   0.629        0.598         MN6 MN8
0      n6    slow     0.656       0.843   0.629        0.603         MN13 MN15
0      n10   slow     0.650       0.843   0.629        0.599         MN1 MN20
1      n1    slow     0.646       0.843   0.629        0.598         MN5 MN11
1      n5    slow     0.651       0.843   0.629        0.604         MN12 MN18
1      n9    slow     0.647       0.843   0.629        0.600         MN4 MN19
=====  ====  =======  ==========  ======  ===========  ============  ==========

Every stacked node drives NMOS gates only, so none leaves a static current
in a PMOS, and every stored level is restored by an NMOS pull-down sized in
section 5. Q is at its rail (0.0% of VDD away) in both states at both
corners.

Note that a struck stacked node comes back to the level it had after the
write, not to its DC level. The strike cases are judged against the level
10 ps before the strike, 2 ns after a write, as a counter stage sees it. A
latch that has held its value for microseconds has its stacked nodes near
the DC level, 0.2 V higher, and a strike there would be judged a miss at the
check even though every node is on its stored side.


7  Polarity against the paper
=============================

The polarity rule (a node at 1 with NMOS diffusion is struck down, a node at
0 with PMOS diffusion is struck up) was applied to the levels of the
one-rail schematic just before the strike time, with no strike, for both
stored values. Every storage node that the paper strikes in sections III
and IV comes out strikeable in the paper's direction, including n3, n7 and
qs, which rise from 0 at D = 0. n1, n5 and n9 at D = 0 and n2, n6 and n10 at D = 1 carry
NMOS diffusion only and are not strikeable, as the paper's lists imply.

The differences are listed below, as the polarity test printed them at
commit 2e46b89, the last commit with one rail
(``cargo test --release --locked -p upset --test paper_polarity -- --ignored``).
They are the same at both corners, and ``make strike-check`` fails when
they change. The row of clk and nck names the one-rail phases.

==============================  ========  ==========================================
nodes                           D         difference and reason
==============================  ========  ==========================================
h2, h6, h10                     0         struck in the paper, not strikeable here.
                                          They lie between the two PMOS of an A
                                          stack, carry PMOS diffusion only and
                                          float near VDD at D = 0.
h3, h7, h11                     0         strikeable down, not struck in the
                                          paper, which considers only the
                                          floating h nodes. They are driven to
                                          VDD and carry the stack NMOS's
                                          diffusion.
h3, h4, h7, h8, h11, h12        1         strikeable, not struck in the paper,
                                          which strikes h nodes only at D = 0.
n8, n9                          1         strikeable, not struck in the paper.
                                          Its D = 1 lists are examples, and n8
                                          and n9 are the counterparts of n4 and
                                          n1, which it does strike.
k1n, k1p, k3n, k3p              0 and 1   inner nodes of the clocked elements,
                                          which the paper does not draw.
clk, nck, dn, qn                0 and 1   clock phases, inverted data and the
                                          output pair's inner node, which are
                                          not storage nodes of the paper.
==============================  ========  ==========================================


8  Flip charges and the spec charge
===================================

The least charge that flips each strikeable storage node past VDD/2 was found
by bisection on a log scale between 0.1 fC and 2 pC to 2%, the short pulse
bracketed from the long one. The table below lists it in fC, from ``crest strike`` at commit e946efe, run for each set and corner as ``make tnul-study`` runs it.

====  ====  =====  ============  =============  =========  ==========
D     node  sense  typical long  typical short  slow long  slow short
====  ====  =====  ============  =============  =========  ==========
0     n2    down   1.28          0.56           0.67       0.35
0     n3    up     55.84         3.19           25.27      2.33
0     n4    down   21.23         2.83           13.34      2.38
0     n6    down   1.28          0.59           0.71       0.40
0     n7    up     55.84         2.77           23.84      1.96
0     n8    down   8.07          1.57           4.98       1.33
0     n10   down   1.28          0.57           0.69       0.37
0     n11   down   15.28         1.75           8.55       1.45
0     qs    up     42.59         4.58           21.23      3.65
1     n1    down   1.28          0.57           0.68       0.36
1     n3    down   20.42         2.17           12.35      1.78
1     n4    up     40.98         4.24           20.03      3.36
1     n5    down   1.26          0.57           0.69       0.38
1     n7    down   8.07          1.57           4.98       1.33
1     n8    up     55.84         2.77           24.31      1.98
1     n9    down   1.26          0.57           0.68       0.37
1     n11   up     55.84         2.81           24.78      2.02
1     qs    down   13.87         2.88           8.72       2.46
====  ====  =====  ============  =============  =========  ==========

The largest flip charges are 55.84 fC (long pulse, n3 at D = 0, typical
corner) and 4.58 fC (short pulse, qs at D = 0, typical corner). The spec file
states 84 fC and 6.9 fC, 1.50 and 1.51 times these, so every struck node of a
multi-node case flips at both corners. At the slow corner the same charges
are 3.32 and 1.89 times the largest flip charge. The stacked nodes flip at
about 1 fC, because their pull-up is a source follower near its threshold.
These are figures of the one-rail schematic. The extracted cell's flip
charges and the qinj_margin rows come with the inject bench.


9  Paper bench on the schematic
===============================

Each case writes the latch as a counter stage does. The runs below drove
the single GATE pin of the one-rail schematic. The run starts transparent
at the complement of the value to store, GATE is high for 2 ns with D at
the value, D returns to the complement 0.2 ns after GATE falls, and the
strike lands 2 ns after GATE falls. The check is 3 ns after a long
strike and 1 ns after a short one, and the case is recovered when n1 to n11,
qs and Q are within 10% of VDD of their levels 10 ps before the strike, after
a write that left every storage node at its stored level. The charge is the
spec charge of the shape.

The paper bench (``crest paper``, signoff bench ``paper``) strikes the
triples n2, n3, n4 and n6, n8, qs with D = 0 in the paper's directions. Its
results on the schematic are given below, from ``crest strike`` at commit e946efe, run for each set and corner as ``make tnul-study`` runs it and from
``signoff sim signoff/crest.toml paper --schematic``, which gave the same
verdicts.

=======  ==========  =====  ===============  ==================================
corner   triple      shape  verdict          largest change at the check
=======  ==========  =====  ===============  ==================================
typical  n2 n3 n4    long   recovered        n10, 0.020 V
typical  n2 n3 n4    short  recovered        n2, 0.046 V
typical  n6 n8 qs    long   recovered        n10, 0.055 V
typical  n6 n8 qs    short  recovered        n6, 0.084 V
slow     n2 n3 n4    long   not recovered    n8, 1.167 V (module two flipped)
slow     n2 n3 n4    short  recovered        n2, 0.060 V
slow     n6 n8 qs    long   recovered        n6, 0.080 V
slow     n6 n8 qs    short  not recovered    Q, 1.083 V (Q lags qs)
=======  ==========  =====  ===============  ==================================

The figures are n2n3n4 = 1 and n6n8q = 1 at the typical corner, and 0 and 0
at the slow corner.


10  Section IV cases on the schematic
=====================================

Every single, double and triple strike of section IV of the paper was run
with both shapes at both corners, in the directions the polarity rule gives,
58 runs per corner. The h2 and h6 of the cases (H2), (H2, H4) and (H6, H8,
N4) are not strikeable (section 7), so the first case is not run and the
other two are run without them. The results, from ``crest strike`` at commit e946efe, run for each set and corner as ``make tnul-study`` runs it, are
summarised below.

=======  =====  =============  ===================  ================================
corner   runs   not recovered  a node left on the   cases not recovered
                               wrong side of VDD/2
=======  =====  =============  ===================  ================================
typical  58     1              1                    (N1, N5, Q) long
slow     58     5              5                    (N2, N3, N4) long, (N6, N8, Q)
                                                    short, (N7, N8, N11) long,
                                                    (N1, N5, Q) long, (N3, H4) long
=======  =====  =============  ===================  ================================

Every single and double strike of storage nodes recovered at both corners,
as did every case with h nodes alone. A struck h node is judged by the
storage nodes and Q, and its leftover level is printed. h4, struck up at
D = 0, is left at about 1.4 V, because nothing drives it in that state.


11  Misses and open points
==========================

Every case that did not recover is kept as a miss. The mechanism of each,
read from the node waveforms of its run, is given below.

- (N2, N3, N4) long, slow. n1 rises through its stack while n3 and n4 are
  flipped, MN11 then pulls n8 down against the weak MP8, and module two
  flips. After n3 and n4 recover, MN8 pulls n7 down only from the stacked
  level of n2 (about 0.55 V) against MP10, and module two is still wrong at
  the check.
- (N6, N8, Q) short, slow. qs is pulled up to 1.0 V, and its pull-down MN15
  waits for n6, which comes back through its stack only after n8 does. qs
  falls through VDD/2 0.96 ns after the strike and stands at 0.49 V at the
  1 ns check, below VDD/2 (0.54 V). The miss is Q, which lags qs through
  the output pair and is still at 1.08 V at the check. Q falls through
  VDD/2 1.27 ns after the strike. These times are from the same case run at
  commit e946efe for 3.5 ns past the strike with measures of the two
  crossings added.
- (N7, N8, N11) long, slow. Module two and n11 of module three are held wrong
  for the length of the long pulse, and module three follows before module
  one can restore module two.
- (N1, N5, Q) long, both corners. qs is pulled down while n5, the gate of
  MN18, is also down, so n11 rises through MP14 and turns off MP17, the
  pull-up that would restore qs. qs recovers only after n5 and then n11 do.
- (N3, H4) long, slow. h4 floats near 0 V at D = 0 and is struck up, and h2
  floats above VDD. When the strike on n3 turns on MN3, the charge of h4 and
  h2 lifts n1, and the A and B nodes of module one and then module two
  follow.

The paper rows therefore read 1 at the typical corner and 0 at the slow
corner on the one-rail schematic, and signoff/pending holds them with
these reasons.
Two further weaknesses are recorded. The recovery rule compares a stacked
node with its level 2 ns after a write (section 6), so a latch that has held
its value for microseconds would be judged against a level 0.2 V higher that
a struck node does not regain within the check. The schematic has no wiring
capacitance, and the extracted cell will move every figure of sections 6
to 10.


12  The drawn cell
==================

The cell is drawn on the device grid (``crates/cells/src/tnul.rs``) and
passes the kit's DRC and LVS, extraction, the LEF check, abutment and the
originality check in sign-off. The write pairs (MW1 to MW12) are 0.6 um wide
in the drawn cell, twice their width in section 3, because at the slow
corner the extracted cell's stacked nodes were still short of VDD/2 two
nanoseconds after a write with 0.3 um. The written start of the paper
bench now keeps both gates closed for 1.2 ns between the preset at the
complement and the write, so that the stacked nodes of the preset settle
above VDD/2 before the write is judged to toggle them. The short-pulse
charge of the spec file is 9.9 fC, restated from the short-pulse flip
charge of qs on this schematic (6.55 fC at the typical corner, from
``crest strike flip`` on the schematic with MP21, MN21, MP22 and MN22).

The benches on the extracted cell gave the verdicts below, from
``signoff sim signoff/crest.toml paper`` and ``rails`` at commit 29327c4.

=======  ==========  ======  ==========  ==================================
corner   triple      shape   start       verdict
=======  ==========  ======  ==========  ==================================
typical  n2 n3 n4    long    written     not recovered, module two flipped
typical  n2 n3 n4    short   written     recovered
typical  n2 n3 n4    long    held        recovered
typical  n2 n3 n4    short   held        recovered
typical  n6 n8 qs    long    written     not recovered, Q wrong
typical  n6 n8 qs    short   written     not recovered, qs not flipped
typical  n6 n8 qs    long    held        not recovered, Q wrong
typical  n6 n8 qs    short   held        not recovered, qs not flipped
slow     both        both    both        not recovered, n6 and n10 not
                                         written past VDD/2
=======  ==========  ======  ==========  ==================================

The same eight cases at each corner were run again with the strike source
that is exact by construction (``crest strike paper --netlist
build/extracted/crt_tnul_x1.spice`` at commit a35bda9), and every verdict
above was unchanged. The stacked nodes of D = 0 stand at the levels below
in those runs, written 10 ps before the strike of a written run and at the
held point of a held run. The D = 1 levels are from ``crest strike
degraded`` at the typical corner. At the slow corner that command stops,
because its unstruck write leaves n6 and n10 short of VDD/2.

=======  ====  ======  =========  =======
corner   D     node    written V  held V
=======  ====  ======  =========  =======
typical  0     n2      0.713      0.962
typical  0     n6      0.641      0.962
typical  0     n10     0.687      0.962
typical  1     n1      0.682      0.962
typical  1     n5      0.665      0.962
typical  1     n9      0.674      0.962
slow     0     n2      0.562      0.844
slow     0     n6      0.426      0.844
slow     0     n10     0.509      0.844
=======  ====  ======  =========  =======

The rails bench reads one_rail = 1 at the typical corner and 0 at the slow
corner, where the write leaves n6 and n10 (D = 0) and n1, n5, n7, n8 and n9
(D = 1) on the old side of VDD/2 (``crest rails --corner slow_1p08V_125C``
on the extracted cell of a867236), so that no case starts from a written
latch. n1 and n9 end within 0.1 V of VDD/2, n5 and n7 stay within 0.12 V of
ground, and n8 stays at 0.83 V. The
write of a stacked node through two NMOS in series reaches about VDD less
a threshold, close to VDD/2 at 1.08 V and 125 C, and the wiring of the
drawn cell adds to the capacitance it charges. The sizing search of
architecture section 3.2 is where these misses are to be resolved.

The planted fault ``tests/faults/n3_pulldown_min.patch`` shrinks MN1 to
0.15 um and drops its second finger. With it applied at commit 29327c4,
the paper bench reads n2n3n4 = 0 at both corners as the healthy cell does,
but at the typical corner none of the four n2, n3, n4 cases recovers
(three of four do in the healthy cell). The row itself was already 0, so
the plant cannot turn it from passing to failing, and sign-off's fault
check lists it as not caught until the row is met.
