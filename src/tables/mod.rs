pub mod capacitance;
pub mod clear;
pub mod constraint;
pub mod delay;
pub mod kit;
pub mod latch;
pub mod refine;

use crate::cache::{self, Cache};
use crate::config::{self, CellKind};
use crate::corner::CornerContext;
use crate::deck::{self, Values};
use crate::kit::{subckt_ports, Kit, Netlist, Paths};
use crate::liberty::lef;
use crate::liberty::model::{Arc, Cell, Direction, PgPin, Pin, Sense, Sequential, Table, TimingType};
use crate::ngspice::{self, Record};
use anyhow::{anyhow, bail, Context, Result};
use capacitance::capacitance;
use clear::{clear_grid, ClearBench};
use constraint::{ConstraintArc, ConstraintBench};
use delay::{delay_grid, DelayBench};
use indicatif::ProgressBar;
use refine::Grid;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::time::Instant;

/// The largest transient step is at most this share of the output transition: at 1.7 ps steps
/// the flop's 25.5 ps output transition measured 0.2 percent above its value at 0.2 ps steps.
pub const STEPS_PER_TRANSITION: f64 = 15.0;
const STEP_FLOOR: f64 = 0.1e-12;
const STEP_CEILING: f64 = 20e-12;
/// Resistance of a Norton supply, ohms: the drop is its current times this, microvolts.
const SUPPLY_OHMS: f64 = 0.01;
/// Quiet time between a clock edge's ramp and a data edge, seconds.
const GAP: f64 = 0.3e-9;
/// Start of the first edge of every bench.
const START: f64 = 0.1e-9;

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
    /// The largest step whatever the transition.
    pub step_ceiling: f64,
    /// The longest separation of a setup or hold bisection exceeds the two ramps by this much.
    pub long_margin: f64,
}

impl Pace {
    pub fn of(kit: Kit) -> Result<Pace> {
        match kit {
            Kit::Sky130 => Ok(Pace {
                transition_floor: 6e-12,
                transition_slope: 3e3,
                settle_floor: 0.5e-9,
                settle_slope: 6e4,
                step_ceiling: STEP_CEILING,
                long_margin: constraint::LONG_MARGIN,
            }),
            // sg13g2_dfrbp_1's outputs move at 4 ps/fF (20 to 80 percent); the settle allows
            // six such transitions
            Kit::IhpSg13g2 => Ok(Pace {
                transition_floor: 6e-12,
                transition_slope: 3e3,
                settle_floor: 0.6e-9,
                settle_slope: 2.5e4,
                step_ceiling: STEP_CEILING,
                long_margin: constraint::LONG_MARGIN,
            }),
            // INVx1_ASAP7_75t_R's output falls in 6.9 ps at 5 ps and 0.72 fF, and both cells'
            // outputs move at 6.5 to 8.7 ps/fF (10 to 90 percent); the settle allows 6.2 time
            // constants of the slowest, to 0.2 percent of the supply
            Kit::Asap7 => Ok(Pace {
                transition_floor: 3e-12,
                transition_slope: 5e3,
                settle_floor: 0.2e-9,
                settle_slope: 3e4,
                // a step of 15.9 ps, as 46 fF gives, put clock-to-QN at 320 ps and 46 fF 1.7 ps
                // late against 0.1 ps steps, 3 ps within 0.14 ps; only the search, which places
                // a balance point, needs 0.1 ps
                step_ceiling: 3e-12,
                // the kit's own setup and hold tables of DFFHQNx1_ASAP7_75t_R lie within 50 ps
                // of the clock; a margin of 1 ns would idle through most of every run
                long_margin: 0.2e-9,
            }),
        }
    }

