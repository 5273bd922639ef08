// ---------------------------------------------------------------------------
// worker.rs : job files, worker processes and cached runs
// ---------------------------------------------------------------------------

use std::collections::VecDeque;
use std::fs;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Instant;

use anyhow::{Context, Result, anyhow, bail};

use super::cache::{self, Cache};
use super::count::Halted;
use super::job::{Counted, Done, HaltedPoint, Job};
use super::progress::{Event, Reporter};
use super::session::{Session, Vectors};

// ---------------------------------------------------------------------------
// Results
// ---------------------------------------------------------------------------

pub struct JobResult {
    pub job: Job,
    pub done: Done,
    cache: PathBuf,
}

impl JobResult {
    pub fn vectors(&self, index: usize) -> Result<Vectors> {
        if let Some(halted) = self.done.halted.iter().find(|h| h.index == index) {
            bail!("job {}: {}", self.job.name, halted.line);
        }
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
    let start = Instant::now();
    let cache = Cache::new(&job.cache)?;
    let normalised = cache::normalise_deck(&job.deck, folder)
        .with_context(|| format!("job {} (corner {}): deck includes", job.name, job.corner))?;
    let mut session = Session::start()?;
    let version = session.version().to_string();
    let keys: Vec<String> = job.points.iter().map(|point| cache::key(&version, &normalised, point)).collect();
    let missing: Vec<usize> = (0..keys.len()).filter(|&k| cache.load(&keys[k]).is_none()).collect();
    eprintln!("{}", Event::Start { simulate: missing.len(), cached: keys.len() - missing.len() }.line());

    let mut load_seconds = 0.0;
    let mut analysis_seconds = 0.0;
    let mut counts = Vec::new();
    let mut halted = Vec::new();
    for (count, &k) in missing.iter().enumerate() {
        let point = &job.points[k];
        if !session.is_loaded() {
            let load = Instant::now();
            session
                .load(&job.deck)
                .with_context(|| format!("job {} (corner {}): loading the deck", job.name, job.corner))?;
            load_seconds = load.elapsed().as_secs_f64();
        }
        let analysis = Instant::now();
        let context = || format!("job {} (corner {}), point {}: `{}`", job.name, job.corner, point.label, point.analysis);
        let result = session.run(point);
        let seconds = analysis.elapsed().as_secs_f64();
        analysis_seconds += seconds;
        let vectors = match result {
            Ok(vectors) => vectors,
            Err(error) if job.withhold_halted && error.downcast_ref::<Halted>().is_some() => {
                let line = format!("{:#}", error.context(context()));
                eprintln!("worker: {line}");
                halted.push(HaltedPoint { index: k, label: point.label.clone(), line });
                eprintln!("{}", Event::Point { index: count + 1, seconds, label: point.label.clone() }.line());
                continue;
            }
            Err(error) => return Err(error.context(context())),
        };
        if let Some((points, limit)) = session.last_count() {
            counts.push(Counted { label: point.label.clone(), points, limit });
        }
        cache.store(&keys[k], &vectors)?;
        eprintln!("{}", Event::Point { index: count + 1, seconds, label: point.label.clone() }.line());
    }
    Ok(Done {
        version,
        keys,
        simulated: missing.len(),
        load_seconds,
        analysis_seconds,
        total_seconds: start.elapsed().as_secs_f64(),
        counts,
        halted,
    })
}

// ---------------------------------------------------------------------------
// Parent side
// ---------------------------------------------------------------------------

/// Relative cost of a job for its place in the queue: its load, a DC sweep
/// twice a transient point, which took 40 to 110 s against 20 to 60 s on
/// the extraction
pub fn weight(job: &Job) -> f64 {
    1.0 + job.points.iter().map(|p| if p.analysis.trim_start().starts_with("dc") { 2.0 } else { 1.0 }).sum::<f64>()
}

/// The order in which the jobs start: heaviest first, ties in list order.
pub fn queue_order(jobs: &[Job]) -> Vec<usize> {
    let mut order: Vec<usize> = (0..jobs.len()).collect();
    order.sort_by(|&a, &b| weight(&jobs[b]).total_cmp(&weight(&jobs[a])));
    order
}

/// Writes each job to its own run folder and runs the jobs as worker
/// processes, `workers` at a time, the heaviest first, so that no long job
/// starts last. The results keep the order of `jobs`.
pub fn run_jobs(jobs: Vec<Job>, runs: &Path, workers: usize) -> Result<Vec<JobResult>> {
    let order = queue_order(&jobs);
    let slots: Vec<std::sync::Mutex<Option<Job>>> = jobs.into_iter().map(|job| std::sync::Mutex::new(Some(job))).collect();
    let results: Vec<std::sync::Mutex<Option<Result<JobResult>>>> = (0..slots.len()).map(|_| std::sync::Mutex::new(None)).collect();
    let next = std::sync::atomic::AtomicUsize::new(0);
    let executable = std::env::current_exe()?;
    let reporter = Reporter::new();
    let pool = rayon::ThreadPoolBuilder::new().num_threads(workers.max(1)).build()?;
    let run_one = |job: Job| -> Result<JobResult> {
                let folder = runs.join(job.name.replace(['/', ' '], "_"));
                let _ = fs::remove_dir_all(&folder);
                fs::create_dir_all(&folder)?;
                let job_path = folder.join("job.toml");
                fs::write(&job_path, toml::to_string(&job)?)?;
                fs::write(folder.join("deck.sp"), &job.deck)?;

                // worker output to its log; events of standard error to the reporter
                let mut log = fs::File::create(folder.join("worker.log"))?;
                let mut child = Command::new(&executable)
                    .arg("worker")
                    .arg(&job_path)
                    .env("OMP_NUM_THREADS", "1")
                    .stdout(Stdio::from(log.try_clone()?))
                    .stderr(Stdio::piped())
                    .spawn()
                    .with_context(|| format!("cannot start a worker for job {}", job.name))?;
                let stderr = child.stderr.take().ok_or_else(|| anyhow!("worker for job {} has no standard error", job.name))?;
                let mut progress = reporter.job(&job);
                let mut tail: VecDeque<String> = VecDeque::new();
                let mut garbled = None;
                let read = || -> Result<()> {
                    let mut reader = BufReader::new(stderr);
                    let mut bytes = Vec::new();
                    while reader.read_until(b'\n', &mut bytes)? > 0 {
                        let line = String::from_utf8_lossy(&bytes).trim_end().to_string();
                        bytes.clear();
                        writeln!(log, "{line}")?;
                        match Event::parse(&line) {
                            Ok(Some(event)) => progress.event(&event),
                            Ok(None) => {
                                tail.push_back(line);
                                if tail.len() > 8 {
                                    tail.pop_front();
                                }
                            }
                            Err(error) => {
                                garbled.get_or_insert(error);
                            }
                        }
                    }
                    Ok(())
                };

                // stop and reap the worker when its output cannot be read or logged
                if let Err(error) = read() {
                    let _ = child.kill();
                    let _ = child.wait();
                    return Err(error.context(format!("worker for job {}: its output could not be read", job.name)));
                }
                let status = child.wait()?;
                if !status.success() {
                    bail!(
                        "worker for job {} failed ({status}):\n{}",
                        job.name,
                        tail.into_iter().collect::<Vec<_>>().join("\n")
                    );
                }
                if let Some(error) = garbled {
                    return Err(error.context(format!("worker for job {}", job.name)));
                }
                let done: Done = toml::from_str(
                    &fs::read_to_string(folder.join("done.toml"))
                        .with_context(|| format!("worker for job {} wrote no result", job.name))?,
                )
                .with_context(|| format!("worker for job {}: done.toml is garbled", job.name))?;
                if done.keys.len() != job.points.len() {
                    bail!("worker for job {} returned {} keys for {} points", job.name, done.keys.len(), job.points.len());
                }
                progress.end(&done);
                let cache = job.cache.clone();
                Ok(JobResult { job, done, cache })
    };
    pool.scope(|scope| {
        for _ in 0..workers.max(1) {
            scope.spawn(|_| loop {
                let k = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                let Some(&index) = order.get(k) else { break };
                let job = slots[index].lock().map(|mut slot| slot.take()).ok().flatten();
                let result = match job {
                    Some(job) => run_one(job),
                    None => Err(anyhow!("job {index} was taken twice")),
                };

                // start no further job once one has failed
                if result.is_err() {
                    next.store(order.len(), std::sync::atomic::Ordering::SeqCst);
                }
                if let Ok(mut slot) = results[index].lock() {
                    *slot = Some(result);
                }
            });
        }
    });

    // the first failure, not the jobs that it kept from starting
    let mut finished = Vec::new();
    for (index, slot) in results.into_iter().enumerate() {
        let slot = slot.into_inner().map_err(|_| anyhow!("the result of job {index} was lost by a failed worker thread"))?;
        finished.push(slot);
    }
    if let Some(position) = finished.iter().position(|slot| matches!(slot, Some(Err(_)))) {
        if let Some(Err(error)) = finished.swap_remove(position) {
            return Err(error);
        }
    }
    finished
        .into_iter()
        .enumerate()
        .map(|(index, slot)| slot.ok_or_else(|| anyhow!("job {index} gave no result"))?)
        .collect()
}

pub fn default_workers() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    use crate::spice::session::{Point, Vector};

