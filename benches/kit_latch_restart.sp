* kit_latch_restart.sp  restarted strike case of the kit latch sg13g2_dlhq_1
*
* crest inject --latch kit fills the fields between at-signs, as
* benches/inject.sp does for crt_tnul_x1.

.include "@HEADER@"
.include "@NETLIST@"
.option method=gear

xdut  q d gate1 vdd vss sg13g2_dlhq_1
vvdd  vdd   0 @VDD@
vvss  vss   0 0
cq    q     0 2f
vd    d     0 @D_HOLD@
vg1   gate1 0 0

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
