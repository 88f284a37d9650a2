* paper.sp  strike case of crt_tnul_x1 on two clock rails
*
* crest paper and crest strike fill the fields between at-signs. The held
* start uses the same sources with both gates low and D at the complement
* throughout, and its nodesets steer the operating point to the stored value.

.include "@HEADER@"
.include "@NETLIST@"
.option method=gear

xdut  d gate1 gate2 q vdd vss crt_tnul_x1
vvdd  vdd   0 @VDD@
vvss  vss   0 0
cq    q     0 2f

* preset to the complement, write, then hold D at the complement
vd    d     0 pwl(0 @D_HOLD@ @D_WRITE@ @D_HOLD@ @D_WRITE_END@ @D_DATA@
+                 @D_FLIP@ @D_DATA@ @D_FLIP_END@ @D_HOLD@)

* both rails, pulsed together
vg1   gate1 0 pwl(0 @GATE_HIGH@ @PRESET_CLOSE@ @GATE_HIGH@ @PRESET_CLOSE_END@ 0
+                 @GATE_RISE@ 0 @GATE_RISE_END@ @GATE_HIGH@ @GATE_FALL@ @GATE_HIGH@ @GATE_FALL_END@ 0)
vg2   gate2 0 pwl(0 @GATE_HIGH@ @PRESET_CLOSE@ @GATE_HIGH@ @PRESET_CLOSE_END@ 0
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
