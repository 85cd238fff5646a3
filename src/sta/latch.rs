use super::{float, name, path_line, read_mapped, tool, unit_line, unit_seconds, Line, Mapped, Setting};
use super::{CLOCK, FIRST, INPUT, MAP_LOG, MAP_SCRIPT, REPORT, TIMING_LOG};
use crate::corner::CornerContext;
use crate::liberty::model::TimingType;
use crate::liberty::read;
use crate::points::Edge;
use anyhow::{anyhow, bail, Context, Result};
use nom::{
    branch::alt,
    bytes::complete::{tag, take_while1},
    character::complete::{char, space0, space1},
    combinator::{all_consuming, map, value},
    sequence::{preceded, terminated, tuple},
    IResult,
};
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

pub const DESIGN: &str = "designs/latch2.v";
pub const TOP: &str = "latch2";
pub const TIMING_SCRIPT: &str = "sta/latch_synchronizer.tcl";
/// Files of a run folder.
pub const MAPPED: &str = "latch2.mapped.v";
/// The enable pin of the kits' latches, whose clock-to-Q table gives the bench's clock slew.
pub const ENABLE: &str = "GATE";

/// Each printed value is off by half a unit of its sixth decimal at most (`-digits 6`), in the
/// library's time unit.
const HALF_DIGIT: f64 = 0.5e-6;

/// One term of t: its value in seconds and the report lines it was read from, verbatim.
#[derive(Clone, Debug, PartialEq)]
pub struct Term {
    pub value: f64,
    pub lines: Vec<String>,
}

/// The resolution time after the first latch closes, for one data edge:
/// t = period/2 + t_inv − t_su,2 − (t_DQ − t_su,1), every term read from OpenSTA's report.
#[derive(Clone, Debug, PartialEq)]
pub struct Resolution {
    pub edge: Edge,
    /// The second latch's enable pulse width: half the period.
    pub half_period: Term,
    /// The inverter's delay to the second latch's closing edge: the enable's opening latency
    /// and the latency difference between its closing and opening edges.
    pub inverter: Term,
    /// Setup time of the second latch.
    pub setup_second: Term,
    /// From the first latch's data pin to the second's.
    pub data_to_q: Term,
    /// Setup time of the first latch, before whose closing edge the data arrives.
    pub setup_first: Term,
    /// The margin in the time-borrowing lines: max time borrow less actual time borrow, plus
    /// the slack (zero while the second latch borrows within its limit).
    pub margin: Term,
}

impl Resolution {
    pub fn t(&self) -> f64 {
        self.half_period.value + self.inverter.value - self.setup_second.value - (self.data_to_q.value - self.setup_first.value)
    }

    /// The terms, one a line, each with the report lines it came from: times in ps.
    pub fn lines(&self) -> Vec<String> {
        let mut out = Vec::new();
        let terms = [
            ("period/2", &self.half_period),
            ("+ t_inv", &self.inverter),
            ("- t_su,2", &self.setup_second),
            ("- t_DQ", &self.data_to_q),
            ("+ t_su,1", &self.setup_first),
        ];
        for (label, term) in terms {
            for (index, line) in term.lines.iter().enumerate() {
                let head = if index == 0 { format!("{label:<9} {:>10.3} ps", term.value * 1e12) } else { String::new() };
                out.push(format!("{head:<23}   {}", line.trim()));
            }
        }
        out.push(format!("{:<9} {:>10.3} ps", "= t", self.t() * 1e12));
        for (index, line) in self.margin.lines.iter().enumerate() {
            let head = if index == 0 { format!("{:<9} {:>10.3} ps", "margin", self.margin.value * 1e12) } else { String::new() };
            out.push(format!("{head:<23}   {}", line.trim()));
        }
        out
    }
}

/// The resolution time of least t; the first of equal ones.
pub fn worst(edges: &[Resolution]) -> Option<&Resolution> {
    edges.iter().reduce(|least, next| if next.t() < least.t() { next } else { least })
}

/// What OpenSTA reported for a latch synchronizer: both data edges.
#[derive(Clone, Debug, PartialEq)]
pub struct LatchTimed {
    edges: Vec<Resolution>,
    pub report: PathBuf,
}

impl LatchTimed {
    /// The rising data edge, then the falling one.
    pub fn edges(&self) -> &[Resolution] {
        &self.edges
    }

    pub fn worst(&self) -> &Resolution {
        worst(&self.edges).expect("a parsed report holds both edges")
    }

    /// The resolution time of the synchronizer, seconds: the lesser of the two edges'.
    pub fn t(&self) -> f64 {
        self.worst().t()
    }

    /// Both edges' terms for the MTBF report, the edge that sets t first.
    pub fn lines(&self) -> Vec<String> {
        let worst = self.worst();
        let mut out = Vec::new();
        let others = self.edges.iter().filter(|e| !std::ptr::eq(*e, worst));
        for (index, edge) in std::iter::once(worst).chain(others).enumerate() {
            let role = if index == 0 { "sets t" } else { "for comparison" };
            out.push(format!("data {} at both latches, {role}:", edge.edge.name()));
            out.extend(edge.lines().into_iter().map(|l| format!("  {l}")));
        }
        out
    }
}

