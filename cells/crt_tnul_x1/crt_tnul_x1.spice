* ==============================================================================
* crt_tnul_x1.spice  TNU self-recovering latch on stacked transistors
* ==============================================================================

.subckt crt_tnul_x1 D GATE1 GATE2 Q VDD VSS

* ------------------------------------------------------------------------------
* Clock phases of each rail, and the data inverter
* ------------------------------------------------------------------------------

* rail 1, beside module one
XMC1 nck1 GATE1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMC2 nck1 GATE1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMC3 clk1 nck1  VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMC4 clk1 nck1  VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1

* rail 2, beside module three
XMC5 nck2 GATE2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMC6 nck2 GATE2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMC7 clk2 nck2  VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMC8 clk2 nck2  VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1

XMI1 dn   D    VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMI2 dn   D    VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Write path, open only while GATE1 and GATE2 are both high
* ------------------------------------------------------------------------------

* transmission gates to qs and n4, each a rail-1 gate in series with a rail-2 gate
XMT1 mq   clk1 D    VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMT2 mq   nck1 D    VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMT5 qs   clk2 mq   VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMT6 qs   nck2 mq   VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMT3 m4   clk1 dn   VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMT4 m4   nck1 dn   VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMT7 n4   clk2 m4   VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMT8 n4   nck2 m4   VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* NMOS-only nodes are written through NMOS alone, so that they keep one polarity
XMW1  w1   clk1 D    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMW7  n1   clk2 w1   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMW2  w2   clk1 D    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMW8  n5   clk2 w2   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMW3  w3   clk1 D    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMW9  n9   clk2 w3   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMW4  w4   clk1 dn   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMW10 n2   clk2 w4   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMW5  w5   clk1 dn   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMW11 n6   clk2 w5   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMW6  w6   clk1 dn   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMW12 n10  clk2 w6   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Module one
* ------------------------------------------------------------------------------

* n4, clocked element of MP1, MP7, MN7 and MN4, on rail 1, with rail-2 devices
* in parallel so that n4 is driven unless both rails are high
XMP1 k1p  n3   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP7 n4   clk1 k1p  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN7 n4   nck1 k1n  VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XMP21 n4  clk2 k1p  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN21 n4  nck2 k1n  VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XMN4 k1n  n9   VSS  VSS sg13_lv_nmos w=1.2u l=0.13u ng=1

* n3, restored by the large MN1
XMP3 n3   n4   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN1 n3   n10  VSS  VSS sg13_lv_nmos w=1.2u l=0.13u ng=1

* n2, pulled up through a stacked NMOS
XMP2 h1   n3   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP5 h3   n3   h1   VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN2 n2   n4   h3   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN5 n2   n1   VSS  VSS sg13_lv_nmos w=0.15u l=0.39u ng=1

* n1, pulled up through a stacked NMOS
XMP4 h2   n4   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP6 h4   n4   h2   VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN3 n1   n3   h4   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN6 n1   n2   VSS  VSS sg13_lv_nmos w=0.15u l=0.39u ng=1

* ------------------------------------------------------------------------------
* Module two
* ------------------------------------------------------------------------------

XMP8  n8  n7   VDD  VDD sg13_lv_pmos w=0.15u l=0.26u ng=1
XMN11 n8  n1   VSS  VSS sg13_lv_nmos w=1.2u l=0.13u ng=1

XMP10 n7  n8   VDD  VDD sg13_lv_pmos w=0.15u l=0.26u ng=1
XMN8  n7  n2   VSS  VSS sg13_lv_nmos w=1.2u l=0.13u ng=1

XMP9  h5  n7   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP12 h7  n7   h5   VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN9  n6  n8   h7   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN12 n6  n5   VSS  VSS sg13_lv_nmos w=0.15u l=0.39u ng=1

XMP11 h6  n8   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP13 h8  n8   h6   VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN10 n5  n7   h8   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN13 n5  n6   VSS  VSS sg13_lv_nmos w=0.15u l=0.39u ng=1

* ------------------------------------------------------------------------------
* Module three
* ------------------------------------------------------------------------------

XMP14 n11 qs   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMN18 n11 n5   VSS  VSS sg13_lv_nmos w=1.2u l=0.13u ng=1

* qs, clocked element of MP17, MP15, MN14 and MN15, on rail 2, with rail-1
* devices in parallel so that qs is driven unless both rails are high
XMP17 k3p n11  VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP15 qs  clk2 k3p  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN14 qs  nck2 k3n  VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XMP22 qs  clk1 k3p  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN22 qs  nck1 k3n  VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XMN15 k3n n6   VSS  VSS sg13_lv_nmos w=1.2u l=0.13u ng=1

XMP16 h9  qs   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP19 h11 qs   h9   VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN16 n10 n11  h11  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN19 n10 n9   VSS  VSS sg13_lv_nmos w=0.15u l=0.39u ng=1

XMP18 h10 n11  VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP20 h12 n11  h10  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN17 n9  qs   h12  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN20 n9  n10  VSS  VSS sg13_lv_nmos w=0.15u l=0.39u ng=1

* ------------------------------------------------------------------------------
* Output pair
* ------------------------------------------------------------------------------

XMO1 qn   qs   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMO2 qn   qs   VDD  VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMO3 Q    qn   VSS  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMO4 Q    qn   VDD  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

.ends crt_tnul_x1
