use hungflop::config::project_root;
use std::path::Path;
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
fn deck_names_the_benches_built_for_an_inverter_and_the_runs_a_latch_needs() {
    // without a run's cache the latch's setup times are not known
    let scratch = scratch_project();
    let (ok, text) = hungflop_in(scratch.path(), &["deck", "--cell", "sky130_fd_sc_hd__dlxtp_1", "--corner", "nominal"]);
    assert!(!ok && text.contains("the setup tables of sky130_fd_sc_hd__dlxtp_1, which its metastability bench needs"), "{text}");
    assert!(text.contains("setup-rise; run `hungflop run` for it first"), "{text}");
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

/// A listed cell no bench takes yet: a flop with a reset.
const UNBUILT: &str = "sky130_fd_sc_hd__dfrtp_4";

#[test]
fn a_listed_cell_no_bench_takes_is_left_out_and_the_others_run() {
    let project = Scratch::of_run();
    let cells: Vec<String> = project
        .read("config/cells.txt")
        .lines()
        .map(|l| if l.split_whitespace().nth(1) == Some(UNBUILT) { format!("{l} ci") } else { l.to_string() })
        .collect();
    project.write("config/cells.txt", &(cells.join("\n") + "\n"));
    // the run below writes the library anew
    project.remove("build/lib");
    let (ok, stdout, stderr) = project.hungflop(&["run", "--cached"]);
    assert!(!ok, "a run that leaves a chosen cell out exits 1:\n{stdout}\n{stderr}");
    let left_out = format!(
        "left out of this run: {UNBUILT} at sky130 nominal: no bench takes it yet: no bench is built for a flop with signal ports CLK, D, RESET_B, Q (built: a flop with CLK, D, Q, with CLK, D, QN, or with CLK, D, RESET_B, Q, Q_N; a latch with D, GATE, Q; an inverter with A, Y); open item in signoff/pending: hungflop:cell:{UNBUILT}/nominal"
    );
    let wrote = "wrote build/lib/sky130/nominal.lib: sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__inv_1";
    let (Some(at_left_out), Some(at_wrote)) = (stdout.find(&left_out), stdout.find(wrote)) else {
        panic!("{stdout}\n{stderr}");
    };
    assert!(at_wrote < at_left_out, "the cell is named at the end:\n{stdout}");
    assert!(stdout.contains("sky130_fd_sc_hd__dfxtp_1 at sky130 nominal") && stdout.contains("one, counting"), "{stdout}");
    let library = project.read(scratch::LIBRARY);
    assert!(library.contains("cell (\"sky130_fd_sc_hd__dfxtp_1\")") && !library.contains(UNBUILT), "{library}");
}

#[test]
fn a_kit_not_wired_yet_is_refused_at_once_naming_what_is_and_its_open_rows() {
    let project = Scratch::inputs();
    let (ok, _, stderr) = project.hungflop(&["run", "--kit", "ihp-sg13g2", "--corner", "hot-slow", "--cached"]);
    assert!(!ok, "{stderr}");
    for wanted in [
        "ihp-sg13g2 hot-slow: the ihp-sg13g2 models are not wired into the benches yet at process ss (tt only)",
        "open items in signoff/pending: hungflop:cell:sg13g2_dfrbp_1/hot-slow, hungflop:cell:sg13g2_dlhq_1/hot-slow, hungflop:cell:sg13g2_inv_1/hot-slow",
        "wired today: sky130 at ",
        "for sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__dlxtp_1, sky130_fd_sc_hd__inv_1; ihp-sg13g2 at nominal, for sg13g2_dfrbp_1, sg13g2_dlhq_1, sg13g2_inv_1; asap7 at nominal, for DFFHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R\n",
    ] {
        assert!(stderr.contains(wanted), "no {wanted:?} in:\n{stderr}");
    }
    assert!(!project.root.join("build").exists(), "the refused run wrote into build/");
    // a row the open list lacks is named as missing
    let text = project.read("signoff/pending");
    let without: String = text.lines().filter(|l| !l.starts_with("hungflop:cell:sg13g2_inv_1/hot-slow ")).map(|l| format!("{l}\n")).collect();
    assert_ne!(without, text);
    project.write("signoff/pending", &without);
    let (ok, _, stderr) = project.hungflop(&["run", "--kit", "ihp-sg13g2", "--corner", "hot-slow", "--cached"]);
    assert!(!ok && stderr.contains("not in signoff/pending yet: hungflop:cell:sg13g2_inv_1/hot-slow"), "{stderr}");
}

#[test]
fn every_sample_and_slow_corner_names_each_kit_and_corner_not_wired() {
    let project = Scratch::inputs();
    let (ok, _, stderr) = project.hungflop(&["run", "--sample", "all", "--cached"]);
    assert!(!ok, "{stderr}");
    for (kit, corners) in [("ihp-sg13g2", &["cold-low-supply", "hot-slow"][..]), ("asap7", &["cold-low-supply", "hot-slow"][..])] {
        for corner in corners {
            assert!(stderr.contains(&format!("\n  {kit} {corner}: the {kit} models are not wired")), "no {kit} {corner} in:\n{stderr}");
        }
    }
    assert!(!project.root.join("build").exists(), "the refused run wrote into build/");
    // both kits' models load at tt, where their benches run
    assert!(!stderr.contains("\n  ihp-sg13g2 nominal:") && !stderr.contains("\n  asap7 nominal:"), "{stderr}");
    assert!(stderr.contains("asap7 at nominal, for DFFHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R"), "{stderr}");
    assert!(stderr.contains("hungflop:cell:DFFHQNx1_ASAP7_75t_R/hot-slow"), "{stderr}");
    let (ok, _, stderr) = project.hungflop(&["run", "--corner", "hot-slow", "--cached"]);
    assert!(!ok && stderr.contains("\n  asap7 hot-slow: ") && stderr.contains("\n  ihp-sg13g2 hot-slow: "), "{stderr}");
    assert!(!stderr.contains("\n  sky130 ") && !stderr.contains("nominal:"), "{stderr}");
    assert!(!project.root.join("build").exists(), "the refused runs wrote into build/");
}

// the MTBF report and errors

/// Copy a folder whole.
fn copy_folder(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap_or_else(|e| panic!("cannot read {}: {e}", from.display())) {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy_folder(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), &target).unwrap();
        }
    }
}

