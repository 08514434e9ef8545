use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result};
use pirb::kits::sweep::Plan;
use pirb::simulation::cases::{edge_name, Point, Setup};
use pirb::simulation::run::{Request, Runner};
use pirb::simulation::store::Store;

fn setup(folder: &Path) -> Result<(Vec<Setup>, String)> {
    let mut plan = Plan::load(Path::new("tests/cases/plan_clocked.toml"))?;
    plan.converted = folder.join("netlists");
    let simulator = pirb::simulation::ngspice::library_identity()?;
    Ok((pirb::flow::setups(&plan, &simulator)?, simulator))
}

fn runner(folder: &Path, simulator: &str) -> Result<Runner> {
    let store = Store::open(&folder.join("pirb.sqlite"))?;
    let run = store.begin_run("clocked", "tests/cases/plan_clocked.toml", "default", simulator)?;
    let mut runner = Runner::new(store, run, 2, folder.join("runs"))?;
    runner.executable = PathBuf::from(env!("CARGO_BIN_EXE_pirb"));
    Ok(runner)
}

#[test]
fn every_table_edge_reaches_its_state() {
    let folder = std::env::temp_dir().join(format!("pirb-clocked-states-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let (setups, simulator) = setup(&folder).unwrap();
    let setup = &setups[0];
    let mut requests = Vec::new();
    let mut names = BTreeMap::new();
    for arc in &setup.arcs {
        for rising in arc.edges() {
            let point = Point { arc: arc.name(), rising, slew: 10e-12, load: 2e-15, expected: if arc.is_hidden() { None } else { Some(30e-12) } };
            let (spec, row) = setup.case(&point).unwrap();
            names.insert(spec.key.clone(), format!("{} {}", arc.name(), edge_name(rising)));
            requests.push(Request { setup: 0, spec, row });
        }
    }
    let mut runner = runner(&folder, &simulator).unwrap();
    let answers = runner.execute(&setups, requests).unwrap();
    assert_eq!(answers.len(), names.len());
    for (key, raw) in &answers {
        let (arc, edge) = names[key].split_once(' ').unwrap();
        let arc = setup.arc(arc).unwrap();
        let rising = edge == "rise";
        let figures = pirb::tables::table::figures(setup, arc, rising, raw).with_context(|| names[key].clone()).unwrap();
        assert!(figures.energy.is_finite() && figures.input_charge.is_finite(), "{}", names[key]);
        assert_eq!(figures.delay.is_some_and(|delay| delay > 0.0), !arc.is_hidden(), "{}", names[key]);

        // the operating points behind the static currents may hold either state of Q,
        // which the settle rule can bear only while they stay far below its 3 nA
        for statics in [&raw.static_before, &raw.static_after] {
            let drawn: f64 = ["v_vpwr", "v_vpb"].iter().map(|source| -statics[*source]).sum();
            assert!(drawn.abs() < 0.1e-9, "{} draws {drawn:e} A", names[key]);
        }

        // the state read before the edge is the one the case was built for
        let built = &arc.clocked_edge(rising).unwrap().before;
        for (pin, high) in built {
            let volts = raw.state[pin];
            assert!((volts - if *high { 1.8 } else { 0.0 }).abs() < 0.18, "{} {pin} at {volts} V", names[key]);
        }
    }
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_sequence_that_captures_data_fails_naming_the_state() {
    let folder = std::env::temp_dir().join(format!("pirb-clocked-capture-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let (setups, simulator) = setup(&folder).unwrap();
    let setup = &setups[0];

    // falling CLK in D&RESET_B&!Q, with D raised before the clock rise instead of after it,
    // so that the rise captures it and Q is high when CLK falls
    let point = Point { arc: "CLK:hidden:D.1-RESET_B.1-Q.0".into(), rising: false, slew: 10e-12, load: 0.5e-15, expected: None };
    let (mut spec, row) = setup.case(&point).unwrap();
    let data = spec.alter.iter().position(|line| line.starts_with("alter @v_d[pwl]")).unwrap();
    assert!(spec.alter[data].starts_with("alter @v_d[pwl] = [ 0e0 0e0 "), "{}", spec.alter[data]);
    spec.alter[data] = "alter @v_d[pwl] = [ 0 0 1e-9 0 1.05e-9 1.8 ]".to_string();
    let mut runner = runner(&folder, &simulator).unwrap();
    let error = format!("{:#}", runner.execute(&setups, vec![Request { setup: 0, spec, row }]).unwrap_err());
    assert!(error.contains("the state before measured edge 0 was CLK=1 D=1 Q=1 RESET_B=1 where the case was built for CLK=1 D=1 Q=0 RESET_B=1"), "{error}");
    std::fs::remove_dir_all(&folder).unwrap();
}
