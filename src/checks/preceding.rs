use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::checks::bench::{self, Differences};
use crate::checks::left_out::{self, LeftOut};
use crate::flow;
use crate::kits::sweep::Plan;
use crate::reports::rst;
use crate::simulation::cases::Setup;
use crate::simulation::run::{Request, Runner};
use crate::simulation::store::Store;
use crate::tables::{grid, table};

/// The timed points of one job, each compared after the opposite edge and from the
/// operating point.
#[derive(Clone, Debug, Default)]
pub struct JobComparison {
    pub kit: String,
    pub tag: String,
    pub cell: String,
    pub points: usize,
    pub differences: Differences,
    /// Points that failed from the operating point, each with its error.
    pub failed: Vec<(String, String)>,
}

pub struct Comparison {
    pub plan: String,
    pub command: String,
    pub plan_store: PathBuf,
    pub store: PathBuf,
    /// The runs that simulated the results after the opposite edge, and those from the
    /// operating point.
    pub after_runs: Vec<i64>,
    pub operating_runs: Vec<i64>,
    pub simulator: String,
    pub jobs: Vec<JobComparison>,
    /// Cells left out of their libraries, which were not simulated.
    pub left_out: Vec<LeftOut>,
    /// Flip-flops, which have no case from the operating point, by kit, tag and cell.
    pub flip_flops: Vec<String>,
}

fn runs_of(store: &Store, keys: &[String]) -> Result<Vec<i64>> {
    let mut runs: Vec<i64> = store.case_runs(keys)?.into_iter().flatten().collect();
    runs.sort_unstable();
    runs.dedup();
    Ok(runs)
}

fn run_list(runs: &[i64]) -> String {
    match runs {
        [] => "no recorded run".to_string(),
        [run] => format!("run {run}"),
        _ => format!("runs {}", runs.iter().map(i64::to_string).collect::<Vec<_>>().join(", ")),
    }
}

/// The store of the operating-point cases, beside the plan's store, so that the plan's
/// own runs and their cost figures stay apart from them.
pub fn store_path(plan_store: &Path) -> PathBuf {
    plan_store.with_file_name("preceding.sqlite")
}

/// Fails on a page that can't be written, before anything is simulated.
pub fn check_report(page: &Path) -> Result<()> {
    let folder = page.parent().filter(|folder| !folder.as_os_str().is_empty()).unwrap_or(Path::new("."));
    let cannot = || format!("cannot write the page {}", page.display());
    let found = std::fs::metadata(folder).with_context(|| format!("{}: its folder {} cannot be read", cannot(), folder.display()))?;
    if !found.is_dir() {
        bail!("{}: {} is not a folder", cannot(), folder.display());
    }
    if page.is_dir() {
        bail!("{}: it is a folder", cannot());
    }
    let target = if page.exists() { page } else { folder };
    let name = std::ffi::CString::new(target.as_os_str().as_encoded_bytes()).with_context(cannot)?;
    if unsafe { libc::access(name.as_ptr(), libc::W_OK) } != 0 {
        return Err(std::io::Error::last_os_error()).with_context(|| format!("{}: {} cannot be written", cannot(), target.display()));
    }
    Ok(())
}