/// A scratch copy of the project's inputs, and with `results` the cache and libraries of
/// `hungflop run --sample ci`, so that a command writes nothing into the project's build/.
fn scratch(results: bool) -> tempfile::TempDir {
    let root = project_root().unwrap();
    let dir = tempfile::tempdir().unwrap();
    for folder in ["config", "decks", "designs", "netlists", "sta"] {
        copy_folder(&root.join(folder), &dir.path().join(folder));
    }
    if results {
        for folder in ["build/cache", "build/lib"] {
            let from = root.join(folder);
            assert!(from.is_dir(), "{} is missing; run `hungflop run --sample ci` first", from.display());
            copy_folder(&from, &dir.path().join(folder));
        }
    }
    dir
}

fn hungflop_with_path(root: &Path, path: Option<&Path>, args: &[&str]) -> (i32, String) {
    let mut command = Command::new(env!("CARGO_BIN_EXE_hungflop"));
    command.current_dir(root).args(args);
    if let Some(path) = path {
        command.env("PATH", path);
    }
    let out = command.output().expect("hungflop runs");
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    (out.status.code().unwrap_or(-1), text)
}

fn mtbf_report(root: &Path, clock: &str, synchronizers: &str) -> (i32, String) {
    let args = ["mtbf", "--sample", "ci", "--clock", clock, "--data-rate", "1e8", "--synchronizers", synchronizers, "--required", "10y"];
    hungflop_with_path(root, None, &args)
}

fn lines_starting(text: &str, head: &str) -> usize {
    text.lines().filter(|l| l.trim_start().starts_with(head)).count()
}

#[test]
fn mtbf_of_one_synchronizer_prints_each_method_once() {
    let root = scratch(true);
    let (_, text) = mtbf_report(root.path(), "1GHz", "1");
    assert!(text.contains("verdict at this corner"), "{text}");
    assert_eq!(lines_starting(&text, "one, counting"), 1, "{text}");
    assert_eq!(lines_starting(&text, "two, histogram"), 1, "{text}");
    let (_, text) = mtbf_report(root.path(), "1GHz", "2");
    assert_eq!(lines_starting(&text, "one, counting"), 2, "{text}");
    assert!(text.contains("one, counting, 2 synchronizers"), "{text}");
}

#[test]
fn mtbf_at_five_gigahertz_fails_setup_without_an_mtbf() {
    let root = scratch(true);
    let (code, text) = mtbf_report(root.path(), "5GHz", "1");
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("(VIOLATED)"), "OpenSTA's slack is not negative at 5 GHz:\n{text}");
    assert!(text.contains("the path from the first stage to the second fails setup by"), "{text}");
    assert!(text.contains("sky130_fd_sc_hd__dfxtp_1: FAIL: the worst, sky130 nominal, fails setup by"), "{text}");
    assert!(text.contains("so there is no resolution time and no MTBF"), "{text}");
    // no MTBF figure: the required MTBF is the only time in seconds
    let figures: Vec<&str> = text
        .lines()
        .filter(|l| {
            let words: Vec<&str> = l.split_whitespace().collect();
            words.windows(2).any(|w| w[1] == "s" && w[0].contains('e') && w[0].parse::<f64>().is_ok())
        })
        .collect();
    assert!(figures.iter().all(|l| l.trim_start().starts_with("required")), "{figures:?}\n{text}");
    // the same cell at 1 GHz meets setup and has its MTBF
    let (_, text) = mtbf_report(root.path(), "1GHz", "1");
    assert!(!text.contains("fails setup") && text.contains("sky130_fd_sc_hd__dfxtp_1: FAIL: the worst, sky130 nominal, has MTBF"), "{text}");
}

