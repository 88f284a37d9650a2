* paper.sp  write-then-strike case of crt_tnul_x1
*
* The driver (crest paper, crest strike) fills the fields between at-signs.
* The latch is written as a counter stage writes it: D at the stored value
* through a 2 ns gate pulse, then D at the complement while the strike lands.
* The run starts transparent at the complement, so the operating point is
* never in doubt and the write really flips every node.

.include "@HEADER@"
.include "@NETLIST@"
.option method=gear

xdut  d gate q vdd vss crt_tnul_x1
vvdd  vdd  0 @VDD@
vvss  vss  0 0
cq    q    0 2f

* preset to the complement, write, then hold D at the complement
vd    d    0 pwl(0 @D_COMPLEMENT@ @D_WRITE@ @D_COMPLEMENT@ @D_WRITE_END@ @D_STORED@
+                @D_FLIP@ @D_STORED@ @D_FLIP_END@ @D_COMPLEMENT@)
vg    gate 0 pwl(0 @VDD@ @PRESET_CLOSE@ @VDD@ @PRESET_CLOSE_END@ 0
+                @GATE_RISE@ 0 @GATE_RISE_END@ @VDD@ @GATE_FALL@ @VDD@ @GATE_FALL_END@ 0)

* strikes
@STRIKES@

.control
tran 20p @STOP@
@MEASURES@
.endc
.end
