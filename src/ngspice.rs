use crate::kit::{Kit, Paths};
use anyhow::{anyhow, bail, Context, Result};
use nom::{
    bytes::complete::take_while1,
    character::complete::{char, space0, space1},
    combinator::{all_consuming, map, opt, recognize},
    multi::many0,
    number::complete::recognize_float,
    sequence::{preceded, separated_pair, tuple},
    IResult,
};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

/// File the control blocks append their records to, inside the run folder.
pub const RECORDS: &str = "records.txt";
pub const DECK: &str = "deck.sp";
pub const LOG: &str = "ngspice.log";
/// Seconds since start and records lines written, one line each time the count changed.
pub const TIMING: &str = "timing.txt";
/// ngspice's start-up file in the folder it runs in.
pub const START_UP: &str = ".spiceinit";

/// One line a control block wrote: `head key=value ... [name = number]`.
#[derive(Clone, Debug, PartialEq)]
pub struct Record {
    pub head: String,
    pub fields: Vec<(String, String)>,
    pub value: Option<(String, f64)>,
    /// 1-based line in the records file.
    pub line: usize,
}

impl Record {
    pub fn field(&self, key: &str) -> Result<&str> {
        self.fields
            .iter()
            .find(|(k, _)| k == key)
            .map(|(_, v)| v.as_str())
            .ok_or_else(|| anyhow!("record on line {} has no field '{}'", self.line, key))
    }

    pub fn number(&self, key: &str) -> Result<f64> {
        let text = self.field(key)?;
        parse_number(text)
            .ok_or_else(|| anyhow!("record on line {}: field '{}' is not a number: {}", self.line, key, text))
    }

    pub fn integer(&self, key: &str) -> Result<i64> {
        let text = self.field(key)?;
        text.parse::<i64>()
            .map_err(|_| anyhow!("record on line {}: field '{}' is not an integer: {}", self.line, key, text))
    }

    /// The printed value; it must carry the given name.
    pub fn value(&self, name: &str) -> Result<f64> {
        match &self.value {
            Some((n, v)) if n == name => Ok(*v),
            Some((n, _)) => bail!("record on line {} prints '{}' where '{}' was expected", self.line, n, name),
            None => bail!("record on line {} has no printed value '{}'", self.line, name),
        }
    }
}

/// A finite number as ngspice writes it (1.5E-10, -1, 2.000000000000000e+00).
pub fn parse_number(text: &str) -> Option<f64> {
    let value: f64 = text.trim().parse().ok()?;
    value.is_finite().then_some(value)
}

fn word(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_')(input)
}

fn field_value(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| !c.is_whitespace() && c != '=')(input)
}

fn field(input: &str) -> IResult<&str, (&str, &str)> {
    preceded(space1, separated_pair(word, char('='), field_value))(input)
}

fn printed(input: &str) -> IResult<&str, (&str, &str)> {
    preceded(
        space1,
        separated_pair(word, tuple((space0, char('='), space0)), recognize(recognize_float)),
    )(input)
}

fn record_line(input: &str) -> IResult<&str, (&str, Vec<(&str, &str)>, Option<(&str, &str)>)> {
    all_consuming(map(
        tuple((word, many0(field), opt(printed), space0)),
        |(head, fields, value, _)| (head, fields, value),
    ))(input)
}

/// Parse one records line; anything outside the grammar is an error.
pub fn parse_record(text: &str, line: usize) -> Result<Record> {
    let (_, (head, fields, value)) = record_line(text)
        .map_err(|_| anyhow!("line {} is not a record: {:?}", line, text))?;
    let value = match value {
        Some((name, number)) => {
            let v = parse_number(number)
                .ok_or_else(|| anyhow!("line {}: '{}' is not a finite number", line, number))?;
            Some((name.to_string(), v))
        }
        None => None,
    };
    Ok(Record {
        head: head.to_string(),
        fields: fields.into_iter().map(|(k, v)| (k.to_string(), v.to_string())).collect(),
        value,
        line,
    })
}

