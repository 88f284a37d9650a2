* ==============================================================================
* rails.sp  crt_tnul_x1 with one clock rail high alone
* ==============================================================================

* crest rails fills the fields between at-signs and puts the case name on the
* title line. The same template serves the transients and the operating
* points (op), whose sources are then plain dc levels.

.include "@HEADER@"
.include "@NETLIST@"
.option method=gear

xdut  d gate1 gate2 q vdd vss crt_tnul_x1
vvdd  vdd   0 @VDD@
vvss  vss   0 0
cq    q     0 2f

* data and gates
vd    d     0 @D@
vg1   gate1 0 @GATE1@
vg2   gate2 0 @GATE2@

* stored state
@NODESETS@

.control
@ANALYSIS@
@MEASURES@
.endc
.end
