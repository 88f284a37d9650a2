// ==============================================================================
// lib.rs  IHP SG13G2 kit reader and device builders
// ==============================================================================

pub mod devices;
pub mod kit;

pub use kit::{RowTemplate, Tech};
