use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::io::{BufRead, BufReader, Lines, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, ExitStatus, Stdio};
use std::sync::mpsc;
use std::sync::{Arc as Shared, Mutex, PoisonError};
use std::time::Instant;

use anyhow::{bail, Result};

use crate::simulation::cases::Setup;
use crate::simulation::measure::Raw;
use crate::simulation::store::{CaseRow, Store};
use crate::simulation::worker::{CaseSpec, Reply, SessionSpec};

/// A case to be answered from the store or simulated.
#[derive(Clone, Debug)]
pub struct Request {
    pub setup: usize,
    pub spec: CaseSpec,
    pub row: CaseRow,
}

/// Idle workers kept per worker slot. Each holds its models in memory only.
pub const IDLE_PER_SLOT: usize = 4;

/// Estimated seconds of one case before the store has timed any of the cell's cases.
pub const FIRST_CASE_SECONDS: f64 = 0.2;

struct Chunk {
    session: SessionSpec,
    deck_text: String,
    identity: String,
    job: String,
    label: String,
    /// The requests of each transient, which share its spec but for the edge they take.
    transients: Vec<Vec<Request>>,
    estimate: f64,
}

impl Chunk {
    fn requests(&self) -> Vec<Request> {
        self.transients.iter().flatten().cloned().collect()
    }

    fn cases(&self) -> usize {
        self.transients.iter().map(Vec::len).sum()
    }
}

/// The pids of a runner's live workers. A stop kills every listed worker, and a worker
/// that starts after it is killed as it is listed.
#[derive(Default)]
struct Workers {
    stopped: bool,
    pids: BTreeSet<u32>,
}

impl Workers {
    fn stop(&mut self) {
        self.stopped = true;
        for pid in &self.pids {
            unsafe { libc::kill(*pid as libc::pid_t, libc::SIGKILL) };
        }
    }
}

/// A worker process with its session loaded, kept for the next chunk of the same
/// session. Dropping it kills and reaps the worker.
struct Live {
    child: Child,
    stdin: Option<ChildStdin>,
    replies: Lines<BufReader<ChildStdout>>,
    identity: String,
    folder: PathBuf,
    workers: Shared<Mutex<Workers>>,
}

impl Live {
    /// Takes the worker off the list before waiting for it, so that a stop never
    /// signals a reaped pid that the system may have given to another process.
    fn reap(&mut self) -> std::io::Result<ExitStatus> {
        self.workers.lock().unwrap_or_else(PoisonError::into_inner).pids.remove(&self.child.id());
        self.child.wait()
    }

    /// The end of the worker's own log, for the message of a worker that was lost.
    fn last_words(&self) -> String {
        let path = self.folder.join("worker.err");
        match std::fs::read_to_string(&path) {
            Err(error) => format!("its worker.err cannot be read ({error})"),
            Ok(text) if text.trim().is_empty() => "its worker.err is empty".to_string(),
            Ok(text) => {
                let lines: Vec<&str> = text.lines().collect();
                format!("its worker.err ends: {}", lines[lines.len().saturating_sub(8)..].join(" | "))
            }
        }
    }
}

impl Drop for Live {
    fn drop(&mut self) {
        drop(self.stdin.take());
        let _ = self.child.kill();
        let _ = self.reap();
    }
}

enum Event {
    Loaded { job: String, label: String, seconds: f64 },
    Done { request: Request, outcome: std::result::Result<Raw, String>, seconds: f64, analysis: f64 },
    Ended { label: String, seconds: f64, cases: usize },
}

pub struct Runner {
    pub store: Store,
    pub run: i64,
    pub jobs: usize,
    pub folder: PathBuf,
    pub executable: PathBuf,
    pub simulated: usize,
    pub cached: usize,
    pub seconds: BTreeMap<String, f64>,
    pub failures: Vec<String>,
    /// The error of each failed case by its key.
    pub errors: BTreeMap<String, String>,
    pub loads: Vec<f64>,
    /// Cases, seconds and seconds of transient per cell.
    pub spent: BTreeMap<String, (usize, f64, f64)>,
    /// Seconds of each simulated case by its key.
    pub case_seconds: BTreeMap<String, f64>,
    /// Idle workers with their sessions loaded, kept for later chunks of their jobs.
    idle: Vec<Live>,
    workers: Shared<Mutex<Workers>>,
    started: Shared<std::sync::atomic::AtomicUsize>,
}

