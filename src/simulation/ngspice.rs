use std::ffi::{c_char, c_int, c_void, CStr, CString};
use std::sync::atomic::{AtomicBool, Ordering};
use std::sync::{Condvar, Mutex, OnceLock};

use anyhow::{bail, Context, Result};

#[repr(C)]
struct VecValue {
    name: *const c_char,
    creal: f64,
    cimag: f64,
    is_scale: bool,
    is_complex: bool,
}

#[repr(C)]
struct VecValuesAll {
    veccount: c_int,
    vecindex: c_int,
    vecsa: *const *const VecValue,
}

#[repr(C)]
struct VecInfo {
    number: c_int,
    vecname: *const c_char,
    is_real: bool,
    pdvec: *mut c_void,
    pdvecscale: *mut c_void,
}

#[repr(C)]
struct VecInfoAll {
    name: *const c_char,
    title: *const c_char,
    date: *const c_char,
    kind: *const c_char,
    veccount: c_int,
    vecs: *const *const VecInfo,
}

#[repr(C)]
struct VectorInfo {
    v_name: *const c_char,
    v_type: c_int,
    v_flags: i16,
    v_realdata: *const f64,
    v_compdata: *const c_void,
    v_length: c_int,
}

type SendChar = extern "C" fn(*const c_char, c_int, *mut c_void) -> c_int;
type SendStat = extern "C" fn(*const c_char, c_int, *mut c_void) -> c_int;
type ControlledExit = extern "C" fn(c_int, bool, bool, c_int, *mut c_void) -> c_int;
type SendData = extern "C" fn(*const VecValuesAll, c_int, c_int, *mut c_void) -> c_int;
type SendInitData = extern "C" fn(*const VecInfoAll, c_int, *mut c_void) -> c_int;
type BgThreadRunning = extern "C" fn(bool, c_int, *mut c_void) -> c_int;

extern "C" {
    fn ngSpice_Init(
        printfcn: SendChar,
        statfcn: SendStat,
        ngexit: ControlledExit,
        sdata: SendData,
        sinitdata: SendInitData,
        bgtrun: BgThreadRunning,
        user: *mut c_void,
    ) -> c_int;
    fn ngSpice_Command(command: *const c_char) -> c_int;
    fn ngGet_Vec_Info(name: *const c_char) -> *const VectorInfo;
}

/// Receives each accepted time point of a running analysis. The values come in the
/// order of the names given to `start`. Returning false asks the session to halt.
pub trait Probe: Send + std::any::Any {
    fn start(&mut self, names: &[String]) -> Result<(), String>;
    fn point(&mut self, values: &[f64]) -> bool;
    fn into_any(self: Box<Self>) -> Box<dyn std::any::Any>;
}

struct Shared {
    output: Mutex<Vec<String>>,
    names: Mutex<Vec<String>>,
    probe: Mutex<Option<Box<dyn Probe>>>,
    probe_error: Mutex<Option<String>>,
    finished: Mutex<bool>,
    finished_changed: Condvar,
    halt_wanted: AtomicBool,
    exit_asked: AtomicBool,
}

static SHARED: OnceLock<Shared> = OnceLock::new();

fn shared() -> &'static Shared {
    SHARED.get_or_init(|| Shared {
        output: Mutex::new(Vec::new()),
        names: Mutex::new(Vec::new()),
        probe: Mutex::new(None),
        probe_error: Mutex::new(None),
        finished: Mutex::new(true),
        finished_changed: Condvar::new(),
        halt_wanted: AtomicBool::new(false),
        exit_asked: AtomicBool::new(false),
    })
}

fn text(pointer: *const c_char) -> String {
    if pointer.is_null() {
        return String::new();
    }
    unsafe { CStr::from_ptr(pointer) }.to_string_lossy().into_owned()
}

extern "C" fn on_output(line: *const c_char, _id: c_int, _user: *mut c_void) -> c_int {
    shared().output.lock().unwrap().push(text(line));
    0
}

