* ==============================================================================
* value_missing.spice  capacitor line without a value
* ==============================================================================
.subckt crt_tnul_x1 D GATE1 GATE2 Q VDD VSS
Cw0 n1 VSS 4.0e-15
Cw1 n1 clk1
Cw2 n2 VDD 2.0f
.ends crt_tnul_x1
