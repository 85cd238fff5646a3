use hungflop::config::{project_root, CellKind, Config};
use hungflop::corner::CornerContext;
use hungflop::kit::{pdk_root, Kit};
use hungflop::points::Edge;
use hungflop::{search, tables};
use indicatif::ProgressBar;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

/// Worker threads of the committed renderings.
const JOBS: usize = 8;

const CASES: &str = "tests/cases/decks/sky130/nominal";

/// Setup times of the latch's rendered search decks, data rising and falling, seconds.
const LATCH_SETUPS: [f64; 2] = [150e-12, 130e-12];

/// Project and kit paths made relative, so a case holds on any clone.
fn relative(deck: &str, root: &Path) -> String {
    deck.replace(&format!("{}/", root.display()), "").replace(&pdk_root().display().to_string(), "$PDK_ROOT")
}

/// Every deck the first wave of a cell's sessions renders, by session name, and its two search
/// decks.
fn rendered(root: &Path, cell_name: &str) -> Vec<(String, String)> {
    rendered_with(root, cell_name, JOBS)
}

fn rendered_with(root: &Path, cell_name: &str, jobs: usize) -> Vec<(String, String)> {
    let config = Config::load(root).unwrap();
    let cell = config.cells.iter().find(|c| c.name == cell_name).unwrap();
    let corner = config.corner(Kit::Sky130, "nominal").unwrap();
    let ctx = CornerContext::load(&config, corner, None).unwrap();
    let source = tables::Source::Render(Mutex::new(Vec::new()));
    let work = tempfile::tempdir().unwrap();
    let outcome = tables::characterize(root, &ctx, cell, work.path(), jobs, &ProgressBar::hidden(), &source);
    assert!(outcome.is_err(), "a rendering run must stop before any table is built");
    let tables::Source::Render(decks) = source else { unreachable!() };
    let mut decks = decks.into_inner().unwrap();
    if cell.kind.is_sequential() {
        // a latch's setup times come from its setup tables' runs: round values stand in for them
        let bench = match cell.kind {
            CellKind::Latch => search::Bench::latch(root, &ctx, cell, LATCH_SETUPS).unwrap(),
            _ => search::Bench::of(root, &ctx, cell).unwrap(),
        };
        for edge in Edge::BOTH {
            let program = search::search_program(root, &bench, &[edge]).unwrap();
            let prepared = search::prepare(root, &ctx, cell, &bench, &Edge::BOTH, &program).unwrap();
            decks.push((format!("search-{edge}"), prepared.deck));
        }
    }
    decks.into_iter().map(|(name, deck)| (name, relative(&deck, root))).collect()
}

/// The committed case without its first line, which names its origin.
fn case(path: &Path) -> String {
    let text = fs::read_to_string(path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()));
    text.split_once('\n').map(|x| x.1.to_string()).unwrap_or_default()
}

fn compare(cell: &str) {
    let root = project_root().unwrap();
    let folder: PathBuf = root.join(CASES).join(cell);
    let decks = rendered(&root, cell);
    if std::env::var_os("UPDATE_DECKS").is_some() {
        fs::create_dir_all(&folder).unwrap();
        for path in fs::read_dir(&folder).unwrap().flatten().map(|e| e.path()) {
            let name = path.file_stem().unwrap().to_str().unwrap().to_string();
            let (_, deck) = decks.iter().find(|(n, _)| *n == name).unwrap_or_else(|| panic!("{name} was not rendered"));
            let first = fs::read_to_string(&path).unwrap().lines().next().unwrap_or("").to_string();
            fs::write(&path, format!("{first}\n{deck}")).unwrap();
        }
        return;
    }
    let mut compared = 0;
    for path in fs::read_dir(&folder).unwrap().flatten().map(|e| e.path()) {
        let name = path.file_stem().unwrap().to_str().unwrap().to_string();
        let (_, deck) = decks
            .iter()
            .find(|(n, _)| *n == name)
            .unwrap_or_else(|| panic!("{cell}: the committed deck {name} was not rendered"));
        let expected = case(&path);
        if *deck != expected {
            let line = deck.lines().zip(expected.lines()).position(|(a, b)| a != b).map_or(0, |l| l + 1);
            panic!("{cell}: the rendered deck {name} differs from {} near its line {}", path.display(), line + 1);
        }
        compared += 1;
    }
    assert!(compared > 0, "{cell}: no committed decks in {}", folder.display());
}

