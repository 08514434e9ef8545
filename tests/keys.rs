use std::path::{Path, PathBuf};

use pirb::simulation::cases::{Point, Setup};
use pirb::kits::cells::CellsFile;
use pirb::kits::kit::Kit;
use pirb::kits::sweep::Plan;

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
    let job = plan.jobs.iter().find(|job| job.kit == "sky130hd" && job.cell == "inv_8").unwrap();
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
    let plan = Plan::load(Path::new("tests/cases/plan_two_kits.toml")).unwrap();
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
    let plan = Plan::load(Path::new("tests/cases/plan_two_kits.toml")).unwrap();
    let kit = Kit::load(Path::new("kits/sky130hd.toml")).unwrap();
    let before = key(&plan, &kit);
    let mut changed = Plan::load(Path::new("tests/cases/plan_two_kits.toml")).unwrap();
    changed.file.options.get_mut("default").unwrap().commands.push("option reltol=1e-4".into());
    assert_ne!(before, key(&changed, &kit));
    let mut init = Plan::load(Path::new("tests/cases/plan_two_kits.toml")).unwrap();
    init.file.options.get_mut("default").unwrap().init.push("set ngdebug".into());
    assert_ne!(before, key(&init, &kit));
}

#[test]
fn a_missing_include_fails() {
    let plan = Plan::load(Path::new("tests/cases/plan_two_kits.toml")).unwrap();
    let (folder, kit) = copied_models("missing");
    std::fs::remove_file(folder.join("sky130A/libs.tech/combined/corners/tt.spice")).unwrap();
    let cells = CellsFile::load(Path::new(&plan.file.cells)).unwrap();
    let job = plan.jobs.iter().find(|job| job.kit == "sky130hd" && job.cell == "inv_8").unwrap();
    assert!(Setup::with_kit(&plan, job, &cells, "simulator", kit).is_err());
    std::fs::remove_dir_all(folder).unwrap();
}

/// The key of a timed case of hdll a21oi_2, which is converted from the kit's CDL, and
/// the converted netlist it was set up from.
fn plain_key(plan: &Plan, kit: &Kit) -> (String, String) {
    let cells = CellsFile::load(Path::new(&plan.file.cells)).unwrap();
    let job = plan.jobs.iter().find(|job| job.kit == "sky130hdll" && job.cell == "a21oi_2").unwrap();
    let setup = Setup::with_kit(plan, job, &cells, "simulator", kit.clone()).unwrap();
    let arc = setup.arcs.iter().find(|arc| !arc.is_hidden()).unwrap().name();
    let point = Point { arc, rising: true, slew: 1e-10, load: 1e-14, expected: Some(5e-11) };
    let key = setup.case(&point).unwrap().0.key;
    (key, std::fs::read_to_string(&setup.netlist).unwrap())
}

/// Replaces `from` by `to` once inside the subcircuit `cell` of a CDL text.
fn edit_subckt(text: &str, cell: &str, from: &str, to: &str) -> String {
    let start = text.find(&format!("\n.SUBCKT {cell} ")).unwrap();
    let end = start + text[start..].find(&format!("\n.ENDS {cell}\n")).unwrap();
    let inside = &text[start..end];
    assert_eq!(inside.matches(from).count(), 1, "{inside}");
    format!("{}{}{}", &text[..start], inside.replace(from, to), &text[end..])
}

#[test]
fn a_plain_cell_follows_its_cdl() {
    let plan = Plan::load(Path::new("tests/cases/plan_two_kits.toml")).unwrap();
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT");
    let folder = std::env::temp_dir().join(format!("pirb-keys-cdl-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();

    // a copy of the kit's CDL, named by a copy of the kit file
    let cdl = folder.join("sky130_fd_sc_hdll.cdl");
    let original = std::fs::read_to_string(Path::new(&root).join("sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl")).unwrap();
    std::fs::write(&cdl, &original).unwrap();
    let kit_text = std::fs::read_to_string("kits/sky130hdll.toml").unwrap();
    let cdl_line = "cdl = \"$PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl\"\n";
    assert!(kit_text.contains(cdl_line) && kit_text.starts_with("name = \"sky130hdll\"\n"), "{kit_text}");
    let kit_text = kit_text.replacen("name = \"sky130hdll\"\n", "name = \"nokit\"\n", 1).replace(cdl_line, &format!("cdl = \"{}\"\n", cdl.display()));
    let kit_file = folder.join("nokit.toml");
    std::fs::write(&kit_file, kit_text).unwrap();
    let mut kit = Kit::load(&kit_file).unwrap();
    kit.converted = folder.join("netlists");
    assert!(kit.is_plain("a21oi_2"));
    assert_eq!(kit.netlist("a21oi_2").unwrap(), folder.join("netlists/nokit/sky130_fd_sc_hdll__a21oi_2.spice"));

    let (before, netlist) = plain_key(&plan, &kit);
    assert_eq!((before.clone(), netlist.clone()), plain_key(&plan, &kit), "the key must repeat");

    // another subcircuit of the CDL is not converted for a21oi_2
    let other = edit_subckt(&original, "sky130_fd_sc_hdll__a21oi_1", "MMNB0 Y B1 VGND VNB nfet_01v8 m=1 w=0.65", "MMNB0 Y B1 VGND VNB nfet_01v8 m=1 w=0.74");
    std::fs::write(&cdl, &other).unwrap();
    assert_eq!((before.clone(), netlist.clone()), plain_key(&plan, &kit));

    // a wider nfet in a21oi_2
    let wider = edit_subckt(&original, "sky130_fd_sc_hdll__a21oi_2", "MMNB0 Y B1 VGND VNB nfet_01v8 m=2 w=0.65", "MMNB0 Y B1 VGND VNB nfet_01v8 m=2 w=0.74");
    std::fs::write(&cdl, &wider).unwrap();
    let (after, changed) = plain_key(&plan, &kit);
    assert!(changed.contains("\nXMNB0 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 m=2 w=0.74 "), "{changed}");
    assert_ne!(changed, netlist);
    assert_ne!(after, before);

    // and back
    std::fs::write(&cdl, &original).unwrap();
    assert_eq!((before, netlist), plain_key(&plan, &kit));

    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn one_case_under_two_option_sets_simulates_twice() {
    use pirb::simulation::run::{Request, Runner};

    let folder = std::env::temp_dir().join(format!("pirb-keys-options-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let simulator = pirb::simulation::ngspice::library_identity().unwrap();
    let plain = Plan::load(Path::new("tests/cases/plan_two_kits.toml")).unwrap();
    let mut gear = Plan::load(Path::new("tests/cases/plan_two_kits.toml")).unwrap();
    gear.file.options.get_mut("default").unwrap().commands.push("option method=gear".into());
    let cells = CellsFile::load(Path::new(&plain.file.cells)).unwrap();
    let job = plain.jobs.iter().find(|job| job.kit == "sky130hd" && job.cell == "inv_8").unwrap();

    let store = pirb::simulation::store::Store::open(&folder.join("pirb.sqlite")).unwrap();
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
