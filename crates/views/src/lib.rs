// ==============================================================================
// lib.rs  LEF, CDL and netlist views of the cells
// ==============================================================================

pub mod cdl;
pub mod datasheet;
pub mod lef;
pub mod verilog;
