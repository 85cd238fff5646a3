use crate::cache::{self, Cache};
use crate::config::{self, CellKind, Corner};
use crate::deck::{self, Values};
use crate::kit::{self, Kit, Paths};
use crate::liberty::lef;
use crate::liberty::model::{Arc, Cell, Direction, Header, PgPin, Pin, Sense, Sequential, Table, TimingType};
use crate::liberty::read;
use crate::ngspice::{self, Record};
use anyhow::{anyhow, bail, Context, Result};
use indicatif::ProgressBar;
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::time::Instant;

/// Sign-off's arc bound: a table must come within 5 percent or 2 ps of ngspice.
pub const ARC_SHARE: f64 = 0.05;
pub const ARC_SECONDS: f64 = 2e-12;
/// Rounds of midpoint refinement after the kit's grid.
pub const REFINE_ROUNDS: usize = 4;

/// Setup and hold: clock-to-output may grow to this factor of its value at a long separation,
/// chosen once for each kit. sky130's tables follow 1.15: over the setup points of
/// sky130_fd_sc_hd__dfxtp_1 at tt it gives a median error of 9.9 percent against the kit,
/// 1.10 gives 15.9, 1.20 gives 9.7 with hold at 17.4, capture alone 13.8.
pub fn growth(kit: Kit) -> f64 {
    match kit {
        Kit::Sky130 => 1.15,
        Kit::IhpSg13g2 | Kit::Asap7 => 1.10,
    }
}
/// An output counts as stored when it ends within this share of the supply of its rail.
pub const STORED_BAND: f64 = 0.10;
/// Bisection stop: the bracket is at most 0.5 ps or 1 percent of the separation.
pub const STOP_SECONDS: f64 = 0.5e-12;
pub const STOP_SHARE: f64 = 0.01;
/// Separations are whole quanta, so `$&k` (6 significant digits) passes them exactly.
pub const QUANTUM: f64 = 0.05e-12;
/// Runs of one bisection at most, the two bracket runs included.
pub const MAX_RUNS: usize = 40;

/// Before a measured edge the output must rest within this share of the supply of its rail.
pub const REST_BAND: f64 = 0.002;
/// The largest transient step is at most this share of the output transition: at 1.7 ps steps
/// the flop's 25.5 ps output transition measured 0.2 percent above its value at 0.2 ps steps.
pub const STEPS_PER_TRANSITION: f64 = 15.0;
const STEP_FLOOR: f64 = 0.1e-12;
const STEP_CEILING: f64 = 20e-12;

/// Quiet time between a clock edge's ramp and a data edge, seconds.
const GAP: f64 = 0.3e-9;
/// The delay bench's data settles this long before a rising clock edge.
const FAR: f64 = 1e-9;
/// Fewest points a delay session takes, where there are enough: each session loads the models.
const SESSION_POINTS: usize = 6;
/// The constraint bracket's separation exceeds the two ramps by this much.
const LONG_MARGIN: f64 = 1e-9;
/// Start of the first edge of every bench.
const START: f64 = 0.1e-9;
/// Capacitance bench: quiet time after each edge.
const CHARGE_QUIET: f64 = 1.5e-9;

const DELAY_KNOWN: &[&str] = &["delay"];
const CONSTRAINT_KNOWN: &[&str] = &["step", "found"];
const CHARGE_KNOWN: &[&str] = &["charge"];

// Thresholds

/// Measurement thresholds of the kit's Liberty header, as shares of the supply.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub lower_rise: f64,
    pub upper_rise: f64,
    pub lower_fall: f64,
    pub upper_fall: f64,
    /// Library transition times this factor is the time between the slew thresholds.
    pub derate: f64,
}

impl Thresholds {
    pub fn from_header(header: &Header) -> Result<Thresholds> {
        let slew = read::slew_thresholds(header)?;
        let share = |name: &str| -> Result<f64> {
            let v = read::number(header, name)?;
            if !(0.0 < v && v < 100.0) {
                bail!("the Liberty header's {} is outside 0 to 100: {}", name, v);
            }
            Ok(v / 100.0)
        };
        // Liberty's default when the attribute is absent
        let derate = match read::attribute(header, "slew_derate_from_library") {
            Some(_) => read::number(header, "slew_derate_from_library")?,
            None => 1.0,
        };
        if !(derate > 0.0 && derate <= 1.0) {
            bail!(
                "the Liberty header's slew_derate_from_library is outside (0, 1]: {}",
                derate
            );
        }
        Ok(Thresholds {
            input_rise: share("input_threshold_pct_rise")?,
            input_fall: share("input_threshold_pct_fall")?,
            output_rise: share("output_threshold_pct_rise")?,
            output_fall: share("output_threshold_pct_fall")?,
            lower_rise: slew.lower_rise / 100.0,
            upper_rise: slew.upper_rise / 100.0,
            lower_fall: slew.lower_fall / 100.0,
            upper_fall: slew.upper_fall / 100.0,
            derate,
        })
    }

    /// Full 0 to 100 percent time of a straight ramp whose library transition is `slew`.
    pub fn ramp(&self, slew: f64, rising: bool) -> f64 {
        let span = if rising {
            self.upper_rise - self.lower_rise
        } else {
            self.upper_fall - self.lower_fall
        };
        slew * self.derate / span
    }

    /// Time from a ramp's start to its input threshold.
    pub fn to_input_threshold(&self, ramp: f64, rising: bool) -> f64 {
        if rising {
            self.input_rise * ramp
        } else {
            (1.0 - self.input_fall) * ramp
        }
    }

    /// Library transition from the measured time between the slew thresholds.
    pub fn transition(&self, measured: f64) -> f64 {
        measured / self.derate
    }
}

// The kit's Liberty: indexes (and, for comparison only, its tables)

#[derive(Clone, Copy, Debug, PartialEq)]
enum Token<'a> {
    Word(&'a str),
    Text(&'a str),
    Mark(char),
}

fn tokens(text: &str) -> Result<Vec<(Token<'_>, usize)>> {
    let bytes = text.as_bytes();
    let mut out = Vec::new();
    let mut i = 0;
    let mut line = 1;
    while i < bytes.len() {
        let c = bytes[i];
        match c {
            b'\n' => {
                line += 1;
                i += 1;
            }
            b' ' | b'\t' | b'\r' | b'\\' => i += 1,
            b'/' if bytes.get(i + 1) == Some(&b'*') => {
                let end = text[i + 2..]
                    .find("*/")
                    .ok_or_else(|| anyhow!("line {}: comment never closes", line))?;
                line += text[i..i + 2 + end].matches('\n').count();
                i += end + 4;
            }
            b'"' => {
                let end = text[i + 1..]
                    .find('"')
                    .ok_or_else(|| anyhow!("line {}: string never closes", line))?;
                let inner = &text[i + 1..i + 1 + end];
                out.push((Token::Text(inner), line));
                line += inner.matches('\n').count();
                i += end + 2;
            }
            b'(' | b')' | b'{' | b'}' | b':' | b';' | b',' => {
                out.push((Token::Mark(c as char), line));
                i += 1;
            }
            _ => {
                let start = i;
                while i < bytes.len()
                    && !matches!(
                        bytes[i],
                        b' ' | b'\t' | b'\r' | b'\n' | b'(' | b')' | b'{' | b'}' | b':' | b';' | b',' | b'"'
                    )
                {
                    i += 1;
                }
                out.push((Token::Word(&text[start..i]), line));
            }
        }
    }
    Ok(out)
}

/// One Liberty group with its attributes, as written (quotes removed).
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub simple: Vec<(String, String)>,
    pub complex: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn simple(&self, name: &str) -> Option<&str> {
        self.simple.iter().find(|(n, _)| n == name).map(|(_, v)| v.as_str())
    }

    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.complex.iter().find(|(n, _)| n == name).map(|(_, v)| v.as_slice())
    }

    pub fn children<'a, 'k>(&'a self, kind: &'k str) -> impl Iterator<Item = &'a Group> + 'k
    where
        'a: 'k,
    {
        self.groups.iter().filter(move |g| g.kind == kind)
    }

    pub fn child(&self, kind: &str, name: &str) -> Result<&Group> {
        let found: Vec<&Group> = self
            .children(kind)
            .filter(|g| g.args.first().map(String::as_str) == Some(name))
            .collect();
        match found.as_slice() {
            [one] => Ok(one),
            [] => bail!("{} ({}) has no {} ({})", self.kind, self.args.join(", "), kind, name),
            _ => bail!(
                "{} ({}) has {} groups {} ({})",
                self.kind,
                self.args.join(", "),
                found.len(),
                kind,
                name
            ),
        }
    }
}

struct Parser<'a> {
    tokens: Vec<(Token<'a>, usize)>,
    at: usize,
}

impl<'a> Parser<'a> {
    fn peek(&self) -> Option<Token<'a>> {
        self.tokens.get(self.at).map(|t| t.0)
    }

    fn line(&self) -> usize {
        self.tokens
            .get(self.at)
            .or(self.tokens.last())
            .map(|t| t.1)
            .unwrap_or(0)
    }

    fn next(&mut self) -> Result<Token<'a>> {
        let t = self.peek().ok_or_else(|| anyhow!("the text ends inside a statement"))?;
        self.at += 1;
        Ok(t)
    }

    fn expect(&mut self, mark: char) -> Result<()> {
        let line = self.line();
        match self.next()? {
            Token::Mark(m) if m == mark => Ok(()),
            other => bail!("line {}: expected '{}', found {:?}", line, mark, other),
        }
    }

    fn arguments(&mut self) -> Result<Vec<String>> {
        self.expect('(')?;
        let mut args = Vec::new();
        loop {
            let line = self.line();
            match self.next()? {
                Token::Mark(')') => return Ok(args),
                Token::Mark(',') => {}
                Token::Word(w) | Token::Text(w) => args.push(w.to_string()),
                other => bail!("line {}: unexpected {:?} in an argument list", line, other),
            }
        }
    }

    /// One statement; groups whose kind `keep` refuses are skipped without building them.
    fn statement(&mut self, into: &mut Group, keep: &dyn Fn(&str, &[String]) -> bool) -> Result<()> {
        let line = self.line();
        let name = match self.next()? {
            Token::Word(w) => w,
            other => bail!("line {}: expected a name, found {:?}", line, other),
        };
        match self.peek() {
            Some(Token::Mark(':')) => {
                self.at += 1;
                let mut words = Vec::new();
                while let Some(t) = self.peek() {
                    match t {
                        Token::Mark(';') => {
                            self.at += 1;
                            break;
                        }
                        Token::Word(w) | Token::Text(w) if self.tokens[self.at].1 == line || words.is_empty() => {
                            words.push(w);
                            self.at += 1;
                        }
                        _ => break,
                    }
                }
                if words.is_empty() {
                    bail!("line {}: attribute {} has no value", line, name);
                }
                into.simple.push((name.to_string(), words.join(" ")));
            }
            Some(Token::Mark('(')) => {
                let args = self.arguments()?;
                match self.peek() {
                    Some(Token::Mark('{')) => {
                        self.at += 1;
                        if keep(name, &args) {
                            let mut group = Group {
                                kind: name.to_string(),
                                args,
                                ..Group::default()
                            };
                            self.body(&mut group, &|_, _| true)?;
                            into.groups.push(group);
                        } else {
                            self.skip_body(line)?;
                        }
                    }
                    Some(Token::Mark(';')) => {
                        self.at += 1;
                        into.complex.push((name.to_string(), args));
                    }
                    _ => into.complex.push((name.to_string(), args)),
                }
            }
            other => bail!("line {}: unexpected {:?} after {}", line, other, name),
        }
        Ok(())
    }

    fn body(&mut self, group: &mut Group, keep: &dyn Fn(&str, &[String]) -> bool) -> Result<()> {
        loop {
            match self.peek() {
                Some(Token::Mark('}')) => {
                    self.at += 1;
                    return Ok(());
                }
                Some(Token::Mark(';')) => self.at += 1,
                Some(_) => self.statement(group, keep)?,
                None => bail!("the text ends inside group {} ({})", group.kind, group.args.join(", ")),
            }
        }
    }

    fn skip_body(&mut self, line: usize) -> Result<()> {
        let mut depth = 1;
        while depth > 0 {
            match self
                .next()
                .map_err(|_| anyhow!("the group opened on line {} never closes", line))?
            {
                Token::Mark('{') => depth += 1,
                Token::Mark('}') => depth -= 1,
                _ => {}
            }
        }
        Ok(())
    }
}

/// Parse a Liberty library, building only the groups `keep` accepts directly inside the
/// library group (cells by name, table templates).
pub fn parse_library(text: &str, keep: &dyn Fn(&str, &[String]) -> bool) -> Result<Group> {
    let mut parser = Parser {
        tokens: tokens(text)?,
        at: 0,
    };
    let mut top = Group::default();
    let line = parser.line();
    match parser.next()? {
        Token::Word("library") => {}
        other => bail!("line {}: expected 'library', found {:?}", line, other),
    }
    top.kind = "library".into();
    top.args = parser.arguments()?;
    parser.expect('{')?;
    parser.body(&mut top, keep)?;
    if parser.peek().is_some() {
        bail!("line {}: text after the library group", parser.line());
    }
    Ok(top)
}

