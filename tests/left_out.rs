use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::OnceLock;

const PLAN: &str = "tests/cases/left_out/plan.toml";
const LEFT_OUT: &str = "sky130hdll tt nand2_1 is left out";
const UNNAMED: &str = "sky130hdll tt nand2_1 is left out of its library, and no row of";

struct Characterised {
    folder: PathBuf,
    run: String,
    /// A copy of the store taken right after the run, for the commands that write to one.
    copy: PathBuf,
    /// Another such copy, which no test writes to.
    pristine: PathBuf,
}

static FOLDER: OnceLock<PathBuf> = OnceLock::new();
static DONE: OnceLock<Characterised> = OnceLock::new();

// the characterisation outlives every test of the binary, so it is removed at exit
extern "C" fn remove_folder() {
    if let Some(folder) = FOLDER.get() {
        let _ = std::fs::remove_dir_all(folder);
    }
}

fn pirb(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_pirb")).args(args).output().unwrap()
}

fn text(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

/// A copy of a plan with the characterisation's output folder and the pending file given.
fn plan_copy(from: &str, name: &str, output: &Path, pending: &str) -> PathBuf {
    let done = FOLDER.get().unwrap();
    let text = std::fs::read_to_string(from)
        .unwrap()
        .replace("output = \"build/left_out\"", &format!("output = \"{}\"", output.display()))
        .replace("pending = \"tests/cases/left_out/pending\"", &format!("pending = \"{pending}\""));
    let path = done.join(name);
    std::fs::write(&path, text).unwrap();
    path
}

fn characterised() -> &'static Characterised {
    DONE.get_or_init(|| {
        let folder = FOLDER.get_or_init(|| std::env::temp_dir().join(format!("pirb-left-out-{}", std::process::id()))).clone();
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        unsafe { libc::atexit(remove_folder) };

        let plan = plan_copy(PLAN, "plan.toml", &folder.join("out"), "tests/cases/left_out/pending");
        let output = pirb(&["run", plan.to_str().unwrap(), "--jobs", "2"]);
        let run = text(&output);
        assert!(output.status.success(), "{run}");
        let copy = folder.join("copy").join("pirb.sqlite");
        std::fs::create_dir_all(copy.parent().unwrap()).unwrap();
        std::fs::copy(folder.join("out").join("pirb.sqlite"), &copy).unwrap();
        let pristine = folder.join("pristine.sqlite");
        std::fs::copy(&copy, &pristine).unwrap();
        Characterised { folder, run, copy, pristine }
    })
}

/// signoff's report of the written library, from the case, with the library's digest.
fn signoff_folder(done: &Characterised) -> PathBuf {
    let folder = done.folder.join("signoff");
    std::fs::create_dir_all(folder.join("models")).unwrap();
    let library = done.folder.join("out/lib/sky130hdll/tt.lib");
    let digest = pirb::checks::figures::file_digest(&library).unwrap();
    let json = std::fs::read_to_string("tests/cases/left_out/signoff/report.json")
        .unwrap()
        .replace("\"LIBRARY\": \"DIGEST\"", &format!("\"{}\": \"{digest}\"", library.display()));
    std::fs::write(folder.join("report.json"), json).unwrap();
    std::fs::copy("tests/cases/left_out/signoff/models/reference.tt.csv", folder.join("models/reference.tt.csv")).unwrap();
    folder
}

#[test]
fn the_run_leaves_nand2_1_out() {
    let done = characterised();
    assert!(done.run.contains("left out sky130hdll/tt nand2_1: nand2_1 A:Y:B.1: interpolation misses a midpoint by"), "{}", done.run);
    assert!(!done.run.contains("left out sky130hdll/tt buf_1"), "{}", done.run);
    let library = std::fs::read_to_string(done.folder.join("out/lib/sky130hdll/tt.lib")).unwrap();
    assert!(library.contains("cell (sky130_fd_sc_hdll__buf_1)") && !library.contains("nand2_1"), "{library}");
}

