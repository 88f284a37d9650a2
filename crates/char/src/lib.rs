// ==============================================================================
// lib.rs  characterisation of the crest cells with ngspice
// ==============================================================================

pub mod characterise;
pub mod corner;
pub mod deck;
pub mod liberty;
pub mod liberty_reader;
pub mod measure;
pub mod model;
pub mod polarity;
pub mod rails;
pub mod runner;
pub mod strike;
pub mod upset;
pub mod wave;