/// Parse a records file. Every line must be a record whose head is in `known`, and the last
/// must be `end`, so a session cut short is an error.
pub fn parse_records(text: &str, known: &[&str]) -> Result<Vec<Record>> {
    let mut records = Vec::new();
    let mut ended = false;
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        if raw.trim().is_empty() {
            continue;
        }
        if ended {
            bail!("line {}: record after 'end': {:?}", line, raw);
        }
        let record = parse_record(raw.trim_end(), line)?;
        if record.head == "end" {
            ended = true;
            continue;
        }
        if record.head == "error" {
            bail!("line {}: the control block reported an error: {}", line, raw.trim());
        }
        if !known.contains(&record.head.as_str()) {
            bail!("line {}: unknown record '{}': {:?}", line, record.head, raw);
        }
        records.push(record);
    }
    if !ended {
        bail!("the records end before the session's 'end' line (session cut short)");
    }
    Ok(records)
}

/// Lines of an ngspice log that void a run. The operating point's stepping warnings are
/// benign when ngspice's transient operating point then finishes, once for each failure.
pub fn log_errors(log: &str) -> Vec<String> {
    let stepping_failed = log.matches("source stepping failed").count();
    let recovered = log.matches("Transient op finished successfully").count();
    let stepping = |line: &str| {
        recovered >= stepping_failed
            && ["Dynamic gmin stepping failed", "True gmin stepping failed", "source stepping failed"]
                .iter()
                .any(|w| line.contains(w))
    };
    const SIGNS: [&str; 9] = [
        "error",
        "failed",
        "timestep too small",
        "singular matrix",
        "aborted",
        "no such vector",
        "not found",
        "warning: can't find",
        "could not find",
    ];
    log.lines()
        .filter(|line| !stepping(line))
        .filter(|line| {
            let lower = line.to_ascii_lowercase();
            SIGNS.iter().any(|s| lower.contains(s))
        })
        .map(|s| s.trim().to_string())
        .collect()
}

/// ngspice's version line, part of every cache key.
pub fn version() -> Result<String> {
    static VERSION: OnceLock<std::result::Result<String, String>> = OnceLock::new();
    VERSION
        .get_or_init(|| {
            let out = Command::new("ngspice").arg("-v").output().map_err(|e| format!("cannot run ngspice -v: {}", crate::run::not_started("ngspice", &e)))?;
            let text = String::from_utf8_lossy(&out.stdout).to_string();
            text.lines()
                .find(|l| l.contains("ngspice-"))
                .map(|l| l.trim_matches(|c: char| c == '*' || c.is_whitespace()).to_string())
                .ok_or_else(|| "ngspice -v printed no version line".to_string())
        })
        .clone()
        .map_err(|e| anyhow!(e))
}

/// A finished ngspice run.
#[derive(Debug)]
pub struct Run {
    pub folder: PathBuf,
    pub records: Vec<Record>,
}

/// Write `deck` into `folder` (emptied first), run `ngspice -b` there on one thread, and parse
/// the records the control block appended. Any ngspice error, an unknown record or a missing
/// `end` fails the run and names the folder.
/// An ngspice run that ended in an error, or whose records are missing or garbled.
#[derive(Debug)]
pub struct Failed {
    pub folder: PathBuf,
    pub why: String,
}

impl std::fmt::Display for Failed {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "ngspice run in {} failed: {}", self.folder.display(), self.why)
    }
}

impl std::error::Error for Failed {}

/// The ngspice run a failure came from, anywhere in its chain of causes.
pub fn failed_run(error: &anyhow::Error) -> Option<&Failed> {
    error.chain().find_map(|e| e.downcast_ref::<Failed>())
}

/// Copy the ngspice start-up file of the kit whose models the deck loads into the run folder,
/// where ngspice reads it before the deck, with its variables written out, and return the
/// environment it names. The copy is made at run time so that no kit file enters the project.
pub fn start_up(folder: &Path, deck: &str) -> Result<Vec<(&'static str, String)>> {
    start_up_of(folder, deck, &Kit::ALL.map(Paths::of))
}