fn numbers(text: &str) -> Result<Vec<f64>> {
    text.split(',')
        .map(|w| {
            w.trim()
                .parse::<f64>()
                .ok()
                .filter(|v| v.is_finite())
                .ok_or_else(|| anyhow!("'{}' is not a number", w.trim()))
        })
        .collect()
}

/// The kit's shipped Liberty of a corner: the cells we read indexes from, and its templates.
pub struct KitLibrary {
    pub path: PathBuf,
    library: Group,
    time: f64,
    capacitance: f64,
}

/// Which quantity a kit table index holds.
fn variable_scale(variable: &str, time: f64, capacitance: f64) -> Result<f64> {
    match variable {
        "input_net_transition" | "related_pin_transition" | "constrained_pin_transition" => Ok(time),
        "total_output_net_capacitance" => Ok(capacitance),
        other => bail!("table variable '{}' is not one the tables here use", other),
    }
}

impl KitLibrary {
    pub fn read(path: &Path, cells: &[&str]) -> Result<KitLibrary> {
        let bytes = fs::read(path).with_context(|| format!("cannot read the kit Liberty {}", path.display()))?;
        let text = String::from_utf8_lossy(&bytes);
        KitLibrary::parse(&text, cells)
            .map_err(|e| anyhow!("{}: {}", path.display(), e))
            .map(|mut k| {
                k.path = path.to_path_buf();
                k
            })
    }

    pub fn parse(text: &str, cells: &[&str]) -> Result<KitLibrary> {
        let keep = |kind: &str, args: &[String]| match kind {
            "cell" => args.first().map(|a| cells.contains(&a.as_str())).unwrap_or(false),
            "lu_table_template" => true,
            _ => false,
        };
        let library = parse_library(text, &keep)?;
        let header = read::header_text(text)?;
        Ok(KitLibrary {
            path: PathBuf::new(),
            library,
            time: read::time_unit_seconds(&header)?,
            capacitance: read::capacitance_unit_farads(&header)?,
        })
    }

    fn timing(&self, cell: &str, pin: &str, related: &str, timing_type: TimingType) -> Result<&Group> {
        let pin_group = self.library.child("cell", cell)?.child("pin", pin)?;
        let found: Vec<&Group> = pin_group
            .children("timing")
            .filter(|t| {
                t.simple("related_pin") == Some(related) && t.simple("timing_type") == Some(timing_type.liberty_name())
            })
            .collect();
        match found.as_slice() {
            [one] => Ok(one),
            [] => bail!(
                "{} pin {} has no {} arc from {}",
                cell,
                pin,
                timing_type.liberty_name(),
                related
            ),
            _ => bail!(
                "{} pin {} has {} {} arcs from {}",
                cell,
                pin,
                found.len(),
                timing_type.liberty_name(),
                related
            ),
        }
    }

    /// A table in seconds and farads; constraint tables come with index_1 the constrained pin's
    /// transition and index_2 the related pin's, whatever order the kit's template has.
    pub fn table(&self, cell: &str, pin: &str, related: &str, timing_type: TimingType, name: &str) -> Result<Table> {
        let where_ = || {
            format!(
                "{} {} {} {} from {}",
                cell,
                pin,
                name,
                timing_type.liberty_name(),
                related
            )
        };
        let group = self
            .timing(cell, pin, related, timing_type)?
            .children(name)
            .next()
            .ok_or_else(|| anyhow!("{}: no such table", where_()))?;
        let template_name = group
            .args
            .first()
            .ok_or_else(|| anyhow!("{}: the table names no template", where_()))?;
        let template = self.library.child("lu_table_template", template_name)?;
        let variable_1 = template
            .simple("variable_1")
            .ok_or_else(|| anyhow!("template {} has no variable_1", template_name))?;
        let variable_2 = template
            .simple("variable_2")
            .ok_or_else(|| anyhow!("template {} has no variable_2", template_name))?;
        let index = |key: &str| -> Result<Vec<f64>> {
            let args = group
                .complex(key)
                .or_else(|| template.complex(key))
                .ok_or_else(|| anyhow!("{}: no {}", where_(), key))?;
            numbers(&args.join(",")).map_err(|e| anyhow!("{}: {}: {}", where_(), key, e))
        };
        let index_1: Vec<f64> = index("index_1")?;
        let index_2: Vec<f64> = index("index_2")?;
        let rows = group
            .complex("values")
            .ok_or_else(|| anyhow!("{}: no values", where_()))?;
        let values: Vec<Vec<f64>> = rows
            .iter()
            .map(|r| numbers(r).map(|v| v.into_iter().map(|x| x * self.time).collect()))
            .collect::<Result<_>>()
            .map_err(|e| anyhow!("{}: values: {}", where_(), e))?;
        if values.len() != index_1.len() || values.iter().any(|r| r.len() != index_2.len()) {
            bail!(
                "{}: values do not fit the {} x {} index",
                where_(),
                index_1.len(),
                index_2.len()
            );
        }
        let scale_1 = variable_scale(variable_1, self.time, self.capacitance)?;
        let scale_2 = variable_scale(variable_2, self.time, self.capacitance)?;
        let table = Table {
            index_1: index_1.iter().map(|v| v * scale_1).collect(),
            index_2: index_2.iter().map(|v| v * scale_2).collect(),
            values,
        };
        match (variable_1, variable_2) {
            ("related_pin_transition", "constrained_pin_transition") => Ok(transpose(&table)),
            _ => Ok(table),
        }
    }
}

pub fn transpose(table: &Table) -> Table {
    Table {
        index_1: table.index_2.clone(),
        index_2: table.index_1.clone(),
        values: (0..table.index_2.len())
            .map(|j| table.values.iter().map(|r| r[j]).collect())
            .collect(),
    }
}

// Interpolation and midpoint refinement

/// Does an interpolated value miss the simulated one by more than 5 percent and more than 2 ps?
pub fn misses(interpolated: f64, simulated: f64) -> bool {
    let error = (interpolated - simulated).abs();
    !(error <= ARC_SHARE * simulated.abs() || error <= ARC_SECONDS)
}

fn key(x: f64, y: f64) -> (u64, u64) {
    (x.to_bits(), y.to_bits())
}

/// Simulated quantities over a grid: `values[q][i][j]`.
#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<Vec<f64>>>,
    /// Largest interpolation error at a checked midpoint of the final grid, as a share of the
    /// bound (below 1 passes), with its point and quantity.
    pub worst: (f64, f64, f64, usize),
}

/// Error of an interpolation as a share of the arc bound (above 1 misses).
pub fn bound_share(interpolated: f64, simulated: f64) -> f64 {
    let error = (interpolated - simulated).abs();
    error / (ARC_SHARE * simulated.abs()).max(ARC_SECONDS)
}

/// Simulate the grid and the midpoints of every interval (on each axis at every grid line of
/// the other, and at every cell centre); where interpolation between grid points misses a
/// midpoint, add that midpoint to the index (both indexes at a centre) and check again, at most
/// `rounds` times. `simulate` returns `quantities` values for each point it is given.
pub fn refine(
    index_1: &[f64],
    index_2: &[f64],
    quantities: usize,
    rounds: usize,
    simulate: &mut dyn FnMut(&[(f64, f64)]) -> Result<Vec<Vec<f64>>>,
) -> Result<Grid> {
    for index in [index_1, index_2] {
        if index.len() < 2 || index.windows(2).any(|w| !(w[0] < w[1])) {
            bail!("an index must hold two or more rising values: {:?}", index);
        }
    }
    let mut axis_1 = index_1.to_vec();
    let mut axis_2 = index_2.to_vec();
    let mut known: BTreeMap<(u64, u64), Vec<f64>> = BTreeMap::new();
    for round in 0..=rounds {
        let mids = |a: &[f64]| -> Vec<f64> { a.windows(2).map(|w| 0.5 * (w[0] + w[1])).collect() };
        let (mid_1, mid_2) = (mids(&axis_1), mids(&axis_2));
        let mut wanted: Vec<(f64, f64)> = Vec::new();
        for xs in [&axis_1, &mid_1] {
            for ys in [&axis_2, &mid_2] {
                for &x in xs.iter() {
                    for &y in ys.iter() {
                        if !known.contains_key(&key(x, y)) && !wanted.contains(&(x, y)) {
                            wanted.push((x, y));
                        }
                    }
                }
            }
        }
        if !wanted.is_empty() {
            let got = simulate(&wanted)?;
            if got.len() != wanted.len() {
                bail!("the simulation gave {} results for {} points", got.len(), wanted.len());
            }
            for (p, v) in wanted.iter().zip(got) {
                if v.len() != quantities || v.iter().any(|x| !x.is_finite()) {
                    bail!("the simulation at ({}, {}) gave {:?}", p.0, p.1, v);
                }
                known.insert(key(p.0, p.1), v);
            }
        }
        let at = |x: f64, y: f64| &known[&key(x, y)];
        let mut split_1 = vec![false; mid_1.len()];
        let mut split_2 = vec![false; mid_2.len()];
        let mut worst = (0.0, 0.0, 0.0, 0);
        let mut judge = |interpolated: f64, x: f64, y: f64, q: usize| -> bool {
            let simulated = at(x, y)[q];
            let share = bound_share(interpolated, simulated);
            if share > worst.0 {
                worst = (share, x, y, q);
            }
            misses(interpolated, simulated)
        };
        for q in 0..quantities {
            for (i, &xm) in mid_1.iter().enumerate() {
                for &y in &axis_2 {
                    let line = 0.5 * (at(axis_1[i], y)[q] + at(axis_1[i + 1], y)[q]);
                    split_1[i] |= judge(line, xm, y, q);
                }
            }
            for (j, &ym) in mid_2.iter().enumerate() {
                for &x in &axis_1 {
                    let line = 0.5 * (at(x, axis_2[j])[q] + at(x, axis_2[j + 1])[q]);
                    split_2[j] |= judge(line, x, ym, q);
                }
            }
        }
        // a centre that misses where neither of its intervals is split already splits both
        let mut centre_1 = vec![false; mid_1.len()];
        let mut centre_2 = vec![false; mid_2.len()];
        for q in 0..quantities {
            for (i, &xm) in mid_1.iter().enumerate() {
                for (j, &ym) in mid_2.iter().enumerate() {
                    let corners = at(axis_1[i], axis_2[j])[q]
                        + at(axis_1[i + 1], axis_2[j])[q]
                        + at(axis_1[i], axis_2[j + 1])[q]
                        + at(axis_1[i + 1], axis_2[j + 1])[q];
                    if judge(0.25 * corners, xm, ym, q) && !split_1[i] && !split_2[j] {
                        centre_1[i] = true;
                        centre_2[j] = true;
                    }
                }
            }
        }
        for (s, c) in split_1.iter_mut().zip(centre_1) {
            *s |= c;
        }
        for (s, c) in split_2.iter_mut().zip(centre_2) {
            *s |= c;
        }
        if !split_1.contains(&true) && !split_2.contains(&true) {
            let values = (0..quantities)
                .map(|q| {
                    axis_1
                        .iter()
                        .map(|&x| axis_2.iter().map(|&y| at(x, y)[q]).collect())
                        .collect()
                })
                .collect();
            return Ok(Grid {
                index_1: axis_1,
                index_2: axis_2,
                values,
                worst,
            });
        }
        if round == rounds {
            bail!(
                "after {} rounds of refinement interpolation still misses a midpoint by {:.2} times the bound \
                 (quantity {} at {:e}, {:e})",
                rounds,
                worst.0,
                worst.3,
                worst.1,
                worst.2
            );
        }
        let insert = |axis: &mut Vec<f64>, mids: &[f64], split: &[bool]| {
            axis.extend(mids.iter().zip(split).filter(|(_, s)| **s).map(|(m, _)| *m));
            axis.sort_by(|a, b| a.partial_cmp(b).unwrap());
        };
        insert(&mut axis_1, &mid_1, &split_1);
        insert(&mut axis_2, &mid_2, &split_2);
    }
    unreachable!("the last round returns or fails")
}

// Bisection

/// The stop rule: the bracket's width in seconds is at most 0.5 ps or 1 percent of the smaller
/// magnitude of its ends.
pub fn bracket_closed(low: i64, high: i64, quantum: f64) -> bool {
    let width = (high - low) as f64 * quantum;
    let near = low.abs().min(high.abs()) as f64;
    let bound = STOP_SECONDS.max(near * quantum * STOP_SHARE);
    width <= bound
}