/// One mapping and timing run, kept in its folder.
#[derive(Clone, Debug)]
pub struct LatchRun {
    pub timed: LatchTimed,
    pub folder: PathBuf,
    /// The mapped Verilog netlist.
    pub netlist: PathBuf,
    /// Wall times of Yosys and of OpenSTA.
    pub map_seconds: f64,
    pub timing_seconds: f64,
}

/// The middle clock-slew index of the latch's enable-to-Q cell_rise table in the kit's Liberty,
/// seconds: the bench's clock slew, as the flip-flop's comes from its clock pin.
pub fn clock_slew(ctx: &CornerContext, cell: &str) -> Result<f64> {
    let table = ctx.kit_tables.table(cell, "Q", ENABLE, TimingType::RisingEdge, "cell_rise")?;
    if table.index_1.is_empty() {
        bail!("{}: the cell_rise table of {} from {} has no index_1", ctx.liberty.display(), cell, ENABLE);
    }
    Ok(table.index_1[table.index_1.len() / 2])
}

/// The latch synchronizer of `cell` mapped onto `library` and timed at `period` with the bench's
/// clock slew, nothing added to the wire between the stages.
pub fn synchronizer(root: &Path, ctx: &CornerContext, cell: &str, inverter: &str, library: &Path, period: f64) -> Result<LatchTimed> {
    let setting = Setting { period, clock_slew: clock_slew(ctx, cell)?, load: 0.0 };
    let folder = super::folder(root, ctx, cell, library, "resolution")?;
    Ok(run(root, &folder, cell, inverter, library, &setting)?.timed)
}

/// Map and time the latch synchronizer in `folder`, emptied first.
pub fn run(root: &Path, folder: &Path, cell: &str, inverter: &str, library: &Path, setting: &Setting) -> Result<LatchRun> {
    let header = read::header(library)?;
    let time = read::time_unit_seconds(&header)?;
    let capacitance = read::capacitance_unit_farads(&header)?;
    if !(setting.period > 0.0 && setting.clock_slew > 0.0 && setting.load >= 0.0) {
        bail!("a synchronizer is timed at a positive period and clock slew and a load of at least zero: {setting:?}");
    }
    if folder.exists() {
        fs::remove_dir_all(folder).with_context(|| format!("cannot empty {}", folder.display()))?;
    }
    crate::run::create_folder(folder)?;
    let library = fs::canonicalize(library).with_context(|| format!("the library {} is missing", library.display()))?;
    let started = Instant::now();
    let netlist = folder.join(MAPPED);
    tool(
        "yosys",
        &["-c"],
        &root.join(MAP_SCRIPT),
        &[
            ("LIBERTY", library.display().to_string()),
            ("CELL", cell.to_string()),
            ("INVERTER", inverter.to_string()),
            ("DESIGN", root.join(DESIGN).display().to_string()),
            ("TOP", TOP.to_string()),
            ("NETLIST", netlist.display().to_string()),
        ],
        folder,
        MAP_LOG,
    )?;
    let map_seconds = started.elapsed().as_secs_f64();
    if !netlist.exists() {
        bail!("Yosys wrote no netlist {}; see {}", netlist.display(), folder.join(MAP_LOG).display());
    }
    let mapped = read_mapped(&netlist)?;
    check_mapped(&mapped, cell, inverter).with_context(|| format!("the mapped netlist {}", netlist.display()))?;
    let report = folder.join(REPORT);
    let started = Instant::now();
    tool(
        "sta",
        &["-no_init", "-no_splash", "-exit"],
        &root.join(TIMING_SCRIPT),
        &[
            ("LIBERTY", library.display().to_string()),
            ("NETLIST", netlist.display().to_string()),
            ("TOP", TOP.to_string()),
            ("PERIOD", (setting.period / time).to_string()),
            ("CLOCK_TRANSITION", (setting.clock_slew / time).to_string()),
            ("LOAD", (setting.load / capacitance).to_string()),
            ("REPORT", report.display().to_string()),
        ],
        folder,
        TIMING_LOG,
    )?;
    let timing_seconds = started.elapsed().as_secs_f64();
    let text = fs::read_to_string(&report).with_context(|| format!("OpenSTA wrote no report {}", report.display()))?;
    let timed = parse_report(&text, &report, time)?;
    Ok(LatchRun { timed, folder: folder.to_path_buf(), netlist, map_seconds, timing_seconds })
}

/// Two latches of `cell` and one `inverter`: the first takes the asynchronous input and is
/// enabled by the clock, the second takes the first's output and is enabled on the same pin
/// through the inverter.
pub fn check_mapped(mapped: &Mapped, cell: &str, inverter: &str) -> Result<()> {
    let latches: Vec<_> = mapped.instances.iter().filter(|i| i.cell == cell).collect();
    let inverters: Vec<_> = mapped.instances.iter().filter(|i| i.cell == inverter).collect();
    if latches.len() != 2 || inverters.len() != 1 || mapped.instances.len() != 3 {
        bail!(
            "it holds {} {cell}, {} {inverter} and {} instances in all, where two latches and one inverter are needed",
            latches.len(),
            inverters.len(),
            mapped.instances.len()
        );
    }
    let first = mapped.on(INPUT).into_iter().find(|i| i.cell == cell).ok_or_else(|| anyhow!("no {cell} takes {INPUT}"))?;
    let second = latches.iter().find(|i| i.name != first.name).expect("two latches");
    let enable = first.pin_on(CLOCK)?;
    first.pin_on(FIRST)?;
    second.pin_on(FIRST)?;
    let gate = second.net(enable).ok_or_else(|| anyhow!("{} has no pin {enable}", second.name))?;
    if gate == CLOCK {
        bail!("the second latch {} is enabled by the clock itself", second.name);
    }
    let inverter = inverters[0];
    inverter.pin_on(CLOCK)?;
    inverter.pin_on(gate).with_context(|| format!("the second latch {} is not enabled through {}", second.name, inverter.name))?;
    Ok(())
}

