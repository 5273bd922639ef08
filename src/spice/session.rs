// ---------------------------------------------------------------------------
// session.rs : one libngspice instance, its callbacks and vectors
// ---------------------------------------------------------------------------

use std::collections::HashMap;
use std::ffi::{CStr, CString, c_char, c_int, c_void};
use std::sync::{Condvar, Mutex, MutexGuard, OnceLock};
use std::time::Duration;

use anyhow::{Result, anyhow, bail};

use super::count::{self, Halted, Limit};
use super::ffi::{Library, VecInfoAll, VecValuesAll};

// ---------------------------------------------------------------------------
// Vectors
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub enum Vector {
    Real(Vec<f64>),
    Complex(Vec<(f64, f64)>),
}

impl Vector {
    pub fn len(&self) -> usize {
        match self {
            Vector::Real(v) => v.len(),
            Vector::Complex(v) => v.len(),
        }
    }

    pub fn is_empty(&self) -> bool {
        self.len() == 0
    }
}

/// The vectors of one analysis, by the names ngspice gives them.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Vectors {
    pub vectors: Vec<(String, Vector)>,
}

impl Vectors {
    pub fn get(&self, name: &str) -> Result<&Vector> {
        let wanted = name.to_ascii_lowercase();
        let node = wanted
            .strip_prefix("v(")
            .and_then(|n| n.strip_suffix(')'))
            .unwrap_or(&wanted)
            .to_string();
        self.vectors
            .iter()
            .find(|(n, _)| {
                let n = n.to_ascii_lowercase();
                n == wanted || n == node
            })
            .map(|(_, v)| v)
            .ok_or_else(|| {
                let names: Vec<&str> = self.vectors.iter().map(|(n, _)| n.as_str()).collect();
                anyhow!("vector {name} missing (have: {})", names.join(" "))
            })
    }

    pub fn real(&self, name: &str) -> Result<&[f64]> {
        match self.get(name)? {
            Vector::Real(v) => Ok(v),
            Vector::Complex(_) => bail!("vector {name} is complex, a real one was expected"),
        }
    }

    pub fn complex(&self, name: &str) -> Result<&[(f64, f64)]> {
        match self.get(name)? {
            Vector::Complex(v) => Ok(v),
            Vector::Real(_) => bail!("vector {name} is real, a complex one was expected"),
        }
    }
}

/// One analysis of the loaded circuit: every alter that sets its sources,
/// the vectors it saves and the analysis line.
#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Point {
    pub label: String,
    pub alters: Vec<String>,
    pub saves: Vec<String>,
    pub analysis: String,
}

// ---------------------------------------------------------------------------
// Callback state
// ---------------------------------------------------------------------------

#[derive(Default)]
struct State {
    lines: Vec<String>,
    failures: Vec<String>,
    exited: Option<i32>,
    names: Vec<String>,
    index: HashMap<String, usize>,
    complex: Vec<bool>,
    real: Vec<Vec<f64>>,
    imaginary: Vec<Vec<f64>>,
    count: usize,
    time: f64,
    limit: Option<usize>,
    background: Background,
}

/// The background thread of a counted run, as its callback reports it.
#[derive(Default, Clone, Copy, PartialEq)]
enum Background {
    #[default]
    Idle,
    Running,
    Ended,
}

static STATE: OnceLock<Mutex<State>> = OnceLock::new();

/// Wakes the command thread when a counted run ends or passes its limit
static WAKE: Condvar = Condvar::new();

/// Interval at which the command thread reads the flags again; it bounds
/// no run, because only the count halts one
const POLL: Duration = Duration::from_millis(50);

fn state() -> MutexGuard<'static, State> {
    STATE
        .get_or_init(|| Mutex::new(State::default()))
        .lock()
        .unwrap_or_else(|poisoned| poisoned.into_inner())
}

