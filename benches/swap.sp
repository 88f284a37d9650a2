* ==============================================================================
* swap.sp  crt_ce2_x1 while A and B swap
* ==============================================================================

* crest swap fills the fields between at-signs and puts the case name on the
* title line. The run starts from the operating point with A and B agreeing
* at the held level, so Y starts settled there.

.include "@HEADER@"
.include "@NETLIST@"
.option method=gear reltol=1e-4

xdut  a b y vdd vss crt_ce2_x1
vvdd  vdd 0 @VDD@
vvss  vss 0 0
cy    y   0 @LOAD@

* inputs
va    a   0 @A@
vb    b   0 @B@

.control
tran 1p @STOP@ 0 @STEP@
@MEASURES@
.endc
.end
