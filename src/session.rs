use anyhow::{Context, Result, anyhow, bail};
use libloading::{Library, Symbol};
use std::collections::HashMap;
use std::ffi::{CStr, CString, c_char, c_int, c_short, c_void};
use std::fs;
use std::io::Write;
use std::path::{Path, PathBuf};

// SHARED API TYPES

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
    count: c_int,
    index: c_int,
    values: *const *const VecValue,
}

#[repr(C)]
struct VecInfo {
    number: c_int,
    name: *const c_char,
    is_real: bool,
    data: *const c_void,
    scale: *const c_void,
}

#[repr(C)]
struct VecInfoAll {
    name: *const c_char,
    title: *const c_char,
    date: *const c_char,
    kind: *const c_char,
    count: c_int,
    vecs: *const *const VecInfo,
}

#[repr(C)]
struct Complex {
    real: f64,
    imag: f64,
}

#[repr(C)]
struct VectorInfo {
    name: *const c_char,
    kind: c_int,
    flags: c_short,
    real: *const f64,
    complex: *const Complex,
    length: c_int,
}

type SendChar = extern "C" fn(*const c_char, c_int, *mut c_void) -> c_int;
type SendStat = extern "C" fn(*const c_char, c_int, *mut c_void) -> c_int;
type ControlledExit = extern "C" fn(c_int, bool, bool, c_int, *mut c_void) -> c_int;
type SendData = extern "C" fn(*const VecValuesAll, c_int, c_int, *mut c_void) -> c_int;
type SendInitData = extern "C" fn(*const VecInfoAll, c_int, *mut c_void) -> c_int;
type BgRunning = extern "C" fn(bool, c_int, *mut c_void) -> c_int;
type InitFn = unsafe extern "C" fn(
    SendChar,
    SendStat,
    ControlledExit,
    SendData,
    SendInitData,
    BgRunning,
    *mut c_void,
) -> c_int;
type CommandFn = unsafe extern "C" fn(*const c_char) -> c_int;
type CircFn = unsafe extern "C" fn(*const *const c_char) -> c_int;
type VecInfoFn = unsafe extern "C" fn(*const c_char) -> *const VectorInfo;

// CALLBACK STATE

/// Everything the callbacks write. It lives in a Box so its address stays fixed for ngspice.
#[derive(Default)]
struct State {
    log: Vec<String>,
    errors: Vec<String>,
    exited: Option<i32>,
    names: Vec<String>,
    real: Vec<Vec<f64>>,
    complex: Vec<Vec<(f64, f64)>>,
}

fn is_error_line(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    let text = lower.trim_start_matches("stderr ").trim_start_matches("stdout ");
    text.starts_with("error")
        || lower.contains("timestep too small")
        || lower.contains("simulation(s) aborted")
        || lower.contains("aborted")
        || lower.contains("singular matrix")
        || lower.contains("fatal")
        || (lower.starts_with("stderr") && lower.contains(" error"))
}

extern "C" fn on_char(text: *const c_char, _id: c_int, user: *mut c_void) -> c_int {
    let state = unsafe { &mut *(user as *mut State) };
    let line = unsafe { CStr::from_ptr(text) }.to_string_lossy().into_owned();
    if is_error_line(&line) {
        state.errors.push(line.clone());
    }
    state.log.push(line);
    0
}

