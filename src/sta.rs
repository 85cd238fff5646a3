use crate::corner::CornerContext;
use crate::liberty::group::parse_library;
use crate::liberty::read;
use anyhow::{anyhow, bail, Context, Result};
use nom::{
    branch::alt,
    bytes::complete::{tag, take_while1},
    character::complete::{char, multispace0, one_of, space0, space1},
    combinator::{all_consuming, map, opt, recognize, rest},
    multi::separated_list0,
    number::complete::recognize_float,
    sequence::{delimited, preceded, terminated, tuple},
    IResult,
};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Instant;

pub mod latch;

pub const MAP_SCRIPT: &str = "sta/map.tcl";
pub const TIMING_SCRIPT: &str = "sta/synchronizer.tcl";
/// Files of a run folder.
pub const MAP_LOG: &str = "yosys.log";
pub const TIMING_LOG: &str = "sta.log";
pub const REPORT: &str = "report.txt";
/// Nets of the design that the scripts and the path bench name.
pub const CLOCK: &str = "clock";
pub const INPUT: &str = "async_in";
pub const FIRST: &str = "first";
/// The active-low reset of the design of a cell with a clear or preset.
pub const RESET: &str = "reset_n";

/// A synchronizer design and the names its mapping and timing use.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Design {
    pub file: &'static str,
    pub top: &'static str,
    /// The mapped netlist, a file of the run folder.
    pub mapped: &'static str,
    /// The input that resets both stages, active low; the timing holds it inactive.
    pub reset: Option<&'static str>,
}

pub const SYNC2: Design = Design { file: "designs/sync2.v", top: "sync2", mapped: "sync2.mapped.v", reset: None };
pub const SYNC2_RESET: Design =
    Design { file: "designs/sync2_reset.v", top: "sync2_reset", mapped: "sync2_reset.mapped.v", reset: Some(RESET) };

/// The design a flip-flop's synchronizer is built from: the one with a reset where the cell's
/// `ff` group in `library` has a clear or a preset, the plain one otherwise.
pub fn design(library: &Path, cell: &str) -> Result<Design> {
    let text = fs::read(library).with_context(|| format!("cannot read the library {}", library.display()))?;
    design_of_text(&String::from_utf8_lossy(&text), cell).map_err(|e| anyhow!("{}: {e:#}", library.display()))
}

pub fn design_of_text(text: &str, cell: &str) -> Result<Design> {
    let keep = |kind: &str, args: &[String]| kind == "cell" && args.first().map(String::as_str) == Some(cell);
    let library = parse_library(text, &keep)?;
    if library.children("cell").next().is_none() {
        bail!("the library holds no cell {cell}");
    }
    let group = library.child("cell", cell)?;
    let flops: Vec<_> = group.children("ff").collect();
    let ff = match flops.as_slice() {
        [one] => *one,
        [] if group.children("latch").next().is_some() => {
            bail!("{cell} is a latch, and the two-flop synchronizer takes a flip-flop")
        }
        [] => bail!("{cell} has no ff group, so its synchronizer cannot be chosen"),
        _ => bail!("{cell} has {} ff groups where one must be", flops.len()),
    };
    let mut reset = false;
    for name in ["clear", "preset"] {
        match ff.simple(name) {
            Some(function) if function.trim().is_empty() => bail!("{cell} has an empty {name} in its ff group"),
            Some(_) => reset = true,
            None => {}
        }
    }
    Ok(if reset { SYNC2_RESET } else { SYNC2 })
}

/// What OpenSTA reported for the synchronizer's path, in seconds.
#[derive(Clone, Debug, PartialEq)]
pub struct Timed {
    /// Setup slack of the worst path: t = period − t_co − t_su, the resolution time.
    pub slack: f64,
    /// Arrival at the second stage's data pin of its rising and of its falling edge.
    pub arrival_rise: Option<f64>,
    pub arrival_fall: Option<f64>,
    /// The worst path's lines, from its startpoint to its slack, verbatim.
    pub lines: Vec<String>,
    pub report: PathBuf,
}

/// The clock and load a synchronizer is timed with: seconds and farads.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Setting {
    pub period: f64,
    /// Transition by the library's own slew thresholds.
    pub clock_slew: f64,
    /// Capacitance added on the first stage's output wire, beside the second stage's pin.
    pub load: f64,
}

/// One mapping and timing run, kept in its folder.
#[derive(Clone, Debug)]
pub struct Run {
    pub timed: Timed,
    pub design: Design,
    pub folder: PathBuf,
    /// The mapped Verilog netlist.
    pub netlist: PathBuf,
    /// Wall times of Yosys and of OpenSTA.
    pub map_seconds: f64,
    pub timing_seconds: f64,
}

/// The synchronizer of `cell` mapped onto `library` and timed at `period` with the bench's clock
/// slew, nothing added to the wire between the stages.
pub fn synchronizer(root: &Path, ctx: &CornerContext, cell: &str, inverter: &str, library: &Path, period: f64) -> Result<Timed> {
    let setting = Setting { period, clock_slew: ctx.clock_slew(cell)?, load: 0.0 };
    Ok(run(root, ctx, cell, inverter, library, &setting, "slack")?.timed)
}

/// Folder of a run: `build/sta/PLACE/CORNER/CELL/LIBRARY/LABEL`, LIBRARY the library's file stem.
pub fn folder(root: &Path, ctx: &CornerContext, cell: &str, library: &Path, label: &str) -> Result<PathBuf> {
    let stem = library
        .file_stem()
        .and_then(|s| s.to_str())
        .ok_or_else(|| anyhow!("the library {} has no file name", library.display()))?;
    Ok(root.join("build/sta").join(ctx.place()).join(&ctx.corner.name).join(cell).join(stem).join(label))
}

