// ---------------------------------------------------------------------------
// mod.rs : read-back figures against the transistor pad
// ---------------------------------------------------------------------------

pub mod crossing;
pub mod driver;
pub mod figures;
pub mod kit_loads;
pub mod kukd;
pub mod loadline;
pub mod nets;
pub mod pad;
pub mod ranking;
pub mod staged;
pub mod timing;
pub mod verify;