extern "C" fn on_stat(_text: *const c_char, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

extern "C" fn on_exit(status: c_int, _unload: bool, _quit: bool, _id: c_int, user: *mut c_void) -> c_int {
    let state = unsafe { &mut *(user as *mut State) };
    state.exited = Some(status);
    0
}

extern "C" fn on_init_data(info: *const VecInfoAll, _id: c_int, user: *mut c_void) -> c_int {
    let state = unsafe { &mut *(user as *mut State) };
    let info = unsafe { &*info };
    state.names.clear();
    state.real.clear();
    state.complex.clear();
    for index in 0..info.count as usize {
        let vec = unsafe { &**info.vecs.add(index) };
        let name = unsafe { CStr::from_ptr(vec.name) }.to_string_lossy().to_ascii_lowercase();
        state.names.push(name);
        state.real.push(Vec::new());
        state.complex.push(Vec::new());
    }
    0
}

extern "C" fn on_data(values: *const VecValuesAll, count: c_int, _id: c_int, user: *mut c_void) -> c_int {
    let state = unsafe { &mut *(user as *mut State) };
    let values = unsafe { &*values };
    let count = (count as usize).min(state.names.len());
    for index in 0..count {
        let value = unsafe { &**values.values.add(index) };
        state.real[index].push(value.creal);
        state.complex[index].push((value.creal, value.cimag));
    }
    0
}

extern "C" fn on_bg(_running: bool, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

// SESSION

/// One loaded copy of libngspice with its own global circuit state.
pub struct Session {
    library: Option<Library>,
    state: Box<State>,
    folder: PathBuf,
    log_path: PathBuf,
    loaded: Option<String>,
}

/// The vectors of one analysis, by lower-case ngspice name.
#[derive(Clone, Debug, Default)]
pub struct Plot {
    real: HashMap<String, Vec<f64>>,
    complex: HashMap<String, Vec<(f64, f64)>>,
}

impl Plot {
    fn key<'a, T>(map: &'a HashMap<String, T>, name: &str) -> Option<&'a T> {
        let lower = name.to_ascii_lowercase();
        map.get(&lower).or_else(|| map.get(&format!("v({lower})")))
    }

    pub fn real(&self, name: &str) -> Result<&[f64]> {
        Self::key(&self.real, name)
            .map(|values| values.as_slice())
            .ok_or_else(|| anyhow!("vector {name} is not in the plot (have: {})", self.names()))
    }

    pub fn complex(&self, name: &str) -> Result<&[(f64, f64)]> {
        Self::key(&self.complex, name)
            .map(|values| values.as_slice())
            .ok_or_else(|| anyhow!("vector {name} is not in the plot (have: {})", self.names()))
    }

    pub fn insert(&mut self, name: &str, values: Vec<f64>) {
        self.real.insert(name.to_ascii_lowercase(), values);
    }

    fn names(&self) -> String {
        let mut names: Vec<&str> = self.real.keys().map(String::as_str).collect();
        names.sort();
        names.join(", ")
    }
}

/// The shared library to copy: $NGSPICE_LIBRARY, else the system's libngspice.so.
pub fn library_path() -> Result<PathBuf> {
    if let Ok(path) = std::env::var("NGSPICE_LIBRARY") {
        let path = PathBuf::from(path);
        if !path.is_file() {
            bail!("NGSPICE_LIBRARY={} is not a file", path.display());
        }
        return Ok(path);
    }
    for candidate in ["/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so", "/usr/lib/libngspice.so"] {
        let path = PathBuf::from(candidate);
        if path.exists() {
            return Ok(fs::canonicalize(&path)?);
        }
    }
    bail!("libngspice.so not found (set NGSPICE_LIBRARY or install ngspice with its shared library)")
}

/// Copies the kit's .spiceinit into the run folder, with every OSDI module copied beside it.
/// A module opened by two library copies shares its log hook, so each session gets its own files.
fn local_spiceinit(kit_spiceinit: &Path, folder: &Path) -> Result<PathBuf> {
    let text = fs::read_to_string(kit_spiceinit)
        .with_context(|| format!("cannot read {}", kit_spiceinit.display()))?;
    let pdk_root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?;
    let mut lines = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if let Some(rest) = trimmed.strip_prefix("osdi") {
            let quoted = rest.trim().trim_matches('\'').trim_matches('"');
            let source = PathBuf::from(
                quoted.replace("$PDK_ROOT", &pdk_root).replace("$PDK", "ihp-sg13g2"),
            );
            let file = source.file_name().ok_or_else(|| {
                anyhow!("{}:{}: osdi line names no file", kit_spiceinit.display(), number + 1)
            })?;
            let local = folder.join(file);
            fs::copy(&source, &local).with_context(|| {
                format!("{}:{}: cannot copy {}", kit_spiceinit.display(), number + 1, source.display())
            })?;
            lines.push(format!("osdi '{}'", local.display()));
        } else {
            lines.push(line.to_string());
        }
    }
    let path = folder.join(".spiceinit");
    fs::write(&path, lines.join("\n") + "\n")?;
    Ok(path)
}