/// Map and time the synchronizer in a run folder of its own, emptied first.
pub fn run(
    root: &Path,
    ctx: &CornerContext,
    cell: &str,
    inverter: &str,
    library: &Path,
    setting: &Setting,
    label: &str,
) -> Result<Run> {
    let header = read::header(library)?;
    let time = read::time_unit_seconds(&header)?;
    let capacitance = read::capacitance_unit_farads(&header)?;
    if !(setting.period > 0.0 && setting.clock_slew > 0.0 && setting.load >= 0.0) {
        bail!("a synchronizer is timed at a positive period and clock slew and a load of at least zero: {setting:?}");
    }
    let design = design(library, cell)?;
    let folder = folder(root, ctx, cell, library, label)?;
    if folder.exists() {
        fs::remove_dir_all(&folder).with_context(|| format!("cannot empty {}", folder.display()))?;
    }
    crate::run::create_folder(&folder)?;
    let library = fs::canonicalize(library).with_context(|| format!("the library {} is missing", library.display()))?;
    let started = Instant::now();
    let netlist = folder.join(design.mapped);
    tool(
        "yosys",
        &["-c"],
        &root.join(MAP_SCRIPT),
        &[
            ("LIBERTY", library.display().to_string()),
            ("CELL", cell.to_string()),
            ("INVERTER", inverter.to_string()),
            ("DESIGN", root.join(design.file).display().to_string()),
            ("TOP", design.top.to_string()),
            ("NETLIST", netlist.display().to_string()),
        ],
        &folder,
        MAP_LOG,
    )?;
    let map_seconds = started.elapsed().as_secs_f64();
    if !netlist.exists() {
        bail!("Yosys wrote no netlist {}; see {}", netlist.display(), folder.join(MAP_LOG).display());
    }
    let report = folder.join(REPORT);
    let started = Instant::now();
    tool(
        "sta",
        &["-no_init", "-no_splash", "-exit"],
        &root.join(TIMING_SCRIPT),
        &[
            ("LIBERTY", library.display().to_string()),
            ("NETLIST", netlist.display().to_string()),
            ("TOP", design.top.to_string()),
            ("RESET", design.reset.unwrap_or("").to_string()),
            ("PERIOD", (setting.period / time).to_string()),
            ("CLOCK_TRANSITION", (setting.clock_slew / time).to_string()),
            ("LOAD", (setting.load / capacitance).to_string()),
            ("REPORT", report.display().to_string()),
        ],
        &folder,
        TIMING_LOG,
    )?;
    let timing_seconds = started.elapsed().as_secs_f64();
    let log = folder.join(TIMING_LOG);
    let warned = warnings(&fs::read_to_string(&log).with_context(|| format!("cannot read {}", log.display()))?);
    if !warned.is_empty() {
        bail!("OpenSTA warned, so its report may not time the path as set: {}; see {}", warned.join(" | "), log.display());
    }
    let text = fs::read_to_string(&report).with_context(|| format!("OpenSTA wrote no report {}", report.display()))?;
    let timed = parse_report(&text, &report, time)?;
    Ok(Run { timed, design, folder, netlist, map_seconds, timing_seconds })
}

/// Warning lines of a tool's log, trimmed.
fn warnings(log: &str) -> Vec<String> {
    log.lines().map(str::trim).filter(|l| l.to_ascii_lowercase().starts_with("warning")).map(String::from).collect()
}

/// Run a tool on a script in `folder`, its output kept in `log` there; a tool that cannot start
/// or ends in failure is an error naming the log.
fn tool(program: &str, options: &[&str], script: &Path, env: &[(&str, String)], folder: &Path, log: &str) -> Result<()> {
    if !script.exists() {
        bail!("the script {} is missing", script.display());
    }
    let log = folder.join(log);
    let file = fs::File::create(&log).with_context(|| format!("cannot create {}", log.display()))?;
    let mut command = Command::new(program);
    command
        .args(options)
        .arg(script)
        .current_dir(folder)
        .stdin(Stdio::null())
        .stdout(file.try_clone()?)
        .stderr(file);
    for (name, value) in env {
        command.env(name, value);
    }
    let status = command.status().map_err(|e| anyhow!("cannot run {program} ({e}); it must be on PATH"))?;
    if !status.success() {
        let text = fs::read_to_string(&log).unwrap_or_default();
        let said: Vec<&str> =
            text.lines().filter(|l| l.starts_with("ERROR") || l.starts_with("Error")).map(str::trim).take(3).collect();
        bail!(
            "{program} {} failed ({status}): {}; see {}",
            script.display(),
            if said.is_empty() { "it printed no error line".to_string() } else { said.join(" | ") },
            log.display()
        );
    }
    Ok(())
}

