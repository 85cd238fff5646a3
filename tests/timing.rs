mod scratch;

use hungflop::config::{Cell, Config};
use hungflop::corner::CornerContext;
use hungflop::kit::Kit;
use hungflop::path;
use hungflop::mtbf;
use hungflop::sta::{self, latch, Setting};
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

const LATCH: &str = "case_dlhq_1";
const LATCH_INVERTER: &str = "case_inv_1";

/// The made-up latch library of the cases, its round numbers written by hand.
fn latch_library() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/latch.lib")
}

fn latch_report() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sta/latch_good.txt")
}

/// Half the period of 2 ns, and the case library's first index of clock slew.
const LATCH_SETTING: Setting = Setting { period: 2e-9, clock_slew: 0.1e-9, load: 0.0 };

#[test]
fn the_latch_synchronizer_maps_and_times_to_the_committed_report() {
    let project = Scratch::inputs();
    let root = &project.root;
    let folder = root.join("build/sta/case/latch");
    let run = latch::run(root, &folder, LATCH, LATCH_INVERTER, &latch_library(), &LATCH_SETTING).unwrap();
    println!("Yosys {:.2} s, OpenSTA {:.2} s, in {}", run.map_seconds, run.timing_seconds, run.folder.display());
    let mapped = sta::read_mapped(&run.netlist).unwrap();
    let names: Vec<(&str, &str)> = mapped.instances.iter().map(|i| (i.cell.as_str(), i.name.as_str())).collect();
    assert!(names.contains(&(LATCH, "first_reg")) && names.contains(&(LATCH, "second_reg")), "{names:?}");
    let written = fs::read_to_string(&run.timed.report).unwrap();
    let committed = fs::read_to_string(latch_report()).unwrap();
    assert_eq!(written, committed, "OpenSTA's report in {} differs from {}", run.timed.report.display(), latch_report().display());
    for kept in [sta::MAP_LOG, sta::TIMING_LOG, latch::MAPPED] {
        assert!(folder.join(kept).exists(), "{} is missing", folder.join(kept).display());
    }
}

#[test]
fn the_latch_mapping_refuses_a_library_without_the_inverter() {
    let project = Scratch::inputs();
    let root = &project.root;
    let error = latch::run(root, &root.join("nokit"), LATCH, "nokit_inv_1", &latch_library(), &LATCH_SETTING).unwrap_err().to_string();
    assert!(error.contains("holds no nokit_inv_1") && error.contains(sta::MAP_LOG), "{error}");
}

#[test]
fn the_latch_resolution_time_by_hand() {
    let timed = latch::parse_report(&fs::read_to_string(latch_report()).unwrap(), &latch_report(), 1e-9).unwrap();
    let ns = |term: &latch::Term| term.value * 1e9;
    let close = |a: f64, b: f64| (a - b).abs() < 1e-12;
    // period/2 + t_inv − t_su,2 − (t_DQ − t_su,1), each from its line of the committed report
    // rise: 1.000000 + (0.040000 − 0.010000) − 0.050750 − (0.210000 + 0.000000 − 0.050000) = 0.819250 ns
    // fall: 1.000000 + (0.040000 − 0.010000) − 0.070750 − (0.260000 + 0.000000 − 0.070000) = 0.769250 ns
    for (edge, setup_second, data_to_q, setup_first, t) in
        [(&timed.edges()[0], 0.05075, 0.21, 0.05, 0.81925), (&timed.edges()[1], 0.07075, 0.26, 0.07, 0.76925)]
    {
        assert!(close(ns(&edge.half_period), 1.0), "{edge:?}");
        assert!(close(ns(&edge.inverter), 0.03), "{edge:?}");
        assert!(close(ns(&edge.setup_second), setup_second), "{edge:?}");
        assert!(close(ns(&edge.data_to_q), data_to_q), "{edge:?}");
        assert!(close(ns(&edge.setup_first), setup_first), "{edge:?}");
        assert!(close(edge.t() * 1e9, t), "{edge:?}");
        // max time borrow less actual time borrow: 0.939250 − 0.120000 and 0.919250 − 0.150000
        assert!(close(ns(&edge.margin), t), "{edge:?}");
    }
    assert_eq!(timed.worst().edge, hungflop::points::Edge::Fall);
    assert!(close(timed.t() * 1e9, 0.76925));

    // tau 20 ps and T_w 10 ps from the case library, f_c 500 MHz, f_d 1e8:
    // ln MTBF = 769.25/20 − ln(10e-12 · 5e8 · 1e8) = 38.4625 − ln 5e5 = 38.4625 − 13.1223634 = 25.3401366
    let written = hungflop::liberty::read::metastability(&latch_library(), LATCH).unwrap();
    let report = mtbf::Report {
        stages: mtbf::Stages::Latches,
        cell: LATCH.into(),
        kit: "nokit".into(),
        corner: "nominal".into(),
        netlist: "plain".into(),
        tau_one: written.tau,
        window_one: written.window,
        tau_two: written.tau,
        window_two: written.window,
        t: timed.t(),
        t_lines: timed.lines(),
        clock_hz: 5e8,
        data_rate: 1e8,
        synchronizers: 1,
        required: mtbf::YEAR,
    };
    let text = report.text().unwrap();
    println!("{text}");
    for part in [
        "769.250 ps = period/2 + t_inv - t_su,2 - (t_DQ - t_su,1), from OpenSTA:",
        "data fall at both latches, sets t:",
        "period/2    1000.000 ps   clock' nominal pulse width              1.000000",
        "+ t_inv       30.000 ps   0.040000    1.040000   clock network delay (propagated)",
        "clock latency difference               -0.010000",
        "- t_su,2      70.750 ps   library setup time                     -0.070750",
        "- t_DQ       260.000 ps   0.260000    1.190000 v first_reg/Q (case_dlhq_1)",
        "0.000000    1.190000 v second_reg/D (case_dlhq_1)",
        "+ t_su,1      70.000 ps   library setup time                     -0.070000",
        "= t          769.250 ps",
        "margin       769.250 ps   max time borrow                         0.919250",
        "data rise at both latches, for comparison:",
        "= t          819.250 ps",
        "25.3401",
        "The first latch holds the state in its own loop",
    ] {
        assert!(text.contains(part), "missing {part:?} in\n{text}");
    }
    assert!(!text.contains("slave"), "{text}");
}

#[test]
fn the_latch_clock_slew_is_the_middle_index_of_its_enable_table() {
    let root = hungflop::config::project_root().unwrap();
    let config = Config::load(&root).unwrap();
    let corner = config.corner(Kit::IhpSg13g2, "nominal").unwrap().clone();
    let ctx = CornerContext::load(&config, &corner, None).unwrap();
    let table = ctx
        .kit_tables
        .table("sg13g2_dlhq_1", "Q", latch::ENABLE, hungflop::liberty::model::TimingType::RisingEdge, "cell_rise")
        .unwrap();
    assert_eq!(table.index_1.len(), 7, "{:?}", table.index_1);
    assert_eq!(latch::clock_slew(&ctx, "sg13g2_dlhq_1").unwrap(), table.index_1[3]);
    // a flip-flop has no enable pin
    let error = format!("{:#}", latch::clock_slew(&ctx, "sg13g2_dfrbp_1").unwrap_err());
    assert!(error.contains("GATE"), "{error}");
}