    #[test]
    fn heaviest_jobs_start_first_and_ties_keep_their_order() {
        let point = |analysis: &str| Point { label: "p".into(), alters: vec![], saves: vec![], analysis: analysis.into() };
        let job = |name: &str, analyses: &[&str]| Job {
            name: name.into(),
            corner: "tt".into(),
            modes: vec![],
            deck: String::new(),
            cache: PathBuf::new(),
            points: analyses.iter().map(|a| point(a)).collect(),
            withhold_halted: false,
        };
        // two DC sweeps weigh 5, three transients 4, one sweep 3
        let sweeps = job("sweeps", &["dc vpad 0 1 0.1", " dc vpad 0 1 0.1"]);
        let edges = job("edges", &["tran 1p 1n", "tran 1p 1n", "tran 1p 1n"]);
        let single = job("single", &["dc vpad 0 1 0.1"]);
        assert_eq!(weight(&sweeps), 5.0);
        assert_eq!(weight(&edges), 4.0);
        let jobs = vec![single.clone(), edges.clone(), sweeps.clone()];
        assert_eq!(queue_order(&jobs), [2, 1, 0]);
        let jobs = vec![sweeps, edges, single];
        assert_eq!(queue_order(&jobs), [0, 1, 2]);
        let jobs = vec![job("first", &["tran 1p 1n"]), job("second", &["tran 1p 1n"])];
        assert_eq!(queue_order(&jobs), [0, 1]);
    }