/// One line of a path report, as the parser read it.
#[derive(Clone, Debug, PartialEq)]
enum Line<'a> {
    Startpoint(&'a str),
    Endpoint(&'a str),
    Group,
    Type(&'a str),
    Blank,
    Heading,
    Rule,
    NoPaths,
    /// Delay (absent on summary lines), time, edge mark, description.
    Row { delay: Option<f64>, time: f64, mark: Option<char>, description: &'a str },
}

fn float(input: &str) -> IResult<&str, f64> {
    let (rest, text) = recognize_float(input)?;
    match text.parse::<f64>() {
        Ok(v) if v.is_finite() => Ok((rest, v)),
        _ => Err(nom::Err::Error(nom::error::Error::new(input, nom::error::ErrorKind::Float))),
    }
}

fn name(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| !c.is_whitespace())(input)
}

fn row(input: &str) -> IResult<&str, Line<'_>> {
    map(
        tuple((
            preceded(space0, float),
            opt(preceded(space1, float)),
            preceded(space1, opt(terminated(one_of("^v"), char(' ')))),
            preceded(space0, recognize(tuple((take_while1(|c: char| !c.is_whitespace()), rest)))),
        )),
        |(first, second, mark, description)| match second {
            Some(time) => Line::Row { delay: Some(first), time, mark, description: description.trim_end() },
            None => Line::Row { delay: None, time: first, mark, description: description.trim_end() },
        },
    )(input)
}

fn path_line(input: &str) -> IResult<&str, Line<'_>> {
    alt((
        all_consuming(map(delimited(tag("Startpoint: "), name, rest), Line::Startpoint)),
        all_consuming(map(delimited(tag("Endpoint: "), name, rest), Line::Endpoint)),
        all_consuming(map(preceded(tag("Path Group: "), name), |_| Line::Group)),
        all_consuming(map(preceded(tag("Path Type: "), name), Line::Type)),
        all_consuming(map(
            tuple((space0, tag("Delay"), space1, tag("Time"), space1, tag("Description"), space0)),
            |_| Line::Heading,
        )),
        all_consuming(map(tuple((space0, take_while1(|c| c == '-'), space0)), |_| Line::Rule)),
        all_consuming(map(tuple((tag("No paths found."), space0)), |_| Line::NoPaths)),
        all_consuming(map(space0, |_| Line::Blank)),
        all_consuming(row),
    ))(input)
}

fn unit_line(input: &str) -> IResult<&str, (&str, &str)> {
    all_consuming(tuple((preceded(space0, name), delimited(space1, name, space0))))(input)
}

/// Seconds in a time unit as OpenSTA prints it: 1ns, 1ps, 10ps.
fn unit_seconds(text: &str) -> Option<f64> {
    let split = text.find(|c: char| c.is_ascii_alphabetic())?;
    let count: f64 = text[..split].parse().ok().filter(|v: &f64| v.is_finite() && *v > 0.0)?;
    let scale = match &text[split..] {
        "s" => 1.0,
        "ms" => 1e-3,
        "us" => 1e-6,
        "ns" => 1e-9,
        "ps" => 1e-12,
        "fs" => 1e-15,
        _ => return None,
    };
    Some(count * scale)
}

/// A path row other than the arrival, required and slack lines: a clock edge, a clock or
/// input delay, the setup time, or a pin `inst/PIN (cell)` or port `name (in)`.
fn known_row(description: &str) -> bool {
    const FIXED: [&str; 6] = [
        "clock network delay (ideal)",
        "clock network delay (propagated)",
        "clock reconvergence pessimism",
        "library setup time",
        "input external delay",
        "output external delay",
    ];
    if FIXED.contains(&description) {
        return true;
    }
    if let Some(rest) = description.strip_prefix("clock ") {
        return rest.ends_with(" (rise edge)") || rest.ends_with(" (fall edge)");
    }
    let mut words = description.split(' ');
    match (words.next(), words.next(), words.next()) {
        (Some(pin), Some(cell), None) if cell.len() > 2 && cell.starts_with('(') && cell.ends_with(')') => {
            !pin.is_empty() && (pin.contains('/') || matches!(cell, "(in)" | "(out)"))
        }
        _ => false,
    }
}

/// One path the report holds, in the library's time unit.
#[derive(Clone, Debug)]
struct Reported {
    startpoint: String,
    endpoint: String,
    arrival: f64,
    slack: f64,
    /// Edge mark of the last data row, the endpoint's pin.
    endpoint_mark: Option<char>,
    lines: Vec<String>,
}

fn read_path(lines: &[(usize, &str)], section: &str, report: &Path) -> Result<Reported> {
    let at = |line: usize| format!("{} line {}", report.display(), line);
    let mut startpoint = None;
    let mut endpoint = None;
    let mut arrivals = Vec::new();
    let mut required = Vec::new();
    let mut slack = None;
    let mut last_data_mark = None;
    let mut endpoint_mark = None;
    let mut kept = Vec::new();
    // the rows' delays before the arrival, and before the required time
    let mut sums = [(0.0, 0usize); 2];
    for &(number, text) in lines {
        let (_, line) = path_line(text).map_err(|_| anyhow!("{}: cannot read '{}' in the {} path", at(number), text.trim(), section))?;
        if startpoint.is_some() && slack.is_none() {
            kept.push(text.trim_end().to_string());
        }
        match line {
            Line::Startpoint(name) => {
                if startpoint.replace(name.to_string()).is_some() {
                    bail!("{}: a second startpoint in the {} path", at(number), section);
                }
                kept.push(text.trim_end().to_string());
            }
            Line::Endpoint(name) => endpoint = Some(name.to_string()),
            Line::NoPaths => bail!("{}: OpenSTA found no {} path", at(number), section),
            Line::Type(kind) if kind != "max" => bail!("{}: the {} path is of type {}, not max", at(number), section, kind),
            Line::Row { description, time, mark, delay } => {
                if startpoint.is_none() {
                    bail!("{}: a path row before the startpoint of the {} path", at(number), section);
                }
                match description {
                    "data arrival time" => {
                        if arrivals.is_empty() {
                            endpoint_mark = last_data_mark;
                        }
                        arrivals.push(time);
                    }
                    "data required time" => required.push(time),
                    "slack (MET)" | "slack (VIOLATED)" => {
                        if slack.replace(time).is_some() {
                            bail!("{}: a second slack in the {} path", at(number), section);
                        }
                    }
                    d if !known_row(d) => bail!("{}: cannot read '{}' in the {} path", at(number), text.trim(), section),
                    _ => {
                        if delay.is_some() || mark.is_some() {
                            last_data_mark = mark;
                        }
                        let part = if arrivals.is_empty() { Some(0) } else if required.is_empty() { Some(1) } else { None };
                        if let (Some(part), Some(delay)) = (part, delay) {
                            sums[part].0 += delay;
                            sums[part].1 += 1;
                        }
                    }
                }
            }
            _ => {}
        }
    }
    let missing = |what: &str| anyhow!("{}: the {} path has no {}", report.display(), section, what);
    let startpoint = startpoint.ok_or_else(|| missing("startpoint"))?;
    let endpoint = endpoint.ok_or_else(|| missing("endpoint"))?;
    let arrival = *arrivals.first().ok_or_else(|| missing("data arrival time"))?;
    let required_time = *required.first().ok_or_else(|| missing("data required time"))?;
    let slack = slack.ok_or_else(|| missing("slack line"))?;
    // printed to 6 digits: each value is off by half a unit of the last digit at most
    let digit = 1e-6 * arrival.abs().max(required_time.abs()).max(1.0);
    let summary_arrival = arrivals.get(1).copied().ok_or_else(|| missing("summary of the data arrival time"))?;
    if (summary_arrival + arrival).abs() > digit {
        bail!(
            "{}: the {} path's arrival is {} in its rows and {} in its summary",
            report.display(),
            section,
            arrival,
            -summary_arrival
        );
    }
    for ((sum, rows), (total, what)) in sums.iter().zip([(arrival, "arrival"), (required_time, "required time")]) {
        // each row and the total are rounded by half a digit at most
        if (sum - total).abs() > 0.5 * (*rows as f64 + 1.0) * digit {
            bail!("{}: the {} path's {} is {} and its rows' delays add up to {}", report.display(), section, what, total, sum);
        }
    }
    if (required_time - arrival - slack).abs() > 2.0 * digit {
        bail!(
            "{}: the {} path's slack {} is not its required time {} less its arrival {}",
            report.display(),
            section,
            slack,
            required_time,
            arrival
        );
    }
    Ok(Reported { startpoint, endpoint, arrival, slack, endpoint_mark, lines: kept })
}

