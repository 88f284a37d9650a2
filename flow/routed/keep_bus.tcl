# ==============================================================================
# keep_bus.tcl  no buffer on the three-state bus
# ==============================================================================

# Each bus net has four three-state drivers, which the resizer must neither
# buffer nor split.
set bus_nets [get_nets bus*]
if { [llength $bus_nets] != 4 } {
    error "keep_bus.tcl: expected 4 bus nets, found [llength $bus_nets]"
}
set_dont_touch $bus_nets
