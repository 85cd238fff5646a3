use hungflop::config::{project_root, Config};
use hungflop::corner::CornerContext;
use hungflop::kit::Kit;
use hungflop::liberty::{read, write};
use hungflop::prove;
use hungflop::run::{self, Board, Measured, Unseen, UNSEEN_PER_EDGE};
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

const FLOP: &str = "sky130_fd_sc_hd__dfxtp_1";

/// The flop's session at nominal, from the cache that `hungflop run --sample ci` fills.
fn measured() -> &'static Measured {
    static MEASURED: OnceLock<Measured> = OnceLock::new();
    MEASURED.get_or_init(|| {
        let root = project_root().unwrap();
        let config = Config::load(&root).unwrap();
        let corner = config.corner(Kit::Sky130, "nominal").unwrap().clone();
        let cell = config.cells.iter().find(|c| c.name == FLOP).unwrap().clone();
        let ctx = CornerContext::load(&config, &corner, None).unwrap();
        let board = Board::hidden();
        let (session, records, bench) = run::search_both(&root, &ctx, &cell, &board, true)
            .expect("the flop's search is cached; run `hungflop run --sample ci` first");
        run::measure(&root, &ctx, &cell, session, &records, &bench, &board, true).unwrap()
    })
}

/// The written library of the nominal corner, read only.
fn written() -> PathBuf {
    let library = project_root().unwrap().join("build/lib/sky130/nominal.lib");
    assert!(library.exists(), "{} is missing; run `hungflop run --sample ci` first", library.display());
    library
}

/// A scratch copy of the written library with one of the flop's metastability attributes
/// multiplied by `factor`.
fn scaled(scratch: &Path, attribute: &str, factor: f64) -> PathBuf {
    let text = fs::read_to_string(written()).unwrap();
    let start = text.find(&format!("cell (\"{FLOP}\")")).expect("the flop's cell group");
    let at = start + text[start..].find(&format!("{attribute} : ")).expect("the attribute") + attribute.len() + 3;
    let end = at + text[at..].find(';').unwrap();
    let value: f64 = text[at..end].parse().unwrap();
    let copy = format!(
        "/* Deliberate test fault: {attribute} of {FLOP} multiplied by {factor}. */\n{}{}{}",
        &text[..at],
        value * factor,
        &text[end..]
    );
    let path = scratch.join(format!("{attribute}-{factor}.lib"));
    fs::write(&path, copy).unwrap();
    path
}

fn report(label: &str, rows: &[Unseen]) {
    println!("{label}:\n{}", prove::unseen_table(rows));
}

#[test]
fn the_written_library_passes_the_unseen_offsets() {
    let m = measured();
    let (_, rows) = prove::unseen_written(&written(), FLOP, m).unwrap();
    report("as written", &rows);
    assert_eq!(rows.len(), 2 * UNSEEN_PER_EDGE);
    assert!(rows.iter().all(Unseen::passes));
    // the run judged the same offsets from its fit; the written digits move nothing the table shows
    for (a, b) in rows.iter().zip(&m.unseen) {
        assert!((a.predicted - b.predicted).abs() < 1e-17, "{a:?} against {b:?}");
    }
}

#[test]
fn a_doubled_window_fails_the_unseen_offsets() {
    let scratch = tempfile::tempdir().unwrap();
    let m = measured();
    let (written, rows) = prove::unseen_written(&scaled(scratch.path(), "metastability_window", 2.0), FLOP, m).unwrap();
    report("window doubled", &rows);
    assert!((written.window / m.counting.window - 2.0).abs() < 1e-9);
    assert!(!rows.iter().all(Unseen::passes));
    for (a, b) in rows.iter().zip(&m.unseen) {
        assert!((a.predicted - b.predicted - m.counting.tau * 2f64.ln()).abs() < 1e-15, "{a:?} against {b:?}");
    }
}

#[test]
fn tau_scaled_by_a_thousand_fails_the_unseen_offsets() {
    let scratch = tempfile::tempdir().unwrap();
    let m = measured();
    let (_, rows) = prove::unseen_written(&scaled(scratch.path(), "metastability_tau", 1000.0), FLOP, m).unwrap();
    report("tau times 1000", &rows);
    assert!(rows.iter().all(|u| !u.passes()));
}

#[test]
fn a_library_without_the_cell_or_its_values_fails_naming_the_file() {
    let scratch = tempfile::tempdir().unwrap();
    let m = measured();
    let text = fs::read_to_string(written()).unwrap();
    let cases = [
        ("absent.lib", None),
        ("no-window.lib", Some(text.replace("metastability_window :", "nokit_window :"))),
        ("garbled-tau.lib", Some(text.replacen("metastability_tau : ", "metastability_tau : x", 1))),
        ("no-cell.lib", Some(text.replace(FLOP, "sky130_fd_sc_hd__nocell_1"))),
        ("no-time-unit.lib", Some(text.replace("time_unit :", "nokit_unit :"))),
    ];
    for (name, body) in cases {
        let path = scratch.path().join(name);
        if let Some(body) = body {
            fs::write(&path, format!("/* Deliberate test fault: {name}. */\n{body}")).unwrap();
        }
        let error = format!("{:#}", prove::unseen_written(&path, FLOP, m).unwrap_err());
        assert!(error.contains(&path.display().to_string()), "{name}: {error}");
    }
}

#[test]
fn the_written_tau_and_window_are_method_one_record_to_the_digits_written() {
    let library = written();
    let m = measured();
    let unit = read::time_unit_seconds(&read::header(&library).unwrap()).unwrap();
    let found = read::metastability(&library, FLOP).unwrap();
    println!("written tau {:e} s, T_w {:e} s; method one {:e} s, {:e} s", found.tau, found.window, m.counting.tau, m.counting.window);
    assert_eq!(found.tau, write::as_written(m.counting.tau / unit) * unit);
    assert_eq!(found.window, write::as_written(m.counting.window / unit) * unit);
}