/// What a path row describes.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Row<'a> {
    ClockEdge { clock: &'a str, rise: bool },
    NetworkDelay,
    Pessimism,
    InputDelay,
    GivenToStartpoint,
    BorrowedFromEndpoint,
    Arrival,
    Required,
    Slack,
    Pin { pin: &'a str, cell: &'a str },
}

fn row_kind(description: &str) -> IResult<&str, Row<'_>> {
    all_consuming(alt((
        map(
            tuple((tag("clock "), name, tag(" ("), alt((tag("rise"), tag("fall"))), tag(" edge)"))),
            |(_, clock, _, edge, _)| Row::ClockEdge { clock, rise: edge == "rise" },
        ),
        value(Row::NetworkDelay, tag("clock network delay (propagated)")),
        value(Row::Pessimism, tag("clock reconvergence pessimism")),
        value(Row::InputDelay, tag("input external delay")),
        value(Row::GivenToStartpoint, tag("time given to startpoint")),
        value(Row::BorrowedFromEndpoint, tag("time borrowed from endpoint")),
        value(Row::Arrival, tag("data arrival time")),
        value(Row::Required, tag("data required time")),
        value(Row::Slack, alt((tag("slack (MET)"), tag("slack (VIOLATED)")))),
        map(
            tuple((name, tag(" ("), take_while1(|c: char| c != ')' && !c.is_whitespace()), char(')'))),
            |(pin, _, cell, _)| Row::Pin { pin, cell },
        ),
    )))(description)
}

/// A line of the time-borrowing information.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Borrow {
    PulseWidth,
    LatencyDifference,
    Setup,
    Max,
    Actual,
}

fn borrow_line(input: &str) -> IResult<&str, (Borrow, f64)> {
    all_consuming(tuple((
        alt((
            value(Borrow::PulseWidth, terminated(name, tag(" nominal pulse width"))),
            value(Borrow::LatencyDifference, tag("clock latency difference")),
            value(Borrow::Setup, tag("library setup time")),
            value(Borrow::Max, tag("max time borrow")),
            value(Borrow::Actual, tag("actual time borrow")),
        )),
        terminated(preceded(space1, float), space0),
    )))(input)
}

#[derive(Clone, Debug, PartialEq)]
enum LatchLine<'a> {
    Path(Line<'a>),
    BorrowHeading,
    Borrow(Borrow, f64),
}

fn latch_line(input: &str) -> IResult<&str, LatchLine<'_>> {
    alt((
        value(LatchLine::BorrowHeading, all_consuming(tuple((tag("Time Borrowing Information"), space0)))),
        map(borrow_line, |(kind, v)| LatchLine::Borrow(kind, v)),
        map(path_line, LatchLine::Path),
    ))(input)
}

/// A value of the report, in the library's time unit, with its line.
#[derive(Clone, Debug)]
struct Value {
    value: f64,
    line: String,
}

#[derive(Clone, Debug)]
struct PathRow<'a> {
    kind: Row<'a>,
    delay: Option<f64>,
    time: f64,
    mark: Option<char>,
    line: String,
}

/// One latch check of the report, in the library's time unit.
#[derive(Debug)]
struct Check<'a> {
    startpoint: String,
    endpoint: String,
    /// Rows from the launching clock to the endpoint's data pin.
    source: Vec<PathRow<'a>>,
    arrival: Value,
    /// Rows from the capturing clock to the time borrowed.
    target: Vec<PathRow<'a>>,
    slack: Value,
    pulse_width: Value,
    /// Closing latency less opening latency; OpenSTA prints no line when it is zero.
    latency_difference: Option<Value>,
    /// Positive: the line prints it negated.
    setup: Value,
    max_borrow: Value,
    actual_borrow: Value,
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Part {
    Head,
    Source,
    Target,
    Summary,
    Done,
    Borrowing,
}

