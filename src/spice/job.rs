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
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Done {
    pub version: String,
    pub keys: Vec<String>,
    pub simulated: usize,
    pub load_seconds: f64,
    pub analysis_seconds: f64,
    pub total_seconds: f64,
}