fn describe(row: &CaseRow) -> String {
    format!("{} {} {} {} edge {} slew {:.4e} load {:.4e}", row.kit, row.corner, row.cell, row.arc, row.edge, row.slew, row.load)
}

impl Runner {
    pub fn new(store: Store, run: i64, jobs: usize, folder: PathBuf) -> Result<Runner> {
        std::fs::create_dir_all(&folder)?;
        Ok(Runner {
            store,
            run,
            jobs: jobs.max(1),
            folder: folder.canonicalize()?,
            executable: std::env::current_exe()?,
            simulated: 0,
            cached: 0,
            seconds: BTreeMap::new(),
            failures: Vec::new(),
            errors: BTreeMap::new(),
            loads: Vec::new(),
            spent: BTreeMap::new(),
            case_seconds: BTreeMap::new(),
            idle: Vec::new(),
            workers: Shared::new(Mutex::new(Workers::default())),
            started: Shared::new(std::sync::atomic::AtomicUsize::new(0)),
        })
    }

    /// Answers every request, from the store where it can and by workers otherwise.
    /// Any failed case makes this return an error that lists each failure's text. On
    /// every error the runner's workers are killed and reaped before it returns.
    pub fn execute(&mut self, setups: &[Setup], requests: Vec<Request>) -> Result<BTreeMap<String, Raw>> {
        let answered = self.answer(setups, requests);
        if answered.is_err() {
            self.idle.clear();
        }
        answered
    }

    fn answer(&mut self, setups: &[Setup], requests: Vec<Request>) -> Result<BTreeMap<String, Raw>> {
        let mut answers = BTreeMap::new();
        let mut misses: BTreeMap<usize, Vec<Vec<Request>>> = BTreeMap::new();
        for request in requests {
            if answers.contains_key(&request.spec.key) {
                continue;
            }
            match self.store.result(&request.spec.key)? {
                Some(raw) => {
                    self.cached += 1;
                    answers.insert(request.spec.key.clone(), raw);
                }
                None => {
                    let groups = misses.entry(request.setup).or_default();
                    match groups.iter_mut().find(|group| group[0].spec.transient == request.spec.transient) {
                        Some(group) => {
                            if !group.iter().any(|other| other.spec.key == request.spec.key) {
                                group.push(request);
                            }
                        }
                        None => groups.push(vec![request]),
                    }
                }
            }
        }
        if misses.is_empty() {
            return Ok(answers);
        }

        // chunks of about a minute, longest first, never splitting a transient
        let mut chunks = Vec::new();
        for (setup_index, groups) in misses {
            let setup = &setups[setup_index];
            let per_case = self.seconds.get(&setup.job.cell).copied().unwrap_or(FIRST_CASE_SECONDS);
            let cases: usize = groups.iter().map(Vec::len).sum();
            let per_transient = per_case * cases as f64 / groups.len() as f64;
            let sizes = chunk_sizes(groups.len(), per_transient, setup.limits.chunk_seconds);
            let count = sizes.len();
            let mut rest = groups.as_slice();
            for (index, size) in sizes.into_iter().enumerate() {
                let (part, after) = rest.split_at(size);
                rest = after;
                let session = setup.session_spec(Path::new("session.sp"));
                let identity = format!("{}\n{}", serde_json::to_string(&session)?, setup.deck_text);
                chunks.push(Chunk {
                    session,
                    deck_text: setup.deck_text.clone(),
                    identity,
                    job: format!("{} {} {}", setup.job.kit, setup.job.tag, setup.job.cell),
                    label: format!("{} {} {} chunk {}/{}", setup.job.kit, setup.job.tag, setup.job.cell, index + 1, count),
                    estimate: part.iter().map(Vec::len).sum::<usize>() as f64 * per_case,
                    transients: part.to_vec(),
                });
            }
        }
        chunks.sort_by(|a, b| b.estimate.total_cmp(&a.estimate));
        let total: usize = chunks.iter().map(Chunk::cases).sum();
        let transients: usize = chunks.iter().map(|chunk| chunk.transients.len()).sum();
        eprintln!(
            "pirb: {total} cases in {transients} transients to simulate in {} sessions on {} workers",
            chunks.len(),
            self.jobs.min(chunks.len())
        );

        // Each slot takes a chunk of an idle worker's session first and runs it on that
        // worker, so that a job's models load once a run wherever the pool holds it. A
        // new worker gets a run folder of its own.
        let queue = Shared::new(Mutex::new(chunks.into_iter().collect::<VecDeque<_>>()));
        let (sender, receiver) = mpsc::channel();
        let pool = Shared::new(Mutex::new(std::mem::take(&mut self.idle)));
        let keep = IDLE_PER_SLOT * self.jobs;
        self.workers.lock().unwrap().stopped = false;
        let mut threads = Vec::new();
        for _ in 0..self.jobs {
            let (queue, pool, sender, started, workers) = (queue.clone(), pool.clone(), sender.clone(), self.started.clone(), self.workers.clone());
            let (base, executable) = (self.folder.clone(), self.executable.clone());
            threads.push(std::thread::spawn(move || loop {
                let (chunk, worker) = {
                    let mut idle = pool.lock().unwrap();
                    let identities: Vec<String> = idle.iter().map(|worker| worker.identity.clone()).collect();
                    let Some(chunk) = take_chunk(&queue, &identities) else { break };
                    let worker = idle.iter().position(|worker| worker.identity == chunk.identity).map(|index| idle.remove(index));
                    (chunk, worker)
                };
                let folder = match worker {
                    Some(_) => base.clone(),
                    None => base.join(format!("w{}", started.fetch_add(1, std::sync::atomic::Ordering::SeqCst))),
                };
                if let Some(worker) = run_chunk(&executable, &folder, worker, chunk, &sender, &workers) {
                    let mut idle = pool.lock().unwrap();
                    idle.push(worker);
                    while idle.len() > keep {
                        idle.remove(0);
                    }
                }
            }));
        }
        drop(sender);

        // A store that fails ends the round at once. No further chunk starts and the
        // running workers are killed, which would otherwise finish their chunks unheard.
        let mut per_cell: BTreeMap<String, (f64, usize)> = BTreeMap::new();
        let recorded = self.record_events(receiver, total, &mut answers, &mut per_cell);
        if recorded.is_err() {
            queue.lock().unwrap_or_else(PoisonError::into_inner).clear();
            self.workers.lock().unwrap_or_else(PoisonError::into_inner).stop();
        }
        let panicked = threads.into_iter().map(std::thread::JoinHandle::join).filter(Result::is_err).count();
        self.idle = std::mem::take(&mut *pool.lock().unwrap_or_else(PoisonError::into_inner));
        recorded?;
        if panicked > 0 {
            bail!("{panicked} worker threads panicked");
        }
        for (cell, (seconds, count)) in per_cell {
            self.seconds.insert(cell, seconds / count as f64);
        }
        if !self.failures.is_empty() {
            bail!("{} cases failed:\n{}", self.failures.len(), self.failures.join("\n"));
        }
        Ok(answers)
    }

