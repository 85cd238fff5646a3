use crate::config::{select, Cell, CellKind, Config, Corner, Selection};
use crate::mtbf;
use crate::corner::CornerContext;
use crate::ngspice;
use crate::points::{Edge, Kind};
use crate::prove::{inverter, unseen_table};
use crate::run::{self, Measured};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

/// The MTBF report of each chosen flip-flop and corner; each cell's verdict is set by its worst
/// corner present. Exits 1 when a cell misses the required MTBF.
pub fn mtbf(root: &Path, selection: &Selection, clock: f64, data_rate: f64, synchronizers: u64, required: f64) -> Result<i32> {
    let config = Config::load(root)?;
    let chosen: Vec<(Cell, Corner)> = select(&config, selection)?.into_iter().filter(|(c, _)| c.kind.is_sequential()).collect();
    if chosen.is_empty() {
        bail!("the selection holds no flip-flop");
    }
    let contexts = run::contexts(&config, &chosen, selection.netlist)?;
    let mut entries: BTreeMap<String, Vec<mtbf::Entry>> = BTreeMap::new();
    for (cell, corner) in &chosen {
        if cell.kind != CellKind::Flop {
            bail!("{}: the latch synchronizer's timing is not built yet", cell.name);
        }
        let ctx = &contexts[&(cell.kit, corner.name.clone())];
        let library = run::library_path(root, ctx);
        if !library.exists() {
            bail!(
                "{} at {}: the written library {} is missing; run `hungflop run --cell {} --corner {}{}` first",
                cell.name,
                corner.name,
                library.display(),
                cell.name,
                corner.name,
                selection.netlist.map(|n| format!(" --netlist {n}")).unwrap_or_default()
            );
        }
        let written = crate::liberty::read::metastability(&library, &cell.name)?;
        let (session, records, bench) = run::search_both(root, ctx, cell, &run::Board::hidden(), true)?;
        let measured = run::measure(root, ctx, cell, session, &records, &bench, &run::Board::hidden(), true)
            .with_context(|| format!("method two of {} at {}", cell.name, corner.name))?;
        let timed = crate::sta::synchronizer(root, ctx, &cell.name, &inverter(&config, cell)?.name, &library, 1.0 / clock)?;
        let report = mtbf::Report {
            cell: cell.name.clone(),
            kit: cell.kit.to_string(),
            corner: corner.name.clone(),
            netlist: ctx.netlist.to_string(),
            tau_one: written.tau,
            window_one: written.window,
            tau_two: measured.histogram.tau,
            window_two: measured.histogram.window,
            t: timed.slack,
            t_lines: timed.lines.clone(),
            clock_hz: clock,
            data_rate,
            synchronizers,
            required,
        };
        let mut text = report.text()?;
        text.push_str(&format!("  Liberty                {}
", library.strip_prefix(root).unwrap_or(&library).display()));
        text.push_str(&format!("  OpenSTA report         {}
", timed.report.strip_prefix(root).unwrap_or(&timed.report).display()));
        let path = root.join("build/mtbf").join(ctx.place()).join(&corner.name).join(format!("{}.txt", cell.name));
        run::write_file(&path, &text)?;
        print!("{text}");
        let outcome = report.outcome()?;
        entries.entry(cell.name.clone()).or_default().push(mtbf::Entry { label: format!("{} {}", cell.kit, corner.name), outcome });
    }
    let mut code = 0;
    for (cell, list) in &entries {
        let judged = mtbf::verdict(list, required.ln());
        println!("{cell}: {judged}");
        if !judged.passed() {
            code = 1;
        }
    }
    Ok(code)
}

pub fn run(root: &Path, selection: &Selection, jobs: Option<usize>, cached: bool) -> Result<i32> {
    let started = std::time::Instant::now();
    let config = Config::load(root)?;
    let results = run::run(root, &config, selection, jobs, cached)?;
    let mut code = 0;
    for (cell, corner, result) in &results.cells {
        if let Some(measured) = &result.measured {
            let ctx = &results.contexts[&(cell.kit, corner.name.clone())];
            let text = cell_report(root, ctx, cell, measured);
            let path = root.join("build/results").join(ctx.place()).join(&corner.name).join(format!("{}.txt", cell.name));
            run::write_file(&path, &text)?;
            print!("{text}");
            let plots = root.join("build/plots").join(ctx.place()).join(&corner.name).join(&cell.name);
            let title = format!("{} {}", cell.name, corner.name);
            match crate::plot::write(&plots, &title, &measured.counting, &measured.histogram) {
                Ok(files) => println!(
                    "  plots                  {} ({})",
                    plots.strip_prefix(root).unwrap_or(&plots).display(),
                    files.iter().filter_map(|f| f.file_name()).map(|n| n.to_string_lossy()).collect::<Vec<_>>().join(", ")
                ),
                Err(e) => {
                    println!("  plots                  not written: {e:#}");
                    code = 1;
                }
            }
        }
    }
    for written in run::write_libraries(root, &config, &results)? {
        let path = &written.path;
        let shown = path.strip_prefix(root).unwrap_or(path).display();
        if written.cells.is_empty() {
            println!("wrote no {shown}: no cell meets every bound");
            code = 1;
        } else {
            println!("wrote {shown}: {}", written.cells.join(", "));
        }
        for line in &written.left_out {
            println!("left out of the library: {line}");
            code = 1;
        }
    }
    for (cell, corner, _) in &results.earlier {
        println!("from the cache of an earlier run: {} at {}", cell.name, corner.name);
    }
    for (cell, corner, why) in &results.absent {
        println!("not in the library yet: {} at {}: {}", cell.name, corner.name, why);
    }
    for (cell, corner, why) in &results.not_built {
        println!("left out of this run: {} at {} {}: {}", cell.name, cell.kit, corner.name, why);
        code = 1;
    }
    println!("wall time {:.0} s", started.elapsed().as_secs_f64());
    Ok(code)
}

/// Tau and T_w by both methods, the proofs run with the model, and the cost per level.
pub fn cell_report(root: &Path, ctx: &CornerContext, cell: &Cell, m: &Measured) -> String {
    let corner = &ctx.corner;
    let mut out = String::new();
    out.push_str(&format!(
        "{} at {} {} ({} V, {} C, {}), {} netlist\n",
        cell.name, cell.kit, corner.name, corner.vdd, corner.temp, corner.process, ctx.netlist
    ));
    out.push_str(&format!(
        "  fitted range           {:.2} to {:.2} ps\n",
        m.range.first * 1e12,
        m.range.last * 1e12
    ));
    out.push_str("  method                 tau (ps)    T_w (ps)\n");
    out.push_str(&format!("  one, counting        {:>10.4} {:>11.4}\n", m.counting.tau * 1e12, m.counting.window * 1e12));
    out.push_str(&format!("  two, histogram       {:>10.4} {:>11.4}\n", m.histogram.tau * 1e12, m.histogram.window * 1e12));
    for (edge, early, late) in &m.counting.sides {
        out.push_str(&format!("  {} edge window at r = 0: early side {:.4} ps, late side {:.4} ps (method one)\n", edge, early * 1e12, late * 1e12));
    }
    for (edge, stop, tau) in &m.watches {
        out.push_str(&format!(
            "  watch, {edge} edge, from pass {} on: to {:.3} ns, from a first tau of {:.2} ps\n",
            crate::search::WATCH_PASS + 1,
            stop * 1e9,
            tau * 1e12
        ));
    }
    let floor: Vec<String> = m.session.passes.iter().filter(|p| p.floor).map(|p| format!("{} pass {}", p.edge, p.index)).collect();
    out.push_str(&format!(
        "  passes below the numerical floor: {}\n",
        if floor.is_empty() { "none".to_string() } else { floor.join(", ") }
    ));
    for t in &m.tolerance {
        if let Some(why) = &t.failure {
            out.push_str(&format!(
                "  tolerance, {} edge passes {} and {}: not checked, the rerun one level tighter failed: {}\n",
                t.edge, t.passes.0, t.passes.1, why
            ));
            continue;
        }
        out.push_str(&format!(
            "  tolerance, {} edge passes {} and {}: tau {:.4} ps, {:.4} ps one level tighter, moved {:.3} percent (bound {} percent)\n",
            t.edge,
            t.passes.0,
            t.passes.1,
            t.searched * 1e12,
            t.tighter * 1e12,
            t.shift() * 100.0,
            run::TOLERANCE_SHARE * 100.0
        ));
    }
    for edge in Edge::BOTH {
        let line = match crate::fit::bracket_shifts(&m.session, edge) {
            Ok(shifts) if shifts.is_empty() => continue,
            Ok(shifts) => shifts
                .iter()
                .map(|(pass, shift)| format!("pass {pass} {shift:.3}"))
                .collect::<Vec<_>>()
                .join(", "),
            Err(e) => format!("not measured: {e:#}"),
        };
        out.push_str(&format!(
            "  bracket one level tighter, {edge} edge, moved by shares of its window: {line} (bound {})\n",
            crate::fit::BRACKET_SHIFT
        ));
    }
    out.push_str("  unseen offsets (method one's prediction):\n");
    out.push_str(&unseen_table(&m.unseen));
    out.push_str("  points and seconds per accuracy level, both edges (seconds of one core each):\n");
    out.push_str(&level_costs(root, ctx, cell, m));
    out
}

/// Points per level from the session; seconds from the runs' timing files where this run
/// simulated them (a cached run has none).
fn level_costs(root: &Path, ctx: &CornerContext, cell: &Cell, m: &Measured) -> String {
    let mut points: BTreeMap<u32, usize> = BTreeMap::new();
    for p in m.session.points.iter().filter(|p| p.kind != Kind::Unseen) {
        *points.entry(p.level).or_default() += 1;
    }
    let mut seconds: BTreeMap<u32, f64> = BTreeMap::new();
    let mut timed = true;
    let mut folders: Vec<std::path::PathBuf> =
        Edge::BOTH.iter().map(|edge| run::run_folder(root, ctx, cell).join(format!("search-{edge}"))).collect();
    // the tolerance rerun's point sessions, side by side: their seconds add up as CPU time
    if let Ok(entries) = fs::read_dir(run::run_folder(root, ctx, cell)) {
        let mut checks: Vec<std::path::PathBuf> = entries
            .flatten()
            .map(|e| e.path())
            .filter(|p| p.file_name().and_then(|n| n.to_str()).is_some_and(|n| n.starts_with("check") || n.starts_with("recheck")))
            .collect();
        checks.sort();
        folders.extend(checks);
    }
    for folder in &folders {
        match point_seconds(folder) {
            Some(list) => {
                for (level, s) in list {
                    *seconds.entry(level).or_default() += s;
                }
            }
            None => timed = false,
        }
    }
    let mut out = String::from("    level   points   seconds   seconds a point\n");
    for (level, n) in &points {
        let (s, each) = match seconds.get(level) {
            Some(s) if timed => (format!("{s:.0}"), format!("{:.1}", s / *n as f64)),
            _ => ("-".into(), "-".into()),
        };
        out.push_str(&format!("    {level:>5} {n:>8} {s:>9} {each:>17}\n"));
    }
    if !timed {
        out.push_str("    (seconds: the search came from the cache, so this run timed nothing)\n");
    }
    out
}

/// (level, seconds) of each point line of a run folder, from the time its line appeared.
fn point_seconds(folder: &Path) -> Option<Vec<(u32, f64)>> {
    let records = fs::read_to_string(folder.join(ngspice::RECORDS)).ok()?;
    let timing = fs::read_to_string(folder.join(ngspice::TIMING)).ok()?;
    let mut seen: Vec<(f64, usize)> = Vec::new();
    for line in timing.lines() {
        let mut words = line.split_whitespace();
        let t: f64 = words.next()?.parse().ok()?;
        if let Ok(n) = words.next()?.parse::<usize>() {
            seen.push((t, n));
        }
    }
    let end: f64 = timing.lines().find_map(|l| l.strip_suffix(" end")).and_then(|t| t.parse().ok())?;
    // lines written after the last poll appeared by the end
    let appeared = |line: usize| Some(seen.iter().find(|(_, n)| *n >= line).map(|(t, _)| *t).unwrap_or(end));
    let mut out = Vec::new();
    let mut previous = 0.0;
    for (i, text) in records.lines().enumerate() {
        let at = appeared(i + 1)?;
        if text.starts_with("point ") {
            let level = text.split_whitespace().find_map(|w| w.strip_prefix("level=")).and_then(|v| v.parse().ok())?;
            out.push((level, at - previous));
        }
        previous = at;
    }
    Some(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn seconds_a_point_from_when_each_line_appeared() {
        let dir = tempfile::tempdir().unwrap();
        let records = "normal edge=rise\npoint kind=search level=0 index=0\npoint kind=search level=4 index=1\npoint kind=search level=4 index=2\nend\n";
        fs::write(dir.path().join(ngspice::RECORDS), records).unwrap();
        // lines 1 and 2 by 10 s, line 3 by 25 s; lines 4 and 5 after the last poll, by the end
        fs::write(dir.path().join(ngspice::TIMING), "10.0 2\n25.0 3\n40.0 end\n").unwrap();
        let got = point_seconds(dir.path()).unwrap();
        assert_eq!(got, vec![(0, 0.0), (4, 15.0), (4, 15.0)]);
        fs::write(dir.path().join(ngspice::TIMING), "10.0 2\n").unwrap();
        assert!(point_seconds(dir.path()).is_none());
    }
}
