// ==============================================================================
// lib.rs  strike cases, their judge and the latch benches
// ==============================================================================

pub mod cases;
pub mod inject;
pub mod paper;
pub mod polarity;
pub mod rails;
pub mod strike;
