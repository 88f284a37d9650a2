* ==============================================================================
* capture.sp  crt_tnul_x1 at its own setup, settled at the old level
* ==============================================================================

* crest capture fills the fields between at-signs and puts the case name on
* the title line. The run starts from the operating point with both gates
* high and D at the old level, where a latch sits whose D has not moved for
* a long time, so the stacked nodes stand at their settled levels.

.include "@HEADER@"
.include "@NETLIST@"
.option method=gear reltol=1e-4

xdut  d gate1 gate2 q vdd vss crt_tnul_x1
vvdd  vdd   0 @VDD@
vvss  vss   0 0
cq    q     0 1f

* data and gates
vd    d     0 @D@
vg1   gate1 0 @GATE1@
vg2   gate2 0 @GATE2@

.control
tran 1p @STOP@ 0 @STEP@
@MEASURES@
.endc
.end
