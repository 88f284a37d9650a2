# ==============================================================================
# synth.tcl  synthesis of crest_vote_bus onto the kit's cells
# ==============================================================================

yosys -import

set kit_lib   $::env(KIT_LIB)
set crest_lib $::env(CREST_LIB)
set dont_use  {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}

set dont_use_args {}
foreach cell $dont_use {
    lappend dont_use_args -dont_use $cell
}

# Cells and the drive module as black boxes
read_liberty -lib $kit_lib
read_liberty -lib $crest_lib
read_verilog -lib $::env(DRIVE_V)
read_verilog -sv $::env(TOP_V)

# Generic synthesis
hierarchy -check -top crest_vote_bus
synth -top crest_vote_bus -flatten

# Mapping to the kit
dfflibmap -liberty $kit_lib {*}$dont_use_args
opt
setundef -zero
abc -liberty $kit_lib {*}$dont_use_args
splitnets
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# The drive module is still a black box here, so every net has one driver.
tee -o $::env(REPORT) stat -liberty $kit_lib
check -assert -mapped

write_verilog -noattr -noexpr -nohex -nodec $::env(NETLIST)
