mod scratch;

use std::collections::hash_map::DefaultHasher;
use std::collections::BTreeMap;
use std::fs;
use std::hash::Hasher;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::SystemTime;

/// Test files not run here, and why.
const NOT_RUN: [(&str, &str); 1] = [(
    "bench_levels",
    "its twelve ngspice sessions take 3 CPU minutes, and it renders its decks and runs them in temporary folders",
)];

/// Folders of build/ that hungflop, its extraction and sign-off write.
const WATCHED: [&str; 10] = ["lib", "results", "plots", "mtbf", "sta", "runs", "cache", "netlists", "extract", "signoff"];

#[derive(Debug, PartialEq)]
struct Entry {
    /// A hash of a file's bytes; none for a folder.
    bytes: Option<(u64, u64)>,
    modified: SystemTime,
}

fn walk(path: &Path, base: &Path, into: &mut BTreeMap<PathBuf, Entry>) {
    let meta = fs::symlink_metadata(path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()));
    let modified = meta.modified().unwrap();
    let relative = path.strip_prefix(base).unwrap().to_path_buf();
    if meta.is_dir() {
        into.insert(relative, Entry { bytes: None, modified });
        for entry in fs::read_dir(path).unwrap_or_else(|e| panic!("cannot list {}: {e}", path.display())) {
            walk(&entry.unwrap().path(), base, into);
        }
    } else {
        let bytes = fs::read(path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()));
        let mut hash = DefaultHasher::new();
        hash.write(&bytes);
        into.insert(relative, Entry { bytes: Some((bytes.len() as u64, hash.finish())), modified });
    }
}

fn snapshot(root: &Path) -> BTreeMap<PathBuf, Entry> {
    let mut found = BTreeMap::new();
    for name in WATCHED {
        let path = root.join("build").join(name);
        if path.exists() {
            walk(&path, root, &mut found);
        }
    }
    found
}

fn changes(before: &BTreeMap<PathBuf, Entry>, after: &BTreeMap<PathBuf, Entry>) -> Vec<String> {
    let mut changes = Vec::new();
    for (path, entry) in before {
        match after.get(path) {
            None => changes.push(format!("removed {}", path.display())),
            Some(now) if now.bytes != entry.bytes => changes.push(format!("rewritten with other bytes: {}", path.display())),
            Some(now) if now.modified != entry.modified => changes.push(format!("touched: {}", path.display())),
            Some(_) => {}
        }
    }
    for path in after.keys().filter(|p| !before.contains_key(*p)) {
        changes.push(format!("added {}", path.display()));
    }
    changes
}

/// The newest test binary cargo built from each other file of tests/.
fn other_test_binaries(root: &Path) -> Vec<(String, PathBuf)> {
    let deps = Path::new(env!("CARGO_BIN_EXE_hungflop")).parent().unwrap().join("deps");
    let this = Path::new(file!()).file_stem().unwrap().to_str().unwrap().to_string();
    let mut stems: Vec<String> = fs::read_dir(root.join("tests"))
        .unwrap()
        .flatten()
        .map(|e| e.path())
        .filter(|p| p.extension().is_some_and(|x| x == "rs"))
        .map(|p| p.file_stem().unwrap().to_str().unwrap().to_string())
        .filter(|s| *s != this && !NOT_RUN.iter().any(|(n, _)| n == s))
        .collect();
    stems.sort();
    assert!(!stems.is_empty(), "no other test file in {}", root.join("tests").display());
    let names: Vec<(PathBuf, SystemTime)> = fs::read_dir(&deps)
        .unwrap_or_else(|e| panic!("cannot list {}: {e}", deps.display()))
        .flatten()
        .filter(|e| e.path().extension().is_none())
        .map(|e| (e.path(), e.metadata().and_then(|m| m.modified()).unwrap()))
        .collect();
    stems
        .into_iter()
        .map(|stem| {
            // cargo names a test binary STEM-HASH, with 16 hexadecimal digits
            let newest = names
                .iter()
                .filter(|(p, _)| {
                    let name = p.file_name().unwrap().to_str().unwrap_or("");
                    name.strip_prefix(&stem)
                        .and_then(|r| r.strip_prefix('-'))
                        .is_some_and(|h| h.len() == 16 && h.chars().all(|c| c.is_ascii_hexdigit()))
                })
                .max_by_key(|(_, modified)| *modified)
                .map(|(p, _)| p.clone())
                .unwrap_or_else(|| panic!("no test binary of tests/{stem}.rs in {}; build them with `cargo test --release --no-run`", deps.display()));
            (stem, newest)
        })
        .collect()
}

