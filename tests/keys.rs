use std::path::{Path, PathBuf};

use pirb::cases::{Point, Setup};
use pirb::cells::CellsFile;
use pirb::kit::Kit;
use pirb::sweep::Plan;

fn copy_tree(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy_tree(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), &target).unwrap();
        }
    }
}

fn key(plan: &Plan, kit: &Kit) -> String {
    let cells = CellsFile::load(Path::new(&plan.file.cells)).unwrap();
    let job = plan.jobs.iter().find(|job| job.cell == "inv_8").unwrap();
    let setup = Setup::with_kit(plan, job, &cells, "simulator", kit.clone()).unwrap();
    let point = Point { arc: "A:Y:-".into(), rising: true, slew: 1e-10, load: 1e-14, expected: Some(5e-11) };
    setup.case(&point).unwrap().0.key
}

fn copied_models(name: &str) -> (PathBuf, Kit) {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT");
    let folder = std::env::temp_dir().join(format!("pirb-keys-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    // the combined models reach into libs.ref, so both trees are copied in their places
    for part in ["libs.tech/combined", "libs.ref/sky130_fd_pr/spice"] {
        copy_tree(&Path::new(&root).join("sky130A").join(part), &folder.join("sky130A").join(part));
    }
    let mut kit = Kit::load(Path::new("kits/sky130hd.toml")).unwrap();
    kit.models = folder.join("sky130A/libs.tech/combined/sky130.lib.spice").display().to_string();
    (folder, kit)
}

#[test]
fn a_nested_model_edit_misses() {
    let plan = Plan::load(Path::new("plans/ci.toml")).unwrap();
    let (folder, kit) = copied_models("nested");
    let before = key(&plan, &kit);
    assert_eq!(before, key(&plan, &kit), "the key must repeat");

    // corners/tt.spice is included from the tt section of sky130.lib.spice
    let nested = folder.join("sky130A/libs.tech/combined/corners/tt.spice");
    let mut text = std::fs::read_to_string(&nested).unwrap();
    text.push_str("* a model drop\n");
    std::fs::write(&nested, text).unwrap();
    assert_ne!(before, key(&plan, &kit));

    // a file of another section is not read for tt
    let (other, kit) = copied_models("other");
    let before = key(&plan, &kit);
    let ff = other.join("sky130A/libs.tech/combined/corners/ff.spice");
    let mut text = std::fs::read_to_string(&ff).unwrap();
    text.push_str("* not read for tt\n");
    std::fs::write(&ff, text).unwrap();
    assert_eq!(before, key(&plan, &kit));

    std::fs::remove_dir_all(folder).unwrap();
    std::fs::remove_dir_all(other).unwrap();
}

#[test]
fn an_option_change_misses() {
    let plan = Plan::load(Path::new("plans/ci.toml")).unwrap();
    let kit = Kit::load(Path::new("kits/sky130hd.toml")).unwrap();
    let before = key(&plan, &kit);
    let mut changed = Plan::load(Path::new("plans/ci.toml")).unwrap();
    changed.file.options.get_mut("default").unwrap().commands.push("option reltol=1e-4".into());
    assert_ne!(before, key(&changed, &kit));
    let mut init = Plan::load(Path::new("plans/ci.toml")).unwrap();
    init.file.options.get_mut("default").unwrap().init.push("set ngdebug".into());
    assert_ne!(before, key(&init, &kit));
}

#[test]
fn a_missing_include_fails() {
    let plan = Plan::load(Path::new("plans/ci.toml")).unwrap();
    let (folder, kit) = copied_models("missing");
    std::fs::remove_file(folder.join("sky130A/libs.tech/combined/corners/tt.spice")).unwrap();
    let cells = CellsFile::load(Path::new(&plan.file.cells)).unwrap();
    let job = plan.jobs.iter().find(|job| job.cell == "inv_8").unwrap();
    assert!(Setup::with_kit(&plan, job, &cells, "simulator", kit).is_err());
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn one_case_under_two_option_sets_simulates_twice() {
    use pirb::run::{Request, Runner};

    let folder = std::env::temp_dir().join(format!("pirb-keys-options-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let simulator = pirb::ngspice::library_identity().unwrap();
    let plain = Plan::load(Path::new("plans/ci.toml")).unwrap();
    let mut gear = Plan::load(Path::new("plans/ci.toml")).unwrap();
    gear.file.options.get_mut("default").unwrap().commands.push("option method=gear".into());
    let cells = CellsFile::load(Path::new(&plain.file.cells)).unwrap();
    let job = plain.jobs.iter().find(|job| job.kit == "sky130hd" && job.cell == "inv_8").unwrap();

    let store = pirb::store::Store::open(&folder.join("pirb.sqlite")).unwrap();
    let run = store.begin_run("options", "plans/ci.toml", "default", &simulator).unwrap();
    let mut runner = Runner::new(store, run, 1, folder.join("runs")).unwrap();
    runner.executable = PathBuf::from(env!("CARGO_BIN_EXE_pirb"));
    let point = Point { arc: "A:Y:-".into(), rising: true, slew: 10e-12, load: 0.5e-15, expected: Some(5e-12) };
    for plan in [&plain, &gear] {
        let setup = Setup::new(plan, job, &cells, &simulator).unwrap();
        let (spec, row) = setup.case(&point).unwrap();
        runner.execute(std::slice::from_ref(&setup), vec![Request { setup: 0, spec, row }]).unwrap();
    }
    assert_eq!(runner.simulated, 2, "the case under the second option set was served from the store ({} from the store)", runner.cached);
    drop(runner);
    std::fs::remove_dir_all(folder).unwrap();
}