#[test]
fn flop_decks_are_unchanged() {
    compare("sky130_fd_sc_hd__dfxtp_1");
}

#[test]
fn latch_decks_are_unchanged() {
    compare("sky130_fd_sc_hd__dlxtp_1");
}

/// Every value a deck's `alterparam NAME = VALUE` lines give NAME, in order.
fn alters(deck: &str, name: &str) -> Vec<f64> {
    deck.lines()
        .filter_map(|l| l.trim().strip_prefix("alterparam "))
        .filter_map(|l| l.split_once(" = "))
        .filter(|(n, _)| *n == name)
        .map(|(_, v)| v.parse::<f64>().unwrap_or_else(|_| panic!("alterparam {name} = {v}")))
        .collect()
}

/// The end time of the first transient run with uic: the preamble's.
fn preamble_end(deck: &str) -> f64 {
    let line = deck.lines().find(|l| l.starts_with("tran ") && l.ends_with(" uic")).expect("a preamble");
    line.split_whitespace().nth(2).unwrap().parse().unwrap()
}

/// The value `.param` gives NAME on the line that sets it.
fn param(deck: &str, name: &str) -> f64 {
    let key = format!("{name}=");
    deck.lines()
        .filter(|l| l.starts_with(".param "))
        .flat_map(|l| l.split_whitespace())
        .find_map(|w| w.strip_prefix(&key))
        .unwrap_or_else(|| panic!("no .param {name}"))
        .parse()
        .unwrap()
}

const START: f64 = 1e-10;
const NEVER: f64 = 1.0;

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() < 1e-18
}

