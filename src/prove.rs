use crate::config::{select, Cell, CellKind, Config, Corner, Sample, Selection};
use crate::kit::{Kit, Netlist};
use crate::corner::CornerContext;
use crate::fit::{self, Fit, Side};
use crate::liberty::group::parse_library;
use crate::liberty::read::{self, CellMetastability};
use crate::points::Edge;
use crate::run::{self, Board, Measured, Unseen};
use crate::tables::Absent;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

pub const PENDING: &str = "signoff/pending";

#[derive(Clone, Copy, Debug, PartialEq, Eq, clap::ValueEnum)]
pub enum Proof {
    Unseen,
    Setup,
    Mtbf,
    Path,
}
/// Setup median against the kit: the specification's bounds for extracted netlists and for
/// the kits' plain netlists, percent.
pub const SETUP_MEDIAN_EXTRACTED_PCT: f64 = 10.0;
pub const SETUP_MEDIAN_PLAIN_PCT: f64 = 25.0;

/// Keys of `signoff/pending` that name a proof (`hungflop:prove:NAME`).
pub fn pending_proofs(text: &str) -> Vec<String> {
    text.lines()
        .map(str::trim)
        .filter(|l| !l.is_empty() && !l.starts_with('#'))
        .filter_map(|l| l.split_whitespace().next())
        .filter_map(|k| k.strip_prefix("hungflop:prove:"))
        .map(String::from)
        .collect()
}

fn proof_name(proof: Proof) -> &'static str {
    match proof {
        Proof::Unseen => "unseen",
        Proof::Setup => "setup",
        Proof::Mtbf => "mtbf",
        Proof::Path => "path",
    }
}

pub fn run(root: &Path, proof: Option<Proof>, selection: &Selection) -> Result<i32> {
    let pending_text = fs::read_to_string(root.join(PENDING)).with_context(|| format!("cannot read {PENDING}"))?;
    let pending = pending_proofs(&pending_text);
    let built = [Proof::Unseen, Proof::Mtbf, Proof::Path, Proof::Setup];
    let asked = proof;
    let chosen: Vec<Proof> = match proof {
        Some(p) => vec![p],
        None => built.to_vec(),
    };
    let mut failed = false;
    for proof in chosen {
        let name = proof_name(proof);
        if pending.iter().any(|p| p == name) {
            if built.contains(&proof) {
                println!("prove {name}: FAIL: {PENDING} holds a row for it; an accuracy gate cannot stand there");
                failed = true;
            } else {
                println!("prove {name}: not built yet ({PENDING} lists it)");
                // asked for by name, an unbuilt proof cannot pass
                failed |= asked.is_some();
            }
            continue;
        }
        let outcome = match proof {
            Proof::Unseen => prove_unseen(root, selection),
            Proof::Setup => prove_setup(root, selection),
            Proof::Mtbf => prove_mtbf(root, selection),
            Proof::Path => prove_path(root, selection),
        };
        match outcome {
            Ok(true) => println!("prove {name}: PASS"),
            Ok(false) => {
                println!("prove {name}: FAIL");
                failed = true;
            }
            Err(e) => {
                println!("prove {name}: FAIL: {e:#}");
                failed = true;
            }
        }
    }
    Ok(if failed { 1 } else { 0 })
}

/// Resolution time at the unseen offsets of the cached runs against the model of the written
/// Liberty.
pub fn prove_unseen(root: &Path, selection: &Selection) -> Result<bool> {
    let config = Config::load(root)?;
    let board = Board::hidden();
    let (chosen, contexts) = sequential(&config, selection)?;
    each_cell(&chosen, |cell, corner| {
        let ctx = &contexts[&(corner.kit, corner.name.clone())];
        let library = written_library(root, ctx, &[cell])?;
        let measured = cached(root, ctx, cell, || {
            let (session, records, bench) = run::search_both(root, ctx, cell, &board, true)?;
            run::measure(root, ctx, cell, session, &records, &bench, &board, true)
        })?;
        let (written, rows) = unseen_written(&library, &cell.name, &measured)?;
        println!(
            "{} at {} {}: tau {:.4} ps, T_w {:.4} ps from {}",
            cell.name,
            cell.kit,
            corner.name,
            written.tau * 1e12,
            written.window * 1e12,
            library.strip_prefix(root).unwrap_or(&library).display()
        );
        println!("{}", unseen_table(&rows));
        let mut pass = true;
        if rows.len() != 2 * run::UNSEEN_PER_EDGE {
            println!("  {} unseen offsets where {} are needed", rows.len(), 2 * run::UNSEEN_PER_EDGE);
            pass = false;
        }
        Ok(pass && rows.iter().all(Unseen::passes))
    })
}