/// Read a report of `sta/synchronizer.tcl`: its units, the worst path, and the paths of the
/// rising and the falling edge at the second stage's data pin where it holds them. `time_unit`
/// is the library's, in seconds, and the report must print times in it.
pub fn parse_report(text: &str, report: &Path, time_unit: f64) -> Result<Timed> {
    let mut lines: Vec<(usize, &str)> = text.lines().enumerate().map(|(i, l)| (i + 1, l)).collect();
    if lines.first().map(|(_, l)| l.starts_with("Generated by ")).unwrap_or(false) {
        lines.remove(0);
    }
    if lines.iter().all(|(_, l)| l.trim().is_empty()) {
        bail!("{}: the report is empty", report.display());
    }
    let mut sections: Vec<(&str, Vec<(usize, &str)>)> = Vec::new();
    for (number, line) in lines {
        let heading = match line.trim_end() {
            "units" => Some("units"),
            "path worst" => Some("worst"),
            "path rise" => Some("rise"),
            "path fall" => Some("fall"),
            _ => None,
        };
        match (heading, sections.last_mut()) {
            (Some(name), _) => {
                if sections.iter().any(|(n, _)| *n == name) {
                    bail!("{} line {}: a second '{}' section", report.display(), number, line.trim());
                }
                sections.push((name, Vec::new()));
            }
            (None, Some((_, body))) => body.push((number, line)),
            (None, None) if line.trim().is_empty() => {}
            (None, None) => bail!("{} line {}: '{}' stands outside every section", report.display(), number, line.trim()),
        }
    }
    let section = |name: &str| sections.iter().find(|(n, _)| *n == name).map(|(_, body)| body.as_slice());

    let units = section("units").ok_or_else(|| anyhow!("{}: the report has no units", report.display()))?;
    let mut reported = None;
    for &(number, line) in units {
        if line.trim().is_empty() {
            continue;
        }
        let (_, (quantity, unit)) =
            unit_line(line).map_err(|_| anyhow!("{} line {}: cannot read '{}' in the units", report.display(), number, line.trim()))?;
        if quantity == "time" {
            let seconds = unit_seconds(unit)
                .ok_or_else(|| anyhow!("{} line {}: unknown time unit {}", report.display(), number, unit))?;
            reported = Some(seconds);
        }
    }
    let reported = reported.ok_or_else(|| anyhow!("{}: the report's units have no time", report.display()))?;
    if (reported / time_unit - 1.0).abs() > 1e-9 {
        bail!(
            "{}: the report's time unit is {:e} s and the library's {:e} s",
            report.display(),
            reported,
            time_unit
        );
    }

    let worst = section("worst").ok_or_else(|| anyhow!("{}: the report has no worst path", report.display()))?;
    let worst = read_path(worst, "worst", report)?;
    let mut arrivals = [None, None];
    for (slot, (name, mark)) in arrivals.iter_mut().zip([("rise", '^'), ("fall", 'v')]) {
        let Some(body) = section(name) else { continue };
        let path = read_path(body, name, report)?;
        if path.startpoint != worst.startpoint || path.endpoint != worst.endpoint {
            bail!(
                "{}: the {} path runs from {} to {}, the worst from {} to {}",
                report.display(),
                name,
                path.startpoint,
                path.endpoint,
                worst.startpoint,
                worst.endpoint
            );
        }
        if path.endpoint_mark != Some(mark) {
            bail!("{}: the {} path ends on an edge marked {:?}", report.display(), name, path.endpoint_mark);
        }
        *slot = Some(path.arrival * time_unit);
    }
    Ok(Timed {
        slack: worst.slack * time_unit,
        arrival_rise: arrivals[0],
        arrival_fall: arrivals[1],
        lines: worst.lines,
        report: report.to_path_buf(),
    })
}