impl<'a> Check<'a> {
    fn read(lines: &[(usize, &'a str)], section: &str, report: &Path) -> Result<Check<'a>> {
        let at = |line: usize| format!("{} line {}", report.display(), line);
        let mut startpoint = None;
        let mut endpoint = None;
        let mut source = Vec::new();
        let mut target = Vec::new();
        let mut arrival = None;
        let mut required = None;
        let mut summary = (None, None);
        let mut slack = None;
        let mut borrowing: [Option<Value>; 5] = Default::default();
        let mut part = Part::Head;
        for &(number, text) in lines {
            let unknown = || anyhow!("{}: cannot read '{}' in the {} section", at(number), text.trim(), section);
            let misplaced = || anyhow!("{}: '{}' out of place in the {} section", at(number), text.trim(), section);
            let (_, line) = latch_line(text).map_err(|_| unknown())?;
            let kept = Value { value: 0.0, line: text.trim_end().to_string() };
            match line {
                LatchLine::Path(Line::Blank) => {}
                LatchLine::Path(Line::NoPaths) => bail!("{}: OpenSTA found no path in the {} section", at(number), section),
                LatchLine::Path(Line::Startpoint(name)) if part == Part::Head && startpoint.is_none() => {
                    startpoint = Some(name.to_string())
                }
                LatchLine::Path(Line::Endpoint(name)) if part == Part::Head && endpoint.is_none() => endpoint = Some(name.to_string()),
                LatchLine::Path(Line::Group | Line::Heading) if part == Part::Head => {}
                LatchLine::Path(Line::Type("max")) if part == Part::Head => {}
                LatchLine::Path(Line::Rule) if part != Part::Done => {}
                LatchLine::Path(Line::Row { delay, time, mark, description }) => {
                    let (_, kind) = row_kind(description).map_err(|_| unknown())?;
                    let row = PathRow { kind, delay, time, mark, line: kept.line.clone() };
                    let summary_line = matches!(kind, Row::Arrival | Row::Required | Row::Slack);
                    match part {
                        Part::Source if kind == Row::Arrival && delay.is_none() => {
                            arrival = Some(Value { value: time, ..kept });
                            part = Part::Target;
                        }
                        Part::Head | Part::Source if !summary_line && delay.is_some() => {
                            part = Part::Source;
                            source.push(row);
                        }
                        Part::Target if kind == Row::Required && delay.is_none() => {
                            required = Some(time);
                            part = Part::Summary;
                        }
                        Part::Target if !summary_line => target.push(row),
                        Part::Summary if delay.is_none() => match kind {
                            Row::Required if summary.0.is_none() => summary.0 = Some(time),
                            Row::Arrival if summary.1.is_none() => summary.1 = Some(time),
                            Row::Slack => {
                                slack = Some(Value { value: time, ..kept });
                                part = Part::Done;
                            }
                            _ => return Err(misplaced()),
                        },
                        _ => return Err(misplaced()),
                    }
                }
                LatchLine::BorrowHeading if part == Part::Done => part = Part::Borrowing,
                LatchLine::Path(Line::Rule) if part == Part::Borrowing => {}
                LatchLine::Borrow(kind, value) if part == Part::Borrowing => {
                    let slot = &mut borrowing[kind as usize];
                    if slot.is_some() {
                        bail!("{}: a second '{}' in the {} section", at(number), text.trim(), section);
                    }
                    *slot = Some(Value { value, ..kept });
                }
                _ => return Err(misplaced()),
            }
        }
        let missing = |what: &str| anyhow!("{}: the {} section has no {}", report.display(), section, what);
        let [pulse_width, latency_difference, setup, max_borrow, actual_borrow] = borrowing;
        let check = Check {
            startpoint: startpoint.ok_or_else(|| missing("startpoint"))?,
            endpoint: endpoint.ok_or_else(|| missing("endpoint"))?,
            source,
            arrival: arrival.ok_or_else(|| missing("data arrival time"))?,
            target,
            slack: slack.ok_or_else(|| missing("slack line"))?,
            pulse_width: pulse_width.ok_or_else(|| missing("nominal pulse width line"))?,
            latency_difference,
            setup: setup.map(|v| Value { value: -v.value, ..v }).ok_or_else(|| missing("library setup time in its time-borrowing lines"))?,
            max_borrow: max_borrow.ok_or_else(|| missing("max time borrow line"))?,
            actual_borrow: actual_borrow.ok_or_else(|| missing("actual time borrow line"))?,
        };
        let required = required.ok_or_else(|| missing("data required time"))?;
        let (Some(summary_required), Some(summary_arrival)) = summary else {
            return Err(missing("summary of the required and arrival times"));
        };
        let fail = |what: String| anyhow!("{}: the {} section's {}", report.display(), section, what);
        if !agree(summary_required, required, 2) || !agree(-summary_arrival, check.arrival.value, 2) {
            return Err(fail(format!(
                "summary ({summary_required}, {summary_arrival}) differs from its required time {required} and arrival {}",
                check.arrival.value
            )));
        }
        for pair in check.source.windows(2) {
            let delay = pair[1].delay.unwrap_or(0.0);
            if !agree(pair[1].time, pair[0].time + delay, 3) {
                return Err(fail(format!("row '{}' does not follow from the row before it", pair[1].line.trim())));
            }
        }
        if !agree(check.slack.value, required - check.arrival.value, 3) {
            return Err(fail(format!(
                "slack {} is not its required time {required} less its arrival {}",
                check.slack.value, check.arrival.value
            )));
        }
        let largest = check.pulse_width.value + check.latency_difference.as_ref().map_or(0.0, |v| v.value) - check.setup.value;
        if !agree(check.max_borrow.value, largest, 4) {
            return Err(fail(format!(
                "max time borrow {} is not its pulse width and latency difference less its setup time, {largest}",
                check.max_borrow.value
            )));
        }
        Ok(check)
    }
}

/// The one row of `rows` that `wanted` picks.
fn one_row<'a>(rows: &[PathRow<'a>], wanted: impl Fn(&Row) -> bool, what: &str, section: &str, report: &Path) -> Result<PathRow<'a>> {
    let found: Vec<&PathRow> = rows.iter().filter(|r| wanted(&r.kind)).collect();
    match found.as_slice() {
        [one] => Ok((*one).clone()),
        _ => bail!("{}: the {} section has {} {} rows where one is needed", report.display(), section, found.len(), what),
    }
}