/// Opens one copy with its symbols kept local, so two copies never bind to each other.
/// The OSDI modules need libm's symbols from the global scope, which a Rust binary does not provide.
fn open_copy(copy: &Path) -> Result<Library> {
    use libloading::os::unix::{Library as UnixLibrary, RTLD_GLOBAL, RTLD_LOCAL, RTLD_NOW};
    static LIBM: std::sync::OnceLock<std::result::Result<(), String>> = std::sync::OnceLock::new();
    LIBM.get_or_init(|| {
        let libm = unsafe { UnixLibrary::open(Some("libm.so.6"), RTLD_NOW | RTLD_GLOBAL) }
            .map_err(|error| error.to_string())?;
        std::mem::forget(libm);
        Ok(())
    })
    .clone()
    .map_err(|error| anyhow!("cannot open libm.so.6 globally: {error}"))?;
    let library = unsafe { UnixLibrary::open(Some(copy), RTLD_NOW | RTLD_LOCAL) }
        .with_context(|| format!("cannot open {}", copy.display()))?;
    Ok(Library::from(library))
}

impl Session {
    pub fn open(folder: &Path, kit_spiceinit: &Path) -> Result<Session> {
        fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
        let folder = fs::canonicalize(folder)?;

        // SAFETY: environment is set before the library reads it, once per process in practice
        unsafe {
            std::env::set_var("OMP_NUM_THREADS", "1");
            std::env::set_var("PDK", "ihp-sg13g2");
        }
        // A reopened session needs files of its own, because the earlier copy is never unloaded
        // and ngspice 45 crashes when a second copy loads the same OSDI file.
        let number = (0..).find(|number| !folder.join(format!("copy-{number}")).exists()).unwrap();
        let files = folder.join(format!("copy-{number}"));
        fs::create_dir_all(&files)?;
        let copy = files.join("libngspice.so");
        let source = library_path()?;
        fs::copy(&source, &copy).with_context(|| format!("cannot copy {} to {}", source.display(), copy.display()))?;
        let spiceinit = local_spiceinit(kit_spiceinit, &files)?;

        let library = open_copy(&copy)?;
        let mut session = Session {
            library: Some(library),
            state: Box::default(),
            log_path: folder.join("ngspice.log"),
            folder,
            loaded: None,
        };
        session.init()?;
        // ngspice's OpenMP device loading takes its thread count from this variable, not the environment
        session.command("set num_threads=1")?;
        session.command(&format!("source {}", spiceinit.display()))?;
        Ok(session)
    }

    fn init(&mut self) -> Result<()> {
        let library = self.library.as_ref().unwrap();
        let user = &mut *self.state as *mut State as *mut c_void;
        unsafe {
            let init: Symbol<InitFn> = library.get(b"ngSpice_Init")?;
            init(on_char, on_stat, on_exit, on_data, on_init_data, on_bg, user);
        }
        Ok(())
    }

    pub fn folder(&self) -> &Path {
        &self.folder
    }

    fn library(&self) -> Result<&Library> {
        if let Some(status) = self.state.exited {
            bail!("ngspice in {} exited with status {status}", self.folder.display());
        }
        self.library.as_ref().ok_or_else(|| anyhow!("session in {} is closed", self.folder.display()))
    }

    /// Writes what ngspice printed since the last flush to the run's log, and fails on any error line.
    fn flush(&mut self, what: &str) -> Result<()> {
        let lines = std::mem::take(&mut self.state.log);
        let mut file = fs::OpenOptions::new().create(true).append(true).open(&self.log_path)?;
        for line in &lines {
            writeln!(file, "{line}")?;
        }
        let errors = std::mem::take(&mut self.state.errors);
        if let Some(status) = self.state.exited {
            bail!("ngspice exited with status {status} during '{what}' (log {})", self.log_path.display());
        }
        if !errors.is_empty() {
            bail!("ngspice failed during '{what}': {} (log {})", errors.join(" | "), self.log_path.display());
        }
        Ok(())
    }

    pub fn command(&mut self, command: &str) -> Result<()> {
        let text = CString::new(command)?;
        let status = unsafe {
            let run: Symbol<CommandFn> = self.library()?.get(b"ngSpice_Command")?;
            run(text.as_ptr())
        };
        self.flush(command)?;
        if status != 0 {
            bail!("ngspice returned {status} for '{command}' (log {})", self.log_path.display());
        }
        Ok(())
    }