/// The user's results, byte for byte and by modification time, before and after the other
/// test files of tests/ run.
///
/// Cargo runs one test binary after another and the tests of one binary side by side, so no
/// binary can watch the others from within its own run. This one runs them again itself, each
/// whole, between two snapshots; its single test is then the only one running.
///
/// It covers every file and folder under the build/ folders of `WATCHED`, through a run of
/// every other test file of tests/ as cargo built it last, but those of `NOT_RUN`. It does not
/// cover those, nor the unit tests of src/, which cargo runs before this binary and which write
/// only into temporary folders, nor a test binary cargo has not rebuilt (under
/// `cargo test --test results_untouched` the others are those of the last full build). Any
/// other program writing into build/ while it runs is reported as a change.
#[test]
fn the_other_tests_leave_the_results_of_a_run_as_they_were() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    scratch::require_run(root);
    let before = snapshot(root);
    let mut outcomes = Vec::new();
    for (stem, binary) in other_test_binaries(root) {
        let out = Command::new(&binary)
            .current_dir(root)
            .output()
            .unwrap_or_else(|e| panic!("cannot run {}: {e}", binary.display()));
        outcomes.push(format!("tests/{stem}.rs: {}", if out.status.success() { "passed" } else { "failed (cargo reports it)" }));
    }
    for (name, why) in NOT_RUN {
        outcomes.push(format!("tests/{name}.rs: not run here: {why}"));
    }
    println!("{}", outcomes.join("\n"));
    let changes = changes(&before, &snapshot(root));
    assert!(changes.is_empty(), "the tests changed the results of a run in build/:\n{}\nafter\n{}", changes.join("\n"), outcomes.join("\n"));
}

#[test]
fn a_rewrite_a_touch_an_addition_and_a_removal_are_each_found() {
    let dir = tempfile::tempdir().unwrap();
    let root = dir.path();
    let file = root.join("build/lib/sky130/nominal.lib");
    fs::create_dir_all(file.parent().unwrap()).unwrap();
    fs::write(&file, "library (a) {}\n").unwrap();
    let set_time = |path: &Path, time: SystemTime| fs::File::options().write(true).open(path).unwrap().set_modified(time).unwrap();
    let first = SystemTime::UNIX_EPOCH + std::time::Duration::from_secs(1_800_000_000);
    set_time(&file, first);
    let before = snapshot(root);
    assert!(changes(&before, &snapshot(root)).is_empty());
    // the same bytes written again
    set_time(&file, first + std::time::Duration::from_secs(1));
    assert_eq!(changes(&before, &snapshot(root)), ["touched: build/lib/sky130/nominal.lib"]);
    // other bytes under the old time
    fs::write(&file, "library (b) {}\n").unwrap();
    set_time(&file, first);
    assert_eq!(changes(&before, &snapshot(root)), ["rewritten with other bytes: build/lib/sky130/nominal.lib"]);
    fs::write(&file, "library (a) {}\n").unwrap();
    set_time(&file, first);
    assert!(changes(&before, &snapshot(root)).is_empty());
    // a file added and one removed, in other watched folders
    let folder = root.join("build/sta/nokit");
    fs::create_dir_all(&folder).unwrap();
    let found = changes(&before, &snapshot(root));
    assert!(found.contains(&"added build/sta".to_string()) && found.contains(&"added build/sta/nokit".to_string()), "{found:?}");
    fs::remove_dir_all(root.join("build/sta")).unwrap();
    let before = snapshot(root);
    fs::remove_file(&file).unwrap();
    let found = changes(&before, &snapshot(root));
    assert!(found.contains(&"removed build/lib/sky130/nominal.lib".to_string()), "{found:?}");
}

#[test]
fn a_project_without_the_results_of_a_run_fails_at_once_naming_the_command() {
    let dir = tempfile::tempdir().unwrap();
    let failed = std::panic::catch_unwind(|| scratch::require_run(dir.path())).unwrap_err();
    let message = failed.downcast_ref::<String>().cloned().unwrap_or_default();
    assert!(message.contains("build/lib/sky130/nominal.lib is missing") && message.contains("`cargo run --release -- run`"), "{message}");
    // the library alone is not enough
    let library = dir.path().join(scratch::LIBRARY);
    fs::create_dir_all(library.parent().unwrap()).unwrap();
    fs::write(&library, "library (a) {}\n").unwrap();
    let failed = std::panic::catch_unwind(|| scratch::require_run(dir.path())).unwrap_err();
    let message = failed.downcast_ref::<String>().cloned().unwrap_or_default();
    assert!(message.contains("build/cache is missing"), "{message}");
}