/// Judge each chosen cell in turn: a cell whose inputs are missing or whose proof cannot run
/// does not keep the others from being judged, and the proof then fails with every such error.
fn each_cell(chosen: &[(Cell, Corner)], mut judge: impl FnMut(&Cell, &Corner) -> Result<bool>) -> Result<bool> {
    let mut all_pass = true;
    let mut errors = Vec::new();
    for (cell, corner) in chosen {
        match judge(cell, corner) {
            Ok(pass) => all_pass &= pass,
            Err(e) => errors.push(format!("{e:#}")),
        }
    }
    if !errors.is_empty() {
        bail!("{}", errors.join("\n  "));
    }
    Ok(all_pass)
}

/// Resolution time that a written model predicts at `distance` from the balance point: its tau,
/// and its T_w times the side's share a_side / T_w of the fit, since in delta = distance·T_w/a_side
/// a written T_w would cancel against the fit's a_side. A factor k in the written window moves
/// the prediction by tau·ln k.
pub fn predict_written(written: CellMetastability, fit: &Fit, edge: Edge, side: Side, distance: f64) -> Result<f64> {
    if !(fit.window > 0.0 && fit.window.is_finite()) {
        bail!("the fit's window {:e} s is not a positive number, so its sides have no share", fit.window);
    }
    let scale = written.window / fit.window;
    let model = Fit {
        tau: written.tau,
        window: written.window,
        samples: Vec::new(),
        residuals: Vec::new(),
        sides: fit.sides.iter().map(|&(e, early, late)| (e, early * scale, late * scale)).collect(),
        bins: Vec::new(),
        bin_residuals: Vec::new(),
    };
    fit::predict(&model, edge, side, distance)
}

/// The unseen offsets of a measured cell, predicted by the tau and T_w that `library` holds for
/// it, in the library's own time unit.
pub fn unseen_written(library: &Path, cell: &str, measured: &Measured) -> Result<(CellMetastability, Vec<Unseen>)> {
    let written = read::metastability(library, cell)?;
    let rows = measured
        .unseen
        .iter()
        .map(|u| {
            let predicted = predict_written(written, &measured.counting, u.edge, u.side, u.distance)
                .with_context(|| format!("{}: {} {} unseen offset {:e} s", library.display(), u.edge, u.side.name(), u.offset))?;
            Ok(Unseen { predicted, ..u.clone() })
        })
        .collect::<Result<Vec<_>>>()?;
    Ok((written, rows))
}

/// The kit's inverter, the one other cell a synchronizer may be mapped onto.
pub fn inverter<'a>(config: &'a Config, cell: &Cell) -> Result<&'a Cell> {
    config
        .cells
        .iter()
        .find(|c| c.kit == cell.kit && c.kind == CellKind::Inverter)
        .ok_or_else(|| anyhow!("{} lists no inverter of {}, which the synchronizer's mapping needs", crate::config::CELLS, cell.kit))
}

/// The command that writes a cell's results at a corner.
pub fn run_command(ctx: &CornerContext, cell: &Cell) -> String {
    let netlist = if ctx.netlist == cell.kit.netlists()[0] { String::new() } else { format!(" --netlist {}", ctx.netlist) };
    format!("hungflop run --cell {} --corner {}{netlist}", cell.name, ctx.corner.name)
}

/// The written library of a kit and corner, holding every one of `cells`; fails naming what is
/// missing and the command that writes it.
pub fn written_library(root: &Path, ctx: &CornerContext, cells: &[&Cell]) -> Result<PathBuf> {
    let path = run::library_path(root, ctx);
    let shown = path.strip_prefix(root).unwrap_or(&path).display().to_string();
    let text = match fs::read(&path) {
        Ok(bytes) => String::from_utf8_lossy(&bytes).into_owned(),
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => {
            let commands: Vec<String> = cells.iter().map(|c| format!("`{}`", run_command(ctx, c))).collect();
            let verb = if commands.len() == 1 { "writes" } else { "write" };
            bail!("needs the written library {shown}, which {} {verb}", commands.join(" and "))
        }
        Err(e) => bail!("cannot read {shown}: {e}"),
    };
    let names: Vec<&str> = cells.iter().map(|c| c.name.as_str()).collect();
    let keep = |kind: &str, args: &[String]| kind == "cell" && args.first().is_some_and(|a| names.contains(&a.as_str()));
    let library = parse_library(&text, &keep).map_err(|e| anyhow!("{shown}: {e}"))?;
    for cell in cells {
        if library.child("cell", &cell.name).is_err() {
            bail!(
                "{shown} holds no {}; `{}` writes it there, or names the bound that keeps it out",
                cell.name,
                run_command(ctx, cell)
            );
        }
    }
    Ok(path)
}