    pub fn timing(&self, load: f64) -> Timing {
        let transition = self.transition_floor + self.transition_slope * load;
        Timing {
            step: (transition / STEPS_PER_TRANSITION).clamp(STEP_FLOOR, self.step_ceiling),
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
        /// An active-low asynchronous clear, tied high where a bench does not drive it.
        reset: Option<String>,
        /// The inverted output, loaded as the output is and timed in the same transients.
        inverted: Option<String>,
        /// The output carries the stored value's inverse: a flop with QN alone.
        inverse: bool,
    },
    Inverter {
        input: String,
        output: String,
    },
    /// Transparent while the gate is high; its closing edge is the gate's fall.
    Latch {
        gate: String,
        data: String,
        output: String,
    },
}

impl Shape {
    /// The bench of a cell from its kind and its signal ports (supplies left out); a cell whose
    /// ports are not exactly those of a built bench is `Absent::NotBuilt`.
    pub fn of(kind: CellKind, ports: &[String]) -> Result<Shape> {
        let is = |wanted: &[&str]| ports.len() == wanted.len() && wanted.iter().all(|w| ports.iter().any(|p| p == w));
        match kind {
            CellKind::Flop if is(&["CLK", "D", "Q"]) => Ok(Shape::Flop {
                clock: "CLK".into(),
                data: "D".into(),
                output: "Q".into(),
                reset: None,
                inverted: None,
                inverse: false,
            }),
            CellKind::Flop if is(&["CLK", "D", "QN"]) => Ok(Shape::Flop {
                clock: "CLK".into(),
                data: "D".into(),
                output: "QN".into(),
                reset: None,
                inverted: None,
                inverse: true,
            }),
            CellKind::Flop if is(&["CLK", "D", "RESET_B", "Q", "Q_N"]) => Ok(Shape::Flop {
                clock: "CLK".into(),
                data: "D".into(),
                output: "Q".into(),
                reset: Some("RESET_B".into()),
                inverted: Some("Q_N".into()),
                inverse: false,
            }),
            CellKind::Inverter if is(&["A", "Y"]) => Ok(Shape::Inverter {
                input: "A".into(),
                output: "Y".into(),
            }),
            CellKind::Latch if is(&["D", "GATE", "Q"]) => Ok(Shape::Latch {
                gate: "GATE".into(),
                data: "D".into(),
                output: "Q".into(),
            }),
            _ => Err(Absent::NotBuilt(format!(
                "no bench is built for a {} with signal ports {} (built: a flop with CLK, D, Q, with CLK, D, QN, or with CLK, D, RESET_B, Q, Q_N; a latch with D, GATE, Q; an inverter with A, Y)",
                kind.name(),
                ports.join(", ")
            ))
            .into()),
        }
    }
}

/// The bench a listed cell takes, from its netlist's ports: fails at once on a cell no bench
/// handles, before any session starts.
pub fn shape(root: &Path, cell: &config::Cell, netlist: Netlist) -> Result<Shape> {
    // an asap7 cell's ports come from the kit's netlist, so that asking writes no copy
    if (cell.kit, netlist) != (Kit::Asap7, Netlist::Plain) {
        return netlist_shape(root, cell, netlist).map(|(shape, _, _)| shape);
    }
    let paths = Paths::of(cell.kit);
    let ports = paths.ports(&cell.name)?;
    signal_shape(cell, &ports).with_context(|| format!("{} ({})", cell.name, paths.cell_spice.display()))
}

/// The bench of a cell from its ports, supplies left out.
fn signal_shape(cell: &config::Cell, ports: &[String]) -> Result<Shape> {
    let signals: Vec<String> =
        ports.iter().filter(|p| !cell.kit.supplies().iter().any(|(s, _)| s == *p)).cloned().collect();
    Shape::of(cell.kind, &signals)
}

/// The cell's bench, the netlist we simulate and its port order.
fn netlist_shape(root: &Path, cell: &config::Cell, netlist: Netlist) -> Result<(Shape, PathBuf, Vec<String>)> {
    let netlist = crate::extract::netlist_ready(root, cell.kit, netlist, &cell.name)?;
    let text = fs::read_to_string(&netlist).with_context(|| format!("cannot read the netlist {}", netlist.display()))?;
    let ports = subckt_ports(&text, &cell.name)
        .ok_or_else(|| anyhow!("{} holds no subcircuit {}", netlist.display(), cell.name))?;
    let shape = signal_shape(cell, &ports).with_context(|| format!("{} ({})", cell.name, netlist.display()))?;
    Ok((shape, netlist, ports))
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

/// The state variables of a flop with QN alone, as the kit's own Liberty names them: the first
/// is QN's state.
pub fn inverse_state_variables(kit: Kit) -> Result<[String; 2]> {
    match kit {
        Kit::Asap7 => Ok(["IQN".into(), "IQNN".into()]),
        _ => bail!("no flop of the {kit} kit with QN alone is listed, so its state variables are not named here"),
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

/// Where a session's records come from.
pub enum Source {
    /// The cache, or ngspice on a miss.
    Simulate,
    /// The cache alone: a miss is a `NotCached` error.
    Cache,
    /// Render each session's deck, keep it with its session name, and simulate nothing; every
    /// session then fails, so only the first wave of sessions is rendered.
    Render(Mutex<Vec<(String, String)>>),
}

/// Why a listed cell has no results, as distinct from a failure of its runs.
#[derive(Debug)]
pub enum Absent {
    /// A session the cache does not hold, under a cache-only source.
    NotCached(PathBuf),
    /// No bench handles the cell yet.
    NotBuilt(String),
}

impl std::fmt::Display for Absent {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self {
            Absent::NotCached(folder) => {
                write!(f, "no cached run for {}; run `hungflop run` for it first", folder.display())
            }
            Absent::NotBuilt(why) => f.write_str(why),
        }
    }
}

impl std::error::Error for Absent {}

/// The reason this error, or one it wraps, gives for a cell without results.
pub fn absent(error: &anyhow::Error) -> Option<&Absent> {
    error.chain().find_map(|e| e.downcast_ref::<Absent>())
}

/// Everything the sessions of one cell and corner share.
pub struct Bench<'a> {
    root: &'a Path,
    ctx: &'a CornerContext,
    cell: &'a config::Cell,
    shape: Shape,
    netlist: PathBuf,
    ports: Vec<String>,
    pace: Pace,
    work: PathBuf,
    cache: Cache,
    source: &'a Source,
    progress: &'a ProgressBar,
    log: Mutex<Vec<SessionLog>>,
}

impl<'a> Bench<'a> {
    pub fn new(
        root: &'a Path,
        ctx: &'a CornerContext,
        cell: &'a config::Cell,
        work: &Path,
        progress: &'a ProgressBar,
        source: &'a Source,
    ) -> Result<Bench<'a>> {
        let corner = &ctx.corner;
        if cell.kit != corner.kit {
            bail!("cell {} is of {} but corner {} of {}", cell.name, cell.kit, corner.name, corner.kit);
        }
        let kit = cell.kit;
        let (shape, netlist, ports) = netlist_shape(root, cell, ctx.netlist)?;
        let bench = Bench {
            root,
            ctx,
            cell,
            shape,
            netlist,
            ports,
            pace: Pace::of(kit)?,
            work: work.join(&cell.name),
            cache: Cache::new(root),
            source,
            progress,
            log: Mutex::new(Vec::new()),
        };
        if matches!(bench.source, Source::Simulate) {
            crate::run::create_folder(&bench.work)?;
        }
        Ok(bench)
    }
}

impl Bench<'_> {
    fn vdd(&self) -> f64 {
        self.ctx.corner.vdd
    }

