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
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn a_refused_run_leaves_no_library() {
    // missing_netlist.toml would write build/lib/nokit/tt.lib
    let library = std::path::Path::new("build/lib/nokit/tt.lib");
    std::fs::create_dir_all(library.parent().unwrap()).unwrap();
    std::fs::write(library, "stale\n").unwrap();
    let folder = std::env::temp_dir().join(format!("pirb-runs-library-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_pirb"))
        .args(["run", "tests/cases/missing_netlist.toml", "--jobs", "1", "--store"])
        .arg(folder.join("pirb.sqlite"))
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(!library.exists(), "the run left {}", library.display());
    let _ = std::fs::remove_dir(library.parent().unwrap());
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn a_held_store_refuses_a_second_run() {
    use std::os::fd::AsRawFd;

    let folder = std::env::temp_dir().join(format!("pirb-runs-held-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let store = folder.join("pirb.sqlite");
    let lock = std::fs::File::create(folder.join("pirb.sqlite.lock")).unwrap();
    assert_eq!(unsafe { libc::flock(lock.as_raw_fd(), libc::LOCK_EX | libc::LOCK_NB) }, 0);
    let output = Command::new(env!("CARGO_BIN_EXE_pirb"))
        .args(["run", "tests/cases/missing_netlist.toml", "--jobs", "1", "--store"])
        .arg(&store)
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&output.stderr).into_owned();
    assert!(!output.status.success());
    assert!(text.contains(&format!("the store {} is held by", store.display())), "{text}");
    drop(lock);
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn sessions_are_kept_across_rounds() {
    use pirb::simulation::cases::Point;
    use pirb::simulation::run::{Request, Runner};

    let folder = std::env::temp_dir().join(format!("pirb-runs-sessions-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let plan = pirb::kits::sweep::Plan::load(std::path::Path::new("tests/cases/plan_two_kits.toml")).unwrap();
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
