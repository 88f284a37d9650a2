* ==============================================================================
* device_caps.sp  switched capacitance of the kit's lv NMOS and PMOS
* ==============================================================================

* Every terminal under test is swept once across the supply through a 0 V
* ammeter, whose integrated current is the charge of the swing. Typical
* corner, 1.2 V and 25 C, with pre_layout=0 as in the extracted netlist.
* It runs from any folder with PDK_ROOT set: ngspice -b device_caps.sp

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2

vvdd  vdd  0 {vdd}
vswp  swp  0 pwl(0 0 1n 0 3n {vdd})

* ------------------------------------------------------------------------------
* Gates, with drain, source and bulk on their rail
* ------------------------------------------------------------------------------

* two lengths at one width part the area term from the width term
vgns  swp gns  0
xgns  0   gns  0   0   sg13_lv_nmos w=1u l=0.13u ad=0.3p pd=2.6u as=0.3p ps=2.6u pre_layout=0
vgnl  swp gnl  0
xgnl  0   gnl  0   0   sg13_lv_nmos w=1u l=0.39u ad=0.3p pd=2.6u as=0.3p ps=2.6u pre_layout=0
vgps  swp gps  0
xgps  vdd gps  vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p pd=2.6u as=0.3p ps=2.6u pre_layout=0
vgpl  swp gpl  0
xgpl  vdd gpl  vdd vdd sg13_lv_pmos w=1u l=0.39u ad=0.3p pd=2.6u as=0.3p ps=2.6u pre_layout=0

* ------------------------------------------------------------------------------
* Drains, with gate, source and bulk on their rail
* ------------------------------------------------------------------------------

* As stays above zero, because the kit's subcircuit draws its own diffusion
* when it is zero. Area and perimeter are each raised alone from next to
* nothing, and what is left at neither is the per-width part (the gate
* overlap and the junction's gate edge).
vdne  swp dne  0
xdne  dne 0    0   0   sg13_lv_nmos w=1u l=0.13u ad=1e-18 pd=1e-12 as=1e-18 ps=1e-12 pre_layout=0
vdna  swp dna  0
xdna  dna 0    0   0   sg13_lv_nmos w=1u l=0.13u ad=1p    pd=1e-12 as=1e-18 ps=1e-12 pre_layout=0
vdnp  swp dnp  0
xdnp  dnp 0    0   0   sg13_lv_nmos w=1u l=0.13u ad=1e-18 pd=10u   as=1e-18 ps=1e-12 pre_layout=0
vdpe  swp dpe  0
xdpe  dpe vdd  vdd vdd sg13_lv_pmos w=1u l=0.13u ad=1e-18 pd=1e-12 as=1e-18 ps=1e-12 pre_layout=0
vdpa  swp dpa  0
xdpa  dpa vdd  vdd vdd sg13_lv_pmos w=1u l=0.13u ad=1p    pd=1e-12 as=1e-18 ps=1e-12 pre_layout=0
vdpp  swp dpp  0
xdpp  dpp vdd  vdd vdd sg13_lv_pmos w=1u l=0.13u ad=1e-18 pd=10u   as=1e-18 ps=1e-12 pre_layout=0

* ------------------------------------------------------------------------------
* Charges of the swing, and the figures in fF per um2 and per um
* ------------------------------------------------------------------------------

.control
pre_set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
tran 1p 4n 0 5p
foreach probe gns gnl gps gpl dne dna dnp dpe dpa dpp
  meas tran q_$probe integ i(v$probe) from=0.5n to=3.5n
end
let scale = 1e15 / 1.2
let nmos_gate_area_ff_um2  = (q_gnl - q_gns) * scale / 0.26
let nmos_gate_width_ff_um  = q_gns * scale - 0.13 * nmos_gate_area_ff_um2
let pmos_gate_area_ff_um2  = (q_gpl - q_gps) * scale / 0.26
let pmos_gate_width_ff_um  = q_gps * scale - 0.13 * pmos_gate_area_ff_um2
let nmos_drain_area_ff_um2 = (q_dna - q_dne) * scale
let nmos_drain_perim_ff_um = (q_dnp - q_dne) * scale / 10
let nmos_drain_width_ff_um = q_dne * scale
let pmos_drain_area_ff_um2 = (q_dpa - q_dpe) * scale
let pmos_drain_perim_ff_um = (q_dpp - q_dpe) * scale / 10
let pmos_drain_width_ff_um = q_dpe * scale
print nmos_gate_area_ff_um2 nmos_gate_width_ff_um pmos_gate_area_ff_um2 pmos_gate_width_ff_um
print nmos_drain_area_ff_um2 nmos_drain_perim_ff_um nmos_drain_width_ff_um
print pmos_drain_area_ff_um2 pmos_drain_perim_ff_um pmos_drain_width_ff_um
.endc
.end