/// Two printed values agree when they differ by no more than the rounding of `printed` values.
fn agree(a: f64, b: f64, printed: usize) -> bool {
    // 1e-12 for the sums' own rounding in double precision
    (a - b).abs() <= printed as f64 * HALF_DIGIT + 1e-12
}

fn mark(edge: Edge) -> char {
    match edge {
        Edge::Rise => '^',
        Edge::Fall => 'v',
    }
}

/// The resolution time of one data edge from its two checks: `first` at the first latch's data
/// pin, `second` from there to the second latch's.
fn resolution(first: &Check, second: &Check, edge: Edge, time_unit: f64, report: &Path) -> Result<Resolution> {
    let name = |part: &str| format!("{part} {}", edge.name());
    let (first_name, second_name) = (name("first"), name("second"));
    let fail = |section: &str, what: String| anyhow!("{}: the {} section's {}", report.display(), section, what);
    if second.startpoint != first.endpoint {
        return Err(fail(&second_name, format!("path starts at {}, not at the first latch {}", second.startpoint, first.endpoint)));
    }
    if second.endpoint == first.endpoint {
        return Err(fail(&second_name, format!("path ends at the first latch {}", second.endpoint)));
    }
    for (section, check) in [(&first_name, first), (&second_name, second)] {
        let last = check.source.last().ok_or_else(|| fail(section, "path has no rows".into()))?;
        if last.mark != Some(mark(edge)) {
            return Err(fail(section, format!("path ends on an edge marked {:?}, not {}", last.mark, mark(edge))));
        }
    }

    // first latch: the data arrives at its setup time before the closing edge
    one_row(&first.source, |r| *r == Row::InputDelay, "input external delay", &first_name, report)?;
    let opening = one_row(&first.target, |r| matches!(r, Row::ClockEdge { rise: true, .. }), "rising clock edge", &first_name, report)?;
    let latency = one_row(&first.target, |r| *r == Row::NetworkDelay, "clock network delay", &first_name, report)?;
    let latency = latency.delay.ok_or_else(|| fail(&first_name, "clock network delay has no delay".into()))?;
    let closing = opening.time + latency + first.pulse_width.value + first.latency_difference.as_ref().map_or(0.0, |v| v.value);
    if !agree(first.arrival.value, closing - first.setup.value, 6) {
        return Err(fail(
            &first_name,
            format!(
                "arrival {} is not the setup time {} before the closing edge at {closing}",
                first.arrival.value, first.setup.value
            ),
        ));
    }

    // second latch: it opens where the first closes, and the data leaves the first latch's data
    // pin when it arrived there
    let opening = one_row(&second.target, |r| matches!(r, Row::ClockEdge { rise: true, .. }), "rising clock edge", &second_name, report)?;
    if !agree(opening.time, closing, 5) {
        return Err(fail(&second_name, format!("second latch opens at {}, not where the first closes, {closing}", opening.time)));
    }
    let latency = one_row(&second.target, |r| *r == Row::NetworkDelay, "clock network delay", &second_name, report)?;
    let latency_delay = latency.delay.ok_or_else(|| fail(&second_name, "clock network delay has no delay".into()))?;
    one_row(&second.source, |r| *r == Row::GivenToStartpoint, "time given to startpoint", &second_name, report)?;
    let given = second.source.iter().position(|r| r.kind == Row::GivenToStartpoint).expect("one row");
    let (start, after) = match &second.source[given + 1..] {
        [start, after @ ..] if !after.is_empty() => (start, after),
        _ => return Err(fail(&second_name, "path has no rows from the first latch's data pin to the second's".into())),
    };
    let Row::Pin { pin, .. } = start.kind else {
        return Err(fail(&second_name, format!("path continues with '{}' after the time given to startpoint", start.line.trim())));
    };
    if !pin.starts_with(&format!("{}/", first.endpoint)) || !agree(start.time, first.arrival.value, 2) {
        return Err(fail(
            &second_name,
            format!("path starts at {pin} at {}, not at the first latch's data pin at its arrival {}", start.time, first.arrival.value),
        ));
    }
    let through = after.iter().any(|r| matches!(r.kind, Row::Pin { pin, .. } if pin.starts_with(&format!("{}/", first.endpoint))));
    if !through {
        return Err(fail(&second_name, format!("path has no row of the first latch's output after {pin}")));
    }
    let after: Vec<String> = after.iter().map(|r| r.line.clone()).collect();

    let seconds = |value: f64, lines: Vec<String>| Term { value: value * time_unit, lines };
    let difference = second.latency_difference.clone();
    let mut inverter_lines = vec![latency.line.clone()];
    inverter_lines.extend(difference.iter().map(|v| v.line.clone()));
    let resolution = Resolution {
        edge,
        half_period: seconds(second.pulse_width.value, vec![second.pulse_width.line.clone()]),
        inverter: seconds(latency_delay + difference.as_ref().map_or(0.0, |v| v.value), inverter_lines),
        setup_second: seconds(second.setup.value, vec![second.setup.line.clone()]),
        data_to_q: seconds(second.arrival.value - start.time, after),
        setup_first: seconds(first.setup.value, vec![first.setup.line.clone()]),
        margin: seconds(
            second.max_borrow.value - second.actual_borrow.value + second.slack.value,
            vec![second.max_borrow.line.clone(), second.actual_borrow.line.clone(), second.slack.line.clone()],
        ),
    };
    // the terms and the time-borrowing lines: ten printed values between them
    if !agree(resolution.t() / time_unit, resolution.margin.value / time_unit, 10) {
        return Err(fail(
            &second_name,
            format!(
                "terms give t = {:.6} and its time-borrowing lines a margin of {:.6}",
                resolution.t() / time_unit,
                resolution.margin.value / time_unit
            ),
        ));
    }
    Ok(resolution)
}

