use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const CASES: &str = "tests/cases/read_only";

fn text(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

fn pirb(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_pirb")).args(args).output().unwrap()
}

/// A copy of a plan of the cases with its output folder set.
fn plan_copy(name: &str, folder: &Path, output: &Path) -> PathBuf {
    let text = std::fs::read_to_string(Path::new(CASES).join(name)).unwrap();
    let path = folder.join(name);
    std::fs::write(&path, text.replace("output = \"build/read_only\"", &format!("output = \"{}\"", output.display()))).unwrap();
    path
}

fn names(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
    names.sort();
    names
}

/// Runs pirb where `folder` is a read-only mount, with each of `writable` (folders of its
/// own, in the same order as `inside`) bound over a folder inside it. Tests run as root,
/// which writes through permission bits, so only a read-only mount in a private mount
/// namespace refuses the writes. A mount that can't be made fails the command, and the
/// command is not run when the folder can still be written.
fn read_only(folder: &Path, inside: &[&str], writable: &[PathBuf], args: &[&str]) -> Output {
    let mut script = String::from("set -e\nmount --bind -o ro \"$0\" \"$0\"\n");
    for (index, name) in inside.iter().enumerate() {
        script.push_str(&format!("mount --bind \"{}\" \"$0/{name}\"\n", writable[index].display()));
    }
    script.push_str("if touch \"$0/.probe\" 2>/dev/null; then echo \"$0 is not read-only\" >&2; exit 1; fi\nexec \"$@\"\n");
    Command::new("unshare").args(["-m", "sh", "-c", &script]).arg(folder).arg(env!("CARGO_BIN_EXE_pirb")).args(args).output().unwrap()
}

#[test]
fn commands_that_read_a_store_on_a_read_only_mount_change_nothing() {
    let folder = std::env::temp_dir().join(format!("pirb-read-only-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let out = folder.join("out");
    let plan = plan_copy("plan.toml", &folder, &out);
    let bench_plan = plan_copy("bench.toml", &folder, &out);
    let (plan, bench_plan) = (plan.to_str().unwrap(), bench_plan.to_str().unwrap());

    // the run and the unseen-point check, which write the store
    for args in [&["run", plan, "--jobs", "2"][..], &["check", "unseen", plan]] {
        let output = pirb(args);
        assert!(output.status.success(), "pirb {args:?}: {}", text(&output));
    }
    let store = out.join("pirb.sqlite");
    let library = out.join("lib/sky130hdll/tt.lib");
    assert!(std::fs::read_to_string(&library).unwrap().contains("cell (sky130_fd_sc_hdll__buf_1)"));
    assert_eq!(names(&out), ["lib", "pirb.sqlite", "reports", "runs"], "the store was not closed cleanly");
    let digest = pirb::checks::figures::file_digest(&store).unwrap();

    // signoff's report of the written library, from the case, with the library's digest
    let signoff = folder.join("signoff");
    std::fs::create_dir_all(signoff.join("models")).unwrap();
    let json = std::fs::read_to_string(Path::new(CASES).join("signoff/report.json"))
        .unwrap()
        .replace("\"LIBRARY\": \"DIGEST\"", &format!("\"{}\": \"{}\"", library.display(), pirb::checks::figures::file_digest(&library).unwrap()));
    std::fs::write(signoff.join("report.json"), json).unwrap();
    std::fs::copy(Path::new(CASES).join("signoff/models/reference.tt.csv"), signoff.join("models/reference.tt.csv")).unwrap();

    // the libraries, reports and run folders that the commands write stay writable
    let inside = ["lib", "reports", "runs"];
    let writable: Vec<PathBuf> = inside.iter().map(|name| folder.join("writable").join(name)).collect();
    for (name, place) in inside.iter().zip(&writable) {
        std::fs::create_dir_all(place).unwrap();
        if *name != "runs" {
            let copied = Command::new("cp").arg("-a").arg(out.join(name).join(".")).arg(place).status().unwrap();
            assert!(copied.success());
        }
    }
    let diff_csv = writable[0].join("sky130hdll/tt-gear.diff.csv");
    std::fs::remove_file(&diff_csv).unwrap();

    // the bench, the longest, beside the others
    let page = folder.join("report.rst");
    let bench_page = folder.join("bench.rst");
    let bench_folder = folder.join("bench");
    let (signoff, page, bench_page, bench_folder) = (signoff.to_str().unwrap(), page.to_str().unwrap(), bench_page.to_str().unwrap(), bench_folder.to_str().unwrap());
    let unchanged = |args: &[&str]| {
        assert_eq!(pirb::checks::figures::file_digest(&store).unwrap(), digest, "pirb {args:?} changed the store");
        assert_eq!(names(&out), ["lib", "pirb.sqlite", "reports", "runs"], "pirb {args:?}");
    };
    let bench = ["bench", bench_plan, "--report", bench_page, "--folder", bench_folder];
    std::thread::scope(|scope| {
        let benched = scope.spawn(|| read_only(&out, &inside, &writable, &bench));
        let commands: [&[&str]; 5] = [
            &["check", "shipped", plan],
            &["check", "paths", plan],
            &["report", plan, "--signoff", signoff, "--report", page],
            &["diff", plan],
            &["liberty", plan],
        ];
        let mut printed = String::new();
        for args in commands {
            let output = read_only(&out, &inside, &writable, args);
            assert!(output.status.success(), "pirb {args:?}: {}", text(&output));
            unchanged(args);
            printed.push_str(&text(&output));
        }
        assert!(printed.contains(&format!("wrote {}", library.display())) && diff_csv.is_file(), "{printed}");

        // ABC maps to no library of fewer than three cell classes, so the mapping check
        // fails here, but only once it has read the store and judged the library's cells
        let mapping = ["check", "mapping", plan];
        let output = read_only(&out, &inside, &writable, &mapping);
        let printed = text(&output);
        assert!(!output.status.success() && printed.contains(&format!("mapping of synth/adder.v with sky130hdll tt ({})", library.display())), "{printed}");
        assert!(printed.contains("Library with only 1 cell classes cannot be used") && !printed.contains("store"), "{printed}");
        unchanged(&mapping);

        let output = benched.join().unwrap();
        assert!(output.status.success(), "pirb {bench:?}: {}", text(&output));
        unchanged(&bench);
    });
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_store_whose_log_cannot_be_read_keeps_the_libraries() {
    let folder = std::env::temp_dir().join(format!("pirb-read-only-log-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let out = folder.join("out");
    std::fs::create_dir_all(out.join("lib/nokit")).unwrap();
    let case = std::fs::read_to_string("tests/cases/plan_liberty.toml").unwrap();
    let plan = folder.join("plan.toml");
    std::fs::write(&plan, case.replacen("cells = ", &format!("output = \"{}\"\ncells = ", out.display()), 1)).unwrap();
    let library = out.join("lib/nokit/tt.lib");
    std::fs::write(&library, "a kept library\n").unwrap();

    // a writer that never closed the store left its write-ahead log and no -shm file
    let made = folder.join("made.sqlite");
    let store = pirb::simulation::store::Store::open(&made).unwrap();
    store.begin_run("liberty", "plan.toml", "default", "none").unwrap();
    let writer = rusqlite::Connection::open(&made).unwrap();
    writer.execute("insert into runs (tag, plan, options, simulator, started) values ('liberty', 'plan.toml', 'default', 'none', '1s')", []).unwrap();
    let kept = out.join("pirb.sqlite");
    std::fs::copy(&made, &kept).unwrap();
    std::fs::copy(folder.join("made.sqlite-wal"), out.join("pirb.sqlite-wal")).unwrap();
    drop(writer);
    drop(store);

    let output = read_only(&out, &[], &[], &["liberty", plan.to_str().unwrap()]);
    let printed = text(&output);
    assert!(!output.status.success(), "{printed}");
    assert!(printed.contains(&format!("opening the store {} to read with the write-ahead log {}-wal that a writer left", kept.display(), kept.display())), "{printed}");
    assert_eq!(std::fs::read_to_string(&library).unwrap(), "a kept library\n");
    assert_eq!(names(&out), ["lib", "pirb.sqlite", "pirb.sqlite-wal"]);
    std::fs::remove_dir_all(&folder).unwrap();
}