#[test]
fn checks_and_report_skip_a_left_out_cell_only_when_pending_names_it() {
    let done = characterised();
    let output = done.folder.join("out");

    // named by an arc row of its pending file, the cell is skipped with its reason
    let named = plan_copy(PLAN, "named.toml", &output, "tests/cases/left_out/pending");
    let named = named.to_str().unwrap();
    for check in ["unseen", "shipped", "paths"] {
        let result = pirb(&["check", check, named]);
        let printed = text(&result);
        assert!(result.status.success(), "{check}: {printed}");
        assert!(printed.contains(&format!("{LEFT_OUT}: nand2_1 A:Y:B.1: interpolation misses a midpoint by")), "{check}: {printed}");
        assert!(printed.contains("skipped, pending as pirb:left_out:sky130hdll/tt/nand2_1/A:Y:B.1"), "{check}: {printed}");
    }
    let signoff = signoff_folder(done);
    let page = done.folder.join("report.rst");
    let result = pirb(&["report", named, "--signoff", signoff.to_str().unwrap(), "--report", page.to_str().unwrap()]);
    assert!(result.status.success(), "{}", text(&result));
    let page = std::fs::read_to_string(&page).unwrap();
    assert!(page.contains("- sky130hdll tt nand2_1 (``pirb:left_out:sky130hdll/tt/nand2_1/A:Y:B.1``): nand2_1 A:Y:B.1: interpolation misses"), "{page}");
    assert!(page.contains("sky130hdll  buf_1") && !page.contains("sky130hdll  nand2_1"), "{page}");

    // with no row that names it, every check and the report fail naming it; the
    // unseen check reads the batch that the first pass stored
    let unnamed = plan_copy(PLAN, "unnamed.toml", &output, "tests/cases/left_out/pending_unnamed");
    let unnamed = unnamed.to_str().unwrap();
    for check in ["unseen", "shipped", "mapping"] {
        let result = pirb(&["check", check, unnamed]);
        let printed = text(&result);
        assert!(!result.status.success(), "{check}: {printed}");
        assert!(printed.contains(&format!("{UNNAMED} tests/cases/left_out/pending_unnamed names it as pirb:left_out:sky130hdll/tt/nand2_1")), "{check}: {printed}");
    }
    let page = done.folder.join("unnamed.rst");
    let result = pirb(&["report", unnamed, "--signoff", signoff.to_str().unwrap(), "--report", page.to_str().unwrap()]);
    assert!(!result.status.success() && text(&result).contains(UNNAMED), "{}", text(&result));
    assert!(!page.exists());

    // a missing pending file fails as well
    let missing = plan_copy(PLAN, "missing.toml", &output, "tests/cases/left_out/none");
    let result = pirb(&["check", "shipped", missing.to_str().unwrap()]);
    assert!(!result.status.success() && text(&result).contains("cannot read the pending file tests/cases/left_out/none"), "{}", text(&result));
}

#[test]
fn a_library_of_left_out_cells_alone_is_not_written() {
    let done = characterised();
    let output = done.copy.parent().unwrap();
    let plan = plan_copy("tests/cases/left_out/nand2_1.toml", "nand2_1.toml", output, "tests/cases/left_out/pending");
    let library = output.join("lib/sky130hdll/tt.lib");
    // every case of nand2_1 is in the store, so the run simulates nothing
    for command in [&["run", "--jobs", "1"][..], &["liberty"]] {
        let mut args = command.to_vec();
        args.extend([plan.to_str().unwrap(), "--store", done.copy.to_str().unwrap()]);
        let result = pirb(&args);
        let command = command[0];
        let printed = text(&result);
        assert!(!result.status.success(), "{command}: {printed}");
        assert!(printed.contains("no library of sky130hdll tt is written, since every cell of it is left out"), "{command}: {printed}");
        assert!(printed.contains("sky130hdll/tt nand2_1: nand2_1 A:Y:B.1: interpolation misses a midpoint by"), "{command}: {printed}");
        assert!(printed.contains("sky130hdll/tt nand2_1: nand2_1 B:Y:A.1: interpolation misses a midpoint by"), "{command}: {printed}");
        assert!(!library.exists(), "{command} wrote {}", library.display());
    }
}

