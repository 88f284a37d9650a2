* ==============================================================================
* tnul_wiring.spice  hand-summed wiring capacitors of crt_tnul_x1
* ==============================================================================
.subckt crt_tnul_x1 D GATE1 GATE2 Q VDD VSS
X0 qn qs VDD VDD sg13_lv_pmos ad=0.189p pd=1.74u as=0.189p ps=1.74u w=0.42u l=0.13u pre_layout=0
X1 n1 clk2 w1 VSS sg13_lv_nmos ad=0.135p pd=1.2u as=0.4335p ps=2.045u
+ w=0.6u l=0.13u pre_layout=0

* n1 at 25 %, in four notations
Cw0 n1 VSS 4.0e-15
Cw1 n1 n2 500a
Cw2 n1 clk1 1.2fF
Cw3 nck2 n1 0.0003p

* n2 through n5
Cw4 n2 VDD 2.0f
Cw5 n2 clk2 0.3f
Cw6 n3 VSS 0.85f
Cw7 nck1 n3 0.15f
Cw8 n4 VDD 8.499f
Cw9 n4 clk1 1.501f
Cw10 n5 VSS 0.8501f
Cw11 clk2 n5 0.1499f

* other storage nodes
Cw12 n6 VSS 1.0f
Cw13 n7 VSS 1.0f
Cw14 n6 n7 0.2f
Cw15 n8 VDD 1.5f
Cw16 n9 VSS 2.0f
Cw17 n10 VSS 1.0f
Cw18 n11 VDD 1.0f
Cw19 qs VSS 1.2f
Cw20 qs nck2 0.05f
Cw21 qs Q 0.3f
Cw22 h1 VDD 0.1f
Cw23 h2 VDD 0.1f
Cw24 h1 h2 0.02f
Cw25 h3 VDD 0.1f
Cw26 h4 VSS 0.4f
Cw27 h5 VDD 0.1f
Cw28 h6 VDD 0.1f
Cw29 h7 VSS 0.3f
Cw30 h8 VSS 0.5f
Cw31 h9 VSS 0.1f
Cw32 h10 VSS 0.1f
Cw33 h11 VSS 0.3f
Cw34 h12 VSS 0.6f

* phase nets
Cw35 clk1 nck1 0.4f
Cw36 clk1 VSS 2.0f
Cw37 nck1 VDD 1.0f
Cw38 clk2 nck2 0.25f
Cw39 clk2 VSS 1.5f
Cw40 nck2 VDD 1.2f
.ends crt_tnul_x1
