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
