// ---------------------------------------------------------------------------
// worker.rs : job files, worker processes and cached runs
// ---------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{Context, Result, anyhow, bail};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};

use super::cache::{self, Cache};
use super::session::{Point, Session, Vectors};

// ---------------------------------------------------------------------------
// Job
// ---------------------------------------------------------------------------

/// One loaded circuit and the points swept in it.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Job {
    pub name: String,
    pub corner: String,
    pub deck: String,
    pub cache: PathBuf,
    pub points: Vec<Point>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Done {
    pub version: String,
    pub keys: Vec<String>,
    pub simulated: usize,
}

pub struct JobResult {
    pub job: Job,
    pub done: Done,
    cache: PathBuf,
}

impl JobResult {
    pub fn vectors(&self, index: usize) -> Result<Vectors> {
        let key = self.done.keys.get(index).ok_or_else(|| anyhow!("job {} has no point {index}", self.job.name))?;
        Cache::new(&self.cache)?.load(key).ok_or_else(|| {
            anyhow!("job {}: point {} is not in the cache after its run", self.job.name, self.job.points[index].label)
        })
    }

    pub fn by_label(&self, label: &str) -> Result<Vectors> {
        let index = self
            .job
            .points
            .iter()
            .position(|p| p.label == label)
            .ok_or_else(|| anyhow!("job {} has no point {label}", self.job.name))?;
        self.vectors(index)
    }
}

// ---------------------------------------------------------------------------
// Worker side
// ---------------------------------------------------------------------------

/// Runs one job file in this process: every point is taken from the cache
/// or simulated, and the circuit is loaded only on the first miss.
pub fn run_job_file(path: &Path) -> Result<()> {
    let text = fs::read_to_string(path).with_context(|| format!("job file {} is missing", path.display()))?;
    let job: Job = toml::from_str(&text).with_context(|| format!("job file {} is garbled", path.display()))?;
    let folder = path.parent().unwrap_or(Path::new(".")).to_path_buf();
    let done = run_job(&job, &folder)?;
    fs::write(folder.join("done.toml"), toml::to_string(&done)?)?;
    Ok(())
}

pub fn run_job(job: &Job, folder: &Path) -> Result<Done> {
    let cache = Cache::new(&job.cache)?;
    let normalised = cache::normalise_deck(&job.deck, folder)
        .with_context(|| format!("job {} (corner {}): deck includes", job.name, job.corner))?;
    let mut session = Session::start()?;
    let version = session.version().to_string();
    let mut keys = Vec::new();
    let mut simulated = 0;
    for point in &job.points {
        let key = cache::key(&version, &normalised, point);
        if cache.load(&key).is_none() {
            if !session.is_loaded() {
                session
                    .load(&job.deck)
                    .with_context(|| format!("job {} (corner {}): loading the deck", job.name, job.corner))?;
            }
            let vectors = session.run(point).with_context(|| {
                format!("job {} (corner {}), point {}: `{}`", job.name, job.corner, point.label, point.analysis)
            })?;
            cache.store(&key, &vectors)?;
            simulated += 1;
        }
        keys.push(key);
    }
    Ok(Done { version, keys, simulated })
}

// ---------------------------------------------------------------------------
// Parent side
// ---------------------------------------------------------------------------

/// Writes each job to its own run folder and runs the jobs as worker
/// processes, `workers` at a time.
pub fn run_jobs(jobs: Vec<Job>, runs: &Path, workers: usize) -> Result<Vec<JobResult>> {
    let executable = std::env::current_exe()?;
    let pool = rayon::ThreadPoolBuilder::new().num_threads(workers.max(1)).build()?;
    pool.install(|| {
        jobs.into_par_iter()
            .map(|job| {
                let folder = runs.join(job.name.replace(['/', ' '], "_"));
                let _ = fs::remove_dir_all(&folder);
                fs::create_dir_all(&folder)?;
                let job_path = folder.join("job.toml");
                fs::write(&job_path, toml::to_string(&job)?)?;
                fs::write(folder.join("deck.sp"), &job.deck)?;
                let output = Command::new(&executable)
                    .arg("worker")
                    .arg(&job_path)
                    .env("OMP_NUM_THREADS", "1")
                    .output()
                    .with_context(|| format!("cannot start a worker for job {}", job.name))?;
                fs::write(folder.join("worker.log"), [&output.stdout[..], &output.stderr[..]].concat())?;
                if !output.status.success() {
                    let stderr = String::from_utf8_lossy(&output.stderr);
                    let tail: Vec<&str> = stderr.lines().rev().take(8).collect();
                    bail!(
                        "worker for job {} failed ({}):\n{}",
                        job.name,
                        output.status,
                        tail.into_iter().rev().collect::<Vec<_>>().join("\n")
                    );
                }
                let done: Done = toml::from_str(
                    &fs::read_to_string(folder.join("done.toml"))
                        .with_context(|| format!("worker for job {} wrote no result", job.name))?,
                )?;
                if done.keys.len() != job.points.len() {
                    bail!("worker for job {} returned {} keys for {} points", job.name, done.keys.len(), job.points.len());
                }
                let cache = job.cache.clone();
                Ok(JobResult { job, done, cache })
            })
            .collect()
    })
}

pub fn default_workers() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
}