/// A step that reads the cached runs of a cell; a run missing from the cache fails naming it and
/// the command that makes it.
fn cached<T>(root: &Path, ctx: &CornerContext, cell: &Cell, step: impl FnOnce() -> Result<T>) -> Result<T> {
    step().map_err(|e| match crate::tables::absent(&e) {
        Some(Absent::NotCached(folder)) => anyhow!(
            "needs the cached run of {}, which `{}` makes; the cache holds none for the current deck and netlist",
            folder.strip_prefix(root).unwrap_or(folder).display(),
            run_command(ctx, cell)
        ),
        _ => e,
    })
}

/// The flip-flops and latches of a selection, with each kit and corner loaded once.
#[allow(clippy::type_complexity)]
fn sequential(
    config: &Config,
    selection: &Selection,
) -> Result<(Vec<(Cell, Corner)>, BTreeMap<(crate::kit::Kit, String), CornerContext>)> {
    let chosen: Vec<_> = select(config, selection)?.into_iter().filter(|(cell, _)| cell.kind.is_sequential()).collect();
    if chosen.is_empty() {
        bail!("the selection holds no flip-flop or latch");
    }
    let contexts = run::contexts(config, &chosen, selection.netlist)?;
    Ok((chosen, contexts))
}

/// The direct count of each flip-flop against the MTBF from its written Liberty.
pub fn prove_mtbf(root: &Path, selection: &Selection) -> Result<bool> {
    let config = Config::load(root)?;
    let board = Board::shown();
    let (chosen, contexts) = sequential(&config, selection)?;
    each_cell(&chosen, |cell, corner| {
        let ctx = &contexts[&(corner.kit, corner.name.clone())];
        let library = written_library(root, ctx, &[cell])?;
        let count = cached(root, ctx, cell, || crate::direct::prove(root, ctx, cell, &library, &board))
            .with_context(|| format!("{} at {} {}", cell.name, cell.kit, corner.name))?;
        println!("{} at {} {}: direct count against {}", cell.name, cell.kit, corner.name, library.strip_prefix(root).unwrap_or(&library).display());
        print!("{}", count.table());
        Ok(count.passes())
    })
}

/// The mapped synchronizer of each flip-flop in ngspice against OpenSTA's arrivals.
pub fn prove_path(root: &Path, selection: &Selection) -> Result<bool> {
    let config = Config::load(root)?;
    let (chosen, contexts) = sequential(&config, selection)?;
    each_cell(&chosen, |cell, corner| {
        let ctx = &contexts[&(corner.kit, corner.name.clone())];
        let inverter = inverter(&config, cell)?;
        let library = written_library(root, ctx, &[cell, inverter])?;
        let proof = crate::path::prove(root, ctx, cell, inverter, &library)
            .with_context(|| format!("{} at {} {}", cell.name, cell.kit, corner.name))?;
        print!("{}", proof.table());
        Ok(proof.passes())
    })
}

pub fn unseen_table(rows: &[Unseen]) -> String {
    let mut out = String::from("  edge  side   pass  distance (s)   simulated r (ps)  predicted r (ps)  bound (ps)  verdict\n");
    for u in rows {
        out.push_str(&format!(
            "  {:<5} {:<6} {:>4}  {:<13.4e} {:>16.3} {:>17.3} {:>11.3}  {}\n",
            u.edge.name(),
            u.side.name(),
            u.pass,
            u.distance,
            u.simulated * 1e12,
            u.predicted * 1e12,
            u.bound() * 1e12,
            if u.passes() { "pass" } else { "MISS" }
        ));
    }
    out
}

/// One setup row of sign-off's reference table: our value and the kit's, seconds.
#[derive(Clone, Debug, PartialEq)]
pub struct SetupRow {
    pub cell: String,
    pub ours: f64,
    pub kit: f64,
}