fn start_up_of(folder: &Path, deck: &str, kits: &[Paths]) -> Result<Vec<(&'static str, String)>> {
    for paths in kits {
        let Some(start) = &paths.start_up else { continue };
        if !deck.contains(paths.models.to_string_lossy().as_ref()) {
            continue;
        }
        let text = start.resolved()?;
        crate::run::write_file(&folder.join(START_UP), text)?;
        return Ok(start.environment.clone());
    }
    Ok(Vec::new())
}

pub fn run(folder: &Path, deck: &str, extra_files: &[(&str, &str)], known: &[&str]) -> Result<Run> {
    run_watched(folder, deck, extra_files, known, &|_| {})
}

/// As `run`, calling `progress` with the count of records written so far while ngspice runs.
pub fn run_watched(
    folder: &Path,
    deck: &str,
    extra_files: &[(&str, &str)],
    known: &[&str],
    progress: &(dyn Fn(usize) + Sync),
) -> Result<Run> {
    if folder.exists() {
        fs::remove_dir_all(folder).map_err(|e| {
            anyhow!("cannot empty the run folder {} ({e}): it and the folder above it must be writable", folder.display())
        })?;
    }
    crate::run::create_folder(folder)?;
    crate::run::write_file(&folder.join(DECK), deck)?;
    for (name, text) in extra_files {
        crate::run::write_file(&folder.join(name), text)?;
    }
    let environment = start_up(folder, deck)?;
    let created = |name: &str| {
        let path = folder.join(name);
        fs::File::create(&path).map_err(|e| anyhow!("cannot create {} ({e}): the run folder must be writable", path.display()))
    };
    let mut child = Command::new("ngspice")
        .args(["-b", DECK, "-o", LOG])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .envs(environment)
        .stdin(std::process::Stdio::null())
        .stdout(created("ngspice.stdout")?)
        .stderr(created("ngspice.stderr")?)
        .spawn()
        .map_err(|e| anyhow!("cannot start ngspice in {}: {}", folder.display(), crate::run::not_started("ngspice", &e)))?;
    // when each records line appeared, for the cost per point
    let started = std::time::Instant::now();
    let mut timing = String::new();
    let mut last = 0;
    let status = loop {
        if let Some(status) = child.try_wait().with_context(|| format!("cannot wait for ngspice in {}", folder.display()))? {
            break status;
        }
        // whole lines only: a point echoes its head before it simulates
        let written = fs::read_to_string(folder.join(RECORDS)).map(|t| t.matches('\n').count()).unwrap_or(0);
        if written != last {
            timing.push_str(&format!("{:.1} {}\n", started.elapsed().as_secs_f64(), written));
            last = written;
        }
        progress(written);
        std::thread::sleep(std::time::Duration::from_millis(500));
    };
    timing.push_str(&format!("{:.1} end\n", started.elapsed().as_secs_f64()));
    crate::run::write_file(&folder.join(TIMING), timing)?;
    // ngspice writes some errors (a step too small) to stderr even with -o
    let mut log = fs::read_to_string(folder.join(LOG)).unwrap_or_default();
    for stream in ["ngspice.stdout", "ngspice.stderr"] {
        log.push_str(&fs::read_to_string(folder.join(stream)).unwrap_or_default());
    }
    let fail = |why: String| anyhow::Error::new(Failed { folder: folder.to_path_buf(), why });
    let errors = log_errors(&log);
    if !status.success() {
        let said = if errors.is_empty() { String::new() } else { format!("; the log reports: {}", errors[..errors.len().min(3)].join(" | ")) };
        return Err(fail(format!("{status}{said}")));
    }
    if !errors.is_empty() {
        return Err(fail(format!("the log reports: {}", errors[..errors.len().min(3)].join(" | "))));
    }
    let text = fs::read_to_string(folder.join(RECORDS))
        .map_err(|e| fail(format!("no records file ({e})")))?;
    let records = parse_records(&text, known).map_err(|e| fail(e.to_string()))?;
    Ok(Run { folder: folder.to_path_buf(), records })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn record_with_fields_and_value() {
        let r = parse_record("point kind=search edge=rise u=1.23457E-13 final=1 completion = 1.523456789012345e-09", 4).unwrap();
        assert_eq!(r.head, "point");
        assert_eq!(r.field("edge").unwrap(), "rise");
        assert_eq!(r.number("u").unwrap(), 1.23457e-13);
        assert_eq!(r.value("completion").unwrap(), 1.523456789012345e-09);
        assert!(r.value("other").is_err());
    }

    #[test]
    fn garbled_lines_fail() {
        assert!(parse_record("point kind=search completion = nan", 1).is_err());
        assert!(parse_record("point kind=search completion = ", 1).is_err());
        assert!(parse_record("Reset re-loads circuit * deck", 1).is_err());
        assert!(parse_record("point kind=", 1).is_err());
    }

    #[test]
    fn unknown_head_and_missing_end_fail() {
        assert!(parse_records("point a=1\nend\n", &["point"]).is_ok());
        assert!(parse_records("point a=1\n", &["point"]).is_err());
        assert!(parse_records("other a=1\nend\n", &["point"]).is_err());
        assert!(parse_records("error why=meas\nend\n", &["point"]).is_err());
        assert!(parse_records("end\npoint a=1\n", &["point"]).is_err());
    }

    #[test]
    fn truncated_record_file_fails() {
        let full = "pass edge=rise\npoint a=1 completion = 1e-9\nend\n";
        let cut = &full[..full.len() - 10];
        assert!(parse_records(cut, &["pass", "point"]).is_err());
    }

    #[test]
    fn log_error_lines_are_found() {
        assert!(log_errors("Doing analysis at TEMP = 25\nNo. of Data Rows : 10\n").is_empty());
        assert_eq!(log_errors("Error: measure tq failed!\n").len(), 1);
        assert_eq!(log_errors("doAnalyses: TRAN:  Timestep too small\n").len(), 1);
    }

    #[test]
    fn a_deck_of_a_kit_with_a_start_up_file_gets_a_copy_and_its_environment() {
        let dir = tempfile::tempdir().unwrap();
        let ihp = Paths::of(Kit::IhpSg13g2);
        let deck = format!("* bench\n.lib \"{}\" mos_tt\n.end\n", ihp.models.display());
        let environment = start_up(dir.path(), &deck).unwrap();
        assert!(environment.contains(&("PDK", "ihp-sg13g2".to_string())), "{environment:?}");
        let copy = fs::read_to_string(dir.path().join(START_UP)).unwrap();
        assert_eq!(copy, ihp.start_up.as_ref().unwrap().resolved().unwrap());
        assert!(copy.contains("ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi") && !copy.contains("$PDK"), "{copy}");
        let other = tempfile::tempdir().unwrap();
        let sky130 = format!(".lib \"{}\" tt\n", Paths::of(Kit::Sky130).models.display());
        assert!(start_up(other.path(), &sky130).unwrap().is_empty());
        assert!(!other.path().join(START_UP).exists());
    }

    #[test]
    fn a_missing_start_up_file_fails_naming_it() {
        let dir = tempfile::tempdir().unwrap();
        let mut paths = Paths::of(Kit::IhpSg13g2);
        let gone = dir.path().join("kit/.spiceinit");
        paths.models = dir.path().join("kit/models.lib");
        paths.start_up.as_mut().unwrap().file = gone.clone();
        let deck = format!(".lib \"{}\" mos_tt\n", paths.models.display());
        let err = start_up_of(dir.path(), &deck, &[paths]).unwrap_err().to_string();
        assert!(err.contains(&gone.display().to_string()), "{err}");
    }

    #[test]
    fn stepping_warnings_count_only_without_recovery() {
        let failed = "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nWarning: source stepping failed\n";
        let recovered = format!("{failed}Note: Transient op started\nNote: Transient op finished successfully\n");
        assert!(log_errors(&recovered).is_empty());
        assert_eq!(log_errors(failed).len(), 3);
        // two failures, one recovery
        assert_eq!(log_errors(&format!("{recovered}{failed}")).len(), 6);
    }
}
