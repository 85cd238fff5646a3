mod scratch;

use hungflop::config::{Cell, Config};
use hungflop::corner::CornerContext;
use hungflop::kit::Kit;
use hungflop::liberty::read;
use hungflop::path;
use hungflop::mtbf;
use hungflop::sta::{self, latch, Setting};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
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
    for kept in [sta::MAP_LOG, sta::TIMING_LOG, sta::SYNC2.mapped] {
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
    assert!(error.contains(&format!("{}: the library holds no cell {FLOP}", renamed.display())), "{error}");
    // the mapping script refuses it on its own
    let netlist = dir.path().join("nokit.v");
    let out = Command::new("yosys")
        .args(["-q", "-c"])
        .arg(root.join(sta::MAP_SCRIPT))
        .env("LIBERTY", &renamed)
        .env("CELL", FLOP)
        .env("INVERTER", INVERTER)
        .env("DESIGN", root.join(sta::SYNC2.file))
        .env("TOP", sta::SYNC2.top)
        .env("NETLIST", &netlist)
        .current_dir(dir.path())
        .output()
        .unwrap();
    let said = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    assert!(!out.status.success() && said.contains(&format!("holds no cell {FLOP}")) && !netlist.exists(), "{said}");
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

// The synchronizer of a flip-flop with a clear, on a library written by hand with round numbers
// (tests/cases/liberty/reset_flop.lib): what Yosys maps and what OpenSTA reports.

const RESET_FLOP: &str = "sg13g2_dfrbp_1";
const IHP_INVERTER: &str = "sg13g2_inv_1";

fn hand_library() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/reset_flop.lib")
}

fn ihp_nominal(root: &Path) -> CornerContext {
    let config = Config::load(root).unwrap();
    let corner = config.corner(Kit::IhpSg13g2, "nominal").unwrap().clone();
    CornerContext::load(&config, &corner, None).unwrap()
}

/// Map and time the hand-written library, edited, in a copy of the project's inputs; times in
/// ns and loads in pF, the library's units.
fn time_hand(project: &Scratch, edit: impl Fn(&str) -> String, period: f64, clock_slew: f64, load: f64) -> anyhow::Result<sta::Run> {
    let root = &project.root;
    let ctx = ihp_nominal(root);
    let library = root.join("hand.lib");
    fs::write(&library, edit(&fs::read_to_string(hand_library()).unwrap())).unwrap();
    let setting = Setting { period: period * 1e-9, clock_slew: clock_slew * 1e-9, load: load * 1e-12 };
    sta::run(root, &ctx, RESET_FLOP, IHP_INVERTER, &library, &setting, "hand")
}

#[test]
fn the_hand_library_header_is_the_kits_as_the_reader_takes_it() {
    let project = Scratch::inputs();
    let kit = read::header(&ihp_nominal(&project.root).liberty).unwrap();
    let hand = read::header(&hand_library()).unwrap();
    for name in read::KEPT {
        let (ours, theirs) = (read::attribute(&hand, name), read::attribute(&kit, name));
        let same = match (ours.map(str::parse::<f64>), theirs.map(str::parse::<f64>)) {
            (Some(Ok(a)), Some(Ok(b))) => a == b,
            _ => ours == theirs,
        };
        assert!(same, "{name}: {ours:?} by hand, {theirs:?} in the kit");
    }
    assert_eq!(hand.capacitive_load_unit, kit.capacitive_load_unit);
    assert_eq!(hand.voltage_maps, kit.voltage_maps);
}

#[test]
fn the_reset_flop_maps_onto_two_flops_with_the_reset_on_both_clears() {
    let project = Scratch::inputs();
    let run = time_hand(&project, str::to_string, 1.0, 0.1, 0.0).unwrap();
    assert_eq!(run.design, sta::SYNC2_RESET);
    assert_eq!(run.netlist.file_name().unwrap(), "sync2_reset.mapped.v");
    let mapped = sta::read_mapped(&run.netlist).unwrap();
    println!("{}", fs::read_to_string(&run.netlist).unwrap());
    assert_eq!(mapped.top, "sync2_reset");
    assert_eq!(mapped.inputs, ["clock", "reset_n", "async_in"]);
    // dfflibmap takes Q, places no inverter and leaves Q_N on a wire of its own
    let names: Vec<&str> = mapped.instances.iter().map(|i| i.name.as_str()).collect();
    assert_eq!(names.len(), 2, "{names:?}");
    let stage = |name: &str| mapped.instances.iter().find(|i| i.name == name).unwrap_or_else(|| panic!("no {name} in {names:?}"));
    let (first, second) = (stage("first_reg"), stage("second_reg"));
    for (instance, data, output) in [(first, "async_in", "first"), (second, "first", "second")] {
        assert_eq!(instance.cell, RESET_FLOP);
        assert_eq!(instance.net("CLK"), Some("clock"));
        assert_eq!(instance.net("D"), Some(data));
        assert_eq!(instance.net("Q"), Some(output));
        assert_eq!(instance.net("RESET_B"), Some("reset_n"), "{instance:?}");
        let inverted = instance.net("Q_N").unwrap();
        assert_eq!(mapped.on(inverted).len(), 1, "{inverted} of {} reaches another instance", instance.name);
        assert!(!mapped.assigns.iter().any(|(l, r)| l == inverted || r == inverted));
    }
    assert_ne!(first.net("Q_N"), second.net("Q_N"));
    assert_eq!(mapped.on("first").len(), 2);
    assert_eq!(mapped.on("reset_n").len(), 2);
}

