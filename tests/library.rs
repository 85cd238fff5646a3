mod scratch;

use scratch::{Scratch, LIBRARY};

/// Both runs take every result from the cache of the user's last `hungflop run --sample ci`, in
/// a copy of the project.
fn run_cached(project: &Scratch, cell: &str) -> String {
    let (ok, stdout, stderr) = project.hungflop(&["run", "--kit", "sky130", "--corner", "nominal", "--cell", cell, "--cached"]);
    assert!(ok, "hungflop run --cell {cell} --cached failed:\n{stdout}\n{stderr}");
    stdout
}

fn cells_in_library(project: &Scratch) -> Vec<String> {
    project
        .read(LIBRARY)
        .lines()
        .filter_map(|l| l.trim().strip_prefix("cell (\"").and_then(|r| r.split('"').next()))
        .map(String::from)
        .collect()
}

#[test]
fn a_run_of_one_cell_keeps_the_cells_of_earlier_runs() {
    let project = Scratch::of_run();
    // the runs below write the library anew
    project.remove("build/lib");
    let both = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__inv_1"];
    let first = run_cached(&project, "sky130_fd_sc_hd__inv_1");
    assert_eq!(cells_in_library(&project), both, "after the inverter's run:\n{first}");
    assert!(first.contains("from the cache of an earlier run: sky130_fd_sc_hd__dfxtp_1 at nominal"), "{first}");
    assert!(first.contains("not in the library yet: sky130_fd_sc_hd__dfrtp_4"), "{first}");
    let second = run_cached(&project, "sky130_fd_sc_hd__dfxtp_1");
    assert_eq!(cells_in_library(&project), both, "after the flop's run:\n{second}");
}