#[test]
fn latch_decks_put_data_gate_and_state_where_the_design_says() {
    let root = project_root().unwrap();
    let decks = rendered(&root, "sky130_fd_sc_hd__dlxtp_1");
    let deck = |name: &str| decks.iter().find(|(n, _)| n == name).map(|(_, d)| d.as_str()).unwrap_or_else(|| panic!("no {name}"));

    // gate-to-output: the preamble ends as opening edge B starts, the latch closed since pulse A
    // and the data already at its new value; every point starts there
    let g = deck("gate-to-q-r0-0");
    let first = |name: &str| alters(g, name)[0];
    assert!(g.contains("vgate gate 0 pwl(") && g.contains("xcell data gate "), "{g}");
    assert!(close(preamble_end(g), first("tb")));
    assert!(first("ta") + first("ra") + first("high") + first("ff") < first("tdr"));
    assert!(first("tdr") + first("dr") < first("tb"));
    let points = alters(g, "tb");
    assert!(points.len() > 1 && points[1..].iter().all(|&tb| close(tb, START)), "{points:?}");

    // data-to-output: the gate held open, no recorded state
    let d = deck("data-to-q-r0-0");
    assert!(d.contains("\nvgate gate 0 {vdd}\n") && !d.contains(" uic") && d.contains("trig v(data)"), "{d}");

    // setup and hold: the preamble ends with the gate open and before the data's first move; the
    // edge under test lies k quanta before (setup) or after (hold) the closing edge's 50 percent
    // point, from which the delay of setup is measured
    for (name, direction) in [("setup-rise", "-"), ("setup-fall", "-"), ("hold-rise", "+"), ("hold-fall", "+")] {
        let c = deck(name);
        let first = |n: &str| alters(c, n)[0];
        let end = preamble_end(c);
        assert!(first("ta") + first("rg") < end && end < first("te"), "{name}");
        assert!(c.contains(&format!(".param tt={{tbm {direction} k*quantum}}")), "{name}");
        assert!(c.contains("vgate gate 0 pwl({ta-1e-9} 0 {ta} 0 {ta+rg} {vdd} {tb} {vdd} {tb+fg} 0)"), "{name}");
        let points = alters(c, "te");
        assert!(points[1..].iter().all(|&te| close(te, points[1])) && points[1] > START, "{name}");
        let tbm = alters(c, "tbm")[1];
        assert_eq!(c.contains(&format!("let delay = crossing - ({tbm:.16e} - k * ")), direction == "-", "{name}");
    }

    // the search: the gate open from before zero, falling at the edge under test, and no rising
    // edge; the load's gate on the clock's complement; the preamble opens the gate and keeps it open
    for edge in ["rise", "fall"] {
        let s = deck(&format!("search-{edge}"));
        let t_edge: f64 = s.lines().find_map(|l| l.strip_prefix("let t_edge = ")).unwrap().parse().unwrap();
        assert!(close(param(s, "t_fall"), t_edge) && param(s, "t_edge") == NEVER && param(s, "t_first") < 0.0);
        assert!(s.contains("\nXdut data clock 0 0 vdd vdd q sky130_fd_sc_hd__dlxtp_1\nXload q clock_n 0 0 vdd vdd q_load "), "{s}");
        assert!(s.contains("\nBclock_n 0 clock_n I = vdd / r_drive * (ramp(time, t_on, t_power) - "), "{s}");
        let (first, fall, rise) = (alters(s, "t_first"), alters(s, "t_fall"), alters(s, "t_edge"));
        // both preambles: the gate opens after the supply, and stays open past the recorded state
        for p in 0..2 {
            assert!(first[p] > param(s, "t_power") && first[p] < preamble_end(s), "{first:?}");
            assert!(fall[p] == NEVER && rise[p] == NEVER, "{fall:?} {rise:?}");
        }
        // the points: the gate open from before zero and closing at the edge under test
        assert!(first[2] < 0.0 && close(fall[2], t_edge) && rise[2] == NEVER, "{first:?} {fall:?} {rise:?}");
        // the normal points' loop holds the gate open, and closes it at the edge under test after
        assert_eq!(&fall[3..], &[NEVER, t_edge], "{fall:?}");
        assert!(s.contains(&format!("let setups[0] = {:.16e}\nlet setups[1] = {:.16e}\n", LATCH_SETUPS[1], LATCH_SETUPS[0])), "{s}");
        // the state of both instances is recorded and given to every point
        assert!(s.contains("+ v(xload.a_713_21#)=") && s.contains("alterparam ic$&j = $&x"), "{s}");
    }
}

#[test]
fn inverter_decks_are_unchanged() {
    compare("sky130_fd_sc_hd__inv_1");
}

/// The cache holds sessions by their decks, so a machine with another number of cores must
/// render the same table sessions.
#[test]
fn table_sessions_do_not_depend_on_the_number_of_cores() {
    let root = project_root().unwrap();
    let mut two = rendered_with(&root, "sky130_fd_sc_hd__dfxtp_1", 2);
    let mut eight = rendered_with(&root, "sky130_fd_sc_hd__dfxtp_1", 8);
    two.sort();
    eight.sort();
    assert_eq!(two.iter().map(|(n, _)| n).collect::<Vec<_>>(), eight.iter().map(|(n, _)| n).collect::<Vec<_>>());
    assert!(two == eight, "the decks rendered for 2 and 8 workers differ");
}

#[test]
fn relative_paths_name_no_folder_of_this_machine() {
    let root = Path::new("/some/clone");
    let deck = format!(".lib \"{}/sky130A/x.spice\" tt\n.include \"/some/clone/netlists/a.spice\"\n", pdk_root().display());
    assert_eq!(relative(&deck, root), ".lib \"$PDK_ROOT/sky130A/x.spice\" tt\n.include \"netlists/a.spice\"\n");
}