/// Bisect on whole quanta between `low`, which must fail, and `high`, which must pass; `high`
/// runs first, then `low`, then midpoints, all counted against `max_runs`. Returns the final
/// bracket: `high` is the least separation seen to pass. The constraint deck runs the same
/// steps in ngspice, and its records are replayed through this function.
pub fn bisect(
    low: i64,
    high: i64,
    quantum: f64,
    max_runs: usize,
    pass: &mut dyn FnMut(i64) -> Result<bool>,
) -> Result<(i64, i64)> {
    if low >= high {
        bail!("the bisection bracket {}..{} is empty", low, high);
    }
    let (mut lo, mut hi) = (low, high);
    let mut runs = 0;
    let mut phase = 0;
    while runs < max_runs {
        let k = match phase {
            0 => hi,
            1 => lo,
            _ => {
                if bracket_closed(lo, hi, quantum) {
                    return Ok((lo, hi));
                }
                (lo + hi).div_euclid(2)
            }
        };
        let passed = pass(k)?;
        match phase {
            0 if !passed => bail!(
                "the longest separation ({:e} s) fails, so the bracket does not hold",
                k as f64 * quantum
            ),
            1 if passed => bail!(
                "the shortest separation ({:e} s) passes, so the bracket does not hold",
                k as f64 * quantum
            ),
            0 | 1 => phase += 1,
            _ if passed => hi = k,
            _ => lo = k,
        }
        runs += 1;
    }
    bail!(
        "the bisection did not close within {} runs (bracket {}..{} quanta)",
        max_runs,
        lo,
        hi
    )
}

/// The constraint criterion: the output ends at the value the edge stores, and its delay is at
/// most `growth` times the delay at the longest separation.
pub fn constraint_passes(stored: bool, delay: f64, reference: f64, growth: f64) -> bool {
    stored && delay <= growth * reference
}

// Benches and sessions

/// Guesses of how fast a kit's outputs move, used to pick each point's largest step and settle
/// time. Every delay point checks them against what it measured and is run again with settings
/// from its own measurement where a guess was wrong.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Pace {
    /// A low guess of the output transition: floor plus slope times load.
    pub transition_floor: f64,
    pub transition_slope: f64,
    /// A high guess of the time from the end of an input ramp until the output rests.
    pub settle_floor: f64,
    pub settle_slope: f64,
}

impl Pace {
    pub fn of(kit: Kit) -> Result<Pace> {
        match kit {
            Kit::Sky130 => Ok(Pace {
                transition_floor: 6e-12,
                transition_slope: 3e3,
                settle_floor: 0.5e-9,
                settle_slope: 6e4,
            }),
            _ => bail!("the {} output pace is not set yet", kit),
        }
    }

    pub fn timing(&self, load: f64) -> Timing {
        let transition = self.transition_floor + self.transition_slope * load;
        Timing {
            step: (transition / STEPS_PER_TRANSITION).clamp(STEP_FLOOR, STEP_CEILING),
            settle: self.settle_floor + self.settle_slope * load,
        }
    }
}

/// Largest transient step and settle time of one point.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Timing {
    pub step: f64,
    pub settle: f64,
}

/// The pins a bench drives and watches.
#[derive(Clone, Debug, PartialEq)]
pub enum Shape {
    Flop {
        clock: String,
        data: String,
        output: String,
    },
    Inverter {
        input: String,
        output: String,
    },
}

impl Shape {
    pub fn of(kind: CellKind, ports: &[String]) -> Result<Shape> {
        let has = |p: &str| ports.iter().any(|q| q == p);
        match kind {
            CellKind::Flop if has("CLK") && has("D") && has("Q") => Ok(Shape::Flop {
                clock: "CLK".into(),
                data: "D".into(),
                output: "Q".into(),
            }),
            CellKind::Inverter if has("A") && has("Y") => Ok(Shape::Inverter {
                input: "A".into(),
                output: "Y".into(),
            }),
            CellKind::Latch => bail!("latch tables are not built yet"),
            _ => bail!("no bench knows a {:?} cell with ports {:?}", kind, ports),
        }
    }
}

/// Liberty pg_pin type of a supply port.
fn pg_type(kit: Kit, port: &str) -> Result<&'static str> {
    match (kit, port) {
        (Kit::Sky130, "VPWR") => Ok("primary_power"),
        (Kit::Sky130, "VGND") => Ok("primary_ground"),
        (Kit::Sky130, "VPB") => Ok("nwell"),
        (Kit::Sky130, "VNB") => Ok("pwell"),
        (Kit::IhpSg13g2 | Kit::Asap7, "VDD") => Ok("primary_power"),
        (Kit::IhpSg13g2 | Kit::Asap7, "VSS") => Ok("primary_ground"),
        _ => bail!("{} supply port {} has no pg_pin type", kit, port),
    }
}

/// One ngspice session as it ran (or came from the cache).
#[derive(Clone, Debug)]
pub struct SessionLog {
    pub folder: PathBuf,
    /// Transient runs planned.
    pub runs: usize,
    pub seconds: f64,
    pub cached: bool,
}

/// Everything the sessions of one cell and corner share.
struct Bench<'a> {
    root: &'a Path,
    kit: Kit,
    cell: &'a config::Cell,
    corner: &'a Corner,
    shape: Shape,
    models: String,
    netlist: PathBuf,
    model_files: Vec<PathBuf>,
    ports: Vec<String>,
    thresholds: Thresholds,
    pace: Pace,
    work: PathBuf,
    cache: Cache,
    progress: &'a ProgressBar,
    log: Mutex<Vec<SessionLog>>,
}

impl<'a> Bench<'a> {
    fn new(
        root: &'a Path,
        cell: &'a config::Cell,
        corner: &'a Corner,
        header: &Header,
        work: &Path,
        progress: &'a ProgressBar,
    ) -> Result<(Bench<'a>, KitLibrary)> {
        if cell.kit != corner.kit {
            bail!(
                "cell {} is of {} but corner {} of {}",
                cell.name,
                cell.kit,
                corner.name,
                corner.kit
            );
        }
        let kit = cell.kit;
        let paths = Paths::of(kit);
        let netlist = crate::extract::netlist(root, kit, &cell.name);
        let text =
            fs::read_to_string(&netlist).with_context(|| format!("cannot read the netlist {}", netlist.display()))?;
        let ports = kit::subckt_ports(&text, &cell.name)
            .ok_or_else(|| anyhow!("{} holds no subcircuit {}", netlist.display(), cell.name))?;
        let shape = Shape::of(cell.kind, &ports)?;
        let kit_path = paths.liberty(&corner.process, corner.vdd, corner.temp)?;
        let kit_lib = KitLibrary::read(&kit_path, &[cell.name.as_str()])?;
        let bench = Bench {
            root,
            kit,
            cell,
            corner,
            shape,
            models: crate::search::model_lines(kit, corner)?,
            netlist,
            model_files: kit::model_files(&paths.models)?,
            ports,
            thresholds: Thresholds::from_header(header)?,
            pace: Pace::of(kit)?,
            work: work.join(&cell.name),
            cache: Cache::new(root),
            progress,
            log: Mutex::new(Vec::new()),
        };
        fs::create_dir_all(&bench.work)?;
        Ok((bench, kit_lib))
    }
}

impl Bench<'_> {
    fn vdd(&self) -> f64 {
        self.corner.vdd
    }

    fn supplies(&self) -> String {
        self.kit
            .supplies()
            .iter()
            .map(|(port, high)| format!("vsupply_{port} {port} 0 {}", if *high { "{vdd}" } else { "0" }))
            .collect::<Vec<_>>()
            .join("\n")
    }

    /// The cell instance, signal ports on the given nets and supplies on their own.
    fn instance(&self, nets: &[(&str, &str)]) -> Result<String> {
        let mut words = vec!["xcell".to_string()];
        for port in &self.ports {
            if let Some((_, net)) = nets.iter().find(|(p, _)| p == port) {
                words.push(net.to_string());
            } else if self.kit.supplies().iter().any(|(p, _)| p == port) {
                words.push(port.clone());
            } else {
                bail!("{} port {} has no net in this bench", self.cell.name, port);
            }
        }
        words.push(self.cell.name.clone());
        Ok(words.join(" "))
    }

    /// Bench nets of the signal pins.
    fn nets(&self) -> Vec<(&str, &'static str)> {
        match &self.shape {
            Shape::Flop { clock, data, output } => vec![
                (clock.as_str(), "clk"),
                (data.as_str(), "data"),
                (output.as_str(), "out"),
            ],
            Shape::Inverter { input, output } => vec![(input.as_str(), "in"), (output.as_str(), "out")],
        }
    }

    fn values(&self) -> Values {
        let mut v = Values::new();
        v.set("cell", &self.cell.name)
            .set(
                "corner",
                format!(
                    "{} ({}, {} V, {} C)",
                    self.corner.name, self.corner.process, self.corner.vdd, self.corner.temp
                ),
            )
            .set("models", &self.models)
            .set("netlist", self.netlist.display())
            .set("temp", self.corner.temp)
            .set("vdd", self.corner.vdd)
            .set("supplies", self.supplies());
        v
    }

    /// Run one session in `work/name`, or take its records from the cache. `runs` is the count
    /// of transients planned and `runs_of` turns written record lines into runs done.
    fn run(
        &self,
        name: &str,
        deck: &str,
        known: &[&str],
        runs: usize,
        runs_of: &(dyn Fn(usize) -> usize + Sync),
    ) -> Result<Vec<Record>> {
        let folder = self.work.join(name);
        let started = Instant::now();
        self.progress.inc_length(runs as u64);
        let version = ngspice::version()?;
        let key = cache::key(deck, std::slice::from_ref(&self.netlist), &self.model_files, &version)?;
        let (records, cached) = match self.cache.get(&key, known)? {
            Some(records) => (records, true),
            None => {
                let shown = Mutex::new(0usize);
                let watch = |lines: usize| {
                    let done = runs_of(lines).min(runs);
                    let mut shown = shown.lock().unwrap();
                    if done > *shown {
                        self.progress.inc((done - *shown) as u64);
                        *shown = done;
                    }
                };
                let run = ngspice::run_watched(&folder, deck, &[], known, &watch)?;
                self.cache.put(&key, &folder)?;
                let shown = *shown.lock().unwrap();
                self.progress.inc((runs - shown.min(runs)) as u64);
                (run.records, false)
            }
        };
        if cached {
            self.progress.inc(runs as u64);
        }
        self.log.lock().unwrap().push(SessionLog {
            folder,
            runs,
            seconds: started.elapsed().as_secs_f64(),
            cached,
        });
        Ok(records)
    }
}

/// Spread `count` points over at most `sessions` sessions, interleaved so that slow and fast
/// points mix.
fn spread(count: usize, sessions: usize) -> Vec<Vec<usize>> {
    let sessions = sessions.clamp(1, count.max(1));
    (0..sessions)
        .map(|s| (s..count).step_by(sessions).collect())
        .filter(|v: &Vec<usize>| !v.is_empty())
        .collect()
}

fn number(v: f64) -> String {
    format!("{v:.16e}")
}

// Delay tables

/// One measured output edge of a delay point: which way the input and output move.
#[derive(Clone, Copy, Debug, PartialEq)]
struct Edge {
    input_rising: bool,
    output_rising: bool,
    /// Start of the input ramp; the output must rest before it.
    start: f64,
}

fn word(rising: bool) -> &'static str {
    if rising {
        "rise"
    } else {
        "fall"
    }
}

/// A delay point's stimulus: parameter values, the two measured edges and the stop time.
struct Stimulus {
    params: Vec<(&'static str, f64)>,
    edges: [Edge; 2],
    stop: f64,
}

/// Clock edge A stores 0, B stores 1 (output rises), C stores 0 (output falls). A and the
/// falling edges use the fast ramp; data moves while the clock is low, `FAR` before B and C.
fn flop_stimulus(t: &Thresholds, slew: f64, fast_slew: f64, load: f64, timing: Timing) -> Stimulus {
    let rc = t.ramp(slew, true);
    let ra = t.ramp(fast_slew, true);
    let ff = t.ramp(fast_slew, false);
    let dr = t.ramp(fast_slew, true);
    let df = t.ramp(fast_slew, false);
    let high = timing.settle;
    let ta = START;
    let tdr = ta + ra + high + ff + GAP;
    let tb = tdr + dr + FAR;
    let tdf = tb + rc + high + ff + GAP;
    let tc = tdf + df + FAR;
    let stop = tc + rc + timing.settle;
    Stimulus {
        params: vec![
            ("load", load),
            ("rc", rc),
            ("ra", ra),
            ("ff", ff),
            ("dr", dr),
            ("df", df),
            ("high", high),
            ("ta", ta),
            ("tb", tb),
            ("tc", tc),
            ("tdr", tdr),
            ("tdf", tdf),
        ],
        edges: [
            Edge {
                input_rising: true,
                output_rising: true,
                start: tb,
            },
            Edge {
                input_rising: true,
                output_rising: false,
                start: tc,
            },
        ],
        stop,
    }
}

/// The input rises, the output settles, the input falls.
fn inverter_stimulus(t: &Thresholds, slew: f64, load: f64, timing: Timing) -> Stimulus {
    let rr = t.ramp(slew, true);
    let rf = t.ramp(slew, false);
    let tr = START;
    let tf = tr + rr + timing.settle;
    Stimulus {
        params: vec![("load", load), ("rr", rr), ("rf", rf), ("tr", tr), ("tf", tf)],
        edges: [
            Edge {
                input_rising: true,
                output_rising: false,
                start: tr,
            },
            Edge {
                input_rising: false,
                output_rising: true,
                start: tf,
            },
        ],
        stop: tf + rf + timing.settle,
    }
}

/// What one delay point measured, in table units (transitions derated).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DelayValues {
    pub cell_rise: f64,
    pub cell_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
}

