mod scratch;

use hungflop::config::{Cell, Config};
use hungflop::corner::CornerContext;
use hungflop::kit::Kit;
use hungflop::path;
use hungflop::sta::{self, Setting};
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::time::Instant;

use scratch::Scratch;

const FLOP: &str = "sky130_fd_sc_hd__dfxtp_1";
const INVERTER: &str = "sky130_fd_sc_hd__inv_1";

/// The written library of the nominal corner in a copy of the project: the user's last
/// `hungflop run --sample ci` built it.
fn written(root: &Path) -> PathBuf {
    root.join(scratch::LIBRARY)
}

fn nominal(root: &Path) -> (Config, CornerContext) {
    let config = Config::load(root).unwrap();
    let corner = config.corner(Kit::Sky130, "nominal").unwrap().clone();
    let ctx = CornerContext::load(&config, &corner, None).unwrap();
    (config, ctx)
}

fn cell(config: &Config, name: &str) -> Cell {
    config.cells.iter().find(|c| c.name == name).unwrap().clone()
}

#[test]
fn the_synchronizer_is_timed_at_one_gigahertz() {
    let project = Scratch::of_run();
    let root = &project.root;
    let (_, ctx) = nominal(root);
    let started = Instant::now();
    let timed = sta::synchronizer(root, &ctx, FLOP, INVERTER, &written(root), 1e-9).unwrap();
    let seconds = started.elapsed().as_secs_f64();
    println!("t = {:.3} ps at 1 GHz, Yosys and OpenSTA in {:.2} s, from {}:", timed.slack * 1e12, seconds, timed.report.display());
    for line in &timed.lines {
        println!("  {line}");
    }
    let (rise, fall) = (timed.arrival_rise.unwrap(), timed.arrival_fall.unwrap());
    println!("arrival at the second stage's data pin: rise {:.3} ps, fall {:.3} ps", rise * 1e12, fall * 1e12);
    // t = period − t_co − t_su: positive, and short of the period by more than the later arrival
    assert!(timed.slack > 0.0 && timed.slack < 1e-9 - rise.max(fall), "{timed:?}");
    assert!(timed.lines[0].starts_with("Startpoint: first_reg"), "{:?}", timed.lines);
    assert!(timed.lines.iter().any(|l| l.ends_with("second_reg/D (sky130_fd_sc_hd__dfxtp_1)")), "{:?}", timed.lines);
    assert!(timed.lines.iter().any(|l| l.ends_with("library setup time")), "{:?}", timed.lines);
    let folder = timed.report.parent().unwrap();
    for kept in [sta::MAP_LOG, sta::TIMING_LOG, sta::MAPPED] {
        assert!(folder.join(kept).exists(), "{} is missing", folder.join(kept).display());
    }
}

#[test]
fn the_mapping_refuses_a_library_without_the_cell() {
    let project = Scratch::of_run();
    let root = &project.root;
    let (_, ctx) = nominal(root);
    let setting = Setting { period: 1e-9, clock_slew: ctx.clock_slew(FLOP).unwrap(), load: 0.0 };
    let error = sta::run(root, &ctx, "nokit_dfxtp_1", INVERTER, &written(root), &setting, "nokit").unwrap_err().to_string();
    assert!(error.contains("holds no cell nokit_dfxtp_1"), "{error}");
    // the cell under test renamed in a copy of the library
    let dir = tempfile::tempdir().unwrap();
    let renamed = dir.path().join("nokit.lib");
    let text = fs::read_to_string(written(root)).unwrap();
    fs::write(&renamed, text.replace(&format!("cell (\"{FLOP}\")"), "cell (\"nokit_dfxtp_1\")")).unwrap();
    let error = sta::run(root, &ctx, FLOP, INVERTER, &renamed, &setting, "nokit").unwrap_err().to_string();
    assert!(error.contains(&format!("holds no cell {FLOP}")) && error.contains(sta::MAP_LOG), "{error}");
}

/// The written library with cell_rise and cell_fall swapped in one cell, by their group names.
fn swapped(text: &str, cell: &str) -> String {
    let start = text.find(&format!("cell (\"{cell}\")")).unwrap();
    let end = text[start + 1..].find("\n  cell (").map(|e| start + 1 + e).unwrap_or(text.len());
    let body = text[start..end].replace("cell_rise (", "\u{0}").replace("cell_fall (", "cell_rise (").replace('\u{0}', "cell_fall (");
    assert_ne!(body, text[start..end]);
    format!("{}{}{}", &text[..start], body, &text[end..])
}

/// The proofs below simulate; one at a time keeps them to two ngspice runs side by side.
static SIMULATION: Mutex<()> = Mutex::new(());

/// The timed-path proof of the written library, edited, in a copy of the project.
fn prove(edit: impl Fn(&str) -> String, name: &str) -> path::PathProof {
    let _one = SIMULATION.lock().unwrap_or_else(|e| e.into_inner());
    let project = Scratch::of_run();
    let root = &project.root;
    let (config, ctx) = nominal(root);
    let dir = tempfile::tempdir().unwrap();
    let library = dir.path().join(name);
    fs::write(&library, edit(&fs::read_to_string(written(root)).unwrap())).unwrap();
    let proof = path::prove(root, &ctx, &cell(&config, FLOP), &cell(&config, INVERTER), &library).unwrap();
    println!("{}", proof.table());
    for p in &proof.points {
        println!(
            "  {}: Yosys {:.2} s, OpenSTA {:.2} s, ngspice {:.2} s{}; capacitor added {:.4} fF",
            p.point.name(),
            p.map_seconds,
            p.timing_seconds,
            p.ngspice_seconds,
            if p.cached { " (cached records)" } else { "" },
            p.added_load * 1e15
        );
    }
    proof
}

#[test]
fn a_swapped_rise_and_fall_fails_the_timed_path() {
    let proof = prove(|text| swapped(text, FLOP), "swapped.lib");
    assert!(!proof.passes());
    let grid: Vec<&path::Row> = proof.rows.iter().filter(|r| r.point == path::Point::Grid).collect();
    assert_eq!(grid.len(), 2);
    for row in grid {
        assert!(!row.passes && row.error.abs() > 3e-12, "{row:?}");
    }
}

#[test]
fn the_written_library_passes_the_timed_path() {
    let proof = prove(str::to_string, "written.lib");
    assert!(proof.passes(), "the written library misses:\n{}", proof.table());
}