/// Setup rows (setup_rising and setup_falling) of sign-off's `models/reference.CORNER.csv`.
pub fn setup_rows(text: &str, path: &Path) -> Result<Vec<SetupRow>> {
    let mut lines = text.lines();
    let header: Vec<&str> = lines
        .next()
        .ok_or_else(|| anyhow!("{} is empty", path.display()))?
        .split(',')
        .map(str::trim)
        .collect();
    let column = |names: &[&str]| -> Result<usize> {
        header
            .iter()
            .position(|h| names.contains(h))
            .ok_or_else(|| anyhow!("{} has no column {:?} (columns {:?})", path.display(), names, header))
    };
    let cell = column(&["cell"])?;
    let kind = column(&["timing_type"])?;
    let ours = column(&["own_ps"])?;
    let kit = column(&["kit_ps"])?;
    let mut rows = Vec::new();
    for (index, line) in lines.enumerate() {
        if line.trim().is_empty() {
            continue;
        }
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        if fields.len() != header.len() {
            bail!("{}:{}: {} fields where the header has {}", path.display(), index + 2, fields.len(), header.len());
        }
        if !(fields[kind].contains("setup_rising") || fields[kind].contains("setup_falling")) {
            continue;
        }
        let number = |i: usize| -> Result<f64> {
            let v: f64 = fields[i]
                .parse()
                .map_err(|_| anyhow!("{}:{}: '{}' is not a number", path.display(), index + 2, fields[i]))?;
            if !v.is_finite() {
                bail!("{}:{}: '{}' is not finite", path.display(), index + 2, fields[i]);
            }
            Ok(v * 1e-12)
        };
        rows.push(SetupRow { cell: fields[cell].to_string(), ours: number(ours)?, kit: number(kit)? });
    }
    if rows.is_empty() {
        bail!("{} holds no setup row", path.display());
    }
    Ok(rows)
}

/// Median of |ours − kit| / |kit| in percent.
pub fn median_error_pct(rows: &[SetupRow]) -> Result<f64> {
    let mut errors: Vec<f64> = Vec::new();
    for row in rows {
        if row.kit == 0.0 {
            bail!("{}: the kit's setup is 0, which has no relative error", row.cell);
        }
        errors.push(((row.ours - row.kit) / row.kit).abs() * 100.0);
    }
    if errors.is_empty() {
        bail!("no setup rows");
    }
    errors.sort_by(f64::total_cmp);
    let n = errors.len();
    Ok(if n % 2 == 1 { errors[n / 2] } else { 0.5 * (errors[n / 2 - 1] + errors[n / 2]) })
}

fn reference_csv(root: &Path, config_name: &str, corner: &str) -> PathBuf {
    root.join("build/signoff").join(config_name).join("models").join(format!("reference.{corner}.csv"))
}

/// Sign-off's reference table, or an error naming it and the sign-off run that writes it.
fn reference_text(root: &Path, path: &Path, config_name: &str) -> Result<String> {
    let shown = path.strip_prefix(root).unwrap_or(path).display().to_string();
    match fs::read_to_string(path) {
        Ok(text) => Ok(text),
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => {
            let configuration = format!("signoff/{config_name}.toml");
            if root.join(&configuration).is_file() {
                bail!("needs sign-off's reference table {shown}, which `signoff run {configuration}` writes")
            }
            bail!("needs sign-off's reference table {shown}, which `signoff run {configuration}` would write; {configuration} does not exist yet ({PENDING})")
        }
        Err(e) => bail!("cannot read {shown}: {e}"),
    }
}

/// The sign-off configuration whose reference table holds a kit's setup rows for a selection,
/// and the specification's bound on the median, percent: the CI configuration for the CI
/// sample, the kit's whole-library one otherwise; 10 percent on extracted netlists, 25 on the
/// kits' plain ones. Sign-off checks the library of the kit's default netlist only.
pub fn setup_reference(kit: Kit, selection: &Selection) -> Result<(String, f64)> {
    let netlist = kit.netlist(selection.netlist)?;
    let default = kit.netlists()[0];
    if netlist != default {
        bail!(
            "sign-off checks the library of the {default} netlist of {kit}; the {netlist} netlist's setup has no reference table"
        );
    }
    let ci = selection.sample == Some(Sample::Ci) || selection.is_default();
    let name = if ci { format!("ci-{}", kit.name()) } else { kit.name().to_string() };
    let bound = match netlist {
        Netlist::Extracted => SETUP_MEDIAN_EXTRACTED_PCT,
        Netlist::Plain => SETUP_MEDIAN_PLAIN_PCT,
    };
    Ok((name, bound))
}

