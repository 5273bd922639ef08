// ---------------------------------------------------------------------------
// mod.rs : characterise
// ---------------------------------------------------------------------------

pub mod ccomp;
pub mod decimate;
pub mod iv;
pub mod thresholds;
pub mod flow;