/// `run --cached` of the CI sample in `root`, at the first --jobs whose table sessions the
/// cache holds: their cache keys depend on the session count (`hungflop:cache:table_sessions`
/// in signoff/pending), and the run that made the cache chose its own.
fn cached_run(root: &Path) -> String {
    for jobs in 1..=16 {
        let (code, text) = hungflop_with_path(root, None, &["run", "--cached", "--jobs", &jobs.to_string()]);
        if text.contains("no cached run for") {
            continue;
        }
        assert_eq!(code, 1, "{text}");
        return text;
    }
    panic!("the cache holds the CI sample's table sessions at no --jobs from 1 to 16; run `hungflop run --sample ci` first");
}

#[test]
fn a_cached_run_names_the_folder_it_cannot_write() {
    // Tests run as root, where a read-only build/ would still take writes: a file stands where
    // a folder of the results must be instead.
    let root = scratch(true);
    std::fs::write(root.path().join("build/results"), "").unwrap();
    let text = cached_run(root.path());
    let folder = root.path().join("build/results/sky130/nominal");
    assert!(text.contains(&format!("cannot create the folder {} (", folder.display())), "{text}");
    assert!(text.contains("no file may stand where a folder must be"), "{text}");
    // the library's folder
    std::fs::remove_file(root.path().join("build/results")).unwrap();
    std::fs::remove_dir_all(root.path().join("build/lib")).unwrap();
    std::fs::write(root.path().join("build/lib"), "").unwrap();
    let text = cached_run(root.path());
    let folder = root.path().join("build/lib/sky130");
    assert!(text.contains(&format!("cannot create the folder {} (", folder.display())), "{text}");
}

#[test]
fn extract_names_an_output_folder_it_cannot_create() {
    let root = scratch(false);
    let (code, text) = hungflop_with_path(root.path(), None, &["extract", "--out", "/proc/x"]);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains("cannot create the output folder /proc/x") && text.contains("give --out"), "{text}");
    // a file where a folder must be, and nothing extracted before the check
    std::fs::write(root.path().join("taken"), "").unwrap();
    let (code, text) = hungflop_with_path(root.path(), None, &["extract", "--out", "taken/sky130"]);
    assert_eq!(code, 1, "{text}");
    let out = root.path().join("taken/sky130");
    assert!(text.contains(&format!("cannot create the output folder {}", out.display())) && text.contains("give --out"), "{text}");
    assert!(!root.path().join("build").exists(), "magic ran before the output folder was made");
}

#[test]
fn deck_names_the_missing_corner_or_cell() {
    let (ok, text) = hungflop(&["deck", "--cell", "sky130_fd_sc_hd__dfxtp_1"]);
    assert!(!ok, "{text}");
    assert!(text.contains("sky130_fd_sc_hd__dfxtp_1 at 3 corners"), "{text}");
    assert!(text.contains("give --corner (one of cold-low-supply, hot-slow, nominal)"), "{text}");
    assert!(!text.contains("--cell ("), "{text}");
    let (ok, text) = hungflop(&["deck", "--corner", "nominal", "--kit", "sky130"]);
    assert!(!ok && text.contains("give --cell (one of sky130_fd_sc_hd__dfxtp_1,") && !text.contains("--corner ("), "{text}");
    let (ok, text) = hungflop(&["deck", "--corner", "nocorner"]);
    assert!(!ok && text.contains("no corner 'nocorner'") && text.contains("give --corner one of"), "{text}");
}

#[test]
fn a_missing_ngspice_is_named_with_the_remedy() {
    let root = scratch(false);
    let empty = tempfile::tempdir().unwrap();
    let args = ["run", "--cell", "sky130_fd_sc_hd__dfxtp_1", "--corner", "nominal", "--jobs", "2"];
    let (code, text) = hungflop_with_path(root.path(), Some(empty.path()), &args);
    assert_eq!(code, 1, "{text}");
    assert!(text.contains(&format!("ngspice is not on PATH ({})", empty.path().display())), "{text}");
    assert!(text.contains("install it, or add the folder that holds it to PATH"), "{text}");
}
