// ---------------------------------------------------------------------------
// lib.rs : oblique-trace library root
// ---------------------------------------------------------------------------

pub mod characterise;
pub mod ibis;
pub mod pad;
pub mod playback;
pub mod spice;