/// OpenSTA's t against period − t_co − t_su from the hand library's tables.
fn slack_by_hand(edit: impl Fn(&str) -> String, period: f64, slew: f64, load: f64, t_co: (f64, f64), t_su: (f64, f64)) -> sta::Timed {
    let project = Scratch::inputs();
    let timed = time_hand(&project, edit, period, slew, load).unwrap().timed;
    for line in &timed.lines {
        println!("  {line}");
    }
    let (rise, fall) = (period - t_co.0 - t_su.0, period - t_co.1 - t_su.1);
    let by_hand = rise.min(fall) * 1e-9;
    assert!((timed.slack - by_hand).abs() < 1e-15, "period {period} slew {slew} load {load}: OpenSTA {:e}, by hand {by_hand:e}", timed.slack);
    assert!((timed.arrival_rise.unwrap() - t_co.0 * 1e-9).abs() < 1e-15, "{timed:?}");
    assert!((timed.arrival_fall.unwrap() - t_co.1 * 1e-9).abs() < 1e-15, "{timed:?}");
    let edge = if rise < fall { "^" } else { "v" };
    assert!(timed.lines.iter().any(|l| l.ends_with(&format!("{edge} second_reg/D ({RESET_FLOP})"))), "{:?}", timed.lines);
    assert!(timed.lines[0].starts_with("Startpoint: first_reg"), "{:?}", timed.lines);
    timed
}

#[test]
fn the_reset_flops_slack_is_the_period_less_clock_to_q_and_setup_by_hand() {
    // at the first index of each table: clock-to-Q 0.3 rising and 0.4 falling, setup 0.1 and
    // 0.2, so the falling edge is the worst
    slack_by_hand(str::to_string, 1.0, 0.1, 0.0, (0.3, 0.4), (0.1, 0.2));
    slack_by_hand(str::to_string, 2.5, 0.1, 0.0, (0.3, 0.4), (0.1, 0.2));
    // clock slew 0.3, midway between the index values 0.1 and 0.5: clock-to-Q (0.3 + 0.32)/2 and
    // (0.4 + 0.42)/2, setup (0.1 + 0.08)/2 and (0.2 + 0.18)/2 at the output's transition 0.1
    slack_by_hand(str::to_string, 1.0, 0.3, 0.0, (0.31, 0.41), (0.09, 0.19));
    // 0.008 pF added to the data pin's 0.002: the second load index, clock-to-Q 0.34 and 0.44;
    // the output's transition 0.2 lies a quarter of the way from 0.1 to 0.5, so setup is
    // 0.1 + (0.14 − 0.1)/4 and 0.2 + (0.24 − 0.2)/4
    slack_by_hand(str::to_string, 1.0, 0.1, 0.008, (0.34, 0.44), (0.11, 0.21));
}

#[test]
fn the_worst_edge_is_picked_when_the_rising_edge_is_the_worse() {
    // the rising and falling numbers of clock-to-Q and of setup exchanged: the rising edge is
    // now the worst, and t the same
    let exchanged = |text: &str| {
        let mut text = text.to_string();
        for (a, b) in [("\"0.3, 0.34\"", "\"0.4, 0.44\""), ("\"0.32, 0.36\"", "\"0.42, 0.46\""), ("\"0.1, 0.08\"", "\"0.2, 0.18\""), ("\"0.14, 0.12\"", "\"0.24, 0.22\"")] {
            assert_eq!((text.matches(a).count(), text.matches(b).count()), (1, 1), "{a} {b}");
            text = text.replace(a, "\u{0}").replace(b, a).replace('\u{0}', b);
        }
        text
    };
    slack_by_hand(exchanged, 1.0, 0.1, 0.0, (0.4, 0.3), (0.2, 0.1));
}

#[test]
fn a_warning_of_opensta_fails_the_timing() {
    let project = Scratch::inputs();
    // a timing type OpenSTA does not know: it warns and drops the setup arc
    let misspelled = |text: &str| text.replacen("timing_type : setup_rising;", "timing_type : nokit_rising;", 1);
    let error = time_hand(&project, misspelled, 1.0, 0.1, 0.0).unwrap_err().to_string();
    assert!(error.contains("OpenSTA warned") && error.contains("unknown timing_type nokit_rising") && error.contains(sta::TIMING_LOG), "{error}");
}

#[test]
fn an_input_besides_the_clock_the_data_and_the_reset_is_refused() {
    let project = Scratch::inputs();
    let design = project.read(sta::SYNC2_RESET.file);
    project.write(sta::SYNC2_RESET.file, &design.replacen("  input  async_in,", "  input  async_in,\n  input  spare,", 1));
    let error = time_hand(&project, str::to_string, 1.0, 0.1, 0.0).unwrap_err().to_string();
    assert!(error.contains("input spare is neither the clock, the asynchronous input nor the reset"), "{error}");
    // the design's reset renamed: no input is the reset the timing holds
    project.write(sta::SYNC2_RESET.file, &design.replace("reset_n", "clear_n"));
    let error = time_hand(&project, str::to_string, 1.0, 0.1, 0.0).unwrap_err().to_string();
    assert!(error.contains("input clear_n is neither"), "{error}");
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