const SECTIONS: [&str; 5] = ["units", "first rise", "first fall", "second rise", "second fall"];

/// Read a report of `sta/latch_synchronizer.tcl`: its units, and for each data edge the check at
/// the first latch's data pin and the path from there to the second latch's. `time_unit` is
/// the library's, in seconds, and the report must print times in it.
pub fn parse_report(text: &str, report: &Path, time_unit: f64) -> Result<LatchTimed> {
    let mut lines: Vec<(usize, &str)> = text.lines().enumerate().map(|(i, l)| (i + 1, l)).collect();
    if lines.first().map(|(_, l)| l.starts_with("Generated by ")).unwrap_or(false) {
        lines.remove(0);
    }
    if lines.iter().all(|(_, l)| l.trim().is_empty()) {
        bail!("{}: the report is empty", report.display());
    }
    let mut sections: Vec<(&str, Vec<(usize, &str)>)> = Vec::new();
    for (number, line) in lines {
        let heading = SECTIONS.iter().find(|s| **s == line.trim_end());
        match (heading, sections.last_mut()) {
            (Some(name), _) => {
                if sections.iter().any(|(n, _)| n == name) {
                    bail!("{} line {}: a second '{}' section", report.display(), number, name);
                }
                sections.push((name, Vec::new()));
            }
            (None, Some((_, body))) => body.push((number, line)),
            (None, None) if line.trim().is_empty() => {}
            (None, None) => bail!("{} line {}: '{}' stands outside every section", report.display(), number, line.trim()),
        }
    }
    let section = |name: &str| {
        sections
            .iter()
            .find(|(n, _)| *n == name)
            .map(|(_, body)| body.as_slice())
            .ok_or_else(|| anyhow!("{}: the report has no '{}' section", report.display(), name))
    };

    let mut reported = None;
    for &(number, line) in section("units")? {
        if line.trim().is_empty() {
            continue;
        }
        let (_, (quantity, unit)) =
            unit_line(line).map_err(|_| anyhow!("{} line {}: cannot read '{}' in the units", report.display(), number, line.trim()))?;
        if quantity == "time" {
            reported = Some(unit_seconds(unit).ok_or_else(|| anyhow!("{} line {}: unknown time unit {}", report.display(), number, unit))?);
        }
    }
    let reported = reported.ok_or_else(|| anyhow!("{}: the report's units have no time", report.display()))?;
    if (reported / time_unit - 1.0).abs() > 1e-9 {
        bail!("{}: the report's time unit is {:e} s and the library's {:e} s", report.display(), reported, time_unit);
    }

    let mut edges = Vec::new();
    for edge in Edge::BOTH {
        let first_name = format!("first {}", edge.name());
        let second_name = format!("second {}", edge.name());
        let first = Check::read(section(&first_name)?, &first_name, report)?;
        let second = Check::read(section(&second_name)?, &second_name, report)?;
        edges.push(resolution(&first, &second, edge, time_unit, report)?);
    }
    Ok(LatchTimed { edges, report: report.to_path_buf() })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sta").join(name)
    }

    fn good() -> String {
        fs::read_to_string(case("latch_good.txt")).unwrap()
    }

    fn parse(text: &str) -> Result<LatchTimed> {
        parse_report(text, Path::new("latch.txt"), 1e-9)
    }

    fn error(text: &str) -> String {
        let error = format!("{:#}", parse(text).unwrap_err());
        assert!(error.starts_with("latch.txt"), "{error}");
        error
    }

    /// The text with the `nth` line (from 0) that contains `needle` in `section` replaced.
    fn edit(text: &str, section: &str, needle: &str, nth: usize, new: Option<&str>) -> String {
        let mut inside = false;
        let mut seen = 0;
        let mut out = Vec::new();
        let mut done = false;
        for line in text.lines() {
            if SECTIONS.contains(&line) {
                inside = line == section;
            }
            if inside && !done && line.contains(needle) {
                if seen == nth {
                    done = true;
                    if let Some(new) = new {
                        out.push(line.replace(needle, new));
                    }
                    continue;
                }
                seen += 1;
            }
            out.push(line.to_string());
        }
        assert!(done, "no {needle} in {section}");
        out.join("\n") + "\n"
    }

    #[test]
    fn every_term_comes_from_its_line() {
        let timed = parse(&good()).unwrap();
        let rise = &timed.edges[0];
        assert_eq!(rise.edge, Edge::Rise);
        assert_eq!(rise.half_period.lines, ["clock' nominal pulse width              1.000000"]);
        assert_eq!(rise.inverter.lines.len(), 2);
        assert!(rise.inverter.lines[0].ends_with("clock network delay (propagated)"), "{:?}", rise.inverter);
        assert!(rise.inverter.lines[1].starts_with("clock latency difference"), "{:?}", rise.inverter);
        assert!(rise.data_to_q.lines[0].ends_with("^ first_reg/Q (case_dlhq_1)"), "{:?}", rise.data_to_q);
        assert!(rise.data_to_q.lines[1].ends_with("^ second_reg/D (case_dlhq_1)"), "{:?}", rise.data_to_q);
        assert_eq!(rise.margin.lines.len(), 3);
        assert!(rise.margin.lines[2].ends_with("slack (MET)"));
        let lines = timed.lines();
        assert!(lines[0].starts_with("data fall at both latches, sets t"), "{lines:#?}");
        assert!(lines.iter().any(|l| l.contains("= t") && l.contains("769.250 ps")), "{lines:#?}");
    }

    #[test]
    fn the_least_t_is_the_worst_in_both_orders() {
        let timed = parse(&good()).unwrap();
        let (rise, fall) = (timed.edges[0].clone(), timed.edges[1].clone());
        assert!(fall.t() < rise.t());
        for edges in [vec![rise.clone(), fall.clone()], vec![fall.clone(), rise.clone()]] {
            assert_eq!(worst(&edges).unwrap().edge, Edge::Fall);
        }
        // the rise edge made the lesser by a setup time 100 ps longer at the second latch
        let slower = Resolution { setup_second: Term { value: rise.setup_second.value + 100e-12, ..rise.setup_second.clone() }, ..rise.clone() };
        assert!(slower.t() < fall.t());
        for edges in [vec![slower.clone(), fall.clone()], vec![fall.clone(), slower.clone()]] {
            assert_eq!(worst(&edges).unwrap().edge, Edge::Rise);
        }
        // equal: the first
        let equal = Resolution { edge: Edge::Rise, ..fall.clone() };
        assert_eq!(worst(&[equal.clone(), fall.clone()]).unwrap().edge, Edge::Rise);
        assert_eq!(worst(&[fall.clone(), equal]).unwrap().edge, Edge::Fall);
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn a_garbled_line_fails() {
        let garbled = edit(&good(), "second fall", "0.260000    1.190000 v first_reg/Q", 0, Some("0.260000    1.19#000 v first_reg/Q"));
        let e = error(&garbled);
        assert!(e.contains("cannot read '0.260000    1.19#000 v first_reg/Q (case_dlhq_1)' in the second fall section"), "{e}");
        // a line the parser does not know, in each part
        for (section, needle, new) in [
            ("second rise", "clock network delay (propagated)", "clock network delay (ideal)"),
            ("second rise", "library setup time", "CRPR difference"),
            ("first rise", "max time borrow", "user max time borrow"),
            ("first fall", "input external delay", "output external delay"),
            ("second fall", "time borrowed from endpoint", "time given to endpoint"),
            ("units", "time 1ns", "time"),
        ] {
            let e = error(&edit(&good(), section, needle, 0, Some(new)));
            assert!(e.contains("cannot read") || e.contains("out of place"), "{new}: {e}");
        }
    }

    #[test]
    fn each_missing_line_fails() {
        for (section, needle, nth) in [
            ("second rise", "Startpoint:", 0),
            ("second rise", "Endpoint:", 0),
            ("second rise", "nominal pulse width", 0),
            ("second rise", "clock latency difference", 0),
            ("second rise", "library setup time", 0),
            ("second rise", "max time borrow", 0),
            ("second rise", "actual time borrow", 0),
            ("second rise", "slack (MET)", 0),
            ("second rise", "time given to startpoint", 0),
            ("second rise", "first_reg/Q", 0),
            ("second rise", "clock network delay", 1),
            ("second rise", "data arrival time", 0),
            ("second rise", "data required time", 0),
            ("first fall", "library setup time", 0),
            ("first fall", "input external delay", 0),
            ("first fall", "Time Borrowing Information", 0),
        ] {
            let e = error(&edit(&good(), section, needle, nth, None));
            assert!(e.contains(section), "{needle}: {e}");
        }
    }

    /// The report without one of its sections, heading and body.
    fn without(text: &str, section: &str) -> String {
        let mut inside = false;
        let mut out = Vec::new();
        for line in text.lines() {
            if SECTIONS.contains(&line) {
                inside = line == section;
            }
            if !inside {
                out.push(line);
            }
        }
        out.join("\n") + "\n"
    }

    #[test]
    fn each_missing_section_fails() {
        let text = good();
        for name in SECTIONS {
            let cut = without(&text, name);
            assert_ne!(cut, text);
            let e = error(&cut);
            assert!(e.contains(&format!("no '{name}' section")), "{name}: {e}");
        }
        assert!(error("").contains("empty"));
        assert!(error(&format!("{text}second rise\n")).contains("a second 'second rise' section"));
        assert!(error(&format!("stray\n{text}")).contains("line 1: 'stray' stands outside every section"));
        let none = format!("{}second fall\nNo paths found.\n", without(&text, "second fall"));
        let e = error(&none);
        assert!(e.contains("found no path in the second fall section"), "{e}");
    }

    #[test]
    fn terms_that_disagree_with_the_borrowing_lines_fail_just_past_the_rounding() {
        // ten printed values between them: 5e-6 ns
        let text = good();
        let near = edit(&text, "second rise", "0.120000", 1, Some("0.120004"));
        assert!(parse(&near).is_ok());
        let past = edit(&text, "second rise", "0.120000", 1, Some("0.120006"));
        let e = error(&past);
        assert!(e.contains("second rise section's terms give t = 0.819250 and its time-borrowing lines a margin of 0.819244"), "{e}");
    }

    #[test]
    fn each_check_of_the_printed_values_holds_to_their_rounding_and_no_further() {
        // (section, line, just inside, just past, what the miss says): each check allows half a
        // unit of the sixth decimal for every printed value it takes
        let cases = [
            ("second rise", "1.160000   data required time", "1.160001   data required time", "1.160002   data required time", "summary"),
            ("first rise", "               0.000000   slack (MET)", "               0.000001   slack (MET)", "               0.000002   slack (MET)", "slack"),
            ("second rise", "0.210000    1.160000 ^ first_reg/Q", "0.210001    1.160000 ^ first_reg/Q", "0.210002    1.160000 ^ first_reg/Q", "does not follow"),
            ("first fall", "max time borrow                         0.930000", "max time borrow                         0.930002", "max time borrow                         0.930003", "max time borrow"),
            ("second rise", "1.000000    1.000000   clock clock' (rise edge)", "1.000002    1.000002   clock clock' (rise edge)", "1.000003    1.000003   clock clock' (rise edge)", "not where the first closes"),
            ("second rise", "0.000000    0.950000 ^ first_reg/D", "0.000000    0.950001 ^ first_reg/D", "0.000000    0.950002 ^ first_reg/D", "second rise"),
        ];
        for (section, old, inside, past, said) in cases {
            let text = good();
            let nth = if said == "summary" { 1 } else { 0 };
            parse(&edit(&text, section, old, nth, Some(inside))).unwrap_or_else(|e| panic!("{inside}: {e:#}"));
            let e = error(&edit(&text, section, old, nth, Some(past)));
            assert!(e.contains(section) && e.contains(said), "{past}: {e}");
        }
        // the arrival at the first latch: six values, 3e-6 ns; a longer setup time with its max
        // time borrow to match
        for (setup, largest, passes) in [("-0.050003", "0.949997", true), ("-0.050004", "0.949996", false)] {
            let text = edit(&good(), "first rise", "-0.050000", 0, Some(setup));
            let text = edit(&text, "first rise", "max time borrow                         0.950000", 0, Some(&format!("max time borrow                         {largest}")));
            assert_eq!(parse(&text).is_ok(), passes, "{setup}: {:?}", parse(&text).err());
        }
    }

    #[test]
    fn an_arrival_off_the_first_latchs_setup_time_fails() {
        // a setup time 10 ps longer at the first latch, with its max time borrow to match
        let longer = edit(&good(), "first rise", "-0.050000", 0, Some("-0.060000"));
        let moved = edit(&longer, "first rise", "max time borrow                         0.950000", 0, Some("max time borrow                         0.940000"));
        let e = error(&moved);
        assert!(e.contains("first rise") && e.contains("is not the setup time"), "{e}");
    }

    #[test]
    fn a_report_in_another_time_unit_fails() {
        let e = parse_report(&good(), Path::new("latch.txt"), 1e-12).unwrap_err().to_string();
        assert!(e.contains("time unit"), "{e}");
    }

    #[test]
    fn a_path_that_starts_elsewhere_fails() {
        let moved = edit(&good(), "second rise", "Startpoint: first_reg", 0, Some("Startpoint: second_reg"));
        assert!(error(&moved).contains("not at the first latch first_reg"));
    }

    const MAPPED_TEXT: &str = "module latch2(clock, async_in, sync_out);\n  input clock;\n  wire clock;\n  input async_in;\n  wire async_in;\n  output sync_out;\n  wire sync_out;\n  wire _0_;\n  wire first;\n  wire second;\n  inverter _1_ (\n    .A(clock),\n    .Y(_0_)\n  );\n  latch first_reg (\n    .D(async_in),\n    .GATE(clock),\n    .Q(first)\n  );\n  latch second_reg (\n    .D(first),\n    .GATE(_0_),\n    .Q(second)\n  );\n  assign sync_out = second;\nendmodule\n";

    #[test]
    fn the_second_latch_is_enabled_through_the_inverter() {
        check_mapped(&super::super::parse_mapped(MAPPED_TEXT).unwrap(), "latch", "inverter").unwrap();
        for (old, new) in [
            (".GATE(_0_)", ".GATE(clock)"),
            (".A(clock)", ".A(async_in)"),
            ("inverter _1_", "latch _1_"),
            (".D(first)", ".D(async_in)"),
        ] {
            assert!(MAPPED_TEXT.contains(old));
            let mapped = super::super::parse_mapped(&MAPPED_TEXT.replace(old, new)).unwrap();
            assert!(check_mapped(&mapped, "latch", "inverter").is_err(), "{new}");
        }
    }
}
