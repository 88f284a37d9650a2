* ==============================================================================
* crt_ce2_x1.spice  two-input C-element with keeper
* ==============================================================================

.subckt crt_ce2_x1 A B Y VDD VSS

* input stacks
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMN2 x  B n1  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMP2 x  B p1  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* keeper, long and narrow so that either stack overpowers it
XMN3 x Y VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XMP3 x Y VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1

* output inverter
XMN4 Y x VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP4 Y x VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

.ends crt_ce2_x1
