// ---------------------------------------------------------------------------
// mod.rs : pad benches, drive modes, corners and netlist
// ---------------------------------------------------------------------------

pub mod bench;
pub mod corners;
pub mod modes;
pub mod netlist;