    fn record_events(
        &mut self,
        receiver: mpsc::Receiver<Event>,
        total: usize,
        answers: &mut BTreeMap<String, Raw>,
        per_cell: &mut BTreeMap<String, (f64, usize)>,
    ) -> Result<()> {
        let mut done = 0;
        for event in receiver {
            match event {
                Event::Loaded { job, label, seconds } => {
                    self.loads.push(seconds);
                    self.store.record_load(self.run, &job, seconds)?;
                    eprintln!("pirb: {label}: models loaded in {seconds:.1} s");
                }
                Event::Done { request, outcome, seconds, analysis } => {
                    done += 1;
                    self.store.record(&request.row, self.run, &outcome, seconds)?;
                    let spent = self.spent.entry(request.row.cell.clone()).or_insert((0, 0.0, 0.0));
                    spent.0 += 1;
                    spent.1 += seconds;
                    spent.2 += analysis;
                    self.case_seconds.insert(request.spec.key.clone(), seconds);
                    match outcome {
                        Ok(raw) => {
                            self.simulated += 1;
                            let entry = per_cell.entry(request.row.cell.clone()).or_insert((0.0, 0));
                            entry.0 += seconds;
                            entry.1 += 1;
                            answers.insert(request.spec.key.clone(), raw);
                        }
                        Err(message) => {
                            let text = format!("{}: {message}", describe(&request.row));
                            eprintln!("pirb: FAILED {text}");
                            self.failures.push(text);
                            self.errors.insert(request.spec.key.clone(), message);
                        }
                    }
                }
                Event::Ended { label, seconds, cases } => {
                    eprintln!("pirb: {label}: {cases} cases in {seconds:.1} s ({done}/{total} done)");
                }
            }
        }
        Ok(())
    }
}

