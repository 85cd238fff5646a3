#![allow(dead_code)]

use hungflop::config::project_root;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Folders of the project that hungflop reads, copied whole: a few hundred kilobytes.
const INPUTS: [&str; 6] = ["config", "decks", "designs", "netlists", "signoff", "sta"];

/// What `hungflop run` leaves that the tests read: the records cache and the written libraries.
const RESULTS: [&str; 2] = ["build/cache", "build/lib"];

/// The library every test of a run's results reads first.
pub const LIBRARY: &str = "build/lib/sky130/nominal.lib";

/// A copy of the project in a temporary folder of its own, with the results of the user's
/// last run: a test that runs hungflop there writes nothing into the user's build/.
pub struct Scratch {
    pub root: PathBuf,
    _folder: tempfile::TempDir,
}

/// Copy a file or a folder with all it holds.
pub fn copy(from: &Path, to: &Path) {
    if from.is_dir() {
        fs::create_dir_all(to).unwrap_or_else(|e| panic!("cannot create {}: {e}", to.display()));
        for entry in fs::read_dir(from).unwrap_or_else(|e| panic!("cannot read {}: {e}", from.display())) {
            let entry = entry.unwrap();
            copy(&entry.path(), &to.join(entry.file_name()));
        }
    } else {
        fs::copy(from, to).unwrap_or_else(|e| panic!("cannot copy {} to {}: {e}", from.display(), to.display()));
    }
}

/// Stop a test at once when the user's build/ holds no results of a run to read.
pub fn require_run(root: &Path) {
    for needed in [LIBRARY, "build/cache"] {
        assert!(
            root.join(needed).exists(),
            "{} is missing: this test reads the results of a run; run `cargo run --release -- run` first (README, Set-up on a fresh machine)",
            root.join(needed).display()
        );
    }
}

impl Scratch {
    /// The project's inputs alone.
    pub fn inputs() -> Scratch {
        let project = project_root().unwrap();
        let folder = tempfile::Builder::new().prefix("hungflop-test-").tempdir().unwrap();
        let root = folder.path().to_path_buf();
        for name in INPUTS {
            copy(&project.join(name), &root.join(name));
        }
        Scratch { root, _folder: folder }
    }

    /// The project's inputs and the results of the user's last run.
    pub fn of_run() -> Scratch {
        let project = project_root().unwrap();
        require_run(&project);
        let scratch = Scratch::inputs();
        for name in RESULTS {
            copy(&project.join(name), &scratch.root.join(name));
        }
        scratch
    }

    pub fn read(&self, file: &str) -> String {
        let path = self.root.join(file);
        fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()))
    }

    pub fn write(&self, file: &str, text: &str) {
        fs::write(self.root.join(file), text).unwrap();
    }

    /// Remove a copied file or folder.
    pub fn remove(&self, name: &str) {
        let path = self.root.join(name);
        let removed = if path.is_dir() { fs::remove_dir_all(&path) } else { fs::remove_file(&path) };
        removed.unwrap_or_else(|e| panic!("cannot remove {}: {e}", path.display()));
    }

    /// Run hungflop in the copy: whether it succeeded, its output and its errors.
    pub fn hungflop(&self, args: &[&str]) -> (bool, String, String) {
        let out = Command::new(env!("CARGO_BIN_EXE_hungflop")).current_dir(&self.root).args(args).output().expect("hungflop runs");
        (out.status.success(), String::from_utf8_lossy(&out.stdout).into_owned(), String::from_utf8_lossy(&out.stderr).into_owned())
    }
}