impl DelayValues {
    fn to_vec(self) -> Vec<f64> {
        vec![
            self.cell_rise,
            self.cell_fall,
            self.rise_transition,
            self.fall_transition,
        ]
    }
}

/// The raw records of one delay point.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DelayRaw {
    pub rest_rise: f64,
    pub rest_fall: f64,
    pub cell_rise: f64,
    pub cell_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
}

/// Gather the records of a delay session by point; every point must have each value once.
pub fn delay_records(records: &[Record], points: usize) -> Result<Vec<DelayRaw>> {
    const NAMES: [&str; 6] = [
        "rest_rise",
        "rest_fall",
        "cell_rise",
        "cell_fall",
        "rise_transition",
        "fall_transition",
    ];
    let mut table: Vec<[Option<f64>; 6]> = vec![[None; 6]; points];
    for r in records {
        let point = r.integer("point")?;
        let slot = usize::try_from(point)
            .ok()
            .filter(|p| *p < points)
            .ok_or_else(|| anyhow!("record on line {} names point {} of {}", r.line, point, points))?;
        let (name, value) = r
            .value
            .clone()
            .ok_or_else(|| anyhow!("record on line {} has no value", r.line))?;
        let q = NAMES
            .iter()
            .position(|n| *n == name)
            .ok_or_else(|| anyhow!("record on line {} holds an unknown value '{}'", r.line, name))?;
        if table[slot][q].replace(value).is_some() {
            bail!("record on line {}: point {} has '{}' twice", r.line, point, name);
        }
    }
    table
        .iter()
        .enumerate()
        .map(|(p, v)| {
            let get = |q: usize| v[q].ok_or_else(|| anyhow!("point {} has no '{}'", p, NAMES[q]));
            Ok(DelayRaw {
                rest_rise: get(0)?,
                rest_fall: get(1)?,
                cell_rise: get(2)?,
                cell_fall: get(3)?,
                rise_transition: get(4)?,
                fall_transition: get(5)?,
            })
        })
        .collect()
}

/// Accept a point, or give the timing to run it again with: a longer settle when the output
/// had not come to rest before an edge, a finer step when a transition spans too few steps.
pub fn judge_delay(raw: &DelayRaw, timing: Timing, vdd: f64) -> std::result::Result<(), (Timing, String)> {
    let mut next = timing;
    let mut why = Vec::new();
    if raw.rest_rise.abs() > REST_BAND * vdd || (raw.rest_fall - vdd).abs() > REST_BAND * vdd {
        next.settle = 2.0 * timing.settle;
        why.push(format!(
            "output not at rest before an edge ({:.4} V, {:.4} V)",
            raw.rest_rise, raw.rest_fall
        ));
    }
    let fastest = raw.rise_transition.min(raw.fall_transition);
    if !(fastest > 0.0) {
        why.push(format!("transition {:e} s is not positive", fastest));
    } else if fastest < STEPS_PER_TRANSITION * timing.step {
        // half the least step that would do, so that the run again clears the check
        next.step = (0.5 * fastest / STEPS_PER_TRANSITION).max(STEP_FLOOR);
        if next.step >= timing.step {
            why.push(format!(
                "transition {:e} s is below {} steps even at the least step",
                fastest, STEPS_PER_TRANSITION
            ));
        } else {
            why.push(format!(
                "transition {:e} s spans fewer than {} steps of {:e} s",
                fastest, STEPS_PER_TRANSITION, timing.step
            ));
        }
    }
    if why.is_empty() {
        Ok(())
    } else {
        Err((next, why.join("; ")))
    }
}

struct DelayBench<'a> {
    bench: &'a Bench<'a>,
    template: String,
    point_template: String,
    /// Input pin net in the bench.
    input: &'static str,
    /// Slew of the edges that are not measured.
    fast_slew: f64,
    label: &'static str,
}

impl DelayBench<'_> {
    fn stimulus(&self, slew: f64, load: f64, timing: Timing) -> Stimulus {
        let t = &self.bench.thresholds;
        match self.bench.shape {
            Shape::Flop { .. } => flop_stimulus(t, slew, self.fast_slew, load, timing),
            Shape::Inverter { .. } => inverter_stimulus(t, slew, load, timing),
        }
    }

    fn point_text(&self, index: usize, slew: f64, load: f64, timing: Timing) -> Result<String> {
        let s = self.stimulus(slew, load, timing);
        let t = &self.bench.thresholds;
        let vdd = self.bench.vdd();
        let mut v = Values::new();
        let alter: Vec<String> = s
            .params
            .iter()
            .map(|(n, x)| format!("alterparam {} = {}", n, number(*x)))
            .collect();
        v.set("point", index)
            .set("slew", number(slew))
            .set("load", number(load))
            .set("alter", alter.join("\n"))
            .set("tstep", number(timing.step))
            .set("tstop", number(s.stop))
            .set("tmax", number(timing.step))
            .set("input", self.input);
        for (prefix, e) in ["a", "b"].iter().zip(s.edges) {
            let in_mid = if e.input_rising { t.input_rise } else { t.input_fall } * vdd;
            let out_mid = if e.output_rising { t.output_rise } else { t.output_fall } * vdd;
            let (first, second) = if e.output_rising {
                (t.lower_rise * vdd, t.upper_rise * vdd)
            } else {
                (t.upper_fall * vdd, t.lower_fall * vdd)
            };
            v.set(&format!("{prefix}_out"), word(e.output_rising))
                .set(&format!("{prefix}_in"), word(e.input_rising))
                .set(&format!("{prefix}_start"), number(e.start))
                .set(&format!("{prefix}_in_mid"), number(in_mid))
                .set(&format!("{prefix}_out_mid"), number(out_mid))
                .set(&format!("{prefix}_out_first"), number(first))
                .set(&format!("{prefix}_out_second"), number(second));
        }
        deck::render(&self.point_template, &v)
    }

    /// One session of delay points.
    fn session(&self, name: &str, points: &[(f64, f64, Timing)]) -> Result<Vec<DelayRaw>> {
        let blocks: Vec<String> = points
            .iter()
            .enumerate()
            .map(|(i, p)| self.point_text(i, p.0, p.1, p.2))
            .collect::<Result<_>>()?;
        let mut v = self.bench.values();
        v.set("instance", self.bench.instance(&self.bench.nets())?)
            .set("points", blocks.join("\n"));
        let deck = deck::render(&self.template, &v)?;
        let records = self
            .bench
            .run(name, &deck, DELAY_KNOWN, points.len(), &|lines| lines / 6)?;
        delay_records(&records, points.len()).with_context(|| format!("{} session {}", self.label, name))
    }

    /// Simulate points (slew, load) with their timings in sessions spawned into `scope`; the
    /// calling thread, which must not be one of the pool's, waits for them.
    fn run<'s>(
        &'s self,
        scope: &rayon::ScopeFifo<'s>,
        name: &str,
        points: &[(f64, f64, Timing)],
        sessions: usize,
    ) -> Result<Vec<DelayRaw>> {
        let groups = spread(points.len(), sessions.min(points.len().div_ceil(SESSION_POINTS)));
        let (send, receive) = std::sync::mpsc::channel();
        for (g, members) in groups.into_iter().enumerate() {
            let send = send.clone();
            let mine: Vec<(f64, f64, Timing)> = members.iter().map(|&p| points[p]).collect();
            let folder = format!("{}-{}-{}", self.label, name, g);
            scope.spawn_fifo(move |_| {
                let result = self.session(&folder, &mine);
                // the receiver outlives every sender
                let _ = send.send((members, result));
            });
        }
        drop(send);
        let mut out: Vec<Option<DelayRaw>> = vec![None; points.len()];
        let mut failure = None;
        for (members, result) in receive {
            match result {
                Ok(raw) => {
                    for (p, r) in members.into_iter().zip(raw) {
                        out[p] = Some(r);
                    }
                }
                Err(e) => failure = failure.or(Some(e)),
            }
        }
        if let Some(e) = failure {
            return Err(e);
        }
        out.into_iter()
            .enumerate()
            .map(|(p, r)| r.ok_or_else(|| anyhow!("point {} was not simulated", p)))
            .collect()
    }

    /// Simulate points; those whose guessed timing proves wrong run once more with timing from
    /// their own measurement.
    fn simulate<'s>(
        &'s self,
        scope: &rayon::ScopeFifo<'s>,
        name: &str,
        points: &[(f64, f64)],
        sessions: usize,
    ) -> Result<Vec<DelayValues>> {
        let pace = self.bench.pace;
        let first: Vec<(f64, f64, Timing)> = points.iter().map(|&(s, c)| (s, c, pace.timing(c))).collect();
        let mut raw = self.run(scope, name, &first, sessions)?;
        let vdd = self.bench.vdd();
        let mut again: Vec<(usize, (f64, f64, Timing), String)> = Vec::new();
        for (p, r) in raw.iter().enumerate() {
            if let Err((timing, why)) = judge_delay(r, first[p].2, vdd) {
                again.push((p, (first[p].0, first[p].1, timing), why));
            }
        }
        if !again.is_empty() {
            let retry: Vec<(f64, f64, Timing)> = again.iter().map(|a| a.1).collect();
            let second = self.run(scope, &format!("{name}-again"), &retry, sessions)?;
            for ((p, point, first_why), r) in again.iter().zip(second) {
                if let Err((_, why)) = judge_delay(&r, point.2, vdd) {
                    bail!(
                        "{} point (slew {:e} s, load {:e} F) fails its bench checks twice: {} (first: {})",
                        self.label,
                        point.0,
                        point.1,
                        why,
                        first_why
                    );
                }
                raw[*p] = r;
            }
        }
        let t = &self.bench.thresholds;
        Ok(raw
            .iter()
            .map(|r| DelayValues {
                cell_rise: r.cell_rise,
                cell_fall: r.cell_fall,
                rise_transition: t.transition(r.rise_transition),
                fall_transition: t.transition(r.fall_transition),
            })
            .collect())
    }
}

// Setup and hold

/// One constraint table: a timing type and the data edge under test.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ConstraintArc {
    pub timing_type: TimingType,
    pub data_rising: bool,
}

impl ConstraintArc {
    pub const ALL: [ConstraintArc; 4] = [
        ConstraintArc {
            timing_type: TimingType::SetupRising,
            data_rising: true,
        },
        ConstraintArc {
            timing_type: TimingType::SetupRising,
            data_rising: false,
        },
        ConstraintArc {
            timing_type: TimingType::HoldRising,
            data_rising: true,
        },
        ConstraintArc {
            timing_type: TimingType::HoldRising,
            data_rising: false,
        },
    ];

    fn setup(self) -> bool {
        self.timing_type == TimingType::SetupRising
    }

    /// Data levels (true: high): stored by edge A, captured by edge B, and after the edge under
    /// test. Setup: the edge under test brings the value B captures. Hold: B captures the
    /// value the data held before the edge under test moves it away.
    fn levels(self) -> (bool, bool, bool) {
        let d = self.data_rising;
        if self.setup() {
            (!d, !d, d)
        } else {
            (d, !d, d)
        }
    }

    /// Level the output ends at when edge B stores right.
    fn output_final(self) -> bool {
        let (_, captured, last) = self.levels();
        if self.setup() {
            last
        } else {
            captured
        }
    }

    fn name(self) -> String {
        format!(
            "{}-{}",
            if self.setup() { "setup" } else { "hold" },
            word(self.data_rising)
        )
    }
}

/// Layout of one constraint grid point, seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ConstraintTiming {
    pub rc: f64,
    pub ra: f64,
    pub ff: f64,
    pub high: f64,
    pub ta: f64,
    pub tb: f64,
    /// Clock B's input threshold crossing.
    pub tbm: f64,
    pub te: f64,
    pub de: f64,
    pub dt: f64,
    pub at: f64,
    /// Bracket: separations from -quanta to +quanta.
    pub quanta: i64,
    pub stop: f64,
    pub step: f64,
}

