mod scratch;

use scratch::Scratch;
use std::fs;

const IHP_FLOP: &str = "sg13g2_dfrbp_1";
const IHP_INVERTER: &str = "sg13g2_inv_1";
const HEAD: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps\n";

/// A copy of the project with the run's results, where the ihp-sg13g2 flop and inverter join
/// the CI sample as the other kits' do.
fn with_ihp_in_the_sample() -> Scratch {
    let project = Scratch::of_run();
    let cells: Vec<String> = project
        .read("config/cells.txt")
        .lines()
        .map(|l| match l.split_whitespace().nth(1) {
            Some(IHP_FLOP | IHP_INVERTER) => format!("{l} ci"),
            _ => l.to_string(),
        })
        .collect();
    project.write("config/cells.txt", &(cells.join("\n") + "\n"));
    project
}

/// A reference table of sign-off's form with setup rows whose errors against the kit are the
/// given percentages, our value above the kit's; round made-up values.
fn reference(project: &Scratch, config: &str, cell: &str, errors: &[f64]) {
    let mut text = HEAD.to_string();
    for (i, error) in errors.iter().enumerate() {
        text.push_str(&format!("{cell},CLK-D,setup_rising,rise_constraint,{i} 0,{},100\n", 100.0 + error));
    }
    text.push_str(&format!("{cell},CLK-Q,rising_edge,cell_rise,0 0,500,100\n"));
    let folder = project.root.join("build/signoff").join(config).join("models");
    fs::create_dir_all(&folder).unwrap();
    fs::write(folder.join("reference.nominal.csv"), text).unwrap();
}

#[test]
fn prove_setup_reads_each_kits_ci_table_at_its_own_bound() {
    let project = with_ihp_in_the_sample();
    reference(&project, "ci-sky130", "sky130_fd_sc_hd__dfxtp_1", &[9.9, 9.95, 30.0]);
    reference(&project, "ci-ihp-sg13g2", IHP_FLOP, &[24.9, 24.95, 40.0]);
    let (ok, stdout, stderr) = project.hungflop(&["prove", "setup", "--sample", "ci"]);
    println!("{stdout}{stderr}");
    assert!(ok, "{stdout}{stderr}");
    for wanted in [
        "sky130 nominal: setup median error 9.95 percent over 3 rows of build/signoff/ci-sky130/models/reference.nominal.csv (bound 10 percent): pass",
        "ihp-sg13g2 nominal: setup median error 24.95 percent over 3 rows of build/signoff/ci-ihp-sg13g2/models/reference.nominal.csv (bound 25 percent): pass",
    ] {
        assert!(stdout.contains(wanted), "no {wanted:?} in:\n{stdout}");
    }
    // just past the plain bound on ihp-sg13g2 alone
    reference(&project, "ci-ihp-sg13g2", IHP_FLOP, &[24.9, 25.05, 40.0]);
    let (ok, stdout, _) = project.hungflop(&["prove", "setup", "--sample", "ci"]);
    assert!(!ok, "{stdout}");
    assert!(stdout.contains("ihp-sg13g2 nominal: setup median error 25.05 percent") && stdout.contains("(bound 25 percent): MISS"), "{stdout}");
    assert!(stdout.contains("(bound 10 percent): pass"), "{stdout}");
    // and the other way round: sky130 just past its bound, ihp-sg13g2 within its own
    reference(&project, "ci-sky130", "sky130_fd_sc_hd__dfxtp_1", &[9.9, 10.05, 30.0]);
    reference(&project, "ci-ihp-sg13g2", IHP_FLOP, &[10.05, 10.05, 10.05]);
    let (ok, stdout, _) = project.hungflop(&["prove", "setup", "--sample", "ci"]);
    assert!(!ok, "{stdout}");
    assert!(stdout.contains("sky130 nominal: setup median error 10.05 percent") && stdout.contains("(bound 10 percent): MISS"), "{stdout}");
    assert!(stdout.contains("ihp-sg13g2 nominal: setup median error 10.05 percent") && stdout.contains("(bound 25 percent): pass"), "{stdout}");
}

#[test]
fn prove_setup_names_the_missing_or_garbled_ihp_table_after_judging_sky130() {
    let project = with_ihp_in_the_sample();
    reference(&project, "ci-sky130", "sky130_fd_sc_hd__dfxtp_1", &[1.0, 2.0, 3.0]);
    let (ok, stdout, _) = project.hungflop(&["prove", "setup", "--sample", "ci"]);
    assert!(!ok, "{stdout}");
    assert!(stdout.contains("sky130 nominal: setup median error 2.00 percent"), "{stdout}");
    assert!(
        stdout.contains("prove setup: FAIL: needs sign-off's reference table build/signoff/ci-ihp-sg13g2/models/reference.nominal.csv, which `signoff run signoff/ci-ihp-sg13g2.toml` would write; signoff/ci-ihp-sg13g2.toml does not exist yet"),
        "{stdout}"
    );
    let path = project.root.join("build/signoff/ci-ihp-sg13g2/models/reference.nominal.csv");
    fs::create_dir_all(path.parent().unwrap()).unwrap();
    fs::write(&path, format!("{HEAD}{IHP_FLOP},CLK-D,setup_rising,rise_constraint,0 0,1O5,100\n")).unwrap();
    let (ok, stdout, _) = project.hungflop(&["prove", "setup", "--sample", "ci"]);
    assert!(!ok && stdout.contains("reference.nominal.csv:2: '1O5' is not a number"), "{stdout}");
}

#[test]
fn prove_unseen_and_path_judge_sky130_and_name_what_the_ihp_flop_lacks() {
    let project = with_ihp_in_the_sample();
    // the ihp-sg13g2 results of the user's run, where there are any, left out of the copy
    if project.root.join("build/lib/ihp-sg13g2").exists() {
        project.remove("build/lib/ihp-sg13g2");
    }
    let library = "build/lib/ihp-sg13g2/nominal.lib";
    let (ok, stdout, stderr) = project.hungflop(&["prove", "unseen", "--sample", "ci"]);
    println!("{stdout}{stderr}");
    assert!(!ok, "{stdout}");
    assert!(stdout.contains("sky130_fd_sc_hd__dfxtp_1 at sky130 nominal: tau"), "{stdout}");
    assert!(
        stdout.contains(&format!("prove unseen: FAIL: needs the written library {library}, which `hungflop run --cell {IHP_FLOP} --corner nominal` writes")),
        "{stdout}"
    );
    let (ok, stdout, stderr) = project.hungflop(&["prove", "path", "--sample", "ci"]);
    println!("{stdout}{stderr}");
    assert!(!ok, "{stdout}");
    assert!(stdout.contains("sky130_fd_sc_hd__dfxtp_1 at nominal on ") && stdout.contains("  grid "), "{stdout}");
    assert!(
        stdout.contains(&format!(
            "prove path: FAIL: needs the written library {library}, which `hungflop run --cell {IHP_FLOP} --corner nominal` and `hungflop run --cell {IHP_INVERTER} --corner nominal` write"
        )),
        "{stdout}"
    );
}