    /// Norton supplies: a voltage source's branch current stopped an ihp-sg13g2 clock-to-Q
    /// point with a step too small during a slow clock ramp (1.263 ns, 17.8 fF).
    fn supplies(&self) -> String {
        self.cell.kit
            .supplies()
            .iter()
            .map(|(port, high)| {
                let resistor = format!("rsupply_{port} {port} 0 {SUPPLY_OHMS}");
                if *high {
                    format!("isupply_{port} 0 {port} {{vdd/{SUPPLY_OHMS}}}\n{resistor}")
                } else {
                    resistor
                }
            })
            .collect::<Vec<_>>()
            .join("\n")
    }

    /// The cell instance, signal ports on the given nets and supplies on their own.
    fn instance(&self, nets: &[(&str, &str)]) -> Result<String> {
        let mut words = vec!["xcell".to_string()];
        for port in &self.ports {
            if let Some((_, net)) = nets.iter().find(|(p, _)| p == port) {
                words.push(net.to_string());
            } else if self.cell.kit.supplies().iter().any(|(p, _)| p == port) {
                words.push(port.clone());
            } else {
                bail!("{} port {} has no net in this bench", self.cell.name, port);
            }
        }
        words.push(self.cell.name.clone());
        Ok(words.join(" "))
    }

    /// Bench nets of the signal pins; a clear is tied to the supply.
    fn nets(&self) -> Vec<(&str, &'static str)> {
        self.nets_with_reset(self.power())
    }

