use crate::cli::Selection;
use crate::run;
use anyhow::Result;
use std::path::Path;

pub fn run(root: &Path, selection: &Selection, jobs: Option<usize>) -> Result<i32> {
    let results = run::run(root, selection, jobs, false)?;
    let mut code = 0;
    for (path, left_out) in run::write_libraries(root, &results)? {
        println!("wrote {}", path.strip_prefix(root).unwrap_or(&path).display());
        for line in left_out {
            println!("left out of the library: {line}");
            code = 1;
        }
    }
    Ok(code)
}