/// Runs every stored grid point of every timed arc of the plan's libraries again from the
/// operating point, and compares each with the stored result after the opposite edge.
pub fn compare(plan_path: &Path, plan_store: &Path, workers: usize, command: &str) -> Result<Comparison> {
    let plan = Plan::load(plan_path)?;
    if !plan_store.is_file() {
        bail!("there is no store at {} (run pirb run first)", crate::kits::sweep::in_working_folder(plan_store));
    }
    let simulator = crate::simulation::ngspice::library_identity()?;
    let setups: Vec<Setup> = flow::setups(&plan, &simulator)?;
    let stored = Store::open_read_only(plan_store)?;
    flow::check_grid_runs(&plan, plan_path, &stored, plan_store, &setups)?;

    // cells left out of their libraries
    let left_out = left_out::find(&plan, &stored, plan_store)?;
    let mut unnamed = left_out::judge(&left_out, &plan.file.pending);
    unnamed.extend(left_out::stray_rows(&plan)?);
    if !unnamed.is_empty() {
        bail!("{}", unnamed.join("\n"));
    }
    let written: Vec<usize> = (0..setups.len())
        .filter(|index| {
            let job = &setups[*index].job;
            job.library && !left_out.iter().any(|cell| cell.is(&job.kit, &job.tag, &job.cell))
        })
        .collect();
    let (flip_flops, kept): (Vec<usize>, Vec<usize>) = written.into_iter().partition(|index| bench::is_flip_flop(&setups[*index].arcs));
    let flip_flops: Vec<String> = flip_flops.iter().map(|index| format!("{} {} {}", setups[*index].job.kit, setups[*index].job.tag, setups[*index].job.cell)).collect();
    if kept.is_empty() && flip_flops.is_empty() {
        bail!("every cell of plan {} is left out, so no point was compared", plan_path.display());
    }
    if kept.is_empty() {
        bail!(
            "plan {} has no cell to compare, since every cell that is not left out is a flip-flop ({}), which has no case from the operating point",
            plan_path.display(),
            flip_flops.join(", ")
        );
    }

    // stored points after the opposite edge
    let mut requests = Vec::new();
    let mut compared = Vec::new();
    for index in kept {
        let setup = &setups[index];
        let mut pairs = Vec::new();
        for arc in setup.arcs.iter().filter(|arc| !arc.is_hidden()) {
            let (grid, _) = stored
                .grid(&setup.job.kit, &setup.job.tag, &setup.job.cell, &arc.name())?
                .with_context(|| format!("{} has no grid for {} {} {}", plan_store.display(), setup.job.kit, setup.job.cell, arc.name()))?;
            for point in table::grid_points(arc, &grid, grid::expected(&grid, arc)) {
                let (after, _) = setup.case(&point)?;
                let raw = stored.result(&after.key)?.with_context(|| format!("{} has no result for {}", plan_store.display(), bench::describe(setup, &point)))?;
                let (operating, row) = setup.case_with(&point, false)?;
                pairs.push((point, raw, operating.key.clone()));
                requests.push(Request { setup: index, spec: operating, row });
            }
        }
        compared.push((index, pairs));
    }

    let own_path = store_path(plan_store);
    let _own_lock = crate::simulation::store::lock(&own_path)?;
    let own = Store::open(&own_path)?;
    let run = own.begin_run(&format!("{}-preceding", plan.file.name), &plan_path.display().to_string(), "default", &simulator)?;
    let mut runner = Runner::new(own, run, workers, flow::run_folder(&own_path, run))?;

    // A point that fails from the operating point is listed with its error, and the
    // command fails once the page is written. Any other error of the round ends it.
    let operating_keys: Vec<String> = compared.iter().flat_map(|(_, pairs)| pairs.iter().map(|(_, _, key)| key.clone())).collect();
    let answers = match runner.execute(&setups, requests) {
        Ok(answers) => answers,
        Err(error) => {
            let mut answers = BTreeMap::new();
            for key in &operating_keys {
                match runner.store.result(key)? {
                    Some(raw) => {
                        answers.insert(key.clone(), raw);
                    }
                    None if runner.errors.contains_key(key) => {}
                    None => return Err(error.context("simulating from the operating point")),
                }
            }
            if runner.errors.is_empty() {
                return Err(error.context("simulating from the operating point"));
            }
            answers
        }
    };

    let after_keys: Vec<String> = compared.iter().flat_map(|(index, pairs)| pairs.iter().map(|(point, _, _)| setups[*index].case(point).map(|(spec, _)| spec.key))).collect::<Result<_>>()?;
    let after_runs = runs_of(&stored, &after_keys)?;
    let operating_runs = runs_of(&runner.store, &operating_keys)?;

    let mut jobs = Vec::new();
    for (index, pairs) in compared {
        let setup = &setups[index];
        let mut job = JobComparison { kit: setup.job.kit.clone(), tag: setup.job.tag.clone(), cell: setup.job.cell.clone(), ..JobComparison::default() };
        for (point, after, key) in pairs {
            let name = bench::describe(setup, &point);
            let Some(operating) = answers.get(&key) else {
                let error = runner.errors.get(&key).with_context(|| format!("{name} has neither a result nor an error from the operating point"))?;
                job.failed.push((name, error.clone()));
                continue;
            };
            let arc = setup.arc(&point.arc)?;
            let after = table::figures(setup, arc, point.rising, &after).with_context(|| format!("{name} after the opposite edge"))?;
            let operating = table::figures(setup, arc, point.rising, operating).with_context(|| format!("{name} from the operating point"))?;
            bench::compare(&mut job.differences, &name, &after, &operating, ("after the opposite edge", "from the operating point"))?;
            job.points += 1;
        }
        jobs.push(job);
    }
    Ok(Comparison {
        plan: plan.file.name.clone(),
        command: command.to_string(),
        plan_store: plan_store.to_path_buf(),
        store: own_path,
        after_runs,
        operating_runs,
        simulator,
        jobs,
        left_out,
        flip_flops,
    })
}