/// Clock edge A and the clock's fall use the fast ramp; edge B rises at the clock slew.
pub fn constraint_timing(
    t: &Thresholds,
    pace: &Pace,
    arc: ConstraintArc,
    data_slew: f64,
    clock_slew: f64,
    fast_slew: f64,
    load: f64,
) -> ConstraintTiming {
    let (stored, captured, last) = arc.levels();
    let rc = t.ramp(clock_slew, true);
    let ra = t.ramp(fast_slew, true);
    let ff = t.ramp(fast_slew, false);
    let dt = t.ramp(data_slew, last);
    let de = if stored == captured {
        dt
    } else {
        t.ramp(data_slew, captured)
    };
    let at = t.to_input_threshold(1.0, last);
    let timing = pace.timing(load);
    let ta = START;
    let high = timing.settle;
    let te = ta + ra + high + ff + GAP;
    let quanta = ((rc + dt + LONG_MARGIN) / QUANTUM).ceil() as i64;
    let long = quanta as f64 * QUANTUM;
    let tbm = te + de + GAP + at * dt + long;
    let tb = tbm - t.to_input_threshold(rc, true);
    ConstraintTiming {
        rc,
        ra,
        ff,
        high,
        ta,
        tb,
        tbm,
        te,
        de,
        dt,
        at,
        quanta,
        stop: tb + rc + timing.settle,
        step: timing.step,
    }
}

/// A bisection as the deck recorded it.
#[derive(Clone, Debug, PartialEq)]
pub struct ConstraintPoint {
    pub reference: f64,
    pub low: i64,
    pub high: i64,
    pub runs: usize,
}

/// Replay one grid point's records through `bisect` with the criterion written here; the deck
/// must have run the very separations, reached the same verdicts and the same bracket.
pub fn replay(records: &[&Record], quanta: i64, final_level: f64, vdd: f64, growth: f64) -> Result<ConstraintPoint> {
    let (found, steps) = records.split_last().ok_or_else(|| anyhow!("no records"))?;
    if found.head != "found" || steps.iter().any(|r| r.head != "step") {
        bail!("records out of order (line {})", found.line);
    }
    let mut next = steps.iter();
    let mut reference: Option<f64> = None;
    let (low, high) = bisect(-quanta, quanta, QUANTUM, MAX_RUNS, &mut |k| {
        let r = next
            .next()
            .ok_or_else(|| anyhow!("the deck stopped before the run at k = {}", k))?;
        let got = r.integer("k")?;
        if got != k {
            bail!(
                "line {}: the deck ran k = {} where the bisection asks for {}",
                r.line,
                got,
                k
            );
        }
        let stored = (r.number("qend")? - final_level).abs() < STORED_BAND * vdd;
        let delay = r.value("delay")?;
        let reference = *reference.get_or_insert(delay);
        let passed = constraint_passes(stored, delay, reference, growth);
        if r.integer("pass")? != passed as i64 {
            bail!(
                "line {}: the deck judged k = {} {} where the criterion says {}",
                r.line,
                k,
                r.integer("pass")?,
                passed as i64
            );
        }
        Ok(passed)
    })?;
    if let Some(r) = next.next() {
        bail!("line {}: the deck ran past the bisection's end", r.line);
    }
    if (found.integer("low")?, found.integer("high")?) != (low, high) {
        bail!(
            "line {}: the deck's bracket {}..{} differs from the replay's {}..{}",
            found.line,
            found.integer("low")?,
            found.integer("high")?,
            low,
            high
        );
    }
    let reference = reference.ok_or_else(|| anyhow!("no reference run"))?;
    if found.value("ref")? != reference {
        bail!("line {}: the deck's reference differs from its first run", found.line);
    }
    Ok(ConstraintPoint {
        reference,
        low,
        high,
        runs: steps.len(),
    })
}

struct ConstraintBench<'a> {
    bench: &'a Bench<'a>,
    template: String,
    point_template: String,
    load: f64,
    fast_slew: f64,
}

impl ConstraintBench<'_> {
    /// One session a constraint table: every (data slew, clock slew) point bisected in turn.
    fn table(&self, arc: ConstraintArc, data_index: &[f64], clock_index: &[f64]) -> Result<Table> {
        let b = self.bench;
        let vdd = b.vdd();
        let t = &b.thresholds;
        let level = |high: bool| if high { "{vdd}" } else { "0" };
        let (stored, captured, last) = arc.levels();
        let output_high = arc.output_final();
        let final_output = if output_high { vdd } else { 0.0 };
        let out_mid = if output_high { t.output_rise } else { t.output_fall } * vdd;
        let mut points = Vec::new();
        let mut blocks = Vec::new();
        for &ds in data_index {
            for &cs in clock_index {
                let c = constraint_timing(t, &b.pace, arc, ds, cs, self.fast_slew, self.load);
                let alter = [
                    ("rc", c.rc),
                    ("ra", c.ra),
                    ("ff", c.ff),
                    ("high", c.high),
                    ("ta", c.ta),
                    ("tb", c.tb),
                    ("tbm", c.tbm),
                    ("te", c.te),
                    ("de", c.de),
                    ("dt", c.dt),
                    ("at", c.at),
                ]
                .iter()
                .map(|(n, x)| format!("alterparam {} = {}", n, number(*x)))
                .collect::<Vec<_>>()
                .join("\n");
                let mut v = Values::new();
                v.set("point", points.len())
                    .set("data_slew", number(ds))
                    .set("clock_slew", number(cs))
                    .set("alter", alter)
                    .set("k_low", -c.quanta)
                    .set("k_high", c.quanta)
                    .set("max_runs", MAX_RUNS)
                    .set("quantum", number(QUANTUM))
                    .set("stop_absolute", number(STOP_SECONDS))
                    .set("stop_relative", number(STOP_SHARE))
                    .set("tstep", number(c.step))
                    .set("tstop", number(c.stop))
                    .set("tmax", number(c.step))
                    .set("final_output", number(final_output))
                    .set("band", number(STORED_BAND * vdd))
                    .set("out_mid", number(out_mid))
                    .set("clock_start", number(c.tb))
                    .set("clock_mid", number(c.tbm))
                    .set("growth", number(growth(b.kit)));
                blocks.push(deck::render(&self.point_template, &v)?);
                points.push(c);
            }
        }
        let names = |high: bool| if high { "1" } else { "0" };
        let mut v = b.values();
        v.set(
            "arc",
            format!(
                "{} {}_constraint",
                arc.timing_type.liberty_name(),
                word(arc.data_rising)
            ),
        )
        .set("edge", if arc.data_rising { "rising" } else { "falling" })
        .set("stored", names(stored))
        .set("captured", names(captured))
        .set("final", names(last))
        .set("stored_level", level(stored))
        .set("captured_level", level(captured))
        .set("final_level", level(last))
        .set("direction", if arc.setup() { "-" } else { "+" })
        .set("load", number(self.load))
        .set("quantum", number(QUANTUM))
        .set("growth", number(growth(b.kit)))
        .set("instance", b.instance(&b.nets())?)
        .set("points", blocks.join("\n"));
        let deck = deck::render(&self.template, &v)?;
        // a typical bisection: two bracket runs and about 14 steps
        let planned = points.len() * 16;
        let records = b.run(&arc.name(), &deck, CONSTRAINT_KNOWN, planned, &|lines| lines)?;
        let mut values = vec![vec![0.0; clock_index.len()]; data_index.len()];
        for (p, c) in points.iter().enumerate() {
            let mine: Vec<&Record> = records
                .iter()
                .filter(|r| r.integer("point").ok() == Some(p as i64))
                .collect();
            let point = replay(&mine, c.quanta, final_output, vdd, growth(b.kit)).with_context(|| {
                format!(
                    "{} {} point {} in {}",
                    b.cell.name,
                    arc.name(),
                    p,
                    b.work.join(arc.name()).display()
                )
            })?;
            values[p / clock_index.len()][p % clock_index.len()] = point.high as f64 * QUANTUM;
        }
        Ok(Table {
            index_1: data_index.to_vec(),
            index_2: clock_index.to_vec(),
            values,
        })
    }
}

// Pin capacitance

