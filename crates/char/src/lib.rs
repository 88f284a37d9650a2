// ==============================================================================
// lib.rs  characterisation of the crest cells with ngspice
// ==============================================================================

pub mod capture;
pub mod characterise;
pub mod deck;
pub mod liberty;
pub mod liberty_reader;
pub mod measure;
pub mod model;
pub mod swap;
pub mod widths;
