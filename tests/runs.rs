use std::process::Command;

#[test]
fn a_case_that_cannot_converge_fails_the_run() {
    let folder = std::env::temp_dir().join(format!("pirb-runs-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_pirb"))
        .args(["run", "tests/cases/nonconvergent.toml", "--jobs", "1", "--store"])
        .arg(folder.join("pirb.sqlite"))
        .output()
        .unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(!output.status.success(), "the run passed: {text}");
    assert!(text.to_lowercase().contains("timestep too small"), "no error text: {text}");
    assert!(text.contains("cases failed"), "no count of failures: {text}");
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn a_missing_netlist_fails_the_run() {
    let folder = std::env::temp_dir().join(format!("pirb-runs-netlist-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_pirb"))
        .args(["run", "tests/cases/missing_netlist.toml", "--jobs", "1", "--store"])
        .arg(folder.join("pirb.sqlite"))
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&output.stderr).into_owned();
    assert!(!output.status.success());
    assert!(text.contains("netlist"), "{text}");
    assert_eq!(std::fs::read_dir(&folder).unwrap().count(), 0, "the refused run left a file in {}", folder.display());
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn a_refused_run_leaves_no_library() {
    let folder = std::env::temp_dir().join(format!("pirb-runs-library-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let plan = plan_in(&folder, "tests/cases/missing_netlist.toml");

    // the plan would write lib/nokit/tt.lib
    let library = folder.join("lib/nokit/tt.lib");
    std::fs::create_dir_all(library.parent().unwrap()).unwrap();
    std::fs::write(&library, "stale\n").unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_pirb")).args(["run", "--jobs", "1"]).arg(&plan).output().unwrap();
    assert!(!output.status.success());
    assert!(!library.exists(), "the run left {}", library.display());
    std::fs::remove_dir_all(folder).unwrap();
}

/// A copy of a plan in `folder` whose output folder is `folder`.
fn plan_in(folder: &std::path::Path, plan: &str) -> std::path::PathBuf {
    let text = std::fs::read_to_string(plan).unwrap();
    assert_eq!(text.matches("cells = \"cells.toml\"").count(), 1, "{text}");
    let copy = folder.join("plan.toml");
    std::fs::write(&copy, text.replace("cells = \"cells.toml\"", &format!("cells = \"cells.toml\"\noutput = \"{}\"", folder.display()))).unwrap();
    copy
}

#[test]
fn no_workers_are_refused() {
    let folder = std::env::temp_dir().join(format!("pirb-runs-no-workers-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let plan = plan_in(&folder, "tests/cases/missing_netlist.toml");
    let report = folder.join("preceding.rst");
    let store = folder.join("pirb.sqlite");
    for args in [vec!["run", "--jobs", "0"], vec!["preceding", "--jobs", "0", "--report", report.to_str().unwrap()]] {
        let output = Command::new(env!("CARGO_BIN_EXE_pirb")).args(&args).arg("--store").arg(&store).arg(&plan).output().unwrap();
        let text = String::from_utf8_lossy(&output.stderr).into_owned();
        assert!(!output.status.success(), "{args:?}: {text}");
        assert!(text.contains("invalid value '0' for '--jobs <JOBS>': at least one worker is needed"), "{args:?}: {text}");
    }
    assert_eq!(std::fs::read_dir(&folder).unwrap().count(), 1, "a refused command wrote into {}", folder.display());
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn relative_paths_name_the_working_folder() {
    let folder = std::env::temp_dir().join(format!("pirb-runs-working-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let folder = folder.canonicalize().unwrap();
    let plan = std::env::current_dir().unwrap().join("tests/cases/missing_netlist.toml");
    let pirb = |args: &[&str]| {
        let output = Command::new(env!("CARGO_BIN_EXE_pirb")).args(args).arg(&plan).current_dir(&folder).output().unwrap();
        assert!(!output.status.success());
        String::from_utf8_lossy(&output.stderr).into_owned()
    };
    let relative = |path: &str| format!("{path} (relative to the working folder {})", folder.display());

    // the plan's output, cells and kits, each from a working folder that lacks them
    let text = pirb(&["liberty"]);
    assert!(text.contains(&format!("there is no store at {}", relative("build/pirb.sqlite"))), "{text}");
    let store = folder.join("store.sqlite");
    let text = pirb(&["run", "--jobs", "1", "--store", store.to_str().unwrap()]);
    assert!(text.contains(&format!("cells file {}", relative("cells.toml"))), "{text}");
    std::fs::copy("cells.toml", folder.join("cells.toml")).unwrap();
    let text = pirb(&["run", "--jobs", "1", "--store", store.to_str().unwrap()]);
    assert!(text.contains(&format!("kit file {}", relative("tests/cases/kits/nokit.toml"))), "{text}");
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn a_held_store_refuses_a_second_run() {
    use std::os::fd::AsRawFd;

    let folder = std::env::temp_dir().join(format!("pirb-runs-held-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let plan = plan_in(&folder, "tests/cases/nonconvergent.toml");
    let store = folder.join("pirb.sqlite");
    let held = std::fs::File::create(&store).unwrap();
    assert_eq!(unsafe { libc::flock(held.as_raw_fd(), libc::LOCK_EX | libc::LOCK_NB) }, 0);
    let output = Command::new(env!("CARGO_BIN_EXE_pirb")).args(["run", "--jobs", "1"]).arg(&plan).output().unwrap();
    let text = String::from_utf8_lossy(&output.stderr).into_owned();
    assert!(!output.status.success());
    assert!(text.contains(&format!("the store {} is held by another pirb command", store.display())), "{text}");
    assert!(!folder.join("runs").exists(), "the refused run simulated");
    drop(held);
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn a_run_through_a_hard_link_to_a_held_store_is_refused() {
    let folder = std::env::temp_dir().join(format!("pirb-runs-hard-link-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(folder.join("other")).unwrap();
    let plan = plan_in(&folder, "tests/cases/nonconvergent.toml");
    let store = folder.join("pirb.sqlite");
    let opened = pirb::simulation::store::Store::open(&store).unwrap();
    let run = opened.begin_run("nonconvergent", "plan.toml", "nonconvergent", "none").unwrap();
    opened.record_axis_points(run, 16).unwrap();
    drop(opened);
    let other = folder.join("other").join("pirb.sqlite");
    std::fs::hard_link(&store, &other).unwrap();
    let digest = pirb::checks::figures::file_digest(&store).unwrap();

    // the test holds the store as a live run does
    let held = pirb::simulation::store::lock(&store).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_pirb")).args(["run", "--jobs", "1"]).arg(&plan).arg("--store").arg(&other).output().unwrap();
    let text = String::from_utf8_lossy(&output.stderr).into_owned();
    assert!(!output.status.success());
    assert!(text.contains(&format!("the store {} is held by another pirb command", other.display())), "{text}");
    drop(held);

    // the store is as it was, with its one run
    assert_eq!(pirb::checks::figures::file_digest(&store).unwrap(), digest);
    let mut left: Vec<String> = std::fs::read_dir(&folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
    left.sort();
    assert_eq!(left, ["other", "pirb.sqlite", "plan.toml"]);
    assert_eq!(std::fs::read_dir(folder.join("other")).unwrap().count(), 1);
    let read = pirb::simulation::store::Store::open_read_only(&other).unwrap();
    let check: String = read.read(|connection| Ok(connection.query_row("pragma integrity_check", [], |row| row.get(0))?)).unwrap();
    assert_eq!(check, "ok");
    assert_eq!(read.latest_run("nonconvergent").unwrap(), Some(run));
    drop(read);
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn sessions_are_kept_across_rounds() {
    use pirb::simulation::cases::Point;
    use pirb::simulation::run::{Request, Runner};

    let folder = std::env::temp_dir().join(format!("pirb-runs-sessions-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let mut plan = pirb::kits::sweep::Plan::load(std::path::Path::new("tests/cases/plan_two_kits.toml")).unwrap();
    plan.converted = folder.join("netlists");
    let simulator = pirb::simulation::ngspice::library_identity().unwrap();
    let setups = pirb::flow::setups(&plan, &simulator).unwrap();
    let store = pirb::simulation::store::Store::open(&folder.join("pirb.sqlite")).unwrap();
    let run = store.begin_run("sessions", "plans/ci.toml", "default", &simulator).unwrap();
    let mut runner = Runner::new(store, run, 1, folder.join("runs")).unwrap();
    runner.executable = std::path::PathBuf::from(env!("CARGO_BIN_EXE_pirb"));
    let request = |setup: usize, load: f64| {
        let arc = setups[setup].arcs.iter().find(|arc| !arc.is_hidden()).unwrap().name();
        let (spec, row) = setups[setup].case(&Point { arc, rising: true, slew: 10e-12, load, expected: Some(5e-12) }).unwrap();
        Request { setup, spec, row }
    };

    // two rounds of one job load its models once, and another job loads its own
    runner.execute(&setups, vec![request(0, 0.5e-15)]).unwrap();
    runner.execute(&setups, vec![request(0, 0.6e-15)]).unwrap();
    assert_eq!(runner.loads.len(), 1, "{:?}", runner.loads);
    runner.execute(&setups, vec![request(1, 0.5e-15)]).unwrap();
    assert_eq!(runner.loads.len(), 2, "{:?}", runner.loads);

    // the first job's worker waited idle and takes its next round without a load
    runner.execute(&setups, vec![request(0, 0.7e-15)]).unwrap();
    assert_eq!(runner.loads.len(), 2, "{:?}", runner.loads);
    assert_eq!(runner.simulated, 4);
    drop(runner);
    std::fs::remove_dir_all(folder).unwrap();
}

fn runner_in(folder: &std::path::Path, jobs: usize) -> (Vec<pirb::simulation::cases::Setup>, pirb::simulation::run::Runner) {
    let _ = std::fs::remove_dir_all(folder);
    let mut plan = pirb::kits::sweep::Plan::load(std::path::Path::new("tests/cases/plan_two_kits.toml")).unwrap();
    plan.converted = folder.join("netlists");
    let simulator = pirb::simulation::ngspice::library_identity().unwrap();
    let setups = pirb::flow::setups(&plan, &simulator).unwrap();
    let store = pirb::simulation::store::Store::open(&folder.join("pirb.sqlite")).unwrap();
    let run = store.begin_run("faults", "plans/ci.toml", "default", &simulator).unwrap();
    let mut runner = pirb::simulation::run::Runner::new(store, run, jobs, folder.join("runs")).unwrap();
    runner.executable = std::path::PathBuf::from(env!("CARGO_BIN_EXE_pirb"));
    (setups, runner)
}

fn timed_request(setups: &[pirb::simulation::cases::Setup], setup: usize, load: f64) -> pirb::simulation::run::Request {
    let arc = setups[setup].arcs.iter().find(|arc| !arc.is_hidden()).unwrap().name();
    let point = pirb::simulation::cases::Point { arc, rising: true, slew: 10e-12, load, expected: Some(5e-12) };
    let (spec, row) = setups[setup].case(&point).unwrap();
    pirb::simulation::run::Request { setup, spec, row }
}

#[test]
fn a_failing_store_ends_the_workers() {
    let folder = std::env::temp_dir().join(format!("pirb-runs-failing-{}", std::process::id()));
    let (setups, mut runner) = runner_in(&folder, 2);
    let store = folder.join("pirb.sqlite");
    let requests = [0, 1].into_iter().flat_map(|setup| [0.5e-15, 0.6e-15, 0.7e-15].map(|load| timed_request(&setups, setup, load))).collect();

    // another connection makes every case row fail, as a full disk would
    let other = rusqlite::Connection::open(&store).unwrap();
    other.execute_batch("create trigger refuse before insert on cases begin select raise(abort, 'no room for the case'); end;").unwrap();
    let error = format!("{:#}", runner.execute(&setups, requests).expect_err("the run wrote into a store that refuses cases"));
    assert!(error.contains(&format!("the store {}", store.display())) && error.contains("no room for the case"), "{error}");

    // each worker names its pid on the first line of its worker.err
    let mut pids = Vec::new();
    for entry in std::fs::read_dir(&runner.folder).unwrap() {
        let text = std::fs::read_to_string(entry.unwrap().path().join("worker.err")).unwrap_or_default();
        if let Some(pid) = text.lines().next().and_then(|line| line.strip_prefix("pirb worker ")).and_then(|rest| rest.split(' ').next()) {
            pids.push(pid.to_string());
        }
    }
    let alive: Vec<&String> = pids.iter().filter(|pid| std::path::Path::new("/proc").join(pid).exists()).collect();
    assert!(!pids.is_empty(), "no worker named itself in {}", runner.folder.display());
    assert!(alive.is_empty(), "workers {alive:?} of {pids:?} outlived the failed run");
    drop(runner);
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn a_lost_worker_names_its_folder_and_log() {
    let folder = std::env::temp_dir().join(format!("pirb-runs-lost-{}", std::process::id()));
    let (setups, mut runner) = runner_in(&folder, 1);

    // the case's own alter lines kill the worker while it runs the case
    let mut doomed = timed_request(&setups, 0, 0.5e-15);
    let script = std::env::current_dir().unwrap().join("tests/cases/kill_worker.sh");
    doomed.spec.alter.push(format!("shell sh {}", script.display()));
    let error = format!("{:#}", runner.execute(&setups, vec![doomed.clone()]).expect_err("a killed worker passed its case"));
    let worker = runner.folder.join("w0");
    assert!(error.contains(&format!("the worker in {}", worker.display())), "{error}");
    assert!(error.contains("SIGKILL"), "{error}");
    assert!(error.contains(&format!("case {}", doomed.spec.key)), "{error}");
    drop(runner);
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn a_held_store_refuses_the_unseen_check() {
    let folder = std::env::temp_dir().join(format!("pirb-runs-unseen-held-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    // the hd jobs alone, whose netlists are all extracted, so that the check converts none
    let plan = plan_in(&folder, "tests/cases/plan_two_kits.toml");
    let text = std::fs::read_to_string(&plan).unwrap();
    assert_eq!(text.matches("kit = [\"sky130hd\", \"sky130hdll\"]").count(), 1, "{text}");
    std::fs::write(&plan, text.replace("kit = [\"sky130hd\", \"sky130hdll\"]", "kit = [\"sky130hd\"]")).unwrap();
    let store = folder.join("pirb.sqlite");
    drop(pirb::simulation::store::Store::open(&store).unwrap());
    let held = pirb::simulation::store::lock(&store).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_pirb")).args(["check", "unseen"]).arg(&plan).output().unwrap();
    let text = String::from_utf8_lossy(&output.stderr).into_owned();
    assert!(!output.status.success());
    assert!(text.contains(&format!("the store {} is held by", store.display())), "{text}");
    assert!(!folder.join("runs").exists(), "the refused check ran batches");
    drop(held);
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn a_library_folder_that_cannot_be_made_fails_the_run_first() {
    let folder = std::env::temp_dir().join(format!("pirb-runs-library-folder-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();

    // a regular file stands where the plan's lib folder would go
    std::fs::write(folder.join("lib"), "in the way\n").unwrap();
    let plan = folder.join("plan.toml");
    let text = std::fs::read_to_string("tests/cases/missing_netlist.toml").unwrap();
    std::fs::write(&plan, text.replace("cells = \"cells.toml\"", &format!("cells = \"cells.toml\"\noutput = \"{}\"", folder.display()))).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_pirb")).args(["run", "--jobs", "1"]).arg(&plan).output().unwrap();
    let text = String::from_utf8_lossy(&output.stderr).into_owned();
    assert!(!output.status.success());
    assert!(text.contains(&format!("cannot create the library folder {}", folder.join("lib").join("nokit").display())), "{text}");
    assert!(!text.contains("netlist"), "the run read its inputs past the library folder: {text}");
    std::fs::remove_dir_all(folder).unwrap();
}
