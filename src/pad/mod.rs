// ---------------------------------------------------------------------------
// mod.rs : pad benches, modes, corners, netlist and extraction
// ---------------------------------------------------------------------------

pub mod bench;
pub mod corners;
pub mod extract;
pub mod modes;
pub mod netlist;