/// Sizes of the chunks that a job's cases are cut into: as few as keep each under the
/// chunk's seconds at the estimated cost per case, and as even as can be.
pub fn chunk_sizes(cases: usize, per_case: f64, chunk_seconds: f64) -> Vec<usize> {
    if cases == 0 {
        return Vec::new();
    }
    let per_chunk = ((chunk_seconds / per_case).floor() as usize).max(1);
    let count = cases.div_ceil(per_chunk);
    (0..count).map(|index| cases / count + usize::from(index < cases % count)).collect()
}

fn fail_all(requests: &[Request], message: &str, sender: &mpsc::Sender<Event>) {
    for request in requests {
        let _ = sender.send(Event::Done { request: request.clone(), outcome: Err(message.to_string()), seconds: 0.0, analysis: 0.0 });
    }
}

/// The next chunk: the longest of a session that an idle worker holds, else the longest.
fn take_chunk(queue: &Mutex<VecDeque<Chunk>>, idle: &[String]) -> Option<Chunk> {
    let mut queue = queue.lock().unwrap();
    if let Some(index) = queue.iter().position(|chunk| idle.contains(&chunk.identity)) {
        return queue.remove(index);
    }
    queue.pop_front()
}

/// Starts a worker on a chunk's session and waits for its model load.
fn start(executable: &Path, folder: &Path, chunk: &Chunk, sender: &mpsc::Sender<Event>, workers: &Shared<Mutex<Workers>>) -> std::result::Result<Live, String> {
    std::fs::create_dir_all(folder)
        .and_then(|_| std::fs::write(folder.join("session.sp"), &chunk.deck_text))
        .map_err(|error| format!("cannot write the session deck: {error}"))?;
    let errors = folder.join("worker.err");
    let stderr = std::fs::File::create(&errors).map_err(|error| format!("cannot open {}: {error}", errors.display()))?;
    let mut child = Command::new(executable)
        .arg("worker")
        .arg("--folder")
        .arg(folder)
        .stdin(Stdio::piped())
        .stdout(Stdio::piped())
        .stderr(stderr)
        .spawn()
        .map_err(|error| format!("cannot start a worker: {error}"))?;
    {
        let mut listed = workers.lock().unwrap_or_else(PoisonError::into_inner);
        if listed.stopped {
            let _ = child.kill();
            let _ = child.wait();
            return Err("the round was stopped as the worker started".to_string());
        }
        listed.pids.insert(child.id());
    }
    let stdin = child.stdin.take().expect("worker stdin");
    let stdout = child.stdout.take().expect("worker stdout");
    let mut worker = Live {
        child,
        stdin: Some(stdin),
        replies: BufReader::new(stdout).lines(),
        identity: chunk.identity.clone(),
        folder: folder.to_path_buf(),
        workers: workers.clone(),
    };

    let session = serde_json::to_string(&chunk.session).expect("session line");
    if let Some(stdin) = worker.stdin.as_mut() {
        writeln!(stdin, "{session}").and_then(|_| stdin.flush()).map_err(|error| format!("cannot send the session: {error}"))?;
    }
    match worker.replies.next() {
        Some(Ok(line)) => match serde_json::from_str::<Reply>(&line) {
            Ok(Reply::Loaded { seconds }) => {
                let _ = sender.send(Event::Loaded { job: chunk.job.clone(), label: chunk.label.clone(), seconds });
                Ok(worker)
            }
            _ => Err(format!("the worker answered its session with '{line}'")),
        },
        _ => {
            let status = worker.reap().map(|status| status.to_string()).unwrap_or_else(|error| error.to_string());
            Err(format!("the worker in {} exited ({status}) while loading its session, and {}", worker.folder.display(), worker.last_words()))
        }
    }
}

