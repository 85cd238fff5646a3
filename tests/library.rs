use hungflop::config::project_root;
use std::fs;
use std::process::Command;

/// Needs `hungflop run --sample ci` first: both runs here take every result from its cache.
fn run_cached(cell: &str) -> String {
    let root = project_root().unwrap();
    let out = Command::new(env!("CARGO_BIN_EXE_hungflop"))
        .current_dir(&root)
        .args(["run", "--kit", "sky130", "--corner", "nominal", "--cell", cell, "--cached"])
        .output()
        .expect("hungflop runs");
    let stdout = String::from_utf8_lossy(&out.stdout).to_string();
    assert!(out.status.success(), "hungflop run --cell {cell} --cached failed:\n{stdout}\n{}", String::from_utf8_lossy(&out.stderr));
    stdout
}

fn cells_in_library() -> Vec<String> {
    let path = project_root().unwrap().join("build/lib/sky130/nominal.lib");
    let text = fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()));
    text.lines()
        .filter_map(|l| l.trim().strip_prefix("cell (\"").and_then(|r| r.split('"').next()))
        .map(String::from)
        .collect()
}

#[test]
fn a_run_of_one_cell_keeps_the_cells_of_earlier_runs() {
    let both = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__inv_1"];
    let first = run_cached("sky130_fd_sc_hd__inv_1");
    assert_eq!(cells_in_library(), both, "after the inverter's run:\n{first}");
    assert!(first.contains("from the cache of an earlier run: sky130_fd_sc_hd__dfxtp_1 at nominal"), "{first}");
    assert!(first.contains("not in the library yet: sky130_fd_sc_hd__dfrtp_4"), "{first}");
    let second = run_cached("sky130_fd_sc_hd__dfxtp_1");
    assert_eq!(cells_in_library(), both, "after the flop's run:\n{second}");
}
