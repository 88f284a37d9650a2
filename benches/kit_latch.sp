* kit_latch.sp  strike case of the kit latch sg13g2_dlhq_1
*
* crest inject --latch kit fills the fields between at-signs, with the
* protocol of benches/paper.sp on the one gate of the kit latch.

.include "@HEADER@"
.include "@NETLIST@"
.option method=gear

xdut  q d gate1 vdd vss sg13g2_dlhq_1
vvdd  vdd   0 @VDD@
vvss  vss   0 0
cq    q     0 2f

* preset to the complement, write, then hold D at the complement
vd    d     0 pwl(0 @D_HOLD@ @D_WRITE@ @D_HOLD@ @D_WRITE_END@ @D_DATA@
+                 @D_FLIP@ @D_DATA@ @D_FLIP_END@ @D_HOLD@)
vg1   gate1 0 pwl(0 @GATE_HIGH@ @PRESET_CLOSE@ @GATE_HIGH@ @PRESET_CLOSE_END@ 0
+                 @GATE_RISE@ 0 @GATE_RISE_END@ @GATE_HIGH@ @GATE_FALL@ @GATE_HIGH@ @GATE_FALL_END@ 0)

* held start
@NODESETS@

* strikes
@STRIKES@

.control
tran 20p @STOP@
@MEASURES@
.endc
.end