    #[test]
    fn a_halted_point_gives_its_line_and_the_others_their_vectors() {
        let folder = std::env::temp_dir().join(format!("oblique-worker-halted-{}", std::process::id()));
        let cache = Cache::new(folder.join("cache")).unwrap();
        let vectors = Vectors { vectors: vec![("time".into(), Vector::Real(vec![0.0, 1e-9]))] };
        cache.store("ab01", &vectors).unwrap();
        let point = |label: &str| Point { label: label.into(), alters: vec![], saves: vec![], analysis: "tran 1n 2u".into() };
        let job = Job {
            name: "bench".into(),
            corner: "tt".into(),
            modes: vec![],
            deck: String::new(),
            cache: folder.join("cache"),
            points: vec![point("line_fall"), point("line_rise")],
            withhold_halted: true,
        };
        let halted = HaltedPoint { index: 0, label: "line_fall".into(), line: "run line_fall halted by its count: 19751 time points".into() };
        let done = Done {
            version: "ngspice-45".into(),
            keys: vec!["ab00".into(), "ab01".into()],
            simulated: 2,
            load_seconds: 1.0,
            analysis_seconds: 1.0,
            total_seconds: 2.0,
            counts: vec![],
            halted: vec![halted],
        };
        let result = JobResult { job, done, cache: folder.join("cache") };
        let error = format!("{:#}", result.by_label("line_fall").unwrap_err());
        assert!(error.contains("job bench") && error.contains("halted by its count"), "{error}");
        assert_eq!(result.by_label("line_rise").unwrap(), vectors);
        assert!(result.by_label("line_open").is_err());
    }
}
