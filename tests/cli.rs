use hungflop::config::project_root;
use std::process::Command;

fn hungflop(args: &[&str]) -> (bool, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_hungflop"))
        .current_dir(project_root().unwrap())
        .args(args)
        .output()
        .expect("hungflop runs");
    (out.status.success(), format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr)))
}

#[test]
fn deck_names_the_benches_built_for_a_latch_and_an_inverter() {
    let (ok, text) = hungflop(&["deck", "--cell", "sky130_fd_sc_hd__dlxtp_1", "--corner", "nominal"]);
    assert!(!ok && text.contains("is a latch") && text.contains("not built"), "{text}");
    let (ok, text) = hungflop(&["deck", "--cell", "sky130_fd_sc_hd__inv_1", "--corner", "nominal"]);
    assert!(!ok && text.contains("is an inverter") && text.contains("no metastability bench"), "{text}");
    let (ok, text) = hungflop(&["deck", "--cell", "sky130_fd_sc_hd__dfxtp_1", "--corner", "nominal"]);
    assert!(ok && text.contains(".control"), "{text}");
}

#[test]
fn zero_jobs_are_refused_before_any_work() {
    let (ok, text) = hungflop(&["run", "--cell", "sky130_fd_sc_hd__inv_1", "--jobs", "0"]);
    assert!(!ok && text.contains("1 or more"), "{text}");
}

#[test]
fn an_unknown_kit_or_cell_is_named() {
    let (ok, text) = hungflop(&["run", "--kit", "nokit", "--cached"]);
    assert!(!ok && text.contains("nokit"), "{text}");
    let (ok, text) = hungflop(&["prove", "unseen", "--cell", "sky130_fd_sc_hd__nocell_1"]);
    assert!(!ok && text.contains("nocell"), "{text}");
}

// proofs' inputs

/// A scratch copy of the project's inputs, without build/.
fn scratch_project() -> tempfile::TempDir {
    let root = project_root().unwrap();
    let scratch = tempfile::tempdir().unwrap();
    for folder in ["config", "decks", "designs", "netlists", "signoff", "sta", "lib"] {
        let status = Command::new("cp").arg("-a").arg(root.join(folder)).arg(scratch.path()).status().unwrap();
        assert!(status.success(), "cannot copy {folder}");
    }
    scratch
}

fn hungflop_in(folder: &std::path::Path, args: &[&str]) -> (bool, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_hungflop")).current_dir(folder).args(args).output().expect("hungflop runs");
    (out.status.success(), format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr)))
}

/// Puts the committed CI library where a run writes it, optionally changed.
fn written_library(scratch: &std::path::Path, change: impl Fn(String) -> String) {
    let text = std::fs::read_to_string(scratch.join("lib/ci/sky130/nominal.lib")).unwrap();
    std::fs::create_dir_all(scratch.join("build/lib/sky130")).unwrap();
    std::fs::write(scratch.join("build/lib/sky130/nominal.lib"), change(text)).unwrap();
}

const FLOP_RUN: &str = "`hungflop run --cell sky130_fd_sc_hd__dfxtp_1 --corner nominal`";
const LIBRARY_MISSING: &str = "needs the written library build/lib/sky130/nominal.lib, which ";

#[test]
fn prove_without_results_names_each_proof_input_and_its_command() {
    let scratch = scratch_project();
    let (ok, text) = hungflop_in(scratch.path(), &["prove"]);
    assert!(!ok, "{text}");
    assert!(text.contains(&format!("prove unseen: FAIL: {LIBRARY_MISSING}{FLOP_RUN} writes\n")), "{text}");
    assert!(text.contains(&format!("prove mtbf: FAIL: {LIBRARY_MISSING}{FLOP_RUN} writes\n")), "{text}");
    assert!(
        text.contains(&format!(
            "prove path: FAIL: {LIBRARY_MISSING}{FLOP_RUN} and `hungflop run --cell sky130_fd_sc_hd__inv_1 --corner nominal` write\n"
        )),
        "{text}"
    );
    assert!(
        text.contains("prove setup: FAIL: needs sign-off's reference table build/signoff/ci-sky130/models/reference.nominal.csv, which `signoff run signoff/ci-sky130.toml` writes\n"),
        "{text}"
    );
    assert!(!scratch.path().join("build").exists(), "prove wrote into the scratch project's build/");
}

#[test]
fn prove_names_a_missing_cached_run_and_its_command() {
    let scratch = scratch_project();
    written_library(scratch.path(), |text| text);
    for proof in ["unseen", "mtbf"] {
        let (ok, text) = hungflop_in(scratch.path(), &["prove", proof]);
        assert!(!ok, "{text}");
        assert!(text.contains("needs the cached run of build/runs/sky130/nominal/sky130_fd_sc_hd__dfxtp_1/search-"), "{proof}: {text}");
        assert!(text.contains(&format!("which {FLOP_RUN} makes")), "{proof}: {text}");
    }
    let (ok, text) = hungflop_in(scratch.path(), &["prove", "unseen", "--netlist", "plain"]);
    assert!(!ok && text.contains(LIBRARY_MISSING.replace("sky130/", "sky130-plain/").as_str()), "{text}");
    assert!(text.contains("`hungflop run --cell sky130_fd_sc_hd__dfxtp_1 --corner nominal --netlist plain` writes"), "{text}");
}

