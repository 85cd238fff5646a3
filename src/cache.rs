use crate::ngspice;
use anyhow::{anyhow, Context, Result};
use sha2::{Digest, Sha256};
use std::fs;
use std::path::{Path, PathBuf};

/// Key of a run: the rendered deck, the bytes of every netlist it includes, every model file
/// the kit's entry file reaches (and any compiled device model), and ngspice's version line.
/// A netlist enters by its file name and bytes, and its path in the deck is replaced by its
/// place in the list, so that a copy of the project elsewhere (sign-off's faults run in one)
/// finds the same keys; the kit's model files keep their installed paths.
pub fn key(deck: &str, netlists: &[PathBuf], models: &[PathBuf], version: &str) -> Result<String> {
    let mut deck = deck.to_string();
    for (n, file) in netlists.iter().enumerate() {
        let path = file.to_string_lossy();
        if !path.is_empty() {
            deck = deck.replace(path.as_ref(), &format!("<netlist {n}>"));
        }
    }
    let mut hash = Sha256::new();
    hash.update(b"deck\0");
    hash.update(deck.as_bytes());
    for (label, files) in [("netlist", netlists), ("model", models)] {
        for file in files {
            let bytes = fs::read(file).with_context(|| format!("cannot read {} for the cache key", file.display()))?;
            hash.update(label.as_bytes());
            hash.update(b"\0");
            if label == "netlist" {
                hash.update(file.file_name().map(|n| n.to_string_lossy()).unwrap_or_default().as_bytes());
            } else {
                hash.update(file.to_string_lossy().as_bytes());
            }
            hash.update(b"\0");
            hash.update((bytes.len() as u64).to_le_bytes());
            hash.update(&bytes);
        }
    }
    hash.update(b"ngspice\0");
    hash.update(version.as_bytes());
    Ok(hash.finalize().iter().map(|b| format!("{b:02x}")).collect())
}

/// Parsed point records are cached, never waveforms; a failed run is never stored.
pub struct Cache {
    pub dir: PathBuf,
}

impl Cache {
    pub fn new(root: &Path) -> Cache {
        Cache { dir: root.join("build/cache") }
    }

    fn path(&self, key: &str) -> PathBuf {
        self.dir.join(format!("{key}.records"))
    }

    /// Records of an earlier successful run with this key. A cached file that no longer parses
    /// is an error, not a miss.
    pub fn get(&self, key: &str, known: &[&str]) -> Result<Option<Vec<ngspice::Record>>> {
        let path = self.path(key);
        if !path.exists() {
            return Ok(None);
        }
        let text = fs::read_to_string(&path).map_err(|e| {
            anyhow!("cannot read the cached records {} ({e}): make the file readable, or delete it to simulate its run again", path.display())
        })?;
        let records = ngspice::parse_records(&text, known)
            .with_context(|| format!("cached records {} are damaged; delete the file", path.display()))?;
        Ok(Some(records))
    }