/// Capacitance of one input pin by charge, the other inputs held at the given levels.
fn capacitance(
    b: &Bench,
    template: &str,
    pin: &str,
    nets: &[(&str, &'static str)],
    held: &[(&str, bool)],
    slew: f64,
) -> Result<f64> {
    let t = &b.thresholds;
    let vdd = b.vdd();
    let net = nets
        .iter()
        .find(|(p, _)| *p == pin)
        .map(|(_, n)| *n)
        .ok_or_else(|| anyhow!("pin {} has no net", pin))?;
    let r = t.ramp(slew, true);
    let f = t.ramp(slew, false);
    let t1 = START;
    let t2 = t1 + r + CHARGE_QUIET;
    let t3 = t2 + f + CHARGE_QUIET;
    let t4 = t3 + r + CHARGE_QUIET;
    let stop = t4 + f + CHARGE_QUIET;
    let step = (r.min(f) / 50.0).max(STEP_FLOOR);
    let held_lines: Vec<String> = held
        .iter()
        .map(|(p, high)| -> Result<String> {
            let n = nets
                .iter()
                .find(|(q, _)| q == p)
                .map(|(_, n)| *n)
                .ok_or_else(|| anyhow!("pin {} has no net", p))?;
            Ok(format!("vheld_{n} {n} 0 {}", if *high { "{vdd}" } else { "0" }))
        })
        .collect::<Result<_>>()?;
    let held_text = if held.is_empty() {
        "none".to_string()
    } else {
        held.iter()
            .map(|(p, h)| format!("{} {}", p, if *h { "high" } else { "low" }))
            .collect::<Vec<_>>()
            .join(", ")
    };
    let mut v = b.values();
    v.set("pin", pin)
        .set("held_text", held_text)
        .set("held", held_lines.join("\n"))
        .set("net", net)
        .set("t1", number(t1))
        .set("t1_end", number(t1 + r))
        .set("t2", number(t2))
        .set("t2_end", number(t2 + f))
        .set("t3", number(t3))
        .set("t3_end", number(t3 + r))
        .set("t4", number(t4))
        .set("t4_end", number(t4 + f))
        .set("tstep", number(step))
        .set("tstop", number(stop))
        .set("tmax", number(step))
        .set("instance", b.instance(nets)?);
    let deck = deck::render(template, &v)?;
    let records = b.run(&format!("capacitance-{pin}"), &deck, CHARGE_KNOWN, 1, &|lines| {
        lines / 2
    })?;
    pin_capacitance(&records, vdd).with_context(|| format!("{} pin {}", b.cell.name, pin))
}

/// Capacitance from the charge records: the source delivers charge into the pin on the rise
/// (its branch current is then negative) and takes it back on the fall; rise and fall averaged.
pub fn pin_capacitance(records: &[Record], vdd: f64) -> Result<f64> {
    let value = |name: &str| -> Result<f64> {
        let found: Vec<f64> = records
            .iter()
            .filter_map(|r| r.value.as_ref().filter(|(n, _)| n == name).map(|(_, v)| *v))
            .collect();
        match found.as_slice() {
            [one] => Ok(*one),
            _ => bail!("expected one '{}' record, found {}", name, found.len()),
        }
    };
    let rise = -value("charge_rise")? / vdd;
    let fall = value("charge_fall")? / vdd;
    if !(rise > 0.0 && fall > 0.0) {
        bail!(
            "the charge over a swing is not positive (rise {:e} F, fall {:e} F)",
            rise,
            fall
        );
    }
    Ok(0.5 * (rise + fall))
}

// One cell and corner

/// The Liberty cell and the sessions that made it.
#[derive(Clone, Debug)]
pub struct Characterized {
    pub cell: Cell,
    pub sessions: Vec<SessionLog>,
    /// The largest midpoint interpolation error of the final delay grid, as a share of the arc
    /// bound.
    pub worst_midpoint: f64,
}

/// Timing tables, constraints and pin capacitances of one cell at one corner.
pub fn characterize(
    root: &Path,
    cell: &config::Cell,
    corner: &Corner,
    header: &Header,
    work: &Path,
    jobs: usize,
) -> Result<Cell> {
    characterize_with(root, cell, corner, header, work, jobs, &ProgressBar::hidden()).map(|c| c.cell)
}

/// As `characterize`; `progress` counts transient runs: each session adds the runs it plans to
/// the bar's length as it starts and advances the bar as its records come in.
pub fn characterize_with(
    root: &Path,
    cell: &config::Cell,
    corner: &Corner,
    header: &Header,
    work: &Path,
    jobs: usize,
    progress: &ProgressBar,
) -> Result<Characterized> {
    characterize_cached(root, cell, corner, header, work, jobs, progress, Cache::new(root))
}

#[allow(clippy::too_many_arguments)]
fn characterize_cached(
    root: &Path,
    cell: &config::Cell,
    corner: &Corner,
    header: &Header,
    work: &Path,
    jobs: usize,
    progress: &ProgressBar,
    cache: Cache,
) -> Result<Characterized> {
    let (mut bench, kit_lib) = Bench::new(root, cell, corner, header, work, progress)?;
    bench.cache = cache;
    let area = lef::cell_area(&Paths::of(cell.kit).lef, &cell.name)?;
    let pool = rayon::ThreadPoolBuilder::new()
        .num_threads(jobs.max(1))
        .build()
        .context("cannot build the worker pool")?;
    let (pins, sequential, worst) = build(&bench, &kit_lib, &pool, jobs.max(1))?;
    let kit = cell.kit;
    let pg_pins = kit
        .supplies()
        .iter()
        .filter(|(p, _)| bench.ports.iter().any(|q| q == p))
        .map(|(p, _)| {
            Ok(PgPin {
                name: p.to_string(),
                pg_type: pg_type(kit, p)?.to_string(),
                voltage_name: p.to_string(),
            })
        })
        .collect::<Result<Vec<_>>>()?;
    let sessions = bench.log.into_inner().unwrap();
    Ok(Characterized {
        cell: Cell {
            name: cell.name.clone(),
            area,
            pg_pins,
            sequential,
            pins,
            metastability: None,
        },
        sessions,
        worst_midpoint: worst,
    })
}

fn delay_arc(related: &str, timing_type: TimingType, sense: Sense, grid: &Grid) -> Arc {
    let table = |q: usize| Table {
        index_1: grid.index_1.clone(),
        index_2: grid.index_2.clone(),
        values: grid.values[q].clone(),
    };
    let mut arc = Arc::new(related, timing_type, sense);
    arc.cell_rise = Some(table(0));
    arc.cell_fall = Some(table(1));
    arc.rise_transition = Some(table(2));
    arc.fall_transition = Some(table(3));
    arc
}

fn input_pin(name: &str, capacitance: f64, clock: bool, arcs: Vec<Arc>) -> Pin {
    Pin {
        name: name.to_string(),
        direction: Direction::Input,
        capacitance: Some(capacitance),
        clock,
        function: None,
        arcs,
    }
}

/// A result a spawned session leaves for the calling thread.
type Slot<T> = Mutex<Option<Result<T>>>;

fn slots<T>(count: usize) -> Vec<Slot<T>> {
    (0..count).map(|_| Mutex::new(None)).collect()
}

fn taken<T>(slots: Vec<Slot<T>>) -> Result<Vec<T>> {
    slots
        .into_iter()
        .map(|s| {
            s.into_inner()
                .unwrap()
                .unwrap_or_else(|| Err(anyhow!("a spawned session never ran")))
        })
        .collect()
}

/// Sessions of one cell, all spawned into the pool first in first out: the constraint tables
/// and pin capacitances, then each round of the delay grid, whose rounds this thread drives.
fn build(
    b: &Bench,
    kit_lib: &KitLibrary,
    pool: &rayon::ThreadPool,
    jobs: usize,
) -> Result<(Vec<Pin>, Option<Sequential>, f64)> {
    let root = b.root;
    let name = b.cell.name.as_str();
    match &b.shape {
        Shape::Flop { clock, data, output } => {
            let kit_delay = kit_lib.table(name, output, clock, TimingType::RisingEdge, "cell_rise")?;
            let kit_setup = kit_lib.table(name, data, clock, TimingType::SetupRising, "rise_constraint")?;
            let load = kit_delay.index_2[kit_delay.index_2.len() / 2];
            let cap_slew = kit_delay.index_1[kit_delay.index_1.len() / 2];
            let delay = DelayBench {
                bench: b,
                template: deck::template(root, "clock_to_q.sp")?,
                point_template: deck::template(root, "delay_point.sp")?,
                input: "clk",
                fast_slew: kit_delay.index_1[0],
                label: "clock-to-q",
            };
            let constraint = ConstraintBench {
                bench: b,
                template: deck::template(root, "constraint.sp")?,
                point_template: deck::template(root, "constraint_point.sp")?,
                load,
                fast_slew: kit_delay.index_1[0],
            };
            let cap_template = deck::template(root, "capacitance.sp")?;
            let nets = b.nets();
            let held_clock = [(clock.as_str(), false)];
            let held_data = [(data.as_str(), false)];
            let cap_pins: [(&str, &[(&str, bool)]); 2] = [(clock, &held_data), (data, &held_clock)];
            let constraint_slots = slots::<Table>(ConstraintArc::ALL.len());
            let cap_slots = slots::<f64>(cap_pins.len());
            let grid = pool.in_place_scope_fifo(|scope| {
                for (slot, &arc) in constraint_slots.iter().zip(ConstraintArc::ALL.iter()) {
                    let (constraint, kit_setup) = (&constraint, &kit_setup);
                    scope.spawn_fifo(move |_| {
                        *slot.lock().unwrap() = Some(constraint.table(arc, &kit_setup.index_1, &kit_setup.index_2));
                    });
                }
                for (slot, (pin, held)) in cap_slots.iter().zip(cap_pins) {
                    let (cap_template, nets) = (&cap_template, &nets);
                    scope.spawn_fifo(move |_| {
                        *slot.lock().unwrap() = Some(capacitance(b, cap_template, pin, nets, held, cap_slew));
                    });
                }
                delay_grid(scope, &delay, &kit_delay, jobs)
            });
            let constraints = taken(constraint_slots)?;
            let caps = taken(cap_slots)?;
            let grid = grid?;
            let mut setup = Arc::new(clock, TimingType::SetupRising, Sense::NonUnate);
            setup.rise_constraint = Some(constraints[0].clone());
            setup.fall_constraint = Some(constraints[1].clone());
            let mut hold = Arc::new(clock, TimingType::HoldRising, Sense::NonUnate);
            hold.rise_constraint = Some(constraints[2].clone());
            hold.fall_constraint = Some(constraints[3].clone());
            let pins = vec![
                input_pin(clock, caps[0], true, Vec::new()),
                input_pin(data, caps[1], false, vec![setup, hold]),
                Pin {
                    name: output.clone(),
                    direction: Direction::Output,
                    capacitance: None,
                    clock: false,
                    function: Some("IQ".into()),
                    arcs: vec![delay_arc(clock, TimingType::RisingEdge, Sense::NonUnate, &grid)],
                },
            ];
            let sequential = Sequential::Ff {
                clocked_on: clock.clone(),
                next_state: data.clone(),
                clear: None,
                preset: None,
            };
            Ok((pins, Some(sequential), grid.worst.0))
        }
        Shape::Inverter { input, output } => {
            let kit_delay = kit_lib.table(name, output, input, TimingType::Combinational, "cell_rise")?;
            let cap_slew = kit_delay.index_1[kit_delay.index_1.len() / 2];
            let delay = DelayBench {
                bench: b,
                template: deck::template(root, "combinational.sp")?,
                point_template: deck::template(root, "delay_point.sp")?,
                input: "in",
                fast_slew: kit_delay.index_1[0],
                label: "input-to-output",
            };
            let cap_template = deck::template(root, "capacitance.sp")?;
            let nets = b.nets();
            let cap_slot = slots::<f64>(1);
            let grid = pool.in_place_scope_fifo(|scope| {
                let (slot, cap_template, nets) = (&cap_slot[0], &cap_template, &nets);
                scope.spawn_fifo(move |_| {
                    *slot.lock().unwrap() = Some(capacitance(b, cap_template, input, nets, &[], cap_slew));
                });
                delay_grid(scope, &delay, &kit_delay, jobs)
            });
            let cap = taken(cap_slot)?.remove(0);
            let grid = grid?;
            let pins = vec![
                input_pin(input, cap, false, Vec::new()),
                Pin {
                    name: output.clone(),
                    direction: Direction::Output,
                    capacitance: None,
                    clock: false,
                    function: Some(format!("!{input}")),
                    arcs: vec![delay_arc(input, TimingType::Combinational, Sense::NegativeUnate, &grid)],
                },
            ];
            Ok((pins, None, grid.worst.0))
        }
    }
}

/// The delay grid from the kit's indexes, refined where interpolation misses a midpoint.
fn delay_grid<'s>(scope: &rayon::ScopeFifo<'s>, delay: &'s DelayBench, kit: &Table, jobs: usize) -> Result<Grid> {
    let mut round = 0;
    refine(&kit.index_1, &kit.index_2, 4, REFINE_ROUNDS, &mut |points| {
        let values = delay.simulate(scope, &format!("r{round}"), points, jobs)?;
        round += 1;
        Ok(values.into_iter().map(DelayValues::to_vec).collect())
    })
}

// Comparison with the kit, for reports only

/// Our table against the kit's at the kit's grid points: each point's error as a share of the
/// kit's value.
pub fn kit_errors(ours: &Table, kit: &Table) -> Result<Vec<f64>> {
    let mut errors = Vec::new();
    for (i, x) in kit.index_1.iter().enumerate() {
        for (j, y) in kit.index_2.iter().enumerate() {
            let a = ours.index_1.iter().position(|v| v == x);
            let b = ours.index_2.iter().position(|v| v == y);
            let (Some(a), Some(b)) = (a, b) else {
                bail!("our table has no point at the kit's ({:e}, {:e})", x, y);
            };
            errors.push(ours.values[a][b] / kit.values[i][j] - 1.0);
        }
    }
    Ok(errors)
}

pub fn median(values: &[f64]) -> Result<f64> {
    if values.is_empty() || values.iter().any(|v| !v.is_finite()) {
        bail!("a median needs finite values ({} given)", values.len());
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(|a, b| a.partial_cmp(b).unwrap());
    let n = sorted.len();
    Ok(if n % 2 == 1 {
        sorted[n / 2]
    } else {
        0.5 * (sorted[n / 2 - 1] + sorted[n / 2])
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const SKY130_TT: &str = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    // bisection

    #[test]
    fn stop_rule_just_past_each_bound() {
        // 0.5 ps is 10 quanta
        assert!(bracket_closed(0, 10, QUANTUM));
        assert!(!bracket_closed(0, 11, QUANTUM));
        // 1 percent of 400000 quanta (20 ns) is 4000 quanta; the nearer end sets it
        assert!(bracket_closed(400_000, 404_000, QUANTUM));
        assert!(!bracket_closed(400_000, 404_001, QUANTUM));
        assert!(bracket_closed(-404_000, -400_000, QUANTUM));
        assert!(!bracket_closed(-404_001, -400_000, QUANTUM));
    }

    fn stub(boundary: i64, calls: &mut Vec<i64>) -> impl FnMut(i64) -> Result<bool> + '_ {
        move |k| {
            calls.push(k);
            Ok(k >= boundary)
        }
    }

    #[test]
    fn bisection_finds_the_boundary() {
        for boundary in [1234, -777, 1] {
            let mut calls = Vec::new();
            let (lo, hi) = bisect(-100_000, 100_000, QUANTUM, MAX_RUNS, &mut stub(boundary, &mut calls)).unwrap();
            assert!(lo < boundary && boundary <= hi, "{lo} {boundary} {hi}");
            assert!(bracket_closed(lo, hi, QUANTUM));
            // one halving fewer would not have closed it
            assert!(!bracket_closed(lo, lo + 2 * (hi - lo) + 1, QUANTUM) || hi - lo <= 1);
            assert_eq!(&calls[..2], &[100_000, -100_000]);
        }
    }

    #[test]
    fn bisection_one_step_past_the_bound_runs_once_more() {
        // 11 quanta: one step, then 5 or 6 quanta close it
        let mut calls = Vec::new();
        let (lo, hi) = bisect(0, 11, QUANTUM, MAX_RUNS, &mut |k| {
            calls.push(k);
            Ok(k >= 1)
        })
        .unwrap();
        assert_eq!(calls, [11, 0, 5]);
        assert_eq!((lo, hi), (0, 5));
        let mut calls = Vec::new();
        bisect(0, 10, QUANTUM, MAX_RUNS, &mut |k| {
            calls.push(k);
            Ok(k >= 1)
        })
        .unwrap();
        assert_eq!(calls, [10, 0]);
    }

    #[test]
    fn bracket_that_does_not_hold_fails() {
        let err = bisect(-1000, 1000, QUANTUM, MAX_RUNS, &mut |_| Ok(true))
            .unwrap_err()
            .to_string();
        assert!(err.contains("shortest separation"), "{err}");
        let err = bisect(-1000, 1000, QUANTUM, MAX_RUNS, &mut |_| Ok(false))
            .unwrap_err()
            .to_string();
        assert!(err.contains("longest separation"), "{err}");
        let err = bisect(-100_000, 100_000, QUANTUM, 6, &mut |k| Ok(k >= 3))
            .unwrap_err()
            .to_string();
        assert!(err.contains("did not close"), "{err}");
        assert!(bisect(5, 5, QUANTUM, MAX_RUNS, &mut |_| Ok(true)).is_err());
        assert!(bisect(-10, 10, QUANTUM, MAX_RUNS, &mut |_| bail!("ngspice died")).is_err());
    }

    #[test]
    fn criterion_just_past_the_growth() {
        assert!(constraint_passes(true, 1.0999e-10, 1e-10, 1.10));
        assert!(!constraint_passes(true, 1.1001e-10, 1e-10, 1.10));
        assert!(!constraint_passes(false, 1e-10, 1e-10, 1.10));
        assert!(constraint_passes(true, 1.1499e-10, 1e-10, growth(Kit::Sky130)));
        assert!(!constraint_passes(true, 1.1501e-10, 1e-10, growth(Kit::Sky130)));
    }

    fn step_line(point: usize, k: i64, qend: f64, pass: bool, delay: f64) -> String {
        format!(
            "step point={point} k={k} qend={qend} pass={} delay = {delay:.15e}\n",
            pass as i64
        )
    }

    /// Records as the deck writes them for a cell whose delay grows below `boundary` quanta.
    fn deck_records(boundary: i64, quanta: i64) -> String {
        let mut text = String::new();
        let delay_at = |k: i64| {
            if k >= boundary {
                3e-10
            } else {
                3e-10 + 2e-14 * (boundary - k) as f64
            }
        };
        let mut lines = Vec::new();
        let (lo, hi) = bisect(-quanta, quanta, QUANTUM, MAX_RUNS, &mut |k| {
            let stored = k > boundary - 5000;
            let delay = if stored { delay_at(k) } else { -1.0 };
            let pass = constraint_passes(stored, delay, 3e-10, 1.10);
            lines.push(step_line(0, k, if stored { 1.8 } else { 0.0 }, pass, delay));
            Ok(pass)
        })
        .unwrap();
        for l in lines {
            text.push_str(&l);
        }
        text.push_str(&format!("found point=0 low={lo} high={hi} ref = {:.15e}\nend\n", 3e-10));
        text
    }

    fn replayed(text: &str) -> Result<ConstraintPoint> {
        let records = ngspice::parse_records(text, CONSTRAINT_KNOWN)?;
        let mine: Vec<&Record> = records.iter().collect();
        replay(&mine, 60_000, 1.8, 1.8, 1.10)
    }

    #[test]
    fn replay_accepts_a_faithful_deck() {
        let point = replayed(&deck_records(2000, 60_000)).unwrap();
        // delay 3e-10 + 2e-14 (2000 - k) reaches 1.1 times 3e-10 at k = 500
        assert!(point.low < 500 && point.high >= 500, "{point:?}");
        assert_eq!(point.reference, 3e-10);
    }

    #[test]
    fn replay_rejects_a_deck_that_strays() {
        let text = deck_records(2000, 60_000);
        // a run at another separation
        let moved = text.replacen("k=-60000 ", "k=-59999 ", 1);
        assert!(replayed(&moved).unwrap_err().to_string().contains("asks for"));
        // a verdict the criterion does not give
        let lines: Vec<&str> = text.lines().collect();
        let last_step = lines.len() - 3;
        let flip = |l: &str| {
            if l.contains("pass=1") {
                l.replace("pass=1", "pass=0")
            } else {
                l.replace("pass=0", "pass=1")
            }
        };
        let flipped: Vec<String> = lines
            .iter()
            .enumerate()
            .map(|(i, l)| if i == last_step { flip(l) } else { l.to_string() })
            .collect();
        assert!(replayed(&(flipped.join("\n") + "\n"))
            .unwrap_err()
            .to_string()
            .contains("criterion"));
        // a session cut before its bracket closed
        let mut short = lines[..lines.len() - 3].join("\n");
        short.push_str(&format!("\n{}\nend\n", lines[lines.len() - 2]));
        assert!(replayed(&short).is_err());
        // another bracket in the found line
        let found = lines[lines.len() - 2];
        let other = text.replace(found, &found.replace("low=", "low=1"));
        assert!(replayed(&other).is_err());
        // a garbled line
        assert!(replayed(&text.replacen("qend=", "qend ", 1)).is_err());
    }

    // refinement

    #[test]
    fn refinement_interpolates_between_unequal_corners() {
        // bilinear with all four corners of every cell different: every midpoint is exact
        let f = |x: f64, y: f64| 3e-11 + 0.2 * x + 4e3 * y + 1e13 * x * y;
        let (index_1, index_2) = ([1e-11, 2e-10, 1.5e-9], [5e-16, 9e-15, 1.6e-13]);
        let grid = refine(&index_1, &index_2, 1, REFINE_ROUNDS, &mut |points| {
            Ok(points.iter().map(|&(x, y)| vec![f(x, y)]).collect())
        })
        .unwrap();
        assert_eq!((grid.index_1.len(), grid.index_2.len()), (3, 3));
        assert!(grid.worst.0 < 1e-9, "{:?}", grid.worst);
        // a bend only in the last interval of index_1, at every load: only that interval splits
        let bent = |x: f64, y: f64| {
            f(x, y)
                + if x > 2e-10 {
                    2e-10 * (0.5 - ((x - 2e-10) / 1.3e-9 - 0.5).abs())
                } else {
                    0.0
                }
        };
        let grid = refine(&index_1, &index_2, 1, REFINE_ROUNDS, &mut |points| {
            Ok(points.iter().map(|&(x, y)| vec![bent(x, y)]).collect())
        })
        .unwrap();
        assert_eq!(grid.index_1[..3], [1e-11, 2e-10, 0.5 * (2e-10 + 1.5e-9)]);
        assert_eq!(grid.index_2, index_2);
    }

    #[test]
    fn midpoint_bound_just_past_each_limit() {
        // 100 ps: 5 percent (5 ps) is the larger limit
        assert!(!misses(100e-12 + 4.99e-12, 100e-12));
        assert!(misses(100e-12 + 5.01e-12, 100e-12));
        assert!(misses(100e-12 - 5.01e-12, 100e-12));
        // 20 ps: 2 ps is the larger limit
        assert!(!misses(20e-12 + 1.99e-12, 20e-12));
        assert!(misses(20e-12 + 2.01e-12, 20e-12));
        assert!(misses(20e-12 - 2.01e-12, 20e-12));
    }

    /// Refine a function that is quadratic along one axis, so that linear interpolation misses
    /// the middle of [0, 1 ns] (or of the load index), whose value is `middle`, by `miss`.
    fn refine_quadratic(middle: f64, miss: f64, along_first: bool) -> (Grid, usize) {
        let (base, curve) = (middle - miss, 4.0 * miss);
        let index_1 = [0.0, 1e-9];
        let index_2 = [1e-15, 9e-15];
        let mut simulated = 0;
        let f = |x: f64, y: f64| {
            let s = if along_first { x / 1e-9 } else { (y - 1e-15) / 8e-15 };
            base + curve * s * s
        };
        let grid = refine(&index_1, &index_2, 1, REFINE_ROUNDS, &mut |points| {
            simulated += points.len();
            Ok(points.iter().map(|&(x, y)| vec![f(x, y)]).collect())
        })
        .unwrap();
        (grid, simulated)
    }

    #[test]
    fn refinement_adds_a_point_just_past_five_percent() {
        // the midpoint value is base + curve/4 and the miss curve/4
        for along_first in [true, false] {
            let (grid, _) = refine_quadratic(100e-12, 5.01e-12, along_first);
            let axis = if along_first { &grid.index_1 } else { &grid.index_2 };
            assert_eq!(axis.len(), 3, "{axis:?}");
            let (grid, _) = refine_quadratic(100e-12, 4.99e-12, along_first);
            assert_eq!((grid.index_1.len(), grid.index_2.len()), (2, 2));
        }
    }

    #[test]
    fn refinement_adds_a_point_just_past_two_ps() {
        for along_first in [true, false] {
            let (grid, _) = refine_quadratic(20e-12, 2.01e-12, along_first);
            let axis = if along_first { &grid.index_1 } else { &grid.index_2 };
            assert_eq!(axis.len(), 3, "{axis:?}");
            let (grid, _) = refine_quadratic(20e-12, 1.99e-12, along_first);
            assert_eq!((grid.index_1.len(), grid.index_2.len()), (2, 2));
        }
    }

    #[test]
    fn refinement_reuses_points_and_keeps_the_grid_exact() {
        let (grid, simulated) = refine_quadratic(100e-12, 5.01e-12, true);
        // round 0: 2 x 2 grid, 2 midpoints on each index and a centre; round 1: the midpoints
        // of the two new halves at both loads and their centres, nothing simulated twice
        assert_eq!(simulated, 4 + 2 + 2 + 1 + 4 + 2);
        assert_eq!(grid.index_1, [0.0, 0.5e-9, 1e-9]);
        assert!((grid.values[0][1][0] - 100e-12).abs() < 1e-24);
        assert!(grid.worst.0 < 1.0);
    }

    #[test]
    fn refinement_that_never_closes_fails() {
        // a step at 0.3 ns is missed by every interval that holds it
        let err = refine(&[0.0, 1e-9], &[1e-15, 2e-15], 1, 2, &mut |points| {
            Ok(points
                .iter()
                .map(|&(x, _)| vec![if x < 0.3e-9 { 0.0 } else { 1e-9 }])
                .collect())
        })
        .unwrap_err()
        .to_string();
        assert!(err.contains("after 2 rounds"), "{err}");
        assert!(refine(&[0.0, 1e-9], &[1e-15, 2e-15], 1, 2, &mut |points| Ok(points
            .iter()
            .map(|_| vec![f64::NAN])
            .collect()))
        .is_err());
        assert!(refine(&[1e-9, 0.0], &[1e-15, 2e-15], 1, 2, &mut |_| Ok(Vec::new())).is_err());
    }

    // the kit's Liberty

    #[test]
    fn kit_indexes_of_the_flop() {
        let kit = KitLibrary::read(Path::new(SKY130_TT), &["sky130_fd_sc_hd__dfxtp_1"]).unwrap();
        let d = kit
            .table(
                "sky130_fd_sc_hd__dfxtp_1",
                "Q",
                "CLK",
                TimingType::RisingEdge,
                "cell_rise",
            )
            .unwrap();
        assert_eq!(d.index_1.len(), 7);
        assert_eq!(d.index_2.len(), 7);
        assert!((d.index_1[0] - 0.01e-9).abs() < 1e-24 && (d.index_1[6] - 1.5e-9).abs() < 1e-21);
        assert!((d.index_2[0] - 0.0005e-12).abs() < 1e-27 && (d.index_2[6] - 0.162058e-12).abs() < 1e-21);
        let s = kit
            .table(
                "sky130_fd_sc_hd__dfxtp_1",
                "D",
                "CLK",
                TimingType::SetupRising,
                "rise_constraint",
            )
            .unwrap();
        assert_eq!(s.index_1.len(), 3);
        assert!((s.index_2[1] - 0.5e-9).abs() < 1e-21);
        assert!(kit
            .table(
                "sky130_fd_sc_hd__dfxtp_1",
                "Q",
                "D",
                TimingType::RisingEdge,
                "cell_rise"
            )
            .is_err());
        assert!(kit
            .table(
                "sky130_fd_sc_hd__inv_1",
                "Y",
                "A",
                TimingType::Combinational,
                "cell_rise"
            )
            .is_err());
    }

    const SMALL: &str = r#"library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
  lu_table_template (vio) { variable_1 : related_pin_transition; variable_2 : constrained_pin_transition;
    index_1 ("1, 2"); index_2 ("1, 2"); }
  /* a comment { with a brace */
  cell (ff) {
    pin (D) { direction : input;
      timing () { related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (vio) { index_1 ("0.1, 0.2, 0.4"); index_2 ("0.01, 0.5");
          values ("1, 2", \
                  "3, 4", "5, 6"); }
      }
    }
  }
}
"#;

    #[test]
    fn constraint_tables_come_data_first() {
        let kit = KitLibrary::parse(SMALL, &["ff"]).unwrap();
        let t = kit
            .table("ff", "D", "CLK", TimingType::SetupRising, "rise_constraint")
            .unwrap();
        // the kit's index_1 is the clock's: ours is the data's
        assert_eq!(t.index_1.len(), 2);
        assert!((t.index_1[1] - 0.5e-9).abs() < 1e-21);
        assert!((t.index_2[2] - 0.4e-9).abs() < 1e-21);
        assert!((t.values[1][0] - 2e-9).abs() < 1e-21);
        assert!((t.values[0][2] - 5e-9).abs() < 1e-21);
    }

    #[test]
    fn garbled_kit_liberty_fails() {
        assert!(KitLibrary::parse(&SMALL.replace("\"5, 6\"); }", "\"5, 6\");"), &["ff"]).is_err());
        let bad = KitLibrary::parse(&SMALL.replace("\"3, 4\"", "\"3, x\""), &["ff"]).unwrap();
        assert!(bad
            .table("ff", "D", "CLK", TimingType::SetupRising, "rise_constraint")
            .is_err());
        let short = KitLibrary::parse(&SMALL.replace(", \"5, 6\"", ""), &["ff"]).unwrap();
        assert!(short
            .table("ff", "D", "CLK", TimingType::SetupRising, "rise_constraint")
            .is_err());
        let untemplated = KitLibrary::parse(
            &SMALL.replace("lu_table_template (vio)", "lu_table_template (other)"),
            &["ff"],
        )
        .unwrap();
        assert!(untemplated
            .table("ff", "D", "CLK", TimingType::SetupRising, "rise_constraint")
            .is_err());
        assert!(KitLibrary::parse(&SMALL.replace("/* a comment", "/* a comment never closed"), &["ff"]).is_ok());
        assert!(KitLibrary::parse(&SMALL.replace("*/", ""), &["ff"]).is_err());
    }

    // thresholds and bench checks

    #[test]
    fn ramp_meets_the_slew_between_thresholds() {
        let header = read::header(Path::new(SKY130_TT)).unwrap();
        let t = Thresholds::from_header(&header).unwrap();
        assert!((t.ramp(1.5e-9, true) - 2.5e-9).abs() < 1e-21);
        assert!((t.to_input_threshold(2.5e-9, false) - 1.25e-9).abs() < 1e-21);
        let mut derated = header.clone();
        derated.attributes.retain(|(n, _)| n != "slew_derate_from_library");
        derated
            .attributes
            .push(("slew_derate_from_library".into(), "0.5".into()));
        let d = Thresholds::from_header(&derated).unwrap();
        assert!((d.ramp(1.5e-9, true) - 1.25e-9).abs() < 1e-21);
        assert!((d.transition(1e-10) - 2e-10).abs() < 1e-22);
        derated.attributes.retain(|(n, _)| n != "slew_derate_from_library");
        derated
            .attributes
            .push(("slew_derate_from_library".into(), "1.01".into()));
        assert!(Thresholds::from_header(&derated).is_err());
    }

    fn raw(rest_rise: f64, rest_fall: f64, transition: f64) -> DelayRaw {
        DelayRaw {
            rest_rise,
            rest_fall,
            cell_rise: 3e-10,
            cell_fall: 3e-10,
            rise_transition: transition,
            fall_transition: 2.0 * transition,
        }
    }

    #[test]
    fn delay_point_checks_just_past_each_limit() {
        let timing = Timing {
            step: 1e-12,
            settle: 1e-9,
        };
        // at rest within 0.2 percent of 1.8 V (3.6 mV), and 15 steps of 1 ps a transition
        assert!(judge_delay(&raw(0.0035, 1.8, 15.1e-12), timing, 1.8).is_ok());
        let (next, why) = judge_delay(&raw(0.0037, 1.8, 15.1e-12), timing, 1.8).unwrap_err();
        assert_eq!(
            next,
            Timing {
                step: 1e-12,
                settle: 2e-9
            },
            "{why}"
        );
        assert!(judge_delay(&raw(0.0, 1.8 - 0.0035, 15.1e-12), timing, 1.8).is_ok());
        assert!(judge_delay(&raw(0.0, 1.8 - 0.0037, 15.1e-12), timing, 1.8).is_err());
        let (next, _) = judge_delay(&raw(0.0, 1.8, 14.9e-12), timing, 1.8).unwrap_err();
        assert!((next.step - 0.5 * 14.9e-12 / 15.0).abs() < 1e-27 && next.settle == 1e-9);
        // the faster of the two transitions sets the step, whichever edge it is
        let mut fall_faster = raw(0.0, 1.8, 30e-12);
        fall_faster.fall_transition = 14.9e-12;
        assert!(judge_delay(&fall_faster, timing, 1.8).is_err());
        let mut rise_faster = raw(0.0, 1.8, 14.9e-12);
        rise_faster.fall_transition = 30e-12;
        assert!(judge_delay(&rise_faster, timing, 1.8).is_err());
        let at_floor = Timing {
            step: STEP_FLOOR,
            settle: 1e-9,
        };
        let (_, why) = judge_delay(&raw(0.0, 1.8, 1e-12), at_floor, 1.8).unwrap_err();
        assert!(why.contains("least step"), "{why}");
        assert!(judge_delay(&raw(0.0, 1.8, -1e-12), timing, 1.8).is_err());
    }

    #[test]
    fn garbled_delay_records_fail() {
        let good = "delay point=0 rest_rise = 0\ndelay point=0 rest_fall = 1.8\ndelay point=0 cell_rise = 3e-10\n\
                    delay point=0 cell_fall = 2e-10\ndelay point=0 rise_transition = 5e-11\ndelay point=0 fall_transition = 4e-11\nend\n";
        let records = ngspice::parse_records(good, DELAY_KNOWN).unwrap();
        assert_eq!(delay_records(&records, 1).unwrap()[0].cell_fall, 2e-10);
        assert!(delay_records(&records, 2).is_err());
        assert!(
            ngspice::parse_records(&good.replace("cell_rise = 3e-10", "cell_rise = 3e-10 ps"), DELAY_KNOWN).is_err()
        );
        assert!(ngspice::parse_records(&good.replace("cell_rise = 3e-10", "cell_rise = nan"), DELAY_KNOWN).is_err());
        let twice = ngspice::parse_records(&good.replace("rest_fall", "rest_rise"), DELAY_KNOWN).unwrap();
        assert!(delay_records(&twice, 1).is_err());
        let stray =
            ngspice::parse_records(&good.replace("point=0 cell_fall", "point=3 cell_fall"), DELAY_KNOWN).unwrap();
        assert!(delay_records(&stray, 1).is_err());
        let unknown = ngspice::parse_records(&good.replace("cell_fall", "cell_slow"), DELAY_KNOWN).unwrap();
        assert!(delay_records(&unknown, 1).is_err());
    }

    #[test]
    fn capacitance_from_charge() {
        let text = "charge pin=A charge_rise = -3.6e-15\ncharge pin=A charge_fall = 4.0e-15\nend\n";
        let records = ngspice::parse_records(text, CHARGE_KNOWN).unwrap();
        assert!((pin_capacitance(&records, 1.8).unwrap() - 3.8e-15 / 1.8).abs() < 1e-27);
        let flipped = ngspice::parse_records(&text.replace("-3.6", "3.6"), CHARGE_KNOWN).unwrap();
        assert!(pin_capacitance(&flipped, 1.8).is_err());
        let missing = ngspice::parse_records("charge pin=A charge_rise = -3.6e-15\nend\n", CHARGE_KNOWN).unwrap();
        assert!(pin_capacitance(&missing, 1.8).is_err());
    }

    #[test]
    fn kit_errors_need_the_kit_grid() {
        let ours = Table {
            index_1: vec![1.0, 1.5, 2.0],
            index_2: vec![1.0, 2.0],
            values: vec![vec![1.1, 2.2], vec![9.0, 9.0], vec![2.7, 4.4]],
        };
        let kit = Table {
            index_1: vec![1.0, 2.0],
            index_2: vec![1.0, 2.0],
            values: vec![vec![1.0, 2.0], vec![3.0, 4.0]],
        };
        let e = kit_errors(&ours, &kit).unwrap();
        assert_eq!(e.len(), 4);
        assert!((median(&e).unwrap() - 0.1).abs() < 1e-12);
        let coarse = Table {
            index_1: vec![1.0, 2.0],
            index_2: vec![1.0, 2.0],
            values: vec![vec![1.0, 2.0], vec![3.0, 4.0]],
        };
        let finer = Table {
            index_1: vec![1.0, 3.0],
            index_2: vec![1.0, 2.0],
            values: vec![vec![1.0, 2.0], vec![3.0, 4.0]],
        };
        assert!(kit_errors(&coarse, &finer).is_err());
        assert!(median(&[]).is_err());
        assert_eq!(median(&[3.0, 1.0, 2.0]).unwrap(), 2.0);
    }

    // ngspice

    #[test]
    fn inverter_at_two_grid_points() {
        let cell = config::Cell {
            kit: Kit::Sky130,
            name: "sky130_fd_sc_hd__inv_1".into(),
            kind: CellKind::Inverter,
            ci: true,
        };
        let corner = Corner {
            kit: Kit::Sky130,
            name: "nominal".into(),
            process: "tt".into(),
            vdd: 1.8,
            temp: 25.0,
        };
        let header = read::header(Path::new(SKY130_TT)).unwrap();
        let work = tempfile::tempdir().unwrap();
        let progress = ProgressBar::hidden();
        let (mut bench, kit) = Bench::new(root(), &cell, &corner, &header, work.path(), &progress).unwrap();
        bench.cache = Cache {
            dir: work.path().join("cache"),
        };
        let grid = kit
            .table(&cell.name, "Y", "A", TimingType::Combinational, "cell_rise")
            .unwrap();
        let delay = DelayBench {
            bench: &bench,
            template: deck::template(root(), "combinational.sp").unwrap(),
            point_template: deck::template(root(), "delay_point.sp").unwrap(),
            input: "in",
            fast_slew: grid.index_1[0],
            label: "input-to-output",
        };
        let points = [(grid.index_1[2], grid.index_2[1]), (grid.index_1[2], grid.index_2[4])];
        let pool = rayon::ThreadPoolBuilder::new().num_threads(1).build().unwrap();
        let v = pool
            .in_place_scope_fifo(|scope| delay.simulate(scope, "test", &points, 1))
            .unwrap();
        for p in &v {
            assert!(p.cell_rise > 0.0 && p.cell_fall > 0.0, "{p:?}");
        }
        assert!(
            v[1].rise_transition > v[0].rise_transition && v[1].fall_transition > v[0].fall_transition,
            "{v:?}"
        );
        assert_eq!(bench.log.lock().unwrap().len(), 1);
    }
}

#[cfg(test)]
mod nominal {
    use super::*;

    fn show(label: &str, t: &Table) -> String {
        let mut s = format!("{label}\n  index_1 {:?}\n  index_2 {:?}\n", t.index_1, t.index_2);
        for row in &t.values {
            s.push_str(&format!(
                "  {:?}\n",
                row.iter().map(|v| format!("{:.4}", v * 1e12)).collect::<Vec<_>>()
            ));
        }
        s
    }

    /// The whole sky130 nominal characterization of the CI cells, with the kit comparison.
    #[test]
    #[ignore]
    fn sky130_nominal() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let corner = Corner {
            kit: Kit::Sky130,
            name: "nominal".into(),
            process: "tt".into(),
            vdd: 1.8,
            temp: 25.0,
        };
        let kit_path = Paths::of(Kit::Sky130).liberty("tt", 1.8, 25.0).unwrap();
        let header = read::header(&kit_path).unwrap();
        let work = PathBuf::from(std::env::var("NLDM_WORK").unwrap_or("build/nldm-study".into()));
        let jobs: usize = std::env::var("NLDM_JOBS")
            .ok()
            .and_then(|j| j.parse().ok())
            .unwrap_or(8);
        let mut report = String::new();
        for (name, kind) in [
            ("sky130_fd_sc_hd__dfxtp_1", CellKind::Flop),
            ("sky130_fd_sc_hd__inv_1", CellKind::Inverter),
        ] {
            let cell = config::Cell {
                kit: Kit::Sky130,
                name: name.into(),
                kind,
                ci: true,
            };
            let started = Instant::now();
            let progress = ProgressBar::hidden();
            let cache = Cache { dir: work.join("cache") };
            let got = characterize_cached(root, &cell, &corner, &header, &work, jobs, &progress, cache).unwrap();
            report.push_str(&format!(
                "{name}: wall {:.1} s, {} sessions, {} runs, session seconds {:.1}, worst midpoint {:.3} of the bound, area {}\n",
                started.elapsed().as_secs_f64(),
                got.sessions.len(),
                got.sessions.iter().map(|s| s.runs).sum::<usize>(),
                got.sessions.iter().map(|s| s.seconds).sum::<f64>(),
                got.worst_midpoint,
                got.cell.area
            ));
            let kit = KitLibrary::read(&kit_path, &[name]).unwrap();
            for pin in &got.cell.pins {
                if let Some(c) = pin.capacitance {
                    let k = kit
                        .library
                        .child("cell", name)
                        .unwrap()
                        .child("pin", &pin.name)
                        .unwrap();
                    report.push_str(&format!(
                        "  {} capacitance {:.5} fF, kit {} pF\n",
                        pin.name,
                        c * 1e15,
                        k.simple("capacitance").unwrap()
                    ));
                }
                for arc in &pin.arcs {
                    let tables = [
                        ("cell_rise", &arc.cell_rise),
                        ("cell_fall", &arc.cell_fall),
                        ("rise_transition", &arc.rise_transition),
                        ("fall_transition", &arc.fall_transition),
                        ("rise_constraint", &arc.rise_constraint),
                        ("fall_constraint", &arc.fall_constraint),
                    ];
                    for (table, ours) in tables {
                        let Some(ours) = ours else { continue };
                        let theirs = kit
                            .table(name, &pin.name, &arc.related_pin, arc.timing_type, table)
                            .unwrap();
                        let errors = kit_errors(ours, &theirs).unwrap();
                        let absolute: Vec<f64> = errors.iter().map(|e| e.abs()).collect();
                        report.push_str(&format!(
                            "  {} {} {}: {}x{} points, median error {:+.2} %, median |error| {:.2} %\n",
                            pin.name,
                            arc.timing_type.liberty_name(),
                            table,
                            ours.index_1.len(),
                            ours.index_2.len(),
                            100.0 * median(&errors).unwrap(),
                            100.0 * median(&absolute).unwrap()
                        ));
                        report.push_str(&show(&format!("    ours {table} (ps)"), ours));
                        report.push_str(&show(&format!("    kit {table} (ps)"), &theirs));
                    }
                }
            }
            for s in &got.sessions {
                report.push_str(&format!(
                    "  session {} runs {} {:.1} s cached {}\n",
                    s.folder.display(),
                    s.runs,
                    s.seconds,
                    s.cached
                ));
            }
        }
        fs::create_dir_all(&work).unwrap();
        fs::write(work.join("report.txt"), &report).unwrap();
        println!("{report}");
    }
}