/// Median setup error against the kit over sign-off's reference rows.
pub fn prove_setup(root: &Path, selection: &Selection) -> Result<bool> {
    let config = Config::load(root)?;
    let chosen = select(&config, selection)?;
    // one row a kit and corner
    let mut kits: Vec<(Cell, Corner)> = Vec::new();
    for (cell, corner) in chosen {
        if !kits.iter().any(|(c, k)| c.kit == cell.kit && k.name == corner.name) {
            kits.push((cell, corner));
        }
    }
    each_cell(&kits, |cell, corner| {
        let (config_name, bound) = setup_reference(cell.kit, selection)?;
        let path = reference_csv(root, &config_name, &corner.name);
        let text = reference_text(root, &path, &config_name)?;
        let rows = setup_rows(&text, &path)?;
        let median = median_error_pct(&rows)?;
        let pass = median <= bound;
        println!(
            "{} {}: setup median error {:.2} percent over {} rows of {} (bound {} percent): {}",
            cell.kit,
            corner.name,
            median,
            rows.len(),
            path.strip_prefix(root).unwrap_or(&path).display(),
            bound,
            if pass { "pass" } else { "MISS" }
        );
        Ok(pass)
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pending_proof_rows_are_found() {
        let text = "# open\nhungflop:prove:mtbf   not built\nci-sky130:arcs  x\n\nhungflop:prove:path  y\n";
        assert_eq!(pending_proofs(text), ["mtbf", "path"]);
    }

    fn one_fit() -> Fit {
        Fit {
            tau: 66.9532e-12,
            window: 7.3269e-12,
            samples: Vec::new(),
            residuals: Vec::new(),
            sides: vec![(Edge::Rise, 7.9e-12, 0.0), (Edge::Fall, 6.73e-12, 0.5e-12)],
            bins: Vec::new(),
            bin_residuals: Vec::new(),
        }
    }

    const SIDES: [(Edge, Side); 3] = [(Edge::Rise, Side::Early), (Edge::Fall, Side::Early), (Edge::Fall, Side::Late)];

    #[test]
    fn the_written_model_as_fitted_predicts_as_the_fit() {
        let fit = one_fit();
        let written = CellMetastability { tau: fit.tau, window: fit.window };
        for (edge, side) in SIDES {
            for distance in [1e-13, 3e-16, 2e-20] {
                let a = predict_written(written, &fit, edge, side, distance).unwrap();
                let b = fit::predict(&fit, edge, side, distance).unwrap();
                assert!((a - b).abs() < 1e-24, "{edge} {side:?} {distance:e}");
            }
        }
    }

    #[test]
    fn a_factor_in_the_written_window_moves_every_prediction_by_tau_ln_k() {
        let fit = one_fit();
        for k in [2.0, 0.5, 1000.0] {
            let written = CellMetastability { tau: fit.tau, window: k * fit.window };
            for (edge, side) in SIDES {
                let moved = predict_written(written, &fit, edge, side, 3e-16).unwrap() - fit::predict(&fit, edge, side, 3e-16).unwrap();
                assert!((moved - fit.tau * k.ln()).abs() < 1e-24, "k {k}: {edge} {side:?} moved {moved:e}");
            }
        }
        // a written tau scales every prediction
        let written = CellMetastability { tau: 1000.0 * fit.tau, window: fit.window };
        let r = predict_written(written, &fit, Edge::Rise, Side::Early, 3e-16).unwrap();
        assert!((r / fit::predict(&fit, Edge::Rise, Side::Early, 3e-16).unwrap() - 1000.0).abs() < 1e-9);
    }

    #[test]
    fn doubled_window_or_scaled_tau_miss_the_unseen_bound() {
        let fit = one_fit();
        let row = |written: CellMetastability, distance: f64| {
            let simulated = fit::predict(&fit, Edge::Rise, Side::Early, distance).unwrap();
            let predicted = predict_written(written, &fit, Edge::Rise, Side::Early, distance).unwrap();
            Unseen { edge: Edge::Rise, side: Side::Early, pass: 5, offset: -1e-10, distance, simulated, predicted }
        };
        let as_fitted = CellMetastability { tau: fit.tau, window: fit.window };
        // r = 300 ps: the bound is 15 ps, tau·ln 2 = 46 ps
        let distance = 7.9e-12 * (-300e-12 / fit.tau).exp();
        assert!(row(as_fitted, distance).passes());
        assert!(!row(CellMetastability { window: 2.0 * fit.window, ..as_fitted }, distance).passes());
        assert!(!row(CellMetastability { tau: 1000.0 * fit.tau, ..as_fitted }, distance).passes());
        // a window just past the 5 percent bound either way: k = e^(±15.1 ps / tau)
        let k = (15.1e-12 / fit.tau).exp();
        assert!(!row(CellMetastability { window: k * fit.window, ..as_fitted }, distance).passes());
        assert!(!row(CellMetastability { window: fit.window / k, ..as_fitted }, distance).passes());
        let k = (14.9e-12 / fit.tau).exp();
        assert!(row(CellMetastability { window: k * fit.window, ..as_fitted }, distance).passes());
        assert!(row(CellMetastability { window: fit.window / k, ..as_fitted }, distance).passes());
    }

    #[test]
    fn a_silent_side_or_a_fit_without_window_predicts_nothing() {
        let fit = one_fit();
        let written = CellMetastability { tau: fit.tau, window: fit.window };
        let message = predict_written(written, &fit, Edge::Rise, Side::Late, 1e-15).unwrap_err().to_string();
        assert!(message.contains("silent"), "{message}");
        for window in [0.0, f64::NAN, -1e-12] {
            assert!(predict_written(written, &Fit { window, ..fit.clone() }, Edge::Rise, Side::Early, 1e-15).is_err());
        }
        assert!(predict_written(written, &fit, Edge::Rise, Side::Early, 0.0).is_err());
    }

    fn rows(pairs: &[(f64, f64)]) -> Vec<SetupRow> {
        pairs.iter().map(|&(o, k)| SetupRow { cell: "c".into(), ours: o, kit: k }).collect()
    }

    #[test]
    fn median_just_past_the_bound() {
        // errors 9.9, 10.1, 10.2 percent: median 10.1 is past 10
        let r = rows(&[(109.9, 100.0), (110.1, 100.0), (89.8, 100.0)]);
        let m = median_error_pct(&r).unwrap();
        assert!((m - 10.1).abs() < 1e-9 && m > SETUP_MEDIAN_EXTRACTED_PCT);
        let r = rows(&[(109.9, 100.0), (109.95, 100.0), (89.8, 100.0)]);
        assert!(median_error_pct(&r).unwrap() <= SETUP_MEDIAN_EXTRACTED_PCT);
    }

    #[test]
    fn median_just_past_the_plain_bound() {
        // errors 24.9, 25.1, 25.2 percent: median 25.1 is past 25
        let r = rows(&[(124.9, 100.0), (74.9, 100.0), (125.2, 100.0)]);
        let m = median_error_pct(&r).unwrap();
        assert!((m - 25.1).abs() < 1e-9 && m > SETUP_MEDIAN_PLAIN_PCT, "{m}");
        let r = rows(&[(124.9, 100.0), (75.05, 100.0), (125.2, 100.0)]);
        assert!(median_error_pct(&r).unwrap() <= SETUP_MEDIAN_PLAIN_PCT);
    }

    fn selection(kit: Option<&str>, sample: Option<Sample>, netlist: Option<Netlist>) -> Selection {
        Selection { kit: kit.map(String::from), sample, netlist, ..Selection::default() }
    }

    #[test]
    fn each_kit_reads_its_own_configuration_at_its_netlist_bound() {
        let ci = selection(None, Some(Sample::Ci), None);
        assert_eq!(setup_reference(Kit::Sky130, &ci).unwrap(), ("ci-sky130".to_string(), 10.0));
        assert_eq!(setup_reference(Kit::IhpSg13g2, &ci).unwrap(), ("ci-ihp-sg13g2".to_string(), 25.0));
        assert_eq!(setup_reference(Kit::Asap7, &ci).unwrap(), ("ci-asap7".to_string(), 25.0));
        let default = Selection::default();
        assert_eq!(setup_reference(Kit::IhpSg13g2, &default).unwrap(), ("ci-ihp-sg13g2".to_string(), 25.0));
        let kit = selection(Some("ihp-sg13g2"), None, None);
        assert_eq!(setup_reference(Kit::IhpSg13g2, &kit).unwrap(), ("ihp-sg13g2".to_string(), 25.0));
        let ci_of_kit = selection(Some("ihp-sg13g2"), Some(Sample::Ci), Some(Netlist::Plain));
        assert_eq!(setup_reference(Kit::IhpSg13g2, &ci_of_kit).unwrap(), ("ci-ihp-sg13g2".to_string(), 25.0));
        // the whole library is signed off by the kit's own configuration
        let all = selection(None, Some(Sample::All), None);
        assert_eq!(setup_reference(Kit::Sky130, &all).unwrap(), ("sky130".to_string(), 10.0));
        assert_eq!(setup_reference(Kit::IhpSg13g2, &all).unwrap(), ("ihp-sg13g2".to_string(), 25.0));
        // sign-off has no table of sky130's plain netlist, and ihp-sg13g2 has no extraction
        let plain = selection(None, Some(Sample::Ci), Some(Netlist::Plain));
        let error = setup_reference(Kit::Sky130, &plain).unwrap_err().to_string();
        assert!(error.contains("extracted netlist of sky130") && error.contains("no reference table"), "{error}");
        let extracted = selection(None, Some(Sample::Ci), Some(Netlist::Extracted));
        assert!(setup_reference(Kit::IhpSg13g2, &extracted).unwrap_err().to_string().contains("has no extracted netlists"));
        assert_eq!(
            reference_csv(Path::new("/r"), "ci-ihp-sg13g2", "nominal"),
            Path::new("/r/build/signoff/ci-ihp-sg13g2/models/reference.nominal.csv")
        );
    }

    #[test]
    fn every_cell_is_judged_and_each_error_is_kept() {
        let corner = |kit| Corner { kit, name: "nominal".into(), process: "tt".into(), vdd: 1.0, temp: 25.0 };
        let cell = |kit, name: &str| Cell { kit, name: name.into(), kind: CellKind::Flop, ci: true };
        let chosen = vec![(cell(Kit::Sky130, "a"), corner(Kit::Sky130)), (cell(Kit::IhpSg13g2, "b"), corner(Kit::IhpSg13g2))];
        let mut seen = Vec::new();
        let error = each_cell(&chosen, |c, _| {
            seen.push(c.name.clone());
            if c.name == "a" { bail!("a is missing") } else { Ok(true) }
        })
        .unwrap_err()
        .to_string();
        assert_eq!(seen, ["a", "b"]);
        assert_eq!(error, "a is missing");
        // unequal verdicts in both orders
        for (first, second) in [(true, false), (false, true)] {
            assert!(!each_cell(&chosen, |c, _| Ok(if c.name == "a" { first } else { second })).unwrap());
        }
        assert!(each_cell(&chosen, |_, _| Ok(true)).unwrap());
        let both = each_cell(&chosen, |c, _| -> Result<bool> { bail!("{} is missing", c.name) }).unwrap_err().to_string();
        assert_eq!(both, "a is missing\n  b is missing");
    }

    #[test]
    fn median_is_order_free() {
        let a = rows(&[(120.0, 100.0), (101.0, 100.0), (95.0, 100.0), (100.0, 100.0)]);
        let mut b = a.clone();
        b.reverse();
        assert_eq!(median_error_pct(&a).unwrap(), median_error_pct(&b).unwrap());
        assert!((median_error_pct(&a).unwrap() - 3.0).abs() < 1e-9);
    }

    #[test]
    fn garbled_reference_tables_fail() {
        let p = Path::new("reference.nominal.csv");
        let head = "cell,arc,timing_type,table,index,own_ps,kit_ps\n";
        let good = format!("{head}c,CLK-D,setup_rising,rise_constraint,0 0,67.55,50.8281\nc,CLK-Q,rising_edge,cell_fall,0 0,286.979,265.243\n");
        let read = setup_rows(&good, p).unwrap();
        assert_eq!(read.len(), 1);
        assert!((read[0].ours - 67.55e-12).abs() < 1e-18 && (read[0].kit - 50.8281e-12).abs() < 1e-18);
        assert!(setup_rows("", p).is_err());
        assert!(setup_rows("cell,timing_type,own_ps\nc,setup_rising,1\n", p).is_err());
        assert!(setup_rows(&format!("{head}c,CLK-D,setup_rising,rise_constraint,0 0,abc,1\n"), p).is_err());
        assert!(setup_rows(&format!("{head}c,CLK-D,setup_rising,rise_constraint,0 0,nan,1\n"), p).is_err());
        assert!(setup_rows(&format!("{head}c,CLK-D,setup_rising,0 0,1\n"), p).is_err());
        assert!(setup_rows(&format!("{head}c,CLK-Q,rising_edge,cell_rise,0 0,1,2\n"), p).is_err());
        assert!(median_error_pct(&rows(&[(1.0, 0.0)])).is_err());
    }
}

/// Tau from a second simulation: a plain deck, one literal data time and no loop, at two offsets
/// on the early side of the rising edge: the nearest and the farthest of the deepest fitted pass
/// with two such points inside the fitted range.
#[derive(Clone, Debug)]
pub struct Second {
    pub distances: (f64, f64),
    pub resolution: (f64, f64),
    /// The search session's own resolution times at the same two offsets.
    pub searched: (f64, f64),
    pub tau: f64,
    pub method_one: f64,
}

pub fn second_simulation(root: &Path, cell: &crate::config::Cell, corner: &crate::config::Corner) -> Result<Second> {
    use crate::deck;
    use crate::points::Kind;
    let config = Config::load(root)?;
    let board = Board::hidden();
    let ctx = CornerContext::load(&config, corner, None)?;
    let (session, records, bench) = run::search_both(root, &ctx, cell, &board, true)?;
    let states = crate::search::states(&records, &bench, &[Edge::Rise])?;
    let state = &states.iter().find(|(e, _)| *e == Edge::Rise).ok_or_else(|| anyhow!("no rising-edge state"))?.1;
    // 6 significant digits, as the session's points received the state through `$&`
    let ic: Vec<String> = bench.nets.iter().zip(state).map(|(net, v)| format!("v({net})={v:.5e}")).collect();
    let measured = run::measure(root, &ctx, cell, session, &records, &bench, &board, true)?;
    let session = &measured.session;
    let edge = Edge::Rise;
    let balance = fit::balance(session, edge)?;
    // the deepest pass with two early points inside the fitted range, one grid spacing or more
    // from the balance point, which is known to half a spacing
    let mut fitted: Vec<&crate::points::Pass> = session.passes.iter().filter(|p| p.edge == edge && !p.floor).collect();
    fitted.sort_by_key(|p| std::cmp::Reverse(p.index));
    let mut early: Vec<(f64, f64, u32, f64)> = Vec::new();
    for pass in fitted {
        early = session
            .points
            .iter()
            .filter(|p| p.kind == Kind::Search && p.edge == edge && p.pass == pass.index && p.offset < balance)
            .filter_map(|p| session.resolution(p).map(|r| (balance - p.offset, r, p.level, p.stop)))
            .filter(|&(distance, r, _, _)| {
                r >= measured.range.first && r <= measured.range.last && distance >= pass.spacing()
            })
            .collect();
        if early.len() >= 2 {
            break;
        }
    }
    early.sort_by(|a, b| a.0.total_cmp(&b.0));
    if early.len() < 2 {
        bail!("no fitted pass has two early points inside the fitted range");
    }
    let (near, far) = (early[0], early[early.len() - 1]);
    let template = deck::template(root, "plain.sp")?;
    let simulate = |distance: f64, level: u32, stop: f64, tag: &str| -> Result<f64> {
        let offset = balance - distance;
        let [reltol, abstol, vntol, gmin] = crate::search::tolerances(cell.kit, level);
        let (mut values, _) = crate::search::bench_values(root, &ctx, cell, &bench)?;
        values
            .number("offset", offset)
            .number("t_switch", bench.t_edge + offset)
            .number("t_stop", stop)
            .set("s", 1)
            .set("state", format!(".ic {}", ic.join("\n+ ")))
            .set("reltol", format!("{reltol:e}"))
            .set("abstol", format!("{abstol:e}"))
            .set("vntol", format!("{vntol:e}"))
            .set("gmin", format!("{gmin:e}"))
            .set("band", 0.9 * corner.vdd);
        let text = deck::render(&template, &values)?;
        let folder = run::run_folder(root, &ctx, cell).join(format!("second-{tag}"));
        let out = crate::ngspice::run(&folder, &text, &[], &["plain"])?;
        let final_value = out.records.iter().find_map(|r| r.value("final").ok()).ok_or_else(|| anyhow!("no final value"))?;
        if final_value < 0.9 * corner.vdd {
            bail!("the plain deck at {offset:e} s did not capture the new value (output {final_value} V)");
        }
        let completion = out.records.iter().find_map(|r| r.value("completion").ok()).ok_or_else(|| anyhow!("no completion"))?;
        let normal = session.normal_high.ok_or_else(|| anyhow!("no normal completion"))?;
        Ok(completion - normal.completion)
    };
    let (r_near, r_far) = rayon::join(|| simulate(near.0, near.2, near.3, "near"), || simulate(far.0, far.2, far.3, "far"));
    let (r_near, r_far) = (r_near?, r_far?);
    let tau = (r_near - r_far) / (far.0 / near.0).ln();
    Ok(Second { distances: (near.0, far.0), resolution: (r_near, r_far), searched: (near.1, far.1), tau, method_one: measured.counting.tau })
}
