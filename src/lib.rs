// ---------------------------------------------------------------------------
// lib.rs : oblique-trace library root
// ---------------------------------------------------------------------------

pub mod characterise;
pub mod config;
pub mod ibis;
pub mod pad;
pub mod pending;
pub mod playback;
pub mod spice;
