// ---------------------------------------------------------------------------
// ffi.rs : libngspice shared API bindings
// ---------------------------------------------------------------------------

use std::ffi::{c_char, c_int, c_void};

use anyhow::{Context, Result, anyhow};

// ---------------------------------------------------------------------------
// sharedspice.h structures
// ---------------------------------------------------------------------------

#[repr(C)]
pub struct VecValues {
    pub name: *mut c_char,
    pub creal: f64,
    pub cimag: f64,
    pub is_scale: bool,
    pub is_complex: bool,
}

#[repr(C)]
pub struct VecValuesAll {
    pub veccount: c_int,
    pub vecindex: c_int,
    pub vecsa: *mut *mut VecValues,
}

#[repr(C)]
pub struct VecInfo {
    pub number: c_int,
    pub vecname: *mut c_char,
    pub is_real: bool,
    pub pdvec: *mut c_void,
    pub pdvecscale: *mut c_void,
}

#[repr(C)]
pub struct VecInfoAll {
    pub name: *mut c_char,
    pub title: *mut c_char,
    pub date: *mut c_char,
    pub kind: *mut c_char,
    pub veccount: c_int,
    pub vecs: *mut *mut VecInfo,
}

// ---------------------------------------------------------------------------
// Callback and entry point types
// ---------------------------------------------------------------------------

pub type SendChar = unsafe extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
pub type SendStat = unsafe extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
pub type ControlledExit = unsafe extern "C" fn(c_int, bool, bool, c_int, *mut c_void) -> c_int;
pub type SendData = unsafe extern "C" fn(*mut VecValuesAll, c_int, c_int, *mut c_void) -> c_int;
pub type SendInitData = unsafe extern "C" fn(*mut VecInfoAll, c_int, *mut c_void) -> c_int;
pub type BgThreadRunning = unsafe extern "C" fn(bool, c_int, *mut c_void) -> c_int;

type InitFn = unsafe extern "C" fn(
    Option<SendChar>,
    Option<SendStat>,
    Option<ControlledExit>,
    Option<SendData>,
    Option<SendInitData>,
    Option<BgThreadRunning>,
    *mut c_void,
) -> c_int;
type CommandFn = unsafe extern "C" fn(*const c_char) -> c_int;
type CircFn = unsafe extern "C" fn(*mut *mut c_char) -> c_int;
type RunningFn = unsafe extern "C" fn() -> bool;

// ---------------------------------------------------------------------------
// Library handle
// ---------------------------------------------------------------------------

pub const DEFAULT_LIBRARY: &str = "libngspice.so.0";
pub const LIBRARY_VARIABLE: &str = "OBLIQUE_TRACE_LIBNGSPICE";

pub struct Library {
    _library: &'static libloading::Library,
    pub init: InitFn,
    pub command: CommandFn,
    pub circ: CircFn,
    pub running: RunningFn,
}

impl Library {
    /// Opens libngspice from `OBLIQUE_TRACE_LIBNGSPICE` or the loader path.
    pub fn open() -> Result<Library> {
        let path = std::env::var(LIBRARY_VARIABLE).unwrap_or_else(|_| DEFAULT_LIBRARY.to_string());
        let library = unsafe { libloading::Library::new(&path) }.map_err(|e| {
            anyhow!("libngspice could not be loaded from {path}: {e} (install ngspice built as a shared library)")
        })?;
        // Leak the handle so the library is never unloaded: ngspice's
        // background thread returns into it after its last callback, which
        // may be after the session has gone.
        let library: &'static libloading::Library = Box::leak(Box::new(library));
        unsafe {
            let init = *library.get::<InitFn>(b"ngSpice_Init\0").context("libngspice has no ngSpice_Init")?;
            let command = *library.get::<CommandFn>(b"ngSpice_Command\0").context("libngspice has no ngSpice_Command")?;
            let circ = *library.get::<CircFn>(b"ngSpice_Circ\0").context("libngspice has no ngSpice_Circ")?;
            let running = *library.get::<RunningFn>(b"ngSpice_running\0").context("libngspice has no ngSpice_running")?;
            Ok(Library { _library: library, init, command, circ, running })
        }
    }
}