/// One cell instance of a mapped netlist, its pins in the order written.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    pub pins: Vec<(String, String)>,
    /// Pins written with no net, `.PIN()`.
    pub open: Vec<String>,
}

impl Instance {
    pub fn net(&self, pin: &str) -> Option<&str> {
        self.pins.iter().find(|(p, _)| p == pin).map(|(_, n)| n.as_str())
    }

    /// The pin on a net; exactly one must be.
    pub fn pin_on(&self, net: &str) -> Result<&str> {
        let pins: Vec<&str> = self.pins.iter().filter(|(_, n)| n == net).map(|(p, _)| p.as_str()).collect();
        match pins.as_slice() {
            [one] => Ok(one),
            _ => bail!("{} {} has {} pins on net {}", self.cell, self.name, pins.len(), net),
        }
    }
}

/// A flat structural Verilog netlist as Yosys's `write_verilog -noattr` writes it.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Mapped {
    pub top: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub wires: Vec<String>,
    pub instances: Vec<Instance>,
    /// `assign left = right;`
    pub assigns: Vec<(String, String)>,
}

impl Mapped {
    /// The instances with a pin on a net.
    pub fn on(&self, net: &str) -> Vec<&Instance> {
        self.instances.iter().filter(|i| i.pins.iter().any(|(_, n)| n == net)).collect()
    }
}

fn identifier(input: &str) -> IResult<&str, &str> {
    recognize(tuple((
        take_while1(|c: char| c.is_ascii_alphabetic() || c == '_'),
        nom::bytes::complete::take_while(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '$'),
    )))(input)
}

fn list(input: &str) -> IResult<&str, Vec<&str>> {
    separated_list0(delimited(multispace0, char(','), multispace0), identifier)(input)
}

/// `.PIN(net)`, or `.PIN()` for a pin left unconnected.
fn connection(input: &str) -> IResult<&str, (&str, Option<&str>)> {
    tuple((
        preceded(char('.'), identifier),
        delimited(
            tuple((multispace0, char('('), multispace0)),
            opt(identifier),
            tuple((multispace0, char(')'))),
        ),
    ))(input)
}

enum Statement<'a> {
    Module(&'a str),
    Declare(&'a str, Vec<&'a str>),
    Assign(&'a str, &'a str),
    Instance(Instance),
}

fn statement(input: &str) -> IResult<&str, Statement<'_>> {
    let ws = multispace0;
    all_consuming(delimited(
        ws,
        alt((
            map(
                tuple((tag("module"), multispace0, identifier, ws, char('('), ws, list, ws, char(')'))),
                |(_, _, name, _, _, _, _, _, _)| Statement::Module(name),
            ),
            map(
                tuple((alt((tag("input"), tag("output"), tag("wire"))), space1, list)),
                |(kind, _, names)| Statement::Declare(kind, names),
            ),
            map(
                tuple((tag("assign"), space1, identifier, ws, char('='), ws, identifier)),
                |(_, _, left, _, _, _, right)| Statement::Assign(left, right),
            ),
            map(
                tuple((
                    identifier,
                    space1,
                    identifier,
                    ws,
                    char('('),
                    ws,
                    separated_list0(delimited(ws, char(','), ws), connection),
                    ws,
                    char(')'),
                )),
                |(cell, _, name, _, _, _, pins, _, _)| {
                    Statement::Instance(Instance {
                        cell: cell.to_string(),
                        name: name.to_string(),
                        pins: pins.iter().filter_map(|(p, n)| n.map(|n| (p.to_string(), n.to_string()))).collect(),
                        open: pins.iter().filter(|(_, n)| n.is_none()).map(|(p, _)| p.to_string()).collect(),
                    })
                },
            ),
        )),
        ws,
    ))(input)
}

/// Read a mapped netlist of one module. Escaped names, buses and expressions are refused: the
/// path bench turns every net into a SPICE node by its name.
pub fn read_mapped(path: &Path) -> Result<Mapped> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read the mapped netlist {}", path.display()))?;
    parse_mapped(&text).with_context(|| format!("the mapped netlist {}", path.display()))
}

