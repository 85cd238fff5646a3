use hungflop::config::{project_root, Config};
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
        let bench = search::Bench::of(root, &ctx, cell).unwrap();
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