/// The difference of a figure after the opposite edge less the same figure from the
/// operating point, with the point where it is largest.
fn difference(worst: &Option<bench::Worst>, energy: bool) -> (String, String) {
    match worst {
        None => ("not compared".to_string(), "-".to_string()),
        Some(worst) if energy => (
            format!("{:+.3} fJ ({:+.2}%)", (worst.chosen - worst.fine) * 1e15, 100.0 * (worst.chosen - worst.fine) / worst.fine.abs()),
            worst.case.clone(),
        ),
        Some(worst) => (format!("{:+.2} ps ({:.1} against {:.1})", (worst.chosen - worst.fine) * 1e12, worst.chosen * 1e12, worst.fine * 1e12), worst.case.clone()),
    }
}

pub fn render(comparison: &Comparison) -> String {
    let mut text = rst::heading(&format!("Preceding edge of plan {}", comparison.plan), '=');
    let points: usize = comparison.jobs.iter().map(|job| job.points).sum();
    let _ = writeln!(
        text,
        "This page was written by ``{}`` with libngspice ``{}``. Every grid point of every timed arc of the \
         combinational cells of the plan's libraries, on both input edges, was simulated again from the operating point ({} of {}) and compared with the \
         stored result of the same point after the opposite edge ({} of {}), {points} points in all. Each figure is the \
         value after the opposite edge less the value from the operating point, at the point where the difference is \
         largest. Delay and transition are ranked by their difference in ps, and energy by its difference over the \
         larger of 0.5% of the operating-point energy and 0.05 fJ.\n",
        comparison.command,
        comparison.simulator,
        run_list(&comparison.operating_runs),
        comparison.store.display(),
        run_list(&comparison.after_runs),
        comparison.plan_store.display()
    );
    let mut rows = Vec::new();
    for job in &comparison.jobs {
        let differences = &job.differences;
        let mut row = vec![job.kit.clone(), job.cell.clone(), job.points.to_string()];
        for (worst, energy) in [(&differences.delay, false), (&differences.transition, false), (&differences.energy, true)] {
            let (figure, case) = difference(worst, energy);
            row.push(figure);
            row.push(case);
        }
        rows.push(row);
    }
    text.push_str(&rst::table(&["kit", "cell", "points", "delay", "at", "transition", "at", "energy", "at"], &rows));
    let failed: Vec<String> =
        comparison.jobs.iter().flat_map(|job| job.failed.iter().map(move |(point, error)| format!("{} {point}: {error}", job.kit))).collect();
    if failed.is_empty() {
        text.push_str("\nNo point failed from the operating point.\n");
    } else {
        let _ = writeln!(text, "\nThese points failed from the operating point and were not compared ({} of {}):\n", failed.len(), failed.len() + points);
        for point in &failed {
            let _ = writeln!(text, "- {point}");
        }
    }
    if !comparison.flip_flops.is_empty() {
        let _ = writeln!(
            text,
            "\nThese flip-flops were not simulated, because a flip-flop's edges are never measured from the operating point, \
             which can settle in either state:\n"
        );
        for cell in &comparison.flip_flops {
            let _ = writeln!(text, "- {cell}");
        }
    }
    if !comparison.left_out.is_empty() {
        let _ = writeln!(text, "\nThese cells are left out of their libraries and were not simulated:\n");
        for cell in &comparison.left_out {
            let pending = cell.pending.as_ref().map(|row| format!(", pending as ``{}``", row.key)).unwrap_or_default();
            let _ = writeln!(text, "- {} {} {} ({}){pending}", cell.kit, cell.tag, cell.cell, cell.reasons.join("; "));
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::checks::bench::Worst;

    #[test]
    fn figures_are_after_less_operating() {
        let delay = Some(Worst { chosen: 103.7e-12, fine: 114.0e-12, share: 51.5, case: "mux2i_1 A1".into() });
        assert_eq!(difference(&delay, false).0, "-10.30 ps (103.7 against 114.0)");
        let energy = Some(Worst { chosen: 2.2e-15, fine: 2.0e-15, share: 4.0, case: "inv_8 A".into() });
        assert_eq!(difference(&energy, true).0, "+0.200 fJ (+10.00%)");
        assert_eq!(difference(&None, true).0, "not compared");
    }

    #[test]
    fn a_missing_store_fails_and_is_not_made() {
        let folder = std::env::temp_dir().join(format!("pirb-preceding-{}", std::process::id()));
        let store = folder.join("pirb.sqlite");
        let error = compare(Path::new("plans/ci.toml"), &store, 1, "pirb preceding").err().unwrap();
        assert!(format!("{error:#}").contains(&format!("there is no store at {}", store.display())), "{error:#}");
        assert!(!folder.exists());
    }

    #[test]
    fn a_page_that_cannot_be_written_is_refused() {
        let folder = std::env::temp_dir().join(format!("pirb-preceding-page-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(folder.join("folder")).unwrap();
        std::fs::write(folder.join("file"), "").unwrap();
        check_report(&folder.join("page.rst")).unwrap();
        check_report(&folder.join("file")).unwrap();
        let refused = |page: &Path| format!("{:#}", check_report(page).err().unwrap_or_else(|| panic!("{} passed", page.display())));
        let error = refused(&folder.join("file").join("page.rst"));
        assert!(error.contains(&format!("{} is not a folder", folder.join("file").display())), "{error}");
        let error = refused(&folder.join("none").join("page.rst"));
        assert!(error.contains(&format!("its folder {} cannot be read", folder.join("none").display())), "{error}");
        let error = refused(&folder.join("folder"));
        assert!(error.contains(&format!("cannot write the page {}: it is a folder", folder.join("folder").display())), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn failed_points_and_left_out_cells_are_listed() {
        let job = |cell: &str, failed: Vec<(String, String)>| JobComparison {
            kit: "sky130hdll".into(),
            tag: "tt".into(),
            cell: cell.into(),
            points: 3,
            differences: Differences::default(),
            failed,
        };
        let mut comparison = Comparison {
            plan: "left_out".into(),
            command: "pirb preceding".into(),
            plan_store: PathBuf::from("pirb.sqlite"),
            store: PathBuf::from("preceding.sqlite"),
            after_runs: vec![1],
            operating_runs: vec![1],
            simulator: "libngspice".into(),
            jobs: vec![job("buf_1", Vec::new())],
            left_out: Vec::new(),
            flip_flops: Vec::new(),
        };
        let text = render(&comparison);
        assert!(text.contains("No point failed from the operating point.") && !text.contains("left out"), "{text}");
        assert!(!text.contains("flip-flop"), "{text}");

        comparison.jobs.push(job("inv_8", vec![("inv_8 A:Y:- rise edge, slew 10.0 ps, load 5.00 fF".into(), "timestep too small".into())]));
        comparison.left_out.push(LeftOut {
            kit: "sky130hdll".into(),
            tag: "tt".into(),
            cell: "nand2_1".into(),
            reasons: vec!["nand2_1 A:Y:B.1: misses by 1.26".into(), "nand2_1 B:Y:A.1: misses by 1.15".into()],
            pending: Some(left_out::PendingRow { key: "pirb:left_out:sky130hdll/tt/nand2_1/A:Y:B.1".into(), reason: "rise delay".into() }),
        });
        comparison.flip_flops.push("sky130hdll tt dfrtp_1".into());
        let text = render(&comparison);
        let flip_flops = "\nThese flip-flops were not simulated, because a flip-flop's edges are never measured from the operating point, \
                          which can settle in either state:\n\n- sky130hdll tt dfrtp_1\n";
        assert!(text.contains(flip_flops), "{text}");
        assert!(text.contains("were not compared (1 of 7):\n\n- sky130hdll inv_8 A:Y:- rise edge, slew 10.0 ps, load 5.00 fF: timestep too small\n"), "{text}");
        assert!(
            text.contains("- sky130hdll tt nand2_1 (nand2_1 A:Y:B.1: misses by 1.26; nand2_1 B:Y:A.1: misses by 1.15), pending as ``pirb:left_out:sky130hdll/tt/nand2_1/A:Y:B.1``"),
            "{text}"
        );
    }

    #[test]
    fn runs_are_listed_in_words() {
        assert_eq!(run_list(&[]), "no recorded run");
        assert_eq!(run_list(&[2]), "run 2");
        assert_eq!(run_list(&[1, 3]), "runs 1, 3");
    }

    #[test]
    fn the_store_sits_beside_the_plan_store() {
        assert_eq!(store_path(Path::new("build/release/pirb.sqlite")), Path::new("build/release/preceding.sqlite"));
    }
}