pub fn parse_mapped(text: &str) -> Result<Mapped> {
    let mut body = String::with_capacity(text.len());
    let mut rest = text;
    while let Some(start) = rest.find("/*") {
        body.push_str(&rest[..start]);
        let end = rest[start..].find("*/").ok_or_else(|| anyhow!("a comment never closes"))?;
        rest = &rest[start + end + 2..];
    }
    body.push_str(rest);
    if body.contains("//") {
        bail!("line comments are not part of a netlist Yosys writes");
    }
    let body = body.trim_end();
    let body = body.strip_suffix("endmodule").ok_or_else(|| anyhow!("the netlist does not end with endmodule"))?;
    let mut mapped = Mapped::default();
    let mut statements = body.split(';').collect::<Vec<_>>();
    if statements.last().map(|s| s.trim().is_empty()) != Some(true) {
        bail!("text after the last ';': {:?}", statements.last().unwrap_or(&"").trim());
    }
    statements.pop();
    for (index, text) in statements.into_iter().enumerate() {
        let (_, parsed) = statement(text).map_err(|_| anyhow!("cannot read statement {}: {:?}", index + 1, text.trim()))?;
        match parsed {
            Statement::Module(name) if index == 0 => mapped.top = name.to_string(),
            Statement::Module(_) => bail!("a second module in statement {}", index + 1),
            _ if index == 0 => bail!("the netlist does not open with a module"),
            Statement::Declare(kind, names) => {
                let into = match kind {
                    "input" => &mut mapped.inputs,
                    "output" => &mut mapped.outputs,
                    _ => &mut mapped.wires,
                };
                into.extend(names.into_iter().map(String::from));
            }
            Statement::Assign(left, right) => mapped.assigns.push((left.to_string(), right.to_string())),
            Statement::Instance(instance) => {
                if mapped.instances.iter().any(|i| i.name == instance.name) {
                    bail!("instance {} appears twice", instance.name);
                }
                let mut written: Vec<&str> = instance.pins.iter().map(|(p, _)| p.as_str()).chain(instance.open.iter().map(String::as_str)).collect();
                written.sort_unstable();
                if let Some(pin) = written.windows(2).find(|w| w[0] == w[1]) {
                    bail!("instance {} has pin {} twice", instance.name, pin[0]);
                }
                mapped.instances.push(instance);
            }
        }
    }
    if mapped.top.is_empty() {
        bail!("the netlist holds no module");
    }
    for instance in &mapped.instances {
        for (pin, net) in &instance.pins {
            if !mapped.wires.contains(net) && !mapped.inputs.contains(net) && !mapped.outputs.contains(net) {
                bail!("{} pin {} is on net {}, which is not declared", instance.name, pin, net);
            }
        }
    }
    Ok(mapped)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sta").join(name)
    }

    fn read(name: &str) -> Result<Timed> {
        let path = case(name);
        let text = fs::read_to_string(&path).unwrap();
        parse_report(&text, &path, 1e-9)
    }

    fn fails_naming_the_report(name: &str, wanted: &str) {
        let error = format!("{:#}", read(name).unwrap_err());
        assert!(error.contains(&case(name).display().to_string()), "{error}");
        assert!(error.contains(wanted), "{name}: {error}");
    }

    #[test]
    fn good_report() {
        let timed = read("good.txt").unwrap();
        assert!((timed.slack - 0.574609e-9).abs() < 1e-18, "{timed:?}");
        assert!((timed.arrival_rise.unwrap() - 0.324175e-9).abs() < 1e-18, "{timed:?}");
        assert!((timed.arrival_fall.unwrap() - 0.335285e-9).abs() < 1e-18, "{timed:?}");
        assert!(timed.lines[0].starts_with("Startpoint: first_reg"), "{:?}", timed.lines);
        assert!(timed.lines.last().unwrap().ends_with("slack (MET)"), "{:?}", timed.lines);
        assert!(timed.lines.iter().any(|l| l.contains("library setup time")));
        assert_eq!(timed.report, case("good.txt"));
    }

    #[test]
    fn a_report_in_picoseconds_is_read_in_its_unit() {
        let text = fs::read_to_string(case("good.txt")).unwrap();
        let ps = text.replace(" time 1ns", " time 1ps");
        let timed = parse_report(&ps, Path::new("ps.txt"), 1e-12).unwrap();
        assert!((timed.slack - 0.574609e-12).abs() < 1e-21);
        let error = parse_report(&ps, Path::new("ps.txt"), 1e-9).unwrap_err().to_string();
        assert!(error.contains("ps.txt") && error.contains("time unit"), "{error}");
    }

    #[test]
    fn an_empty_report_fails() {
        fails_naming_the_report("empty.txt", "empty");
    }

    #[test]
    fn a_report_without_the_slack_line_fails() {
        fails_naming_the_report("no_slack.txt", "has no slack line");
    }

    #[test]
    fn a_report_without_the_path_fails() {
        fails_naming_the_report("no_path.txt", "OpenSTA found no worst path");
    }

    #[test]
    fn a_garbled_line_in_the_path_fails() {
        fails_naming_the_report("garbled.txt", "line 21: cannot read '0.335285    0.3352#5 v first_reg/Q");
    }

    #[test]
    fn each_missing_part_of_a_path_fails() {
        let text = fs::read_to_string(case("good.txt")).unwrap();
        let worst_end = text.find("path rise").unwrap();
        for needle in ["Startpoint:", "Endpoint:", "data arrival time", "data required time", "slack (MET)"] {
            let (worst, others) = text.split_at(worst_end);
            let kept: Vec<&str> = worst.lines().filter(|l| !l.contains(needle)).collect();
            let cut = format!("{}\n{}", kept.join("\n"), others);
            let error = parse_report(&cut, Path::new("cut.txt"), 1e-9).unwrap_err().to_string();
            assert!(error.starts_with("cut.txt"), "{needle}: {error}");
        }
    }

    #[test]
    fn inconsistent_or_mislabelled_paths_fail() {
        let text = fs::read_to_string(case("good.txt")).unwrap();
        // a slack that is not required less arrival
        let wrong = text.replacen("0.574609   slack (MET)", "0.574629   slack (MET)", 1);
        assert!(parse_report(&wrong, Path::new("r.txt"), 1e-9).unwrap_err().to_string().contains("is not its required time"));
        let near = text.replacen("0.574609   slack (MET)", "0.574610   slack (MET)", 1);
        assert!(parse_report(&near, Path::new("r.txt"), 1e-9).is_ok());
        // rise and fall sections swapped
        let swapped = text.replace("path rise", "path other").replace("path fall", "path rise").replace("path other", "path fall");
        let error = parse_report(&swapped, Path::new("r.txt"), 1e-9).unwrap_err().to_string();
        assert!(error.contains("ends on an edge marked"), "{error}");
        // a path of another type
        assert!(parse_report(&text.replacen("Path Type: max", "Path Type: min", 1), Path::new("r.txt"), 1e-9).is_err());
        assert!(parse_report(&text.replacen("units", "unit", 1), Path::new("r.txt"), 1e-9).is_err());
        assert!(parse_report(&format!("{text}path worst\n"), Path::new("r.txt"), 1e-9).is_err());
        assert!(parse_report(&text.replacen("slack (MET)", "slack (unknown)", 1), Path::new("r.txt"), 1e-9).is_err());
    }

    #[test]
    fn t_of_a_flop_with_qn_alone_is_the_period_less_clock_to_qn_the_inverter_and_setup() {
        // DFFHQNx1_ASAP7_75t_R's synchronizer at the design point, time in ps
        let path = case("qn_inverter.txt");
        let text = fs::read_to_string(&path).unwrap();
        let timed = parse_report(&text, &path, 1e-12).unwrap();
        // the report's own lines: clock-to-QN, the inverter after QN, the setup time
        let (period, t_co, t_inv, t_su) = (1000.0, 57.582310, 10.172873, 4.046273);
        let t = (period - t_co - t_inv - t_su) * 1e-12;
        assert!((timed.slack - t).abs() < 1e-16, "{} against {}", timed.slack, t);
        let inverter = "  10.172873   67.755180 ^ first_inv/Y (INVx1_ASAP7_75t_R)";
        assert!(timed.lines.iter().any(|l| l == inverter), "{:?}", timed.lines);
        // without the inverter's line the path no longer adds up
        let lost = text.replacen(&format!("{inverter}\n"), "", 1);
        let error = parse_report(&lost, &path, 1e-12).unwrap_err().to_string();
        assert!(error.contains("rows' delays add up to 57.58231"), "{error}");
    }

    #[test]
    fn rows_that_do_not_add_up_to_the_arrival_or_the_required_time_fail() {
        let text = fs::read_to_string(case("good.txt")).unwrap();
        // a row's delay one digit off still adds up; ten digits off, either way, does not
        let rows = [("   0.335285    0.335285 v first_reg/Q", ["0.335286", "0.335295", "0.335275"]), ("  -0.090106    0.909894   library setup time", ["-0.090105", "-0.090096", "-0.090116"])];
        for (row, [near, high, low]) in rows {
            let delay = row.split_whitespace().next().unwrap();
            assert!(parse_report(&text.replacen(row, &row.replacen(delay, near, 1), 1), Path::new("r.txt"), 1e-9).is_ok());
            for wrong in [high, low] {
                let error = parse_report(&text.replacen(row, &row.replacen(delay, wrong, 1), 1), Path::new("r.txt"), 1e-9).unwrap_err().to_string();
                assert!(error.contains("rows' delays add up to"), "{error}");
            }
        }
        // a row lost from the data path
        let lost = text.replacen("   0.335285    0.335285 v first_reg/Q (sky130_fd_sc_hd__dfxtp_1)\n", "", 1);
        let error = parse_report(&lost, Path::new("r.txt"), 1e-9).unwrap_err().to_string();
        assert!(error.contains("arrival is 0.335285 and its rows' delays add up to 0"), "{error}");
    }

    #[test]
    fn a_path_row_of_an_unknown_kind_fails() {
        let text = fs::read_to_string(case("good.txt")).unwrap();
        for (from, to) in [
            ("library setup time", "library hold time"),
            ("clock network delay (ideal)", "clock network delay (estimated)"),
            ("first_reg/Q (sky130_fd_sc_hd__dfxtp_1)", "first_reg/Q sky130_fd_sc_hd__dfxtp_1"),
            ("first_reg/Q (sky130_fd_sc_hd__dfxtp_1)", "first_reg (sky130_fd_sc_hd__dfxtp_1)"),
        ] {
            assert!(text.contains(from), "{from}");
            let error = parse_report(&text.replacen(from, to, 1), Path::new("r.txt"), 1e-9).unwrap_err().to_string();
            assert!(error.contains("cannot read") && error.contains(to), "{to}: {error}");
        }
        for row in ["clock clock (rise edge)", "second_reg/D (sky130_fd_sc_hd__dfxtp_1)", "async_in (in)", "clock reconvergence pessimism"] {
            assert!(known_row(row), "{row}");
        }
    }

    #[test]
    fn rise_and_fall_paths_are_optional_and_kept_apart() {
        let text = fs::read_to_string(case("good.txt")).unwrap();
        let worst_only = &text[..text.find("path rise").unwrap()];
        let timed = parse_report(worst_only, Path::new("r.txt"), 1e-9).unwrap();
        assert_eq!((timed.arrival_rise, timed.arrival_fall), (None, None));
        assert!((timed.slack - 0.574609e-9).abs() < 1e-18);
    }

    const MAPPED_TEXT: &str = "/* Generated by Yosys 0.69 */\n\nmodule sync2(clock, async_in, sync_out);\n  input clock;\n  wire clock;\n  input async_in;\n  wire async_in;\n  output sync_out;\n  wire sync_out;\n  wire first;\n  wire second;\n  cellname first_reg (\n    .CLK(clock),\n    .D(async_in),\n    .Q(first)\n  );\n  cellname second_reg (\n    .CLK(clock),\n    .D(first),\n    .Q(second)\n  );\n  assign sync_out = second;\nendmodule\n";

    #[test]
    fn mapped_netlist() {
        let m = parse_mapped(MAPPED_TEXT).unwrap();
        assert_eq!(m.top, "sync2");
        assert_eq!(m.inputs, ["clock", "async_in"]);
        assert_eq!(m.instances.len(), 2);
        assert_eq!(m.instances[1].net("D"), Some("first"));
        assert_eq!(m.instances[0].pin_on("first").unwrap(), "Q");
        assert_eq!(m.on("first").len(), 2);
        assert_eq!(m.assigns, [("sync_out".to_string(), "second".to_string())]);
    }

    #[test]
    fn garbled_mapped_netlists_fail() {
        for (old, new) in [
            (".D(first)", ".D(first[0])"),
            (".D(first)", ".D(\\first )"),
            (".D(first)", ".D(nowhere)"),
            ("second_reg", "first_reg"),
            ("endmodule", ""),
            ("assign sync_out = second;", "assign sync_out = ~second;"),
            ("module sync2", "module sync2();\nmodule other"),
        ] {
            assert!(MAPPED_TEXT.contains(old));
            assert!(parse_mapped(&MAPPED_TEXT.replace(old, new)).is_err(), "{new}");
        }
        assert!(parse_mapped("").is_err());
    }

    #[test]
    fn a_missing_tool_fails() {
        let dir = tempfile::tempdir().unwrap();
        let script = dir.path().join("script.tcl");
        fs::write(&script, "").unwrap();
        let error = tool("nokit-yosys", &[], &script, &[], dir.path(), "nokit.log").unwrap_err().to_string();
        assert!(error.contains("cannot run nokit-yosys"), "{error}");
        let error = tool("nokit-yosys", &[], &dir.path().join("none.tcl"), &[], dir.path(), "nokit.log").unwrap_err().to_string();
        assert!(error.contains("none.tcl is missing"), "{error}");
    }

    #[test]
    fn a_tool_that_fails_names_its_log() {
        let dir = tempfile::tempdir().unwrap();
        let script = dir.path().join("script.tcl");
        fs::write(&script, "error \"nokit is no cell\"\n").unwrap();
        let error = tool("sta", &["-no_init", "-no_splash", "-exit"], &script, &[], dir.path(), TIMING_LOG).unwrap_err().to_string();
        assert!(error.contains("nokit is no cell") && error.contains(TIMING_LOG), "{error}");
    }

    const FLOPS: &str = "library (l) {\n  cell (plain) { ff (IQ, IQ_N) { clocked_on : \"CLK\"; next_state : \"D\"; } }\n  cell (cleared) { ff (IQ, IQ_N) { clocked_on : \"CLK\"; next_state : \"D\"; clear : \"!RESET_B\"; } }\n  cell (preset) { ff (IQ, IQ_N) { clocked_on : \"CLK\"; next_state : \"D\"; preset : \"!SET_B\"; } }\n  cell (latch) { latch (IQ, IQ_N) { enable : \"GATE\"; data_in : \"D\"; } }\n  cell (none) { area : 1; }\n  cell (twice) { ff (IQ, IQ_N) { clocked_on : \"CLK\"; next_state : \"D\"; } ff (IR, IR_N) { clocked_on : \"CLK\"; next_state : \"D\"; } }\n  cell (empty) { ff (IQ, IQ_N) { clocked_on : \"CLK\"; next_state : \"D\"; clear : \"\"; } }\n}\n";

    #[test]
    fn a_cell_with_a_clear_or_a_preset_takes_the_design_with_a_reset() {
        assert_eq!(design_of_text(FLOPS, "plain").unwrap(), SYNC2);
        assert_eq!(design_of_text(FLOPS, "cleared").unwrap(), SYNC2_RESET);
        assert_eq!(design_of_text(FLOPS, "preset").unwrap(), SYNC2_RESET);
        let hand = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/reset_flop.lib")).unwrap();
        assert_eq!(design_of_text(&hand, "sg13g2_dfrbp_1").unwrap(), SYNC2_RESET);
        for (cell, wanted) in [
            ("latch", "latch is a latch"),
            ("none", "none has no ff group"),
            ("twice", "twice has 2 ff groups"),
            ("empty", "empty has an empty clear"),
            ("nokit", "the library holds no cell nokit"),
        ] {
            let error = format!("{:#}", design_of_text(FLOPS, cell).unwrap_err());
            assert!(error.contains(wanted), "{cell}: {error}");
        }
        let error = design_of_text("library (l) {\n}\n", "plain").unwrap_err().to_string();
        assert!(error.contains("holds no cell plain"), "{error}");
        assert!(design_of_text(&FLOPS[..FLOPS.len() / 2], "plain").is_err());
        let error = format!("{:#}", design(Path::new("nokit.lib"), "plain").unwrap_err());
        assert!(error.contains("cannot read the library nokit.lib"), "{error}");
    }

    #[test]
    fn each_design_file_holds_its_top_and_the_nets_the_scripts_name() {
        for design in [SYNC2, SYNC2_RESET] {
            let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(design.file);
            let text = fs::read_to_string(&path).unwrap();
            assert!(text.contains(&format!("module {} (", design.top)), "{}", path.display());
            for net in [CLOCK, INPUT, FIRST].into_iter().chain(design.reset) {
                assert!(text.contains(net), "{}: {net}", path.display());
            }
            assert_eq!(text.contains(RESET), design.reset.is_some(), "{}", path.display());
        }
    }

    #[test]
    fn a_pin_written_open_is_kept_apart_and_a_pin_written_twice_fails() {
        let open = MAPPED_TEXT.replace("    .Q(first)\n", "    .Q(first),\n    .Q_N()\n");
        let m = parse_mapped(&open).unwrap();
        assert_eq!(m.instances[0].open, ["Q_N"]);
        assert_eq!(m.instances[0].net("Q_N"), None);
        assert!(m.instances[1].open.is_empty());
        let twice = MAPPED_TEXT.replace("    .Q(first)\n", "    .Q(first),\n    .Q()\n");
        assert!(parse_mapped(&twice).unwrap_err().to_string().contains("pin Q twice"));
        let twice = MAPPED_TEXT.replace("    .Q(first)\n", "    .Q(first),\n    .Q(second)\n");
        assert!(parse_mapped(&twice).is_err());
    }

    #[test]
    fn warnings_of_a_log_are_found() {
        let log = "Warning 1244: x.lib line 68, unknown timing_type nokit_rising.\nsomething else\n  Warning: There is 1 input port missing set_input_delay.\nwarn\n";
        assert_eq!(
            warnings(log),
            ["Warning 1244: x.lib line 68, unknown timing_type nokit_rising.", "Warning: There is 1 input port missing set_input_delay."]
        );
        assert!(warnings("").is_empty());
    }
}
