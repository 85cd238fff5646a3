mod scratch;

use hungflop::config::{project_root, CellKind, Config};
use hungflop::corner::CornerContext;
use hungflop::kit::{Kit, Netlist};
use hungflop::{ngspice, search};
use rayon::prelude::*;

const CELL: &str = "sky130_fd_sc_hd__dfxtp_1";
const IHP_CELL: &str = "sg13g2_dfrbp_1";
const ASAP7_CELL: &str = "DFFHQNx1_ASAP7_75t_R";

/// Cases that miss and stay in (doc/tests.rst); none since level 5 keeps vntol at 1e-13 V.
const LISTED_MISSES: [(Netlist, u32); 0] = [];

/// Both normal points of a flip-flop or latch at nominal at one accuracy level on one netlist:
/// their clock-to-Q (a latch's D-to-Q with the gate held open), or why the run failed.
fn normal_points_of(kit: Kit, name: &str, netlist: Netlist, level: u32) -> Result<(f64, f64), String> {
    normal_points_in(&project_root().unwrap(), kit, name, netlist, level)
}

/// As `normal_points_of`, with the project at `root`: a scratch copy where the deck writer
/// writes a netlist.
fn normal_points_in(root: &std::path::Path, kit: Kit, name: &str, netlist: Netlist, level: u32) -> Result<(f64, f64), String> {
    let root = root.to_path_buf();
    let config = Config::load(&root).unwrap();
    let cell = config.cells.iter().find(|c| c.name == name).unwrap();
    let corner = config.corner(kit, "nominal").unwrap();
    let ctx = CornerContext::load(&config, corner, Some(netlist)).unwrap();
    // a latch's setup times enter its normal completions only, not its points: round values
    let bench = match cell.kind {
        CellKind::Latch => search::Bench::latch(&root, &ctx, cell, [150e-12, 130e-12]).unwrap(),
        _ => search::Bench::of(&root, &ctx, cell).unwrap(),
    };
    let program = search::normal_program(&root, &bench, level).unwrap();
    let prepared = search::prepare(&root, &ctx, cell, &bench, &hungflop::points::Edge::BOTH, &program).unwrap();
    let work = tempfile::tempdir().unwrap();
    let run = ngspice::run(work.path(), &prepared.deck, &[], &search::KNOWN)
        .map_err(|e| format!("{e:#}"))?;
    let session = search::parse_session(&run.records, &bench).map_err(|e| format!("{e:#}"))?;
    match (session.normal_high, session.normal_low) {
        (Some(high), Some(low)) if high.clock_to_q > 0.0 && low.clock_to_q > 0.0 => Ok((high.clock_to_q, low.clock_to_q)),
        _ => Err("a normal point has no completion".into()),
    }
}

fn normal_points(netlist: Netlist, level: u32) -> Result<(f64, f64), String> {
    normal_points_of(Kit::Sky130, CELL, netlist, level)
}

#[test]
fn normal_points_converge_at_every_level_on_both_netlists() {
    let cases: Vec<(Netlist, u32)> =
        [Netlist::Extracted, Netlist::Plain].into_iter().flat_map(|n| (0..=search::LEVEL_CHECK).map(move |l| (n, l))).collect();
    let outcomes: Vec<_> = cases.par_iter().map(|&(n, l)| ((n, l), normal_points(n, l))).collect();
    let mut failed = Vec::new();
    for ((netlist, level), outcome) in &outcomes {
        let listed = LISTED_MISSES.contains(&(*netlist, *level));
        match outcome {
            Ok((rise, fall)) => println!(
                "{netlist} level {level}: clock-to-Q {:.3} ps (data rising), {:.3} ps (falling){}",
                rise * 1e12,
                fall * 1e12,
                if listed { "; listed as a miss, now met" } else { "" }
            ),
            Err(why) if listed => println!(
                "{netlist} level {level}: listed miss: {}",
                why.lines().find(|l| l.contains("too small")).unwrap_or_else(|| why.lines().next().unwrap_or("")).trim()
            ),
            Err(why) => failed.push(format!("{netlist} level {level}: {why}")),
        }
    }
    assert!(failed.is_empty(), "normal points failed:\n{}", failed.join("\n"));
}

