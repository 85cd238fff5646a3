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

/// The MTBF report of each chosen flip-flop or latch and corner; each cell's verdict is set by its
/// worst corner present. Exits 1 when a cell misses the required MTBF.
pub fn mtbf(root: &Path, selection: &Selection, clock: f64, data_rate: f64, synchronizers: u64, required: f64) -> Result<i32> {
    let config = Config::load(root)?;
    let chosen: Vec<(Cell, Corner)> = select(&config, selection)?.into_iter().filter(|(c, _)| c.kind.is_sequential()).collect();
    if chosen.is_empty() {
        bail!("the selection holds no flip-flop or latch");
    }
    let contexts = run::contexts(&config, &chosen, selection.netlist)?;
    let mut entries: BTreeMap<String, Vec<mtbf::Entry>> = BTreeMap::new();
    for (cell, corner) in &chosen {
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
        let inverter = inverter(&config, cell)?.name.clone();
        let (stages, t, t_lines, sta_report) = match cell.kind {
            CellKind::Latch => {
                let timed = crate::sta::latch::synchronizer(root, ctx, &cell.name, &inverter, &library, 1.0 / clock)?;
                (mtbf::Stages::Latches, timed.t(), timed.lines(), timed.report)
            }
            _ => {
                let timed = crate::sta::synchronizer(root, ctx, &cell.name, &inverter, &library, 1.0 / clock)?;
                (mtbf::Stages::Flops, timed.slack, timed.lines, timed.report)
            }
        };
        let report = mtbf::Report {
            stages,
            cell: cell.name.clone(),
            kit: cell.kit.to_string(),
            corner: corner.name.clone(),
            netlist: ctx.netlist.to_string(),
            tau_one: written.tau,
            window_one: written.window,
            tau_two: measured.histogram.tau,
            window_two: measured.histogram.window,
            t,
            t_lines,
            clock_hz: clock,
            data_rate,
            synchronizers,
            required,
        };
        let mut text = report.text()?;
        text.push_str(&format!("  Liberty                {}
", library.strip_prefix(root).unwrap_or(&library).display()));
        text.push_str(&format!("  OpenSTA report         {}
", sta_report.strip_prefix(root).unwrap_or(&sta_report).display()));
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
    let mut out = format!(
        "{} at {} {} ({} V, {} C, {}), {} netlist\n",
        cell.name, cell.kit, corner.name, corner.vdd, corner.temp, corner.process, ctx.netlist
    );
    out.push_str(&measured_lines(m));
    out.push_str("  points and seconds per accuracy level, both edges (seconds of one core each):\n");
    out.push_str(&level_costs(root, ctx, cell, m));
    out
}

/// The report's lines on the fits, the watch, the floor, the tolerance check and the unseen
/// offsets: times in ps, distances from the balance point in s.
fn measured_lines(m: &Measured) -> String {
    let mut out = String::new();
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
            "  watch, {edge} edge, from pass {} on: to {:.0} ps, from a first tau of {:.2} ps\n",
            crate::search::WATCH_PASS + 1,
            stop * 1e12,
            tau * 1e12
        ));
    }
    let floor: Vec<String> = m.session.passes.iter().filter(|p| p.floor).map(|p| format!("{} pass {}", p.edge, p.index)).collect();
    out.push_str(&format!(
        "  passes below the numerical floor: {}\n",
        if floor.is_empty() { "none".to_string() } else { floor.join(", ") }
    ));
    out.push_str(&tolerance_lines(m));
    for edge in Edge::BOTH {
        let line = match crate::fit::reruns(&m.session, edge) {
            Ok(reruns) if reruns.is_empty() => continue,
            Ok(reruns) => reruns
                .iter()
                .map(|r| {
                    let clause = run::rerun_clause(r).map(|c| format!(" ({c})")).unwrap_or_default();
                    format!("pass {} {:.3}{clause}", r.index, r.shift)
                })
                .collect::<Vec<_>>()
                .join(", "),
            Err(e) => format!("not measured: {e:#}"),
        };
        out.push_str(&format!(
            "  bracket one level tighter, {edge} edge, moved by shares of its window: {line} (bound {}, unless r about \
             that level's own balance point stays within the unseen-offset bound)\n",
            crate::fit::BRACKET_SHIFT
        ));
    }
    out.push_str("  unseen offsets (method one's prediction):\n");
    out.push_str(&unseen_table(&m.unseen));
    out
}

/// Each attempt of the tolerance check: the pair of each edge and why it was taken, and what
/// method one's tau did one level tighter.
fn tolerance_lines(m: &Measured) -> String {
    let mut out = format!(
        "  tolerance check: method one's tau with two passes of each edge searched again one level tighter (bound: moves less than {} percent)\n",
        run::TOLERANCE_SHARE * 100.0
    );
    let last = m.tolerance.iter().map(|t| t.attempt).max().unwrap_or(0);
    if last == 0 {
        out.push_str("    not checked\n");
    }
    for attempt in 1..=last {
        let mut checks: Vec<&run::Tolerance> = m.tolerance.iter().filter(|t| t.attempt == attempt).collect();
        checks.sort_by_key(|t| Edge::BOTH.iter().position(|&e| e == t.edge));
        out.push_str(&format!("    attempt {attempt} of at most {}:\n", run::TOLERANCE_ATTEMPTS));
        for t in &checks {
            out.push_str(&format!("      {} passes {} and {}, {}\n", t.edge, t.passes.0, t.passes.1, t.cause.text(t.edge, attempt)));
        }
        // method one fits both edges at once: one tau an attempt
        let lost: Vec<String> = checks.iter().filter_map(|t| t.lost.as_ref().map(|why| format!("{} {why}", t.edge))).collect();
        match checks.iter().find_map(|t| t.failure.as_ref()) {
            Some(why) => out.push_str(&format!("      not checked: the rerun one level tighter failed: {why}\n")),
            None if !lost.is_empty() => out.push_str(&format!("      not refitted: {}\n", lost.join("; "))),
            None => {
                if let Some(t) = checks.first() {
                    out.push_str(&format!(
                        "      tau {:.4} ps as searched, {:.4} ps one level tighter: moved {:.3} percent, {}\n",
                        t.searched * 1e12,
                        t.tighter * 1e12,
                        t.shift() * 100.0,
                        if t.shift() < run::TOLERANCE_SHARE { "within the bound" } else { "past the bound" }
                    ));
                }
            }
        }
        if attempt == last {
            for t in checks.iter().filter(|t| m.below_floor(t.edge, t.passes)) {
                out.push_str(&format!(
                    "      {} passes {} and {}: one now lies below the numerical floor, and no attempt is left\n",
                    t.edge, t.passes.0, t.passes.1
                ));
            }
        }
    }
    out
}

/// Points per level from the session; seconds from the runs' timing files where this run
/// simulated them (a cached run has none).
fn level_costs(root: &Path, ctx: &CornerContext, cell: &Cell, m: &Measured) -> String {
    let mut points: BTreeMap<u32, usize> = BTreeMap::new();
    for p in m.session.points.iter().filter(|p| p.kind != Kind::Unseen) {
        *points.entry(p.level).or_default() += 1;
    }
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
    let mut timed: BTreeMap<u32, (usize, f64)> = BTreeMap::new();
    for list in folders.iter().filter_map(|folder| point_seconds(folder)) {
        for (level, s) in list {
            let entry = timed.entry(level).or_default();
            entry.0 += 1;
            entry.1 += s;
        }
    }
    cost_table(&points, &timed)
}

/// Points per level, and the count and seconds of those this run simulated and timed; a point
/// from the cache has no seconds.
fn cost_table(points: &BTreeMap<u32, usize>, timed: &BTreeMap<u32, (usize, f64)>) -> String {
    let mut out = String::from("    level   points    timed   seconds   seconds a point\n");
    let mut untimed = false;
    for (level, n) in points {
        let (count, s) = timed.get(level).copied().unwrap_or((0, 0.0));
        untimed |= count < *n;
        let (s, each) = if count > 0 { (format!("{s:.0}"), format!("{:.1}", s / count as f64)) } else { ("-".into(), "-".into()) };
        out.push_str(&format!("    {level:>5} {n:>8} {count:>8} {s:>9} {each:>17}\n"));
    }
    if untimed {
        out.push_str("    (timed: the points this run simulated; the others came from the cache and have no seconds)\n");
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
    use crate::fit::{Fit, Range, Side};
    use crate::points::{Pass, Session};
    use crate::run::{Cause, Tolerance, Unseen};

    fn tolerance(edge: Edge, passes: (usize, usize), attempt: usize, cause: Cause, tighter: f64) -> Tolerance {
        Tolerance { edge, passes, searched: 66.9532e-12, tighter, failure: None, lost: None, attempt, cause }
    }

    /// The run of the CI sample: the falling edge's pass 7 bracket moved in the first attempt.
    fn measured() -> Measured {
        let fit = Fit {
            tau: 66.9532e-12,
            window: 7.3269e-12,
            samples: vec![],
            residuals: vec![],
            sides: vec![(Edge::Rise, 7.9e-12, 0.0), (Edge::Fall, 6.73e-12, 0.0)],
            bins: vec![],
            bin_residuals: vec![],
        };
        let pass = |edge: Edge, index: usize, floor: bool| Pass { edge, index, level: 4, centre: 0.0, window: 5e-16, count: 12, floor };
        let session = Session {
            passes: vec![pass(Edge::Rise, 6, false), pass(Edge::Rise, 7, false), pass(Edge::Fall, 5, false), pass(Edge::Fall, 6, false), pass(Edge::Fall, 7, true)],
            ..Session::default()
        };
        let moved = Cause::Floor { marked: vec![7], tau_moved: None, bracket: Some(crate::fit::Rerun { index: 7, shift: 1.8333, departure: None }) };
        Measured {
            session,
            range: Range { first: 273.41e-12, last: 629.37e-12 },
            counting: fit.clone(),
            histogram: fit,
            tolerance: vec![
                tolerance(Edge::Rise, (6, 7), 1, Cause::Deepest, 66.8427e-12),
                tolerance(Edge::Fall, (6, 7), 1, Cause::Deepest, 66.8427e-12),
                tolerance(Edge::Rise, (6, 7), 2, Cause::Unchanged, 67.0640e-12),
                tolerance(Edge::Fall, (5, 6), 2, moved, 67.0640e-12),
            ],
            unseen: vec![Unseen {
                edge: Edge::Rise,
                side: Side::Early,
                pass: 4,
                offset: -2.5e-14,
                distance: 2.5e-14,
                simulated: 400e-12,
                predicted: 401e-12,
            }],
            unseen_failures: Vec::new(),
            watches: vec![(Edge::Rise, 3.123e-9, 45.12e-12), (Edge::Fall, 3.2e-9, 44.0e-12)],
        }
    }

    #[test]
    fn an_attempt_that_lost_its_bracket_says_so_and_refits_nothing() {
        let mut m = measured();
        for t in m.tolerance.iter_mut().filter(|t| t.attempt == 1) {
            t.searched = f64::NAN;
            t.tighter = f64::NAN;
        }
        m.tolerance[0].lost = Some("pass 7 lost its bracket one level tighter: all 12 of its points captured the new value".into());
        let text = tolerance_lines(&m);
        assert!(text.contains("      not refitted: rise pass 7 lost its bracket one level tighter: all 12 of its points captured the new value\n"), "{text}");
        assert!(!text.contains("NaN"), "{text}");
    }

    #[test]
    fn each_tolerance_attempt_says_why_it_ran() {
        let text = tolerance_lines(&measured());
        let lines: Vec<&str> = text.lines().collect();
        let mut unique = lines.clone();
        unique.sort();
        unique.dedup();
        assert_eq!(unique.len(), lines.len(), "repeated lines:\n{text}");
        assert!(text.contains("attempt 1 of at most 2:\n      rise passes 6 and 7, its two deepest fitted passes\n      fall passes 6 and 7, its two deepest fitted passes\n"), "{text}");
        assert!(text.contains("tau 66.9532 ps as searched, 66.8427 ps one level tighter: moved 0.165 percent, within the bound"), "{text}");
        assert!(text.contains("attempt 2 of at most 2:\n      rise passes 6 and 7, unchanged, checked again beside the other edge's new pair"), "{text}");
        assert!(
            text.contains(
                "fall passes 5 and 6, since attempt 1 moved the bracket of fall pass 7 by 1.833 of its window (bound 0.25), with no point \
                 to compare with the searched r, so fall pass 7 lies below the numerical floor"
            ),
            "{text}"
        );
        // the attempts in either order give the same text
        let mut m = measured();
        m.tolerance.reverse();
        assert_eq!(tolerance_lines(&m), text);
    }

    #[test]
    fn a_last_attempt_past_the_bound_or_on_the_floor_says_so() {
        let mut m = measured();
        m.tolerance.truncate(2);
        m.tolerance[1].passes = (7, 8);
        for t in &mut m.tolerance {
            t.tighter = 68.3e-12;
        }
        let text = tolerance_lines(&m);
        assert!(text.contains("moved 2.012 percent, past the bound"), "{text}");
        assert!(text.contains("fall passes 7 and 8: one now lies below the numerical floor, and no attempt is left"), "{text}");
        m.tolerance[0].failure = Some("ngspice run in build/runs/x failed: Timestep too small".into());
        let text = tolerance_lines(&m);
        assert!(text.contains("not checked: the rerun one level tighter failed: ngspice run in build/runs/x failed: Timestep too small"), "{text}");
        m.tolerance.clear();
        assert!(tolerance_lines(&m).contains("    not checked\n"));
    }

    /// Units a report names: the word after a number, and a column head's unit in brackets.
    fn units(text: &str) -> std::collections::BTreeSet<String> {
        let known = ["fs", "ps", "ns", "us", "ms", "s"];
        let words: Vec<&str> = text.split(|c: char| c.is_whitespace() || c == ',' || c == ':' || c == ';').filter(|w| !w.is_empty()).collect();
        let mut found = std::collections::BTreeSet::new();
        for (i, word) in words.iter().enumerate() {
            let bare = word.trim_start_matches('(').trim_end_matches(')');
            let after_number = i > 0 && words[i - 1].parse::<f64>().is_ok();
            let bracketed = word.starts_with('(') && word.ends_with(')');
            if known.contains(&bare) && (after_number || bracketed) {
                found.insert(bare.to_string());
            }
        }
        found
    }

    #[test]
    fn the_readme_names_every_unit_of_the_report() {
        let text = measured_lines(&measured());
        assert!(text.contains("watch, rise edge, from pass 3 on: to 3123 ps, from a first tau of 45.12 ps"), "{text}");
        let found = units(&text);
        assert!(found.contains("ps") && found.contains("s"), "{found:?}");
        assert!(!found.contains("ns"), "{text}");
        let readme = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("README.md")).unwrap();
        let row = readme.lines().find(|l| l.starts_with("| `build/results/")).expect("the README's row of the reports");
        let cells: Vec<&str> = row.trim_matches('|').split('|').collect();
        let said: Vec<&str> = cells.last().unwrap().split(|c: char| !c.is_alphanumeric()).collect();
        for unit in &found {
            assert!(said.contains(&unit.as_str()), "the README's units of the report, '{}', do not name {unit}", cells.last().unwrap().trim());
        }
        assert!(units("to 3.123 ns, distance (s) 1.2e-14").contains("ns"));
        assert!(units("seconds 12").is_empty());
    }

    #[test]
    fn seconds_a_point_count_only_the_points_timed() {
        let points: BTreeMap<u32, usize> = [(0, 48), (4, 96), (5, 60)].into_iter().collect();
        let timed: BTreeMap<u32, (usize, f64)> = [(0, (48, 58.0)), (4, (96, 697.0)), (5, (12, 268.0))].into_iter().collect();
        let text = cost_table(&points, &timed);
        assert!(text.contains("        5       60       12       268              22.3\n"), "{text}");
        assert!(text.contains("        4       96       96       697               7.3\n"), "{text}");
        assert!(text.contains("the others came from the cache"), "{text}");
        let all: BTreeMap<u32, (usize, f64)> = [(0, (48, 58.0)), (4, (96, 697.0)), (5, (60, 714.0))].into_iter().collect();
        assert!(!cost_table(&points, &all).contains("cache"));
        let none = cost_table(&points, &BTreeMap::new());
        assert!(none.contains("        5       60        0         -                 -\n"), "{none}");
    }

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
