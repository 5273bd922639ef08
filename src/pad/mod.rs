// ---------------------------------------------------------------------------
// mod.rs : pad pins, drive modes, corners and netlist
// ---------------------------------------------------------------------------

pub mod corners;
pub mod modes;
pub mod netlist;
