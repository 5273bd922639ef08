// ---------------------------------------------------------------------------
// mod.rs : read-back figures against the transistor pad
// ---------------------------------------------------------------------------

pub mod figures;
pub mod interp;
pub mod verify;