extern "C" fn on_status(_status: *const c_char, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

extern "C" fn on_exit(status: c_int, _immediate: bool, _quit: bool, _id: c_int, _user: *mut c_void) -> c_int {
    let state = shared();
    state.exit_asked.store(true, Ordering::SeqCst);
    state.output.lock().unwrap().push(format!("stderr ngspice asked to exit with status {status}"));
    let mut finished = state.finished.lock().unwrap();
    *finished = true;
    state.finished_changed.notify_all();
    0
}

extern "C" fn on_init_data(info: *const VecInfoAll, _id: c_int, _user: *mut c_void) -> c_int {
    let state = shared();
    let mut names = Vec::new();
    if !info.is_null() {
        let info = unsafe { &*info };
        for index in 0..info.veccount as usize {
            let entry = unsafe { &**info.vecs.add(index) };
            names.push(text(entry.vecname).to_lowercase());
        }
    }
    if let Some(probe) = state.probe.lock().unwrap().as_mut() {
        if let Err(message) = probe.start(&names) {
            *state.probe_error.lock().unwrap() = Some(message);
            ask_halt(state);
        }
    }
    *state.names.lock().unwrap() = names;
    0
}

fn ask_halt(state: &Shared) {
    // the flag is set under the lock that the waiting thread holds, so no wake-up is lost
    let _finished = state.finished.lock().unwrap();
    state.halt_wanted.store(true, Ordering::SeqCst);
    state.finished_changed.notify_all();
}

extern "C" fn on_data(values: *const VecValuesAll, count: c_int, _id: c_int, _user: *mut c_void) -> c_int {
    let state = shared();
    if values.is_null() || state.halt_wanted.load(Ordering::Relaxed) {
        return 0;
    }
    let values = unsafe { &*values };
    let count = (count.max(0) as usize).min(values.veccount.max(0) as usize);
    let mut point = Vec::with_capacity(count);
    for index in 0..count {
        point.push(unsafe { (**values.vecsa.add(index)).creal });
    }
    let mut probe = state.probe.lock().unwrap();
    if let Some(probe) = probe.as_mut() {
        if !probe.point(&point) {
            ask_halt(state);
        }
    }
    0
}

extern "C" fn on_background(exited: bool, _id: c_int, _user: *mut c_void) -> c_int {
    // ngspice passes its "exited" flag here, so true means the thread has ended
    if exited {
        let state = shared();
        let mut finished = state.finished.lock().unwrap();
        *finished = true;
        state.finished_changed.notify_all();
    }
    0
}

/// The one libngspice instance of this process.
pub struct Ngspice {
    _private: (),
}

static STARTED: AtomicBool = AtomicBool::new(false);

impl Ngspice {
    /// Starts libngspice, which reads `.spiceinit` from the working folder.
    pub fn start() -> Result<Ngspice> {
        if STARTED.swap(true, Ordering::SeqCst) {
            bail!("libngspice is already started in this process");
        }
        shared();
        let status = unsafe {
            ngSpice_Init(on_output, on_status, on_exit, on_data, on_init_data, on_background, std::ptr::null_mut())
        };
        if status != 0 {
            bail!("ngSpice_Init returned {status}");
        }
        Ok(Ngspice { _private: () })
    }

    /// Runs a command in the calling thread and returns what ngspice printed since the
    /// last command.
    pub fn command(&mut self, command: &str) -> Result<Vec<String>> {
        let line = CString::new(command)?;
        let status = unsafe { ngSpice_Command(line.as_ptr()) };
        let output = self.take_output();
        if shared().exit_asked.load(Ordering::SeqCst) {
            bail!("ngspice exited during '{command}': {}", output.join(" | "));
        }
        if status != 0 {
            bail!("ngspice rejected '{command}': {}", output.join(" | "));
        }
        Ok(output)
    }

    /// Runs an analysis in the background thread with a probe on every accepted
    /// point. The run is halted once the probe returns false.
    pub fn analyse(&mut self, analysis: &str, probe: Box<dyn Probe>) -> Result<(Box<dyn Probe>, Vec<String>)> {
        let state = shared();
        *state.probe.lock().unwrap() = Some(probe);
        *state.probe_error.lock().unwrap() = None;
        state.halt_wanted.store(false, Ordering::SeqCst);
        *state.finished.lock().unwrap() = false;

        let line = CString::new(format!("bg_{analysis}"))?;
        let status = unsafe { ngSpice_Command(line.as_ptr()) };
        if status != 0 {
            *state.finished.lock().unwrap() = true;
        }

        // wait for the thread to end or the probe to ask for a halt
        let mut halted = false;
        {
            let mut finished = state.finished.lock().unwrap();
            while !*finished {
                if state.halt_wanted.load(Ordering::SeqCst) && !halted {
                    drop(finished);
                    let halt = CString::new("bg_halt").unwrap();
                    unsafe { ngSpice_Command(halt.as_ptr()) };
                    halted = true;
                    finished = state.finished.lock().unwrap();
                    continue;
                }
                finished = state.finished_changed.wait(finished).unwrap();
            }
        }

        let probe = state.probe.lock().unwrap().take().expect("probe vanished");
        let output = self.take_output();
        if state.exit_asked.load(Ordering::SeqCst) {
            bail!("ngspice exited during '{analysis}': {}", output.join(" | "));
        }
        if status != 0 {
            bail!("ngspice rejected '{analysis}': {}", output.join(" | "));
        }
        if let Some(message) = state.probe_error.lock().unwrap().take() {
            bail!("{message}");
        }
        Ok((probe, output))
    }

    /// The real values of a vector of the current plot.
    pub fn vector(&mut self, name: &str) -> Result<Vec<f64>> {
        let line = CString::new(name)?;
        let info = unsafe { ngGet_Vec_Info(line.as_ptr()) };
        self.take_output();
        if info.is_null() {
            bail!("ngspice has no vector {name}");
        }
        let info = unsafe { &*info };
        if info.v_realdata.is_null() || info.v_length < 0 {
            bail!("vector {name} holds no real data");
        }
        Ok(unsafe { std::slice::from_raw_parts(info.v_realdata, info.v_length as usize) }.to_vec())
    }

    fn take_output(&mut self) -> Vec<String> {
        std::mem::take(&mut *shared().output.lock().unwrap())
    }
}

/// Lines of ngspice output that void a run.
pub fn error_lines(output: &[String]) -> Vec<String> {
    output
        .iter()
        .filter(|line| {
            let lower = line.to_lowercase();
            lower.contains("error")
                || lower.contains("timestep too small")
                || lower.contains("singular matrix")
                || lower.contains("simulation(s) aborted")
                || lower.contains("could not find")
                || lower.contains("unknown subckt")
                || lower.contains("no such")
        })
        .cloned()
        .collect()
}

/// The libngspice that this process runs: its file name and the SHA-256 of its contents.
pub fn library_identity() -> Result<String> {
    use sha2::{Digest, Sha256};
    let mut info: libc::Dl_info = unsafe { std::mem::zeroed() };
    let symbol = ngSpice_Init as *const c_void;
    if unsafe { libc::dladdr(symbol, &mut info) } == 0 || info.dli_fname.is_null() {
        bail!("cannot find the file of libngspice");
    }
    let path = std::path::PathBuf::from(text(info.dli_fname)).canonicalize()?;
    let bytes = std::fs::read(&path)?;
    let digest = Sha256::digest(&bytes);
    let name = path.file_name().context("libngspice has no file name")?.to_string_lossy().into_owned();
    Ok(format!("{name}:{}", digest.iter().map(|byte| format!("{byte:02x}")).collect::<String>()))
}