    /// Store the records file of a run that succeeded.
    pub fn put(&self, key: &str, run_folder: &Path) -> Result<()> {
        let records = run_folder.join(ngspice::RECORDS);
        let text = fs::read_to_string(&records).with_context(|| format!("cannot read {} to cache it", records.display()))?;
        let tmp = self.dir.join(format!("{key}.tmp"));
        crate::run::write_file(&tmp, text)?;
        let path = self.path(key);
        fs::rename(&tmp, &path).map_err(|e| {
            anyhow!("cannot move {} to {} ({e}): the cache folder must be writable", tmp.display(), path.display())
        })?;
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_changed_netlist_byte_misses() {
        let dir = tempfile::tempdir().unwrap();
        let netlist = dir.path().join("cell.spice");
        let model = dir.path().join("models.lib");
        fs::write(&netlist, "X0 a b c d nfet w=0.42 l=0.15\n").unwrap();
        fs::write(&model, ".param x=1\n").unwrap();
        let a = key("deck", &[netlist.clone()], &[model.clone()], "ngspice-45").unwrap();
        assert_eq!(a, key("deck", &[netlist.clone()], &[model.clone()], "ngspice-45").unwrap());
        fs::write(&netlist, "X0 a b c d nfet w=0.42 l=0.16\n").unwrap();
        let b = key("deck", &[netlist.clone()], &[model.clone()], "ngspice-45").unwrap();
        assert_ne!(a, b);
        fs::write(&model, ".param x=2\n").unwrap();
        assert_ne!(b, key("deck", &[netlist.clone()], &[model.clone()], "ngspice-45").unwrap());
        assert_ne!(b, key("deck", &[netlist.clone()], &[model], "ngspice-46").unwrap());
    }

    #[test]
    fn a_copy_of_the_project_elsewhere_finds_the_same_key() {
        let one = tempfile::tempdir().unwrap();
        let two = tempfile::tempdir().unwrap();
        let deck_of = |dir: &Path| format!(".include \"{}\"\n.end\n", dir.join("cell.spice").display());
        for dir in [one.path(), two.path()] {
            fs::write(dir.join("cell.spice"), "X0 a b c d nfet w=0.42 l=0.15\n").unwrap();
        }
        let a = key(&deck_of(one.path()), &[one.path().join("cell.spice")], &[], "v").unwrap();
        let b = key(&deck_of(two.path()), &[two.path().join("cell.spice")], &[], "v").unwrap();
        assert_eq!(a, b);
        fs::write(two.path().join("cell.spice"), "X0 a b c d nfet w=0.42 l=0.30\n").unwrap();
        assert_ne!(a, key(&deck_of(two.path()), &[two.path().join("cell.spice")], &[], "v").unwrap());
        fs::write(two.path().join("other.spice"), "X0 a b c d nfet w=0.42 l=0.15\n").unwrap();
        let renamed = format!(".include \"{}\"\n.end\n", two.path().join("other.spice").display());
        assert_ne!(a, key(&renamed, &[two.path().join("other.spice")], &[], "v").unwrap());
    }

    #[test]
    fn a_missing_input_fails() {
        let dir = tempfile::tempdir().unwrap();
        assert!(key("deck", &[dir.path().join("none.spice")], &[], "v").is_err());
    }

    #[test]
    fn a_cache_that_cannot_be_written_is_named() {
        let dir = tempfile::tempdir().unwrap();
        let run = dir.path().join("run");
        fs::create_dir(&run).unwrap();
        fs::write(run.join(ngspice::RECORDS), "point a=1\nend\n").unwrap();
        // a file where the cache folder must be
        fs::write(dir.path().join("cache"), "").unwrap();
        let cache = Cache { dir: dir.path().join("cache") };
        let e = cache.put("k", &run).unwrap_err().to_string();
        assert!(e.contains(&dir.path().join("cache").display().to_string()) && e.contains("no file may stand"), "{e}");
        let e = Cache { dir: dir.path().to_path_buf() }.put("k", &dir.path().join("none")).unwrap_err().to_string();
        assert!(e.contains(&dir.path().join("none").join(ngspice::RECORDS).display().to_string()), "{e}");
    }

    #[test]
    fn damaged_cache_entry_is_an_error() {
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache { dir: dir.path().to_path_buf() };
        fs::write(dir.path().join("k.records"), "point a=1\n").unwrap();
        assert!(cache.get("k", &["point"]).is_err());
        assert!(cache.get("absent", &["point"]).unwrap().is_none());
        fs::write(dir.path().join("k.records"), "point a=1\nend\n").unwrap();
        assert_eq!(cache.get("k", &["point"]).unwrap().unwrap().len(), 1);
    }
}

#[cfg(test)]
mod model_tests {
    use super::*;

    #[test]
    fn a_changed_included_model_file_misses() {
        let dir = tempfile::tempdir().unwrap();
        fs::write(dir.path().join("entry.lib"), ".lib tt\n.include params.spice\n.endl tt\n").unwrap();
        fs::write(dir.path().join("params.spice"), ".param toxe=4.1e-9\n").unwrap();
        let key_of = || {
            let models = crate::kit::model_files(&dir.path().join("entry.lib")).unwrap();
            key("deck", &[], &models, "ngspice-45").unwrap()
        };
        let before = key_of();
        fs::write(dir.path().join("params.spice"), ".param toxe=4.2e-9\n").unwrap();
        assert_ne!(before, key_of());
    }
}
