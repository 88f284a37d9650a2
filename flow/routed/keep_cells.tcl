# ==============================================================================
# keep_cells.tcl  crest cells stay as instantiated
# ==============================================================================

# Set after the power grid, because global_connect skips an instance that is
# already marked and would leave its supply pins open.
set crest_cells [get_cells -filter "ref_name =~ crt_*"]
if { [llength $crest_cells] == 0 } {
    error "keep_cells.tcl: the netlist has no crt_ cells"
}
set_dont_touch $crest_cells