/// Output lines that fail the command they belong to. A failed gmin
/// stepping is followed by source stepping, so only the latter ends a
/// point. Source stepping failure stands even when ngspice 45 goes on to
/// a transient operating point, because a DC sweep then reports that
/// point, solved at the source's DC value, as its first point.
const FAILURE_PATTERNS: [&str; 13] = [
    "error",
    "timestep too small",
    "source stepping failed",
    "transient op failed",
    "no convergence",
    "dc solution failed",
    "could not find a valid modelname",
    "simulation interrupted",
    "simulation(s) aborted",
    "incomplete or empty netlist",
    "unknown subckt",
    "no such vector",
    "no such device",
];

fn is_failure(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    FAILURE_PATTERNS.iter().any(|p| lower.contains(p))
}

unsafe fn text(pointer: *const c_char) -> String {
    if pointer.is_null() {
        return String::new();
    }
    unsafe { CStr::from_ptr(pointer) }.to_string_lossy().into_owned()
}

unsafe extern "C" fn on_char(message: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    let line = unsafe { text(message) };
    let body = line
        .strip_prefix("stdout ")
        .or_else(|| line.strip_prefix("stderr "))
        .unwrap_or(&line)
        .to_string();
    let mut s = state();
    if is_failure(&body) {
        s.failures.push(body.clone());
    }
    s.lines.push(body);
    0
}

