* ==============================================================================
* no_subckt.spice  capacitors with no subcircuit around them
* ==============================================================================
Cw0 n1 VSS 4.0e-15
Cw1 n1 clk1 1.2f