    /// Loads a circuit and keeps its text in the run folder as deck.sp, so a failed run can be rerun by hand.
    pub fn load(&mut self, deck: &str) -> Result<()> {
        // ngspice keeps every circuit it has loaded, and a worker that loads hundreds of decks
        // (a release ages eight pads at once) grew to gigabytes, so the current one goes first
        if self.loaded.take().is_some() {
            self.command("remcirc")?;
        }
        fs::write(self.folder.join("deck.sp"), deck)?;
        let lines: Vec<CString> = deck
            .lines()
            .map(|line| CString::new(line.replace('\t', " ")))
            .collect::<Result<_, _>>()?;
        let mut pointers: Vec<*const c_char> = lines.iter().map(|line| line.as_ptr()).collect();
        if !deck.trim_end().to_ascii_lowercase().ends_with(".end") {
            bail!("deck does not end with .end");
        }
        pointers.push(std::ptr::null());
        let status = unsafe {
            let circ: Symbol<CircFn> = self.library()?.get(b"ngSpice_Circ")?;
            circ(pointers.as_ptr())
        };
        self.flush("load circuit")?;
        if status != 0 {
            bail!("ngspice could not load the circuit in {}", self.folder.join("deck.sp").display());
        }
        self.loaded = Some(deck.to_string());
        Ok(())
    }

    /// Runs one analysis in the foreground and returns the named vectors of its plot.
    pub fn run(&mut self, analysis: &str, vectors: &[&str]) -> Result<Plot> {
        self.run_measured(analysis, &[], vectors)
    }

    /// Runs one analysis, then the commands `after` on its plot (ngspice `meas`, whose results
    /// are vectors of the plot), and returns the named vectors.
    pub fn run_measured(&mut self, analysis: &str, after: &[String], vectors: &[&str]) -> Result<Plot> {
        self.state.names.clear();
        self.command(analysis)
            .with_context(|| format!("deck {}", self.folder.join("deck.sp").display()))?;
        for command in after {
            self.command(command)
                .with_context(|| format!("deck {}", self.folder.join("deck.sp").display()))?;
        }

        let mut plot = Plot::default();
        let state = &mut *self.state;
        for (index, name) in state.names.iter().enumerate() {
            plot.real.insert(name.clone(), std::mem::take(&mut state.real[index]));
            plot.complex.insert(name.clone(), std::mem::take(&mut state.complex[index]));
        }

        // vectors the data callback does not carry (device parameters) are read from the plot
        for name in vectors {
            if Plot::key(&plot.real, name).is_some() {
                continue;
            }
            let text = CString::new(*name)?;
            let info = unsafe {
                let get: Symbol<VecInfoFn> = self.library()?.get(b"ngGet_Vec_Info")?;
                get(text.as_ptr())
            };
            if info.is_null() {
                bail!("vector {name} not found after '{analysis}' (deck {})", self.folder.join("deck.sp").display());
            }
            let info = unsafe { &*info };
            let length = info.length.max(0) as usize;
            if !info.real.is_null() {
                let values = unsafe { std::slice::from_raw_parts(info.real, length) }.to_vec();
                plot.complex.insert(name.to_ascii_lowercase(), values.iter().map(|v| (*v, 0.0)).collect());
                plot.real.insert(name.to_ascii_lowercase(), values);
            } else if !info.complex.is_null() {
                let values = unsafe { std::slice::from_raw_parts(info.complex, length) };
                plot.real.insert(name.to_ascii_lowercase(), values.iter().map(|c| c.real).collect());
                plot.complex.insert(name.to_ascii_lowercase(), values.iter().map(|c| (c.real, c.imag)).collect());
            }
        }
        for name in vectors {
            plot.real(name)?;
        }
        self.command("destroy all")?;
        Ok(plot)
    }

}

impl Drop for Session {
    fn drop(&mut self) {
        // Closing the library would pull code from under its OpenMP threads, which then crash,
        // so a session's copy stays mapped until the process ends.
        if let Some(library) = self.library.take() {
            std::mem::forget(library);
        }
        std::mem::forget(std::mem::take(&mut self.state));
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn error_lines_are_recognised() {
        assert!(is_error_line("stderr Error: no such vector pad"));
        assert!(is_error_line("stderr doAnalyses: TRAN:  Timestep too small; time = 2.886e-09"));
        assert!(is_error_line("stdout tran simulation(s) aborted"));
        assert!(!is_error_line("stdout Note: Simulation executed from .control section"));
        assert!(!is_error_line("stdout Reference value :  1.0e-09"));
    }
}
