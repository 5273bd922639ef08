// ---------------------------------------------------------------------------
// mod.rs : ngspice engine, cache, decks and workers
// ---------------------------------------------------------------------------

pub mod cache;
pub mod count;
pub mod deck;
pub mod ffi;
pub mod job;
pub mod progress;
pub mod session;
pub mod worker;