#[test]
fn prove_path_names_a_cell_missing_from_the_library() {
    let scratch = scratch_project();
    written_library(scratch.path(), |text| {
        let text = text.replace("cell (\"sky130_fd_sc_hd__inv_1\")", "cell (\"sky130_fd_sc_hd__noinv_1\")");
        format!("/* Deliberate test fault: the inverter renamed. */\n{text}")
    });
    let (ok, text) = hungflop_in(scratch.path(), &["prove", "path"]);
    assert!(!ok, "{text}");
    assert!(
        text.contains("build/lib/sky130/nominal.lib holds no sky130_fd_sc_hd__inv_1; `hungflop run --cell sky130_fd_sc_hd__inv_1 --corner nominal` writes it there"),
        "{text}"
    );
    written_library(scratch.path(), |text| format!("/* Deliberate test fault: the file cut short. */\n{}", &text[..text.len() / 2]));
    let (ok, text) = hungflop_in(scratch.path(), &["prove", "path"]);
    assert!(!ok && text.contains("prove path: FAIL: build/lib/sky130/nominal.lib: "), "{text}");
}

#[test]
fn prove_setup_names_a_sign_off_configuration_not_written_yet() {
    let scratch = scratch_project();
    let (ok, text) = hungflop_in(scratch.path(), &["prove", "setup", "--kit", "sky130", "--corner", "nominal"]);
    assert!(!ok, "{text}");
    assert!(
        text.contains("reference table build/signoff/sky130/models/reference.nominal.csv, which `signoff run signoff/sky130.toml` would write; signoff/sky130.toml does not exist yet"),
        "{text}"
    );
}

// runs and their results

mod scratch;

use scratch::Scratch;

const LATCH: &str = "sky130_fd_sc_hd__dlxtp_1";

#[test]
fn a_listed_cell_no_bench_takes_is_left_out_and_the_others_run() {
    let project = Scratch::of_run();
    let cells: Vec<String> = project
        .read("config/cells.txt")
        .lines()
        .map(|l| if l.split_whitespace().nth(1) == Some(LATCH) { format!("{l} ci") } else { l.to_string() })
        .collect();
    project.write("config/cells.txt", &(cells.join("\n") + "\n"));
    // the run below writes the library anew
    project.remove("build/lib");
    let (ok, stdout, stderr) = project.hungflop(&["run", "--cached"]);
    assert!(!ok, "a run that leaves a chosen cell out exits 1:\n{stdout}\n{stderr}");
    let left_out = format!(
        "left out of this run: {LATCH} at sky130 nominal: no bench takes it yet: latch tables are not built yet; open item in signoff/pending: hungflop:cell:{LATCH}/nominal"
    );
    let wrote = "wrote build/lib/sky130/nominal.lib: sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__inv_1";
    let (Some(at_left_out), Some(at_wrote)) = (stdout.find(&left_out), stdout.find(wrote)) else {
        panic!("{stdout}\n{stderr}");
    };
    assert!(at_wrote < at_left_out, "the cell is named at the end:\n{stdout}");
    assert!(stdout.contains("sky130_fd_sc_hd__dfxtp_1 at sky130 nominal") && stdout.contains("one, counting"), "{stdout}");
    let library = project.read(scratch::LIBRARY);
    assert!(library.contains("cell (\"sky130_fd_sc_hd__dfxtp_1\")") && !library.contains(LATCH), "{library}");
}

#[test]
fn a_kit_not_wired_yet_is_refused_at_once_naming_what_is_and_its_open_rows() {
    let project = Scratch::inputs();
    let (ok, _, stderr) = project.hungflop(&["run", "--kit", "ihp-sg13g2", "--corner", "nominal", "--cached"]);
    assert!(!ok, "{stderr}");
    for wanted in [
        "ihp-sg13g2 nominal: the ihp-sg13g2 models are not wired into the benches yet",
        "open items in signoff/pending: hungflop:cell:sg13g2_dfrbp_1/nominal, hungflop:cell:sg13g2_dlhq_1/nominal, hungflop:cell:sg13g2_inv_1/nominal",
        "wired today: sky130 at ",
        "for sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__inv_1\n",
    ] {
        assert!(stderr.contains(wanted), "no {wanted:?} in:\n{stderr}");
    }
    assert!(!project.root.join("build").exists(), "the refused run wrote into build/");
    // a row the open list lacks is named as missing
    let text = project.read("signoff/pending");
    let without: String = text.lines().filter(|l| !l.starts_with("hungflop:cell:sg13g2_inv_1/nominal ")).map(|l| format!("{l}\n")).collect();
    assert_ne!(without, text);
    project.write("signoff/pending", &without);
    let (ok, _, stderr) = project.hungflop(&["run", "--kit", "ihp-sg13g2", "--corner", "nominal", "--cached"]);
    assert!(!ok && stderr.contains("not in signoff/pending yet: hungflop:cell:sg13g2_inv_1/nominal"), "{stderr}");
}

#[test]
fn every_sample_and_slow_corner_names_each_kit_and_corner_not_wired() {
    let project = Scratch::inputs();
    let (ok, _, stderr) = project.hungflop(&["run", "--sample", "all", "--cached"]);
    assert!(!ok, "{stderr}");
    for kit in ["ihp-sg13g2", "asap7"] {
        for corner in ["nominal", "cold-low-supply", "hot-slow"] {
            assert!(stderr.contains(&format!("\n  {kit} {corner}: the {kit} models are not wired")), "no {kit} {corner} in:\n{stderr}");
        }
    }
    assert!(stderr.contains("hungflop:cell:DFFHQNx1_ASAP7_75t_R/hot-slow"), "{stderr}");
    let (ok, _, stderr) = project.hungflop(&["run", "--corner", "hot-slow", "--cached"]);
    assert!(!ok && stderr.contains("\n  asap7 hot-slow: ") && stderr.contains("\n  ihp-sg13g2 hot-slow: "), "{stderr}");
    assert!(!stderr.contains("\n  sky130 ") && !stderr.contains("nominal:"), "{stderr}");
    assert!(!project.root.join("build").exists(), "the refused runs wrote into build/");
}