#[test]
fn a_level_past_the_tightest_is_refused() {
    let root = project_root().unwrap();
    let config = Config::load(&root).unwrap();
    let cell = config.cells.iter().find(|c| c.name == CELL).unwrap();
    let corner = config.corner(Kit::Sky130, "nominal").unwrap();
    let ctx = CornerContext::load(&config, corner, None).unwrap();
    let bench = search::Bench::of(&root, &ctx, cell).unwrap();
    assert!(search::normal_program(&root, &bench, search::LEVEL_CHECK + 1).is_err());
}

#[test]
fn normal_points_of_the_ihp_flop_converge_at_every_level() {
    let outcomes: Vec<_> = (0..=search::LEVEL_CHECK)
        .into_par_iter()
        .map(|l| (l, normal_points_of(Kit::IhpSg13g2, IHP_CELL, Netlist::Plain, l)))
        .collect();
    let mut failed = Vec::new();
    for (level, outcome) in &outcomes {
        match outcome {
            Ok((rise, fall)) => println!("{IHP_CELL} level {level}: clock-to-Q {:.3} ps (data rising), {:.3} ps (falling)", rise * 1e12, fall * 1e12),
            Err(why) => failed.push(format!("level {level}: {why}")),
        }
    }
    assert!(failed.is_empty(), "normal points of {IHP_CELL} failed:\n{}", failed.join("\n"));
}

#[test]
fn open_gate_points_of_both_latches_converge_at_every_level() {
    let cells = [(Kit::Sky130, "sky130_fd_sc_hd__dlxtp_1", Netlist::Extracted), (Kit::Sky130, "sky130_fd_sc_hd__dlxtp_1", Netlist::Plain), (Kit::IhpSg13g2, "sg13g2_dlhq_1", Netlist::Plain)];
    let cases: Vec<_> = cells.iter().flat_map(|&c| (0..=search::LEVEL_CHECK).map(move |l| (c, l))).collect();
    let outcomes: Vec<_> = cases.par_iter().map(|&((kit, name, netlist), l)| ((name, netlist, l), normal_points_of(kit, name, netlist, l))).collect();
    let mut failed = Vec::new();
    for ((name, netlist, level), outcome) in &outcomes {
        match outcome {
            Ok((rise, fall)) => println!("{name} {netlist} level {level}: D-to-Q {:.3} ps (data rising), {:.3} ps (falling)", rise * 1e12, fall * 1e12),
            Err(why) => failed.push(format!("{name} {netlist} level {level}: {why}")),
        }
    }
    assert!(failed.is_empty(), "open-gate points failed:\n{}", failed.join("\n"));
}

#[test]
fn normal_points_of_the_asap7_flop_converge_at_every_level() {
    // the deck writer writes the kit's rewritten netlist under build/: into a copy of the project
    let scratch = scratch::Scratch::inputs();
    let outcomes: Vec<_> = (0..=search::LEVEL_CHECK)
        .into_par_iter()
        .map(|l| (l, normal_points_in(&scratch.root, Kit::Asap7, ASAP7_CELL, Netlist::Plain, l)))
        .collect();
    let mut failed = Vec::new();
    for (level, outcome) in &outcomes {
        match outcome {
            Ok((rise, fall)) => println!("{ASAP7_CELL} level {level}: clock-to-QN {:.3} ps (data rising), {:.3} ps (falling)", rise * 1e12, fall * 1e12),
            Err(why) => failed.push(format!("level {level}: {why}")),
        }
    }
    assert!(failed.is_empty(), "normal points of {ASAP7_CELL} failed:\n{}", failed.join("\n"));
}