unsafe extern "C" fn on_stat(_message: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

unsafe extern "C" fn on_exit(status: c_int, _unload: bool, _quit: bool, _id: c_int, _user: *mut c_void) -> c_int {
    state().exited = Some(status);
    0
}

unsafe extern "C" fn on_init_data(info: *mut VecInfoAll, _id: c_int, _user: *mut c_void) -> c_int {
    let mut s = state();
    s.names.clear();
    s.index.clear();
    s.complex.clear();
    s.real.clear();
    s.imaginary.clear();
    if info.is_null() {
        return 0;
    }
    let info = unsafe { &*info };
    for k in 0..info.veccount.max(0) as usize {
        let vec = unsafe { &**info.vecs.add(k) };
        let name = unsafe { text(vec.vecname) };
        s.index.insert(name.clone(), k);
        s.names.push(name);
        s.complex.push(!vec.is_real);
        s.real.push(Vec::new());
        s.imaginary.push(Vec::new());
    }
    0
}

unsafe extern "C" fn on_data(values: *mut VecValuesAll, count: c_int, _id: c_int, _user: *mut c_void) -> c_int {
    if values.is_null() {
        return 0;
    }
    let all = unsafe { &*values };
    let mut s = state();
    s.count += 1;
    for k in 0..count.max(0).min(all.veccount.max(0)) as usize {
        let value = unsafe { &**all.vecsa.add(k) };
        if value.is_scale {
            s.time = value.creal;
        }
        let name = unsafe { text(value.name) };
        if let Some(&slot) = s.index.get(&name) {
            s.real[slot].push(value.creal);
            s.imaginary[slot].push(value.cimag);
            if value.is_complex {
                s.complex[slot] = true;
            }
        }
    }
    if s.limit.is_some_and(|limit| s.count > limit) {
        WAKE.notify_all();
    }
    0
}

/// ngspice passes whether the thread has exited, though its header says
/// the opposite: false as the thread starts, true as it ends.
unsafe extern "C" fn on_background(exited: bool, _id: c_int, _user: *mut c_void) -> c_int {
    state().background = if exited { Background::Ended } else { Background::Running };
    WAKE.notify_all();
    0
}

// ---------------------------------------------------------------------------
// Session
// ---------------------------------------------------------------------------

pub struct Session {
    library: Library,
    version: String,
    loaded: bool,
    last_count: Option<(usize, usize)>,
}

impl Session {
    /// Initialises libngspice once in this process, single-threaded.
    pub fn start() -> Result<Session> {
        static STARTED: OnceLock<()> = OnceLock::new();
        if STARTED.set(()).is_err() {
            bail!("libngspice is not reentrant: one session per process");
        }
        let library = Library::open()?;
        let status = unsafe {
            (library.init)(
                Some(on_char),
                Some(on_stat),
                Some(on_exit),
                Some(on_data),
                Some(on_init_data),
                Some(on_background),
                std::ptr::null_mut(),
            )
        };
        if status != 0 {
            bail!("ngSpice_Init returned {status}");
        }
        let mut session = Session { library, version: String::new(), loaded: false, last_count: None };
        session.command("set num_threads=1")?;
        let lines = session.command("version -s")?;
        session.version = lines
            .iter()
            .find(|l| l.contains("ngspice-"))
            .map(|l| l.trim_matches(|c: char| c == '*' || c.is_whitespace()).to_string())
            .ok_or_else(|| anyhow!("ngspice printed no version line"))?;
        Ok(session)
    }

    pub fn version(&self) -> &str {
        &self.version
    }

    pub fn is_loaded(&self) -> bool {
        self.loaded
    }

    /// Sends one command and fails on any error line it printed.
    pub fn command(&mut self, command: &str) -> Result<Vec<String>> {
        {
            let mut s = state();
            s.lines.clear();
            s.failures.clear();
        }
        let c = CString::new(command)?;
        let status = unsafe { (self.library.command)(c.as_ptr()) };
        let s = state();
        if let Some(code) = s.exited {
            bail!("ngspice exited (status {code}) during `{command}`; the library state cannot be trusted");
        }
        if !s.failures.is_empty() {
            bail!("`{command}` failed: {}", s.failures.join(" | "));
        }
        if status != 0 {
            bail!("`{command}` returned {status}");
        }
        Ok(s.lines.clone())
    }

    /// Loads the circuit once with ngSpice_Circ.
    pub fn load(&mut self, deck: &str) -> Result<()> {
        if self.loaded {
            bail!("the circuit is loaded once per session");
        }
        let lines: Vec<CString> = deck
            .lines()
            .map(|l| CString::new(l.replace('\0', "")))
            .collect::<std::result::Result<_, _>>()?;
        let mut pointers: Vec<*mut c_char> = lines.iter().map(|l| l.as_ptr() as *mut c_char).collect();
        pointers.push(std::ptr::null_mut());
        {
            let mut s = state();
            s.lines.clear();
            s.failures.clear();
        }
        let status = unsafe { (self.library.circ)(pointers.as_mut_ptr()) };
        let s = state();
        if let Some(code) = s.exited {
            bail!("ngspice exited (status {code}) while loading the circuit");
        }
        if !s.failures.is_empty() {
            bail!("the circuit did not load: {}", s.failures.join(" | "));
        }
        if status != 0 {
            bail!("ngSpice_Circ returned {status}");
        }
        drop(s);
        self.loaded = true;
        Ok(())
    }

    /// Applies every alter of the point, saves its vectors and runs it; a
    /// transient within the limit of its count.
    pub fn run(&mut self, point: &Point) -> Result<Vectors> {
        let limit = count::limit(&point.analysis)?;
        self.run_within(point, limit)
    }

    /// Runs a point with the given limit of a transient, none for another
    /// analysis. A run past its limit fails with a [`Halted`] error.
    pub fn run_within(&mut self, point: &Point, limit: Option<Limit>) -> Result<Vectors> {
        if !self.loaded {
            bail!("no circuit is loaded");
        }
        self.command("destroy all")?;
        self.command("delete all")?;
        for alter in &point.alters {
            self.command(alter)?;
        }
        if !point.saves.is_empty() {
            self.command(&format!("save {}", point.saves.join(" ")))?;
        }
        {
            let mut s = state();
            s.names.clear();
            s.index.clear();
        }
        self.last_count = None;
        match limit {
            Some(limit) => self.last_count = Some((self.counted(&point.label, &point.analysis, &limit)?, limit.points)),
            None => {
                self.command(&point.analysis)?;
            }
        }
        let s = state();
        let mut vectors = Vectors::default();
        for (k, name) in s.names.iter().enumerate() {
            let vector = if s.complex[k] {
                Vector::Complex(s.real[k].iter().copied().zip(s.imaginary[k].iter().copied()).collect())
            } else {
                Vector::Real(s.real[k].clone())
            };
            vectors.vectors.push((name.clone(), vector));
        }
        drop(s);
        if vectors.vectors.is_empty() || vectors.vectors.iter().all(|(_, v)| v.is_empty()) {
            bail!("`{}` returned no data", point.analysis);
        }
        for (name, vector) in &vectors.vectors {
            let finite = match vector {
                Vector::Real(v) => v.iter().all(|x| x.is_finite()),
                Vector::Complex(v) => v.iter().all(|(a, b)| a.is_finite() && b.is_finite()),
            };
            if !finite {
                bail!("vector {name} of `{}` holds a value that is not finite", point.analysis);
            }
        }
        for save in &point.saves {
            vectors.get(save)?;
        }
        Ok(vectors)
    }

    /// Runs a transient in ngspice's background thread and halts it when
    /// its accepted time points pass the limit. The thread is joined before
    /// this returns, and a halted run fails with the count it reached.
    fn counted(&mut self, label: &str, analysis: &str, limit: &Limit) -> Result<usize> {
        // ngspice refuses a second background run while one is going, and no
        // thread would then report its end
        if unsafe { (self.library.running)() } {
            bail!("a background run of ngspice is still going before `{analysis}`");
        }
        {
            let mut s = state();
            s.lines.clear();
            s.failures.clear();
            s.count = 0;
            s.time = 0.0;
            s.limit = Some(limit.points);
            s.background = Background::Idle;
        }
        let start = CString::new(format!("bg_{analysis}"))?;
        unsafe { (self.library.command)(start.as_ptr()) };

        // wait for the end of the thread, halting it once past the limit
        let mut halting = false;
        let mut s = state();
        loop {
            if let Some(code) = s.exited {
                bail!("ngspice exited (status {code}) during `{analysis}`; the library state cannot be trusted");
            }
            if s.background == Background::Ended {
                break;
            }
            if !halting && count::passed(s.count, limit) {
                halting = true;
                drop(s);
                let halt = CString::new("bg_halt")?;
                unsafe { (self.library.command)(halt.as_ptr()) };
                s = state();
                continue;
            }
            s = WAKE.wait_timeout(s, POLL).unwrap_or_else(|poisoned| poisoned.into_inner()).0;
        }
        s.limit = None;
        let (count, time) = (s.count, s.time);
        let failures = std::mem::take(&mut s.failures);
        drop(s);

        // join the ended thread, whether or not it was halted
        let join = CString::new("bg_halt")?;
        unsafe { (self.library.command)(join.as_ptr()) };
        if count::passed(count, limit) {
            return Err(Halted {
                label: label.to_string(),
                count,
                limit: limit.points,
                nominal: limit.nominal,
                max_step: limit.max_step,
                time,
                stop: limit.stop,
            }
            .into());
        }
        if !failures.is_empty() {
            bail!("`{analysis}` failed: {}", failures.join(" | "));
        }
        Ok(count)
    }

    /// Accepted time points and limit of the last transient that ended
    /// within its limit.
    pub fn last_count(&self) -> Option<(usize, usize)> {
        self.last_count
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn failure_lines_are_recognised() {
        assert!(is_failure("Error: no such device vfoo"));
        assert!(is_failure("doAnalyses: TRAN:  Timestep too small; time = 1e-9"));
        assert!(is_failure("Warning: source stepping failed"));
        assert!(!is_failure("Warning: Dynamic gmin stepping failed"));
        assert!(!is_failure("Warning: Model issue on line 1787"));
        assert!(!is_failure("Reference value :  1.00000e+00"));
    }

    #[test]
    fn missing_vector_is_named() {
        let v = Vectors { vectors: vec![("v-sweep".into(), Vector::Real(vec![0.0]))] };
        let e = v.real("vpad#branch").unwrap_err().to_string();
        assert!(e.contains("vpad#branch") && e.contains("v-sweep"));
    }
}
