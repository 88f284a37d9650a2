* inject.sp  restarted strike case of crt_tnul_x1 on two clock rails
*
* crest inject fills the fields between at-signs. Every net starts at the level
* that the quiet run of the same value and start reached 10 ps before its
* strike, with D at the complement and both gates low as they stand there.

.include "@HEADER@"
.include "@NETLIST@"
.option method=gear

xdut  d gate1 gate2 q vdd vss crt_tnul_x1
vvdd  vdd   0 @VDD@
vvss  vss   0 0
cq    q     0 2f
vd    d     0 @D_HOLD@
vg1   gate1 0 0
vg2   gate2 0 0

* levels of the quiet run, held for the operating point only: with uic the
* inner nodes of the kit's device models would start at 0 V
@INITIAL@

* strikes
@STRIKES@

.control
tran 20p @STOP@
@MEASURES@
.endc
.end
