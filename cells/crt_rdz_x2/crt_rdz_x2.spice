* ==============================================================================
* crt_rdz_x2.spice  three-state column read-out driver, drive 2
* ==============================================================================

.subckt crt_rdz_x2 A OE Z VDD VSS

* data and enable inverters
XMN1 an  A  VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP1 an  A  VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN2 oen OE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP2 oen OE VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* output stage, two stacks on either side of the shared Z contact; the enable
* devices sit at the rails and the data devices at Z
XMN3 n1  OE  VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMN4 Z   an  n1  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMN5 Z   an  n2  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMN6 n2  OE  VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP3 p1  oen VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMP4 Z   an  p1  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMP5 Z   an  p2  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMP6 p2  oen VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

.ends crt_rdz_x2