    /// The cell's primary power port, whose net ties inputs high.
    fn power(&self) -> &'static str {
        let kit = self.cell.kit;
        kit.supplies().iter().map(|(port, _)| *port).find(|port| pg_type(kit, port).ok() == Some("primary_power")).unwrap_or("VDD")
    }

    /// Bench nets of recovery and removal: the clear on the driven net `data`, the data held
    /// high so that a clock edge after the release stores a 1.
    fn reset_constraint_nets(&self) -> Vec<(&str, &'static str)> {
        let power = self.power();
        self.nets_with_reset("data").into_iter().map(|(pin, net)| if net == "data" && !self.is_reset(pin) { (pin, power) } else { (pin, net) }).collect()
    }

    fn is_reset(&self, pin: &str) -> bool {
        matches!(&self.shape, Shape::Flop { reset: Some(reset), .. } if reset == pin)
    }

    /// Bench nets of the signal pins, a clear on `reset`.
    fn nets_with_reset(&self, reset_net: &'static str) -> Vec<(&str, &'static str)> {
        match &self.shape {
            Shape::Flop { clock, data, output, reset, inverted, .. } => {
                let mut nets = vec![(clock.as_str(), "clk"), (data.as_str(), "data"), (output.as_str(), "out")];
                if let Some(inverted) = inverted {
                    nets.push((inverted.as_str(), "out_n"));
                }
                if let Some(reset) = reset {
                    nets.push((reset.as_str(), reset_net));
                }
                nets
            }
            Shape::Inverter { input, output } => vec![(input.as_str(), "in"), (output.as_str(), "out")],
            Shape::Latch { gate, data, output } => vec![
                (gate.as_str(), "gate"),
                (data.as_str(), "data"),
                (output.as_str(), "out"),
            ],
        }
    }

    /// The output's level when the cell stores `stored`: the inverse on a flop with QN alone.
    fn output_level(&self, stored: bool) -> bool {
        match &self.shape {
            Shape::Flop { inverse: true, .. } => !stored,
            _ => stored,
        }
    }

    /// The inverted output's net, where the cell has one.
    fn inverted(&self) -> Option<&str> {
        match &self.shape {
            Shape::Flop { inverted: Some(_), .. } => Some("out_n"),
            _ => None,
        }
    }

    /// The cell instance of a timing bench, and an inverted output's own load, `load_n`, which
    /// is zero unless a point sets it.
    fn loaded_instance(&self, nets: &[(&str, &str)]) -> Result<String> {
        let mut text = self.instance(nets)?;
        if let Some(net) = self.inverted() {
            text.push_str(&format!("\n.param load_n=0\ncload_n {net} 0 {{load_n}}"));
        }
        Ok(text)
    }

    /// Nets a flop's table point starts from: the output and every inner net of `xcell`.
    fn state_nets(&self) -> Result<Vec<String>> {
        let text = fs::read_to_string(&self.netlist).with_context(|| format!("cannot read the netlist {}", self.netlist.display()))?;
        let inner = crate::kit::subckt_nets(&text, &self.cell.name).with_context(|| format!("nets of {} in {}", self.cell.name, self.netlist.display()))?;
        let mut nets = vec!["out".to_string()];
        nets.extend(self.inverted().map(str::to_string));
        nets.extend(inner.iter().map(|n| format!("xcell.{}", n.to_ascii_lowercase())));
        Ok(nets)
    }

    /// The records of a session without its recorded state, which is checked: every net once, in
    /// order, and the output at the level the preamble stored.
    fn without_state(&self, records: Vec<Record>, nets: &[String], out_high: bool, session: &str) -> Result<Vec<Record>> {
        let (state, rest): (Vec<Record>, Vec<Record>) = records.into_iter().partition(|r| r.head == "state");
        let state: Vec<&Record> = state.iter().collect();
        let what = format!("the state of session {session}");
        let values = crate::search::recorded_values(&state, nets, self.vdd(), &what)?;
        let stored = if out_high { values[0] > 0.9 * self.vdd() } else { values[0] < 0.1 * self.vdd() };
        if !stored {
            bail!("{what} holds the output at {} V: the preamble did not store {}", values[0], out_high as u8);
        }
        Ok(rest)
    }

    fn values(&self) -> Values {
        let mut v = Values::new();
        v.set("cell", &self.cell.name)
            .set(
                "corner",
                format!(
                    "{} ({}, {} V, {} C)",
                    self.ctx.corner.name, self.ctx.corner.process, self.ctx.corner.vdd, self.ctx.corner.temp
                ),
            )
            .set("models", &self.ctx.models)
            .set("netlist", self.netlist.display())
            .set("temp", self.ctx.corner.temp)
            .set("vdd", self.ctx.corner.vdd)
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
        if let Source::Render(decks) = self.source {
            decks.lock().unwrap().push((name.to_string(), deck.to_string()));
            bail!("session {name} rendered, not simulated");
        }
        let started = Instant::now();
        self.progress.inc_length(runs as u64);
        let version = ngspice::version()?;
        let key = cache::key(deck, std::slice::from_ref(&self.netlist), &self.ctx.model_files, &version)?;
        let (records, cached) = match self.cache.get(&key, known)? {
            Some(records) => (records, true),
            None if matches!(self.source, Source::Cache) => return Err(Absent::NotCached(folder).into()),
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

/// The preamble of a table session: the stimulus `params` unshifted, from zero with uic, up to
/// `until`, where the state every point of the session starts from is recorded.
pub(crate) fn preamble(nets: &[String], params: &[(&str, f64)], step: f64, until: f64) -> String {
    let mut lines = vec!["* preamble: the first point's stimulus from power-up to its start; every point starts from its end".to_string()];
    // vectors of the const plot that the transient plot assigns to must exist
    lines.extend((0..nets.len()).map(|j| format!("let state_{j} = 0")));
    lines.extend(params.iter().map(|(n, x)| format!("alterparam {n} = {}", number(*x))));
    lines.extend((0..nets.len()).map(|j| format!("alterparam ic{j} = 0")));
    lines.push("reset".into());
    lines.push(format!("tran {} {} 0 {} uic", number(step), number(until), number(step)));
    lines.extend(nets.iter().enumerate().map(|(j, net)| format!("let const.state_{j} = v({net})[length(time) - 1]")));
    lines.push("setplot const".into());
    for (j, net) in nets.iter().enumerate() {
        lines.push(format!("echo -n \"state net={net} \" >> records.txt"));
        lines.push(format!("print state_{j} >> records.txt"));
    }
    lines.push("destroy all".into());
    lines.join("\n")
}

/// A point's start from the recorded state; `$&` takes the state from the const plot.
pub(crate) fn from_state(nets: &[String]) -> String {
    (0..nets.len()).map(|j| format!("alterparam ic{j} = $&state_{j}")).collect::<Vec<_>>().join("\n")
}

/// Spread `count` points over at most `sessions` sessions, interleaved so that slow and fast
/// points mix.
pub(crate) fn spread(count: usize, sessions: usize) -> Vec<Vec<usize>> {
    let sessions = sessions.clamp(1, count.max(1));
    (0..sessions)
        .map(|s| (s..count).step_by(sessions).collect())
        .filter(|v: &Vec<usize>| !v.is_empty())
        .collect()
}

/// Run `points` in sessions spawned into `scope`, one a group of `groups` and named as it says;
/// the calling thread, which must not be one of the pool's, waits for them and gathers the
/// records in point order. The first failure is returned once all have ended.
pub(crate) fn gather<'s, P, R, F>(scope: &rayon::ScopeFifo<'s>, points: &[P], groups: Vec<(String, Vec<usize>)>, session: F) -> Result<Vec<R>>
where
    P: Copy + Send + 's,
    R: Send + 's,
    F: Fn(&str, &[P]) -> Result<Vec<R>> + Copy + Send + 's,
{
    let (send, receive) = std::sync::mpsc::channel();
    for (folder, members) in groups {
        let send = send.clone();
        let mine: Vec<P> = members.iter().map(|&p| points[p]).collect();
        scope.spawn_fifo(move |_| {
            let result = session(&folder, &mine);
            // the receiver outlives every sender
            let _ = send.send((members, result));
        });
    }
    drop(send);
    let mut out: Vec<Option<R>> = (0..points.len()).map(|_| None).collect();
    let mut failure = None;
    for (members, result) in receive {
        match result {
            Ok(records) => {
                for (p, r) in members.into_iter().zip(records) {
                    out[p] = Some(r);
                }
            }
            Err(e) => failure = failure.or(Some(e)),
        }
    }
    if let Some(e) = failure {
        return Err(e);
    }
    out.into_iter().enumerate().map(|(p, r)| r.ok_or_else(|| anyhow!("point {} was not simulated", p))).collect()
}

/// Put a point's load on the inverted output (`on_inverted`) or on the output, the other at
/// zero: the stimulus's `load` becomes the pair `load`, `load_n`, first among its parameters.
pub(crate) fn split_load(params: &mut Vec<(&'static str, f64)>, load: f64, on_inverted: bool) {
    let (direct, inverted) = if on_inverted { (0.0, load) } else { (load, 0.0) };
    params.retain(|(n, _)| *n != "load");
    params.insert(0, ("load_n", inverted));
    params.insert(0, ("load", direct));
}

pub(crate) fn number(v: f64) -> String {
    format!("{v:.16e}")
}

fn word(rising: bool) -> &'static str {
    if rising {
        "rise"
    } else {
        "fall"
    }
}

/// The Liberty cell and the sessions that made it.
#[derive(Clone, Debug)]
pub struct Characterized {
    pub cell: Cell,
    pub sessions: Vec<SessionLog>,
    /// The largest midpoint interpolation error of the final delay grid, as a share of the arc
    /// bound.
    pub worst_midpoint: f64,
}

/// Timing tables, constraints and pin capacitances of one cell at one corner. `progress`
/// counts transient runs: each session adds the runs it plans to the bar's length as it starts
/// and advances the bar as its records come in.
pub fn characterize(
    root: &Path,
    ctx: &CornerContext,
    cell: &config::Cell,
    work: &Path,
    jobs: usize,
    progress: &ProgressBar,
    source: &Source,
) -> Result<Characterized> {
    let bench = Bench::new(root, ctx, cell, work, progress, source)?;
    characterize_bench(bench, jobs)
}

fn characterize_bench(bench: Bench, jobs: usize) -> Result<Characterized> {
    let cell = bench.cell;
    let area = lef::cell_area(&Paths::of(cell.kit).lef, &cell.name)?;
    let pool = rayon::ThreadPoolBuilder::new()
        .num_threads(jobs.max(1))
        .build()
        .context("cannot build the worker pool")?;
    let (pins, sequential, worst) = build(&bench, &pool)?;
    let kit = cell.kit;
    // a kit whose header maps no voltages (ihp-sg13g2) writes its cells without pg_pin groups
    let mapped = !bench.ctx.header.voltage_maps.is_empty();
    let pg_pins = kit
        .supplies()
        .iter()
        .filter(|(p, _)| mapped && bench.ports.iter().any(|q| q == p))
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
    pool: &rayon::ThreadPool,
) -> Result<(Vec<Pin>, Option<Sequential>, f64)> {
    let root = b.root;
    let kit_lib = &b.ctx.kit_tables;
    let name = b.cell.name.as_str();
    match &b.shape {
        Shape::Flop { clock, data, output, reset, inverted, inverse } => {
            let kit_delay = kit_lib.table(name, output, clock, TimingType::RisingEdge, "cell_rise")?;
            let kit_setup = kit_lib.table(name, data, clock, TimingType::SetupRising, "rise_constraint")?;
            let kit_reset = match reset {
                Some(reset) => Some((
                    kit_lib.table(name, output, reset, TimingType::Clear, "cell_fall")?,
                    kit_lib.table(name, reset, clock, TimingType::RecoveryRising, "rise_constraint")?,
                )),
                None => None,
            };
            let load = kit_delay.index_2[kit_delay.index_2.len() / 2];
            let cap_slew = kit_delay.index_1[kit_delay.index_1.len() / 2];
            let delay = DelayBench::new(b, "clock_to_q.sp", "clk", kit_delay.index_1[0], "clock-to-q")?;
            // each output is timed with the other unloaded, as the synchronizer leaves Q_N: a
            // load on Q_N slows Q through the slave's node that drives both
            let delay_inverted = match inverted {
                Some(_) => Some(DelayBench { loads_inverted: true, label: "clock-to-q-inverted", ..DelayBench::new(b, "clock_to_q.sp", "clk", kit_delay.index_1[0], "clock-to-q")? }),
                None => None,
            };
            let clear = match reset {
                Some(_) => Some((ClearBench::new(b, kit_delay.index_1[0], false)?, ClearBench::new(b, kit_delay.index_1[0], true)?)),
                None => None,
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
            let reset_nets = b.nets_with_reset("reset_b");
            let held_clock = [(clock.as_str(), false)];
            let held_data = [(data.as_str(), false)];
            let held_both = [(clock.as_str(), false), (data.as_str(), false)];
            let mut cap_pins: Vec<(&str, &[(&str, bool)], &[(&str, &str)])> =
                vec![(clock, &held_data, &nets), (data, &held_clock, &nets)];
            if let Some(reset) = reset {
                cap_pins.push((reset, &held_both, &reset_nets));
            }
            let mut arcs: Vec<(ConstraintArc, &Table)> = ConstraintArc::ALL.iter().map(|&arc| (arc, &kit_setup)).collect();
            if let Some((_, recovery)) = &kit_reset {
                arcs.extend(ConstraintArc::RESET.iter().map(|&arc| (arc, recovery)));
            }
            let constraint_slots = slots::<Table>(arcs.len());
            let cap_slots = slots::<f64>(cap_pins.len());
            let clear_slot = slots::<Grid>(1);
            let grid = pool.in_place_scope_fifo(|scope| {
                for (slot, &(arc, kit_table)) in constraint_slots.iter().zip(arcs.iter()) {
                    let constraint = &constraint;
                    scope.spawn_fifo(move |_| {
                        *slot.lock().unwrap() = Some(constraint.table(arc, &kit_table.index_1, &kit_table.index_2));
                    });
                }
                for (slot, &(pin, held, pin_nets)) in cap_slots.iter().zip(cap_pins.iter()) {
                    let cap_template = &cap_template;
                    scope.spawn_fifo(move |_| {
                        *slot.lock().unwrap() = Some(capacitance(b, cap_template, pin, pin_nets, held, cap_slew));
                    });
                }
                // the clear's rounds are driven from a thread outside the pool, which waits on
                // its sessions as this one does on the delay grid's
                std::thread::scope(|threads| {
                    if let (Some((clear, clear_inverted)), Some((kit_clear, _))) = (&clear, &kit_reset) {
                        let slot = &clear_slot[0];
                        threads.spawn(move || {
                            *slot.lock().unwrap() = Some(clear_grid(scope, clear, clear_inverted, kit_clear));
                        });
                    }
                    delay_grid(scope, &delay, delay_inverted.as_ref(), &kit_delay)
                })
            });
            let constraints = taken(constraint_slots)?;
            let caps = taken(cap_slots)?;
            let grid = grid?;
            let mut worst = grid.worst.0;
            let mut setup = Arc::new(clock, TimingType::SetupRising, Sense::NonUnate);
            setup.rise_constraint = Some(constraints[0].clone());
            setup.fall_constraint = Some(constraints[1].clone());
            let mut hold = Arc::new(clock, TimingType::HoldRising, Sense::NonUnate);
            hold.rise_constraint = Some(constraints[2].clone());
            hold.fall_constraint = Some(constraints[3].clone());
            let table = |q: usize| Table { index_1: grid.index_1.clone(), index_2: grid.index_2.clone(), values: grid.values[q].clone() };
            let mut output_arcs = vec![delay_arc(clock, TimingType::RisingEdge, Sense::NonUnate, &grid)];
            let mut pins = vec![input_pin(clock, caps[0], true, Vec::new()), input_pin(data, caps[1], false, vec![setup, hold])];
            let mut inverted_pin = None;
            if let Some(inverted) = inverted {
                let mut arc = Arc::new(clock, TimingType::RisingEdge, Sense::NonUnate);
                arc.cell_rise = Some(table(4));
                arc.cell_fall = Some(table(5));
                arc.rise_transition = Some(table(6));
                arc.fall_transition = Some(table(7));
                inverted_pin = Some(Pin {
                    name: inverted.clone(),
                    direction: Direction::Output,
                    capacitance: None,
                    clock: false,
                    function: Some(b.cell.kit.inverted_state().into()),
                    arcs: vec![arc],
                });
            }
            if let Some(reset) = reset {
                let clear = taken(clear_slot)?.remove(0);
                worst = worst.max(clear.worst.0);
                let cleared = |q: usize| Table { index_1: clear.index_1.clone(), index_2: clear.index_2.clone(), values: clear.values[q].clone() };
                let mut arc = Arc::new(reset, TimingType::Clear, Sense::PositiveUnate);
                arc.cell_fall = Some(cleared(0));
                arc.fall_transition = Some(cleared(1));
                output_arcs.push(arc);
                // the kits write the inverted output's rise on a clear as a preset arc
                let mut arc = Arc::new(reset, TimingType::Preset, Sense::NegativeUnate);
                arc.cell_rise = Some(cleared(2));
                arc.rise_transition = Some(cleared(3));
                inverted_pin
                    .as_mut()
                    .ok_or_else(|| anyhow!("{}: a clear without an inverted output", name))?
                    .arcs
                    .push(arc);
                let mut recovery = Arc::new(clock, TimingType::RecoveryRising, Sense::NonUnate);
                recovery.rise_constraint = Some(constraints[4].clone());
                let mut removal = Arc::new(clock, TimingType::RemovalRising, Sense::NonUnate);
                removal.rise_constraint = Some(constraints[5].clone());
                pins.push(input_pin(reset, caps[2], false, vec![recovery, removal]));
            }
            // a flop with QN alone keeps QN's state, as its kit writes it: next_state !D
            let (variables, next_state) = match inverse {
                true => (inverse_state_variables(b.cell.kit)?, format!("!{data}")),
                false => ([crate::liberty::write::STATE.to_string(), b.cell.kit.inverted_state().to_string()], data.clone()),
            };
            pins.push(Pin {
                name: output.clone(),
                direction: Direction::Output,
                capacitance: None,
                clock: false,
                function: Some(variables[0].clone()),
                arcs: output_arcs,
            });
            pins.extend(inverted_pin);
            let sequential = Sequential::Ff {
                clocked_on: clock.clone(),
                next_state,
                clear: reset.as_ref().map(|r| format!("!{r}")),
                preset: None,
                variables,
            };
            Ok((pins, Some(sequential), worst))
        }
        Shape::Inverter { input, output } => {
            let kit_delay = kit_lib.table(name, output, input, TimingType::Combinational, "cell_rise")?;
            let cap_slew = kit_delay.index_1[kit_delay.index_1.len() / 2];
            let delay = DelayBench::new(b, "combinational.sp", "in", kit_delay.index_1[0], "input-to-output")?;
            let cap_template = deck::template(root, "capacitance.sp")?;
            let nets = b.nets();
            let cap_slot = slots::<f64>(1);
            let grid = pool.in_place_scope_fifo(|scope| {
                let (slot, cap_template, nets) = (&cap_slot[0], &cap_template, &nets);
                scope.spawn_fifo(move |_| {
                    *slot.lock().unwrap() = Some(capacitance(b, cap_template, input, nets, &[], cap_slew));
                });
                delay_grid(scope, &delay, None, &kit_delay)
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
        Shape::Latch { gate, data, output } => latch::build(b, pool, gate, data, output),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::Corner;

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    fn nominal() -> (config::Config, Corner) {
        let config = config::Config::load(root()).unwrap();
        let corner = config.corner(Kit::Sky130, "nominal").unwrap().clone();
        (config, corner)
    }

    #[test]
    fn inverter_at_two_grid_points() {
        let (config, corner) = nominal();
        let cell = config.cells.iter().find(|c| c.name == "sky130_fd_sc_hd__inv_1").unwrap();
        let ctx = CornerContext::load(&config, &corner, None).unwrap();
        let work = tempfile::tempdir().unwrap();
        let progress = ProgressBar::hidden();
        let source = Source::Simulate;
        let mut bench = Bench::new(root(), &ctx, cell, work.path(), &progress, &source).unwrap();
        bench.cache = Cache { dir: work.path().join("cache") };
        let grid = ctx.kit_tables.table(&cell.name, "Y", "A", TimingType::Combinational, "cell_rise").unwrap();
        let delay = DelayBench::new(&bench, "combinational.sp", "in", grid.index_1[0], "input-to-output").unwrap();
        let points = [(grid.index_1[2], grid.index_2[1]), (grid.index_1[2], grid.index_2[4])];
        let pool = rayon::ThreadPoolBuilder::new().num_threads(1).build().unwrap();
        let v = pool.in_place_scope_fifo(|scope| delay.simulate(scope, "test", &points, 1)).unwrap();
        for p in &v {
            assert!(p.cell_rise > 0.0 && p.cell_fall > 0.0, "{p:?}");
        }
        assert!(v[1].rise_transition > v[0].rise_transition && v[1].fall_transition > v[0].fall_transition, "{v:?}");
        assert_eq!(bench.log.lock().unwrap().len(), 1);
        // the same points again from the cache alone, and a miss there
        let cached = Source::Cache;
        let mut again = Bench::new(root(), &ctx, cell, work.path(), &progress, &cached).unwrap();
        again.cache = Cache { dir: work.path().join("cache") };
        let delay = DelayBench { bench: &again, ..delay };
        let w = pool.in_place_scope_fifo(|scope| delay.simulate(scope, "test", &points, 1)).unwrap();
        assert_eq!(v, w);
        let missed = pool
            .in_place_scope_fifo(|scope| delay.simulate(scope, "other", &[(grid.index_1[1], grid.index_2[1])], 1))
            .unwrap_err();
        assert!(matches!(absent(&missed), Some(Absent::NotCached(_))), "{missed:#}");
    }

    #[test]
    fn a_latch_with_a_port_no_bench_drives_is_not_built() {
        let latch = Shape::Latch { gate: "GATE".into(), data: "D".into(), output: "Q".into() };
        assert_eq!(Shape::of(CellKind::Latch, &ports(&["D", "GATE", "Q"])).unwrap(), latch);
        assert_eq!(Shape::of(CellKind::Latch, &ports(&["Q", "D", "GATE"])).unwrap(), latch);
        for other in [&["D", "GATE", "Q", "RESET_B"][..], &["D", "GATE_N", "Q"][..], &["D", "GATE", "Q", "Q_N"][..], &["D", "Q"][..]] {
            let err = Shape::of(CellKind::Latch, &ports(other)).unwrap_err();
            assert!(matches!(absent(&err), Some(Absent::NotBuilt(_))), "{other:?}: {err}");
            assert!(err.to_string().contains("a latch with D, GATE, Q"), "{err}");
        }
        // a flop's ports do not make a latch, nor a latch's a flop
        assert!(Shape::of(CellKind::Latch, &ports(&["CLK", "D", "Q"])).is_err());
        assert!(Shape::of(CellKind::Flop, &ports(&["D", "GATE", "Q"])).is_err());
    }

    #[test]
    fn a_split_load_sits_on_one_output_and_zero_on_the_other() {
        for (on_inverted, wanted) in [(false, [("load", 3e-14), ("load_n", 0.0)]), (true, [("load", 0.0), ("load_n", 3e-14)])] {
            let mut params = vec![("rc", 1e-10), ("load", 3e-14), ("ta", 1e-10)];
            split_load(&mut params, 3e-14, on_inverted);
            assert_eq!(params, vec![wanted[0], wanted[1], ("rc", 1e-10), ("ta", 1e-10)]);
        }
    }

    #[test]
    fn the_asap7_step_stops_at_three_picoseconds_and_the_others_at_twenty() {
        let pace = Pace::of(Kit::Asap7).unwrap();
        // 15 steps of 3 ps are a 45 ps transition: 3 ps + 5 ps/fF times 8.4 fF
        let at = (45e-12 - pace.transition_floor) / pace.transition_slope;
        assert!(pace.timing(0.99 * at).step < 3e-12);
        assert_eq!(pace.timing(1.01 * at).step, 3e-12);
        assert_eq!(pace.timing(46.08e-15).step, 3e-12);
        assert!((pace.timing(0.72e-15).step - (3e-12 + 5e3 * 0.72e-15) / 15.0).abs() < 1e-27);
        for kit in [Kit::Sky130, Kit::IhpSg13g2] {
            let pace = Pace::of(kit).unwrap();
            assert!(pace.timing(46.08e-15).step > 3e-12);
            assert_eq!(pace.timing(1e-9).step, STEP_CEILING);
        }
    }

    #[test]
    fn only_the_asap7_flop_with_qn_alone_names_its_states() {
        assert_eq!(inverse_state_variables(Kit::Asap7).unwrap(), ["IQN".to_string(), "IQNN".to_string()]);
        for kit in [Kit::Sky130, Kit::IhpSg13g2] {
            assert!(inverse_state_variables(kit).unwrap_err().to_string().contains("with QN alone"));
        }
    }

    #[test]
    fn the_asap7_flop_and_inverter_take_their_benches() {
        let config = config::Config::load(root()).unwrap();
        for cell in config.cells.iter().filter(|c| c.kit == Kit::Asap7) {
            let got = shape(root(), cell, Netlist::Plain).unwrap();
            match cell.name.as_str() {
                "DFFHQNx1_ASAP7_75t_R" => assert!(matches!(got, Shape::Flop { inverse: true, .. }), "{got:?}"),
                _ => assert!(matches!(got, Shape::Inverter { .. }), "{got:?}"),
            }
        }
    }

    #[test]
    fn only_a_typed_reason_counts_as_absent() {
        assert!(absent(&anyhow::Error::new(Absent::NotCached(PathBuf::from("x"))).context("outer")).is_some());
        assert!(absent(&anyhow!("no cached run for x")).is_none());
    }

    fn ports(names: &[&str]) -> Vec<String> {
        names.iter().map(|n| n.to_string()).collect()
    }

    #[test]
    fn a_flop_with_a_port_no_bench_drives_is_not_built() {
        assert!(Shape::of(CellKind::Flop, &ports(&["CLK", "D", "Q"])).is_ok());
        assert!(Shape::of(CellKind::Flop, &ports(&["Q", "D", "CLK"])).is_ok());
        let inverse = Shape::of(CellKind::Flop, &ports(&["QN", "D", "CLK"])).unwrap();
        assert!(matches!(&inverse, Shape::Flop { output, inverse: true, inverted: None, reset: None, .. } if output == "QN"), "{inverse:?}");
        assert!(matches!(Shape::of(CellKind::Flop, &ports(&["CLK", "D", "Q"])).unwrap(), Shape::Flop { inverse: false, .. }));
        for extra in [&["CLK", "D", "Q", "RESET_B"][..], &["CLK", "D"][..], &["CLK", "D", "Q_N"][..], &["CLK", "D", "Q", "QN"][..], &["CLK", "D", "QN", "RESET_B"][..]] {
            let err = Shape::of(CellKind::Flop, &ports(extra)).unwrap_err();
            assert!(matches!(absent(&err), Some(Absent::NotBuilt(_))), "{extra:?}: {err}");
        }
        let reset = Shape::of(CellKind::Flop, &ports(&["Q", "Q_N", "CLK", "D", "RESET_B"])).unwrap();
        assert!(matches!(reset, Shape::Flop { reset: Some(_), inverted: Some(_), .. }), "{reset:?}");
        for short in [&["CLK", "D", "RESET_B", "Q_N"][..], &["CLK", "D", "RESET_B", "Q", "Q_N", "SET_B"][..]] {
            let err = Shape::of(CellKind::Flop, &ports(short)).unwrap_err();
            assert!(matches!(absent(&err), Some(Absent::NotBuilt(_))), "{short:?}: {err}");
        }
        assert!(Shape::of(CellKind::Inverter, &ports(&["A", "Y"])).is_ok());
        assert!(Shape::of(CellKind::Inverter, &ports(&["A", "B", "Y"])).is_err());
    }

    #[test]
    fn the_listed_cells_take_their_benches_or_are_not_built() {
        let (config, _) = nominal();
        for cell in config.cells.iter().filter(|c| c.kit == Kit::Sky130) {
            let got = shape(root(), cell, Netlist::Extracted);
            match cell.name.as_str() {
                "sky130_fd_sc_hd__dfxtp_1" | "sky130_fd_sc_hd__inv_1" | "sky130_fd_sc_hd__dlxtp_1" => {
                    assert!(got.is_ok(), "{}", cell.name)
                }
                _ => assert!(matches!(got.as_ref().map_err(absent), Err(Some(Absent::NotBuilt(_)))), "{}", cell.name),
            }
        }
    }
}

