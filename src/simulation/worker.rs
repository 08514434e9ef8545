use std::collections::BTreeMap;
use std::io::{BufRead, Write};
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::simulation::clocked::check_state;
use crate::simulation::measure::{Integrator, Outcome, Raw, Snapshot, Watch};
use crate::simulation::ngspice::{error_lines, Ngspice};

/// The first line a worker reads: the session deck and the lines run before it.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct SessionSpec {
    pub deck: PathBuf,
    pub init: Vec<String>,
    pub options: Vec<String>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Required {
    pub signal: String,
    pub volts: f64,
    pub rising: bool,
}

/// One case: an edge of a transient that may measure more than one edge. `key` is the
/// case's own key and `edge` the index of its edge, while `transient` keys the transient
/// that every edge of it shares, so that the runner simulates it once.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CaseSpec {
    pub key: String,
    pub transient: String,
    pub edge: usize,
    /// Lines that hold the inputs at their levels after each measured edge.
    pub settle: Vec<Vec<String>>,
    /// Lines that hold them at their levels after a preceding edge.
    pub before: Vec<String>,
    pub alter: Vec<String>,
    pub tran: String,
    pub watch: Watch,
    pub required: Vec<Vec<Required>>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CaseResult {
    pub key: String,
    pub error: Option<String>,
    /// The raw figures of each measured edge of the transient.
    pub raws: Vec<Raw>,
    pub seconds: f64,
    /// Seconds spent in the transient itself, the rest being the session's own work.
    pub analysis: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub enum Reply {
    Loaded { seconds: f64 },
    Case(CaseResult),
}

pub struct Session {
    spice: Ngspice,
    statics: BTreeMap<String, BTreeMap<String, f64>>,
    pub analysis: f64,
}

impl Session {
    pub fn open(spec: &SessionSpec) -> Result<Session> {
        let deck = spec.deck.canonicalize().with_context(|| format!("session deck {}", spec.deck.display()))?;
        let mut init = spec.init.join("\n");
        init.push('\n');
        std::fs::write(".spiceinit", init)?;
        let mut spice = Ngspice::start()?;
        let output = spice.command("echo session started")?;
        let errors = error_lines(&output);
        if !errors.is_empty() {
            bail!(".spiceinit failed: {}", errors.join(" | "));
        }
        let output = spice.command(&format!("source {}", deck.display()))?;
        let errors = error_lines(&output);
        if !errors.is_empty() {
            bail!("loading {} failed: {}", deck.display(), errors.join(" | "));
        }
        for line in &spec.options {
            let output = spice.command(line)?;
            let errors = error_lines(&output);
            if !errors.is_empty() {
                bail!("option '{line}' failed: {}", errors.join(" | "));
            }
        }
        Ok(Session { spice, statics: BTreeMap::new(), analysis: 0.0 })
    }

    fn alter(&mut self, lines: &[String]) -> Result<()> {
        for line in lines {
            let output = self.spice.command(line)?;
            let errors = error_lines(&output);
            if !errors.is_empty() {
                bail!("'{line}' failed: {}", errors.join(" | "));
            }
        }
        Ok(())
    }

    /// Static supply currents with the inputs held at the case's final levels.
    fn static_currents(&mut self, settle: &[String], sources: &[String]) -> Result<BTreeMap<String, f64>> {
        let key = settle.join("\n");
        if let Some(found) = self.statics.get(&key) {
            return Ok(found.clone());
        }
        self.alter(settle)?;
        let wanted = sources.iter().map(|source| format!("{source}#branch")).collect();
        let (probe, output) = self.spice.analyse("op", Box::new(Snapshot::new(wanted)))?;
        let errors = error_lines(&output);
        if !errors.is_empty() {
            bail!("operating point failed: {}", errors.join(" | "));
        }
        let snapshot = probe.into_any().downcast::<Snapshot>().expect("snapshot probe");
        let mut currents = BTreeMap::new();
        for source in sources {
            let value = snapshot
                .values
                .get(&format!("{source}#branch"))
                .with_context(|| format!("operating point has no current for {source}"))?;
            currents.insert(source.clone(), *value);
        }
        self.spice.command("destroy all")?;
        self.statics.insert(key, currents.clone());
        Ok(currents)
    }

    pub fn run(&mut self, case: &CaseSpec) -> Result<Vec<Raw>> {
        let mut watch = case.watch.clone();
        if watch.edges.len() != case.settle.len() || watch.edges.len() != case.required.len() {
            bail!("the case has {} edges, {} sets of settled levels and {} sets of crossings", watch.edges.len(), case.settle.len(), case.required.len());
        }
        for (edge, settle) in watch.edges.iter_mut().zip(&case.settle) {
            edge.static_after = self.static_currents(settle, &case.watch.powered)?;
        }
        if let Some(prior) = watch.prior.as_mut() {
            prior.static_after = self.static_currents(&case.before, &case.watch.powered)?;
        }
        self.alter(&case.alter)?;
        let started = Instant::now();
        let analysed = self.spice.analyse(&case.tran, Box::new(Integrator::new(watch.clone())));
        self.analysis = started.elapsed().as_secs_f64();
        let (probe, output) = analysed?;
        self.spice.command("destroy all")?;
        let errors = error_lines(&output);
        if !errors.is_empty() {
            bail!("{}", errors.join(" | "));
        }
        let integrator = probe.into_any().downcast::<Integrator>().expect("integrator probe");
        for (index, (raw, edge)) in integrator.raws.iter().zip(&watch.edges).enumerate() {
            if !raw.state.is_empty() {
                check_state(&edge.expect, &raw.state, watch.vdd, index)?;
            }
        }
        match integrator.outcome {
            Outcome::Closed => {}
            Outcome::TooManyPoints => bail!("more than {} accepted time points", watch.max_points),
            Outcome::Running => bail!(
                "the run ended at {:.4e} s before every measured edge's output was within 1% of its rail and the supply current had settled",
                integrator.last_time
            ),
            Outcome::Unsettled(0) if watch.prior.is_some() => {
                bail!("the preceding edge had not settled when the measured edge was due at {:.4e} s", integrator.last_time)
            }
            Outcome::Unsettled(index) => bail!("measured edge {} had not settled when edge {index} was due at {:.4e} s", index.saturating_sub(1), integrator.last_time),
            Outcome::MissedStart(index) => bail!("no time point fell between the edge before and the start of measured edge {index}"),
        }
        let mut raws = integrator.raws;
        for (index, (raw, edge)) in raws.iter().zip(&watch.edges).enumerate() {
            check_state(&edge.expect, &raw.state, watch.vdd, index)?;
        }
        for ((raw, required), edge) in raws.iter_mut().zip(&case.required).zip(&watch.edges) {
            for wanted in required {
                let found = raw
                    .crossings
                    .iter()
                    .any(|crossing| crossing.signal == wanted.signal && crossing.volts == wanted.volts && crossing.rising == wanted.rising);
                if !found {
                    bail!(
                        "{} never crossed {:.4} V {} in the window from {:.4e} s",
                        wanted.signal,
                        wanted.volts,
                        if wanted.rising { "rising" } else { "falling" },
                        raw.start
                    );
                }
            }
            raw.static_after = edge.static_after.clone();
        }
        Ok(raws)
    }
}

fn send(out: &mut impl Write, reply: &Reply) -> Result<()> {
    serde_json::to_writer(&mut *out, reply)?;
    out.write_all(b"\n")?;
    out.flush()?;
    Ok(())
}

/// The worker process: one session, cases from stdin, one JSON line each on stdout.
/// ngspice writes to the process's stdout too, so the replies go to a duplicate of it
/// and the process's own stdout is pointed at the run folder's log.
///
/// Its stderr is the run folder's `worker.err`. The worker names itself there and each
/// case as it starts, so that a worker killed from outside (out of memory, say), which
/// can print nothing, still leaves its pid and last case for the runner's message.
pub fn serve(folder: &Path) -> Result<()> {
    eprintln!("pirb worker {} in {}", std::process::id(), folder.display());
    std::fs::create_dir_all(folder)?;
    let replies = unsafe { libc::dup(1) };
    if replies < 0 {
        bail!("cannot duplicate stdout");
    }
    let log = std::fs::OpenOptions::new().create(true).append(true).open(folder.join("ngspice.log"))?;
    unsafe {
        use std::os::fd::AsRawFd;
        libc::dup2(log.as_raw_fd(), 1);
    }
    let mut out: std::fs::File = unsafe { std::os::fd::FromRawFd::from_raw_fd(replies) };
    std::env::set_current_dir(folder)?;

    let stdin = std::io::stdin();
    let mut lines = stdin.lock().lines();
    let header = lines.next().context("no session line on stdin")??;
    let spec: SessionSpec = serde_json::from_str(&header).context("garbled session line")?;
    let started = Instant::now();
    let mut session = Session::open(&spec)?;
    let seconds = started.elapsed().as_secs_f64();
    eprintln!("session {} loaded in {seconds:.1} s", spec.deck.display());
    send(&mut out, &Reply::Loaded { seconds })?;

    for line in lines {
        let line = line?;
        if line.trim().is_empty() {
            continue;
        }
        let case: CaseSpec = serde_json::from_str(&line).context("garbled case line")?;
        eprintln!("case {}", case.key);
        let started = Instant::now();
        session.analysis = 0.0;
        let outcome = session.run(&case);
        let seconds = started.elapsed().as_secs_f64();
        let result = match outcome {
            Ok(raws) => CaseResult { key: case.key.clone(), error: None, raws, seconds, analysis: session.analysis },
            Err(error) => CaseResult { key: case.key.clone(), error: Some(format!("{error:#}")), raws: Vec::new(), seconds, analysis: session.analysis },
        };
        send(&mut out, &Reply::Case(result))?;
    }
    Ok(())
}
