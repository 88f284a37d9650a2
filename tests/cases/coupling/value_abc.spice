* ==============================================================================
* value_abc.spice  capacitor line with a value that is no number
* ==============================================================================
.subckt crt_tnul_x1 D GATE1 GATE2 Q VDD VSS
Cw0 n1 VSS 4.0e-15
Cw1 n1 clk1 abc
Cw2 n2 VDD 2.0f
.ends crt_tnul_x1
