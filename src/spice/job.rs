// ---------------------------------------------------------------------------
// job.rs : one loaded circuit, its points and its done record
// ---------------------------------------------------------------------------

use std::path::PathBuf;

use serde::{Deserialize, Serialize};

use super::session::Point;

// ---------------------------------------------------------------------------
// Job
// ---------------------------------------------------------------------------

/// One loaded circuit and the points swept in it.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Job {
    pub name: String,
    pub corner: String,
    pub modes: Vec<String>,
    pub deck: String,
    pub cache: PathBuf,
    pub points: Vec<Point>,
    /// A point halted by its count is recorded and the job goes on, where
    /// a bench withholds that point's figure; otherwise it fails the job
    #[serde(default)]
    pub withhold_halted: bool,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Done {
    pub version: String,
    pub keys: Vec<String>,
    pub simulated: usize,
    pub load_seconds: f64,
    pub analysis_seconds: f64,
    pub total_seconds: f64,
    /// Accepted time points of each transient simulated, with its limit
    #[serde(default)]
    pub counts: Vec<Counted>,
    /// Points halted by their count, each with its line
    #[serde(default)]
    pub halted: Vec<HaltedPoint>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Counted {
    pub label: String,
    pub points: usize,
    pub limit: usize,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct HaltedPoint {
    pub index: usize,
    pub label: String,
    pub line: String,
}