/// Runs a chunk on the slot's worker, starting one where the slot has none of the
/// chunk's session, and returns the worker for the next chunk unless it was lost.
fn run_chunk(
    executable: &Path,
    folder: &Path,
    live: Option<Live>,
    chunk: Chunk,
    sender: &mpsc::Sender<Event>,
    workers: &Shared<Mutex<Workers>>,
) -> Option<Live> {
    let started = Instant::now();
    let mut worker = match live {
        Some(worker) if worker.identity == chunk.identity => worker,
        other => {
            drop(other);
            match start(executable, folder, &chunk, sender, workers) {
                Ok(worker) => worker,
                Err(message) => {
                    fail_all(&chunk.requests(), &message, sender);
                    let _ = sender.send(Event::Ended { cases: chunk.cases(), label: chunk.label, seconds: started.elapsed().as_secs_f64() });
                    return None;
                }
            }
        }
    };

    // cases go in from their own thread, so that neither pipe can fill and stall
    let mut stdin = worker.stdin.take().expect("a live worker's stdin");
    let lines: Vec<String> = chunk.transients.iter().map(|group| serde_json::to_string(&group[0].spec).expect("case line")).collect();
    let writer = std::thread::spawn(move || {
        for line in lines {
            if writeln!(stdin, "{line}").is_err() {
                break;
            }
        }
        let _ = stdin.flush();
        stdin
    });

    let mut pending: BTreeMap<String, Vec<Request>> = chunk.transients.iter().map(|group| (group[0].spec.key.clone(), group.clone())).collect();
    let mut lost = None;
    while !pending.is_empty() {
        let Some(Ok(line)) = worker.replies.next() else {
            lost = Some(match worker.reap() {
                Ok(status) => format!("the worker in {} exited ({status}) before this case, and {}", worker.folder.display(), worker.last_words()),
                Err(error) => format!("the worker in {} was lost: {error}", worker.folder.display()),
            });
            break;
        };
        match serde_json::from_str::<Reply>(&line) {
            Ok(Reply::Case(result)) => {
                let Some(group) = pending.remove(&result.key) else { continue };

                // the edges of a transient share its time
                let share = group.len() as f64;
                for request in group {
                    let outcome = match (&result.error, result.raws.get(request.spec.edge)) {
                        (Some(message), _) => Err(message.clone()),
                        (None, Some(raw)) => Ok(raw.clone()),
                        (None, None) => Err(format!("the worker sent {} edges where edge {} was wanted", result.raws.len(), request.spec.edge)),
                    };
                    let _ = sender.send(Event::Done { request, outcome, seconds: result.seconds / share, analysis: result.analysis / share });
                }
            }
            Ok(Reply::Loaded { .. }) => {
                lost = Some(format!("the worker loaded its session twice: {line}"));
                let _ = worker.child.kill();
                break;
            }
            Err(error) => {
                lost = Some(format!("garbled worker line ({error}): {line}"));
                let _ = worker.child.kill();
                break;
            }
        }
    }
    let stdin = writer.join().ok();
    if let Some(message) = lost {
        fail_all(&pending.values().flatten().cloned().collect::<Vec<_>>(), &message, sender);
        let _ = sender.send(Event::Ended { cases: chunk.cases(), label: chunk.label, seconds: started.elapsed().as_secs_f64() });
        return None;
    }
    worker.stdin = stdin;
    let _ = sender.send(Event::Ended { cases: chunk.cases(), label: chunk.label, seconds: started.elapsed().as_secs_f64() });
    worker.stdin.is_some().then_some(worker)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn chunk(identity: &str, label: &str) -> Chunk {
        Chunk {
            session: SessionSpec { deck: PathBuf::from("session.sp"), init: Vec::new(), options: Vec::new() },
            deck_text: String::new(),
            identity: identity.to_string(),
            job: String::new(),
            label: label.to_string(),
            transients: Vec::new(),
            estimate: 0.0,
        }
    }

    #[test]
    fn a_chunk_of_an_idle_session_goes_first() {
        let queue = Mutex::new(VecDeque::from([chunk("b", "b1"), chunk("a", "a1"), chunk("c", "c1"), chunk("a", "a2")]));
        assert_eq!(take_chunk(&queue, &["c".into(), "a".into()]).unwrap().label, "a1");
        assert_eq!(take_chunk(&queue, &["c".into()]).unwrap().label, "c1");
        assert_eq!(take_chunk(&queue, &["d".into()]).unwrap().label, "b1");
        assert_eq!(take_chunk(&queue, &[]).unwrap().label, "a2");
        assert!(take_chunk(&queue, &["a".into()]).is_none());
    }

    #[test]
    fn chunks_of_about_a_minute() {
        assert_eq!(chunk_sizes(300, 0.2, 60.0), [300]);
        assert_eq!(chunk_sizes(301, 0.2, 60.0), [151, 150]);
        assert_eq!(chunk_sizes(601, 0.2, 60.0), [201, 200, 200]);
        assert_eq!(chunk_sizes(5, 100.0, 60.0), [1, 1, 1, 1, 1]);
        assert!(chunk_sizes(0, 0.2, 60.0).is_empty());
        assert_eq!(chunk_sizes(1000, 0.1, 60.0).iter().sum::<usize>(), 1000);
    }
}