#[test]
fn checks_refuse_what_is_not_the_plan_and_its_store() {
    let done = characterised();
    let output = done.folder.join("other");
    let own = output.join("pirb.sqlite");
    std::fs::create_dir_all(&output).unwrap();
    std::fs::copy(&done.pristine, &own).unwrap();
    let plan = plan_copy(PLAN, "other.toml", &output, "tests/cases/left_out/pending");
    let plan = plan.to_str().unwrap();
    let result = pirb(&["liberty", plan]);
    assert!(result.status.success(), "{}", text(&result));

    // a row of an arc that nand2_1 does not have excuses nothing
    let stray = plan_copy(PLAN, "stray.toml", &output, "tests/cases/left_out/pending_no_such_arc");
    let result = pirb(&["check", "shipped", stray.to_str().unwrap()]);
    let printed = text(&result);
    assert!(!result.status.success(), "{printed}");
    let row = "the row pirb:left_out:sky130hdll/tt/nand2_1/no_such_arc of the pending file tests/cases/left_out/pending_no_such_arc";
    assert!(printed.contains(&format!("{row} names no arc of sky130hdll tt nand2_1, whose arcs are ")), "{printed}");
    assert!(printed.contains(&format!("{UNNAMED} tests/cases/left_out/pending_no_such_arc names it")), "{printed}");

    // the plan under its own name with the limits of another plan
    let text_of_plan = std::fs::read_to_string(plan).unwrap();
    let limits = done.folder.join("limits.toml");
    std::fs::write(&limits, text_of_plan.replace("axis_points = 7", "axis_points = 16")).unwrap();
    for check in ["shipped", "unseen"] {
        let result = pirb(&["check", check, limits.to_str().unwrap()]);
        let printed = text(&result);
        assert!(!result.status.success() && printed.contains("does not hold the grids of plan left_out"), "{check}: {printed}");
        assert!(printed.contains("with 7 points per axis from plan contents sha256 "), "{check}: {printed}");
    }

    // a library written from another store that keeps nand2_1, left in place; a copy of
    // the store keeps its identifier, so the other store is given one of its own
    let kept = done.folder.join("kept.sqlite");
    std::fs::copy(&done.pristine, &kept).unwrap();
    let connection = rusqlite::Connection::open(&kept).unwrap();
    connection.execute("update grids set left_out = null where cell = 'nand2_1'", []).unwrap();
    connection.execute("update store set id = lower(hex(randomblob(16)))", []).unwrap();
    drop(connection);
    let result = pirb(&["liberty", plan, "--store", kept.to_str().unwrap()]);
    assert!(result.status.success(), "{}", text(&result));
    let library = output.join("lib/sky130hdll/tt.lib");
    assert!(std::fs::read_to_string(&library).unwrap().contains("cell (sky130_fd_sc_hdll__nand2_1)"));
    let named = |path: &Path| format!("{} ({})", pirb::simulation::store::Store::open_read_only(path).unwrap().id().unwrap().unwrap(), path.canonicalize().unwrap().display());
    let stores = (format!(") in the store {}, ", named(&kept)), format!("with the store {}, whose latest run of it is 1, so they differ in the store", named(&own)));
    let held = format!("sky130hdll tt nand2_1 is left out of its library by the store {}, but the library {} holds sky130_fd_sc_hdll__nand2_1", own.display(), library.display());
    for check in ["shipped", "mapping"] {
        let result = pirb(&["check", check, plan]);
        let printed = text(&result);
        assert!(!result.status.success(), "{check}: {printed}");
        assert!(printed.contains(&stores.0) && printed.contains(&stores.1) && printed.contains(&held), "{check}: {printed}");
    }
}
