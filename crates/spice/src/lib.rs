// ==============================================================================
// lib.rs  ngspice runs, corners and waveforms
// ==============================================================================

pub mod corner;
pub mod netlist;
pub mod runner;
pub mod wave;

/// A number as the decks write it.
pub fn spice_number(value: f64) -> String {
    format!("{value:.6e}")
}
