use crate::cache::{self, Cache};
use crate::config::Cell;
use crate::corner::CornerContext;
use crate::deck::{self, Values};
use crate::kit;
use crate::liberty::model::TimingType;
use crate::liberty::read;
use crate::ngspice;
use crate::points::Edge;
use crate::sta::{self, Instance, Mapped, Setting};
use crate::tables::delay::{self, delay_records, flop_stimulus, judge_delay, DelayRaw};

const PATH_KNOWN: &[&str] = &["delay", "state"];
use crate::liberty::group::parse_library;
use crate::tables::kit::KitLibrary;
use crate::tables::{Pace, Timing};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

/// The specification's bound on the timed path at every corner, percent of ngspice's arrival.
pub const PATH_BOUND_PCT: f64 = 10.0;
/// The specification's bound on each edge at a grid point of the tables, seconds.
pub const GRID_BOUND: f64 = 1e-12;
/// Period the proof times the synchronizer at; the arrivals do not depend on it.
const PERIOD: f64 = 1e-9;

/// Where the path is compared.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Point {
    /// The bench's clock slew, the second stage's data pin the only load.
    Design,
    /// A clock slew and a load that are index values of the cell's cell_rise table.
    Grid,
}

impl Point {
    pub fn name(self) -> &'static str {
        match self {
            Point::Design => "design",
            Point::Grid => "grid",
        }
    }

    pub fn bound(self) -> Bound {
        match self {
            Point::Design => Bound::Share(PATH_BOUND_PCT / 100.0),
            Point::Grid => Bound::Within(GRID_BOUND),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Bound {
    /// A share of ngspice's arrival.
    Share(f64),
    /// Seconds.
    Within(f64),
}

impl Bound {
    /// The error allowed against a reference arrival, seconds.
    pub fn allowed(self, reference: f64) -> f64 {
        match self {
            Bound::Share(share) => share * reference.abs(),
            Bound::Within(seconds) => seconds,
        }
    }
}

/// One edge at one point: ngspice's arrival at the second stage's data pin against OpenSTA's.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub point: Point,
    pub edge: Edge,
    pub ngspice: f64,
    pub opensta: f64,
    /// OpenSTA less ngspice, seconds.
    pub error: f64,
    pub bound: f64,
    pub passes: bool,
}

/// Judge one row. A value that is not a finite positive time misses.
pub fn judge(point: Point, edge: Edge, ngspice: f64, opensta: f64) -> Row {
    let bound = point.bound().allowed(ngspice);
    let error = opensta - ngspice;
    let measured = ngspice.is_finite() && ngspice > 0.0 && opensta.is_finite() && opensta > 0.0;
    Row { point, edge, ngspice, opensta, error, bound, passes: measured && error.abs() <= bound }
}

/// How one point was run.
#[derive(Clone, Debug)]
pub struct PointRun {
    pub point: Point,
    pub clock_slew: f64,
    /// The second stage's data pin and the capacitor added beside it, farads.
    pub total_load: f64,
    pub added_load: f64,
    /// Wall times of Yosys and of OpenSTA.
    pub map_seconds: f64,
    pub timing_seconds: f64,
    /// Wall time of ngspice, or of reading its cached records.
    pub ngspice_seconds: f64,
    pub cached: bool,
    pub report: PathBuf,
    pub deck: PathBuf,
}

/// The timed-path proof of one cell and corner.
#[derive(Clone, Debug)]
pub struct PathProof {
    pub cell: String,
    pub corner: String,
    pub library: PathBuf,
    pub points: Vec<PointRun>,
    pub rows: Vec<Row>,
}

impl PathProof {
    /// Both edges at both points, each within its bound.
    pub fn passes(&self) -> bool {
        let all = [Point::Design, Point::Grid]
            .iter()
            .all(|p| Edge::BOTH.iter().all(|e| self.rows.iter().any(|r| r.point == *p && r.edge == *e)));
        all && self.rows.iter().all(|r| r.passes)
    }

    pub fn table(&self) -> String {
        let mut out = format!("  {} at {} on {}\n", self.cell, self.corner, self.library.display());
        out.push_str("  point   clock slew (ps)  load (fF)  edge  ngspice (ps)  OpenSTA (ps)  error (ps)  bound (ps)  verdict\n");
        for row in &self.rows {
            let run = self.points.iter().find(|p| p.point == row.point);
            let (slew, load) = run.map(|p| (p.clock_slew * 1e12, p.total_load * 1e15)).unwrap_or((f64::NAN, f64::NAN));
            out.push_str(&format!(
                "  {:<7} {:>15.3} {:>10.4}  {:<5} {:>12.3} {:>13.3} {:>11.3} {:>11.3}  {}\n",
                row.point.name(),
                slew,
                load,
                row.edge.name(),
                row.ngspice * 1e12,
                row.opensta * 1e12,
                row.error * 1e12,
                row.bound * 1e12,
                if row.passes { "pass" } else { "MISS" }
            ));
        }
        out
    }
}

/// The two stages of a mapped synchronizer and the pins the path runs through.
struct Stages<'a> {
    first: &'a str,
    clock_pin: &'a str,
    output_pin: &'a str,
    data_pin: &'a str,
    /// The kit inverter that drives wire first from the first stage's output, where the cell
    /// has QN alone, and the net between them.
    inverter: Option<(&'a str, &'a str)>,
}

fn stages<'a>(mapped: &'a Mapped, cell: &str, inverter: &str) -> Result<Stages<'a>> {
    for port in [sta::CLOCK, sta::INPUT] {
        if !mapped.inputs.iter().any(|p| p == port) {
            bail!("the mapped netlist has no input {port}");
        }
    }
    if let Some(other) = mapped.inputs.iter().find(|p| ![sta::CLOCK, sta::INPUT, sta::RESET].contains(&p.as_str())) {
        bail!("the mapped netlist has an input {other}, which is neither the clock, the asynchronous input nor the reset");
    }
    let first = match mapped.on(sta::INPUT).as_slice() {
        [one] => *one,
        found => bail!("{} instances take the input {} where one must", found.len(), sta::INPUT),
    };
    let (output_pin, between) = match first.pin_on(sta::FIRST) {
        Ok(pin) => (pin, None),
        Err(_) => {
            let (pin, net, instance) = inverter_after(mapped, first, inverter)?;
            (pin, Some((instance, net)))
        }
    };
    let loads: Vec<&Instance> =
        mapped.on(sta::FIRST).into_iter().filter(|i| i.name != first.name && Some(i.name.as_str()) != between.map(|b| b.0.name.as_str())).collect();
    let second = match loads.as_slice() {
        [one] => *one,
        _ => bail!("wire {} reaches {} instances besides the first stage where one must", sta::FIRST, loads.len()),
    };
    for stage in [first, second] {
        if stage.cell != cell {
            bail!("instance {} is a {}, not the cell under test {}", stage.name, stage.cell, cell);
        }
    }
    let clock_pin = first.pin_on(sta::CLOCK)?;
    if second.net(clock_pin) != Some(sta::CLOCK) {
        bail!("the second stage {} is not clocked by {} on its pin {}", second.name, sta::CLOCK, clock_pin);
    }
    Ok(Stages {
        first: &first.name,
        clock_pin,
        output_pin,
        data_pin: second.pin_on(sta::FIRST)?,
        inverter: between.map(|(i, net)| (i.name.as_str(), net)),
    })
}

/// The first stage's output pin, the net it drives and the one kit inverter on that net that
/// drives wire first, where the first stage does not drive it itself.
fn inverter_after<'a>(mapped: &'a Mapped, first: &'a Instance, inverter: &str) -> Result<(&'a str, &'a str, &'a Instance)> {
    let refused = |why: String| {
        anyhow!("the first stage {} does not drive wire {} itself, and {}; the timed-path proof of such a synchronizer is not built", first.name, sta::FIRST, why)
    };
    let drivers: Vec<&Instance> = mapped.on(sta::FIRST).into_iter().filter(|i| i.cell == inverter).collect();
    let driver = match drivers.as_slice() {
        [one] => *one,
        _ => return Err(refused(format!("{} instances of the kit inverter {} touch it where one must", drivers.len(), inverter))),
    };
    let others: Vec<&str> = driver.pins.iter().filter(|(_, n)| n != sta::FIRST).map(|(_, n)| n.as_str()).collect();
    let net = match others.as_slice() {
        [one] => *one,
        _ => return Err(refused(format!("inverter {} has {} pins off wire {} where one must", driver.name, others.len(), sta::FIRST))),
    };
    let touching = mapped.on(net);
    if touching.len() != 2 || !touching.iter().any(|i| i.name == first.name) {
        return Err(refused(format!("the net {} of inverter {} joins {} instances, not the first stage and the inverter alone", net, driver.name, touching.len())));
    }
    let pin = first.pin_on(net).map_err(|e| refused(e.to_string()))?;
    Ok((pin, net, driver))
}

/// SPICE node of a net of the mapped netlist: the bench's names for the driven and measured
/// nets, a prefix on the others so no net can take a supply's name.
fn node(net: &str) -> String {
    match net {
        sta::CLOCK => "clk".into(),
        sta::INPUT => "data".into(),
        sta::FIRST => "out".into(),
        sta::RESET => "reset".into(),
        other => format!("net_{other}"),
    }
}

/// Output pins of cells of a Liberty library, by cell.
pub type Outputs = BTreeMap<String, Vec<String>>;

pub fn output_pins(library: &Path, cells: &[&str]) -> Result<Outputs> {
    let text = fs::read_to_string(library).with_context(|| format!("cannot read {}", library.display()))?;
    output_pins_of_text(&text, cells).with_context(|| format!("the library {}", library.display()))
}

fn output_pins_of_text(text: &str, cells: &[&str]) -> Result<Outputs> {
    let keep = |kind: &str, args: &[String]| kind == "cell" && args.first().is_some_and(|a| cells.contains(&a.as_str()));
    let library = parse_library(text, &keep)?;
    let mut outputs = Outputs::new();
    for cell in cells {
        let group = library.child("cell", cell)?;
        let mut pins = Vec::new();
        for pin in group.children("pin") {
            let name = pin.args.first().ok_or_else(|| anyhow!("{cell} has a pin group without a name"))?;
            match pin.simple("direction").map(read::unquote) {
                Some("output") => pins.push(name.clone()),
                Some("input") => {}
                other => bail!("{cell} pin {name} has direction {other:?}, not input or output"),
            }
        }
        if pins.is_empty() {
            bail!("{cell} has no output pin");
        }
        outputs.insert(cell.to_string(), pins);
    }
    Ok(outputs)
}

/// Wires of the mapped netlist that one pin alone touches, which no port or assignment reads:
/// where Yosys put an output it did not use (Q_N of a flop whose Q it took).
fn lone_wires(mapped: &Mapped) -> Vec<&str> {
    mapped
        .wires
        .iter()
        .map(String::as_str)
        .filter(|w| !mapped.inputs.iter().chain(&mapped.outputs).any(|p| p == w))
        .filter(|w| !mapped.assigns.iter().any(|(l, r)| l == w || r == w))
        .filter(|w| mapped.instances.iter().flat_map(|i| &i.pins).filter(|(_, n)| n == w).count() == 1)
        .collect()
}

/// The mapped synchronizer as the deck wires it.
#[derive(Debug)]
struct Circuit {
    /// Instance lines, each cell's ports in its subcircuit's order, supplies tied to their own
    /// nets.
    lines: String,
    files: Vec<PathBuf>,
    /// Nodes of output pins that nothing else touches, each a net of its own; the first
    /// stage's first.
    own: Vec<String>,
    /// Inner nets of each instance, the first stage's first.
    inner: Vec<String>,
    /// The node between the first stage's QN and the inverter that drives wire first.
    between: Option<String>,
}

impl Circuit {
    /// Nets the timed path starts from: wire first, the first stage's output before the
    /// inverter, the outputs of their own, then the inner nets.
    fn state_nets(&self) -> Vec<String> {
        std::iter::once(node(sta::FIRST))
            .chain(self.between.iter().cloned())
            .chain(self.own.iter().cloned())
            .chain(self.inner.iter().cloned())
            .collect()
    }
}

/// The instances of the mapped netlist, or with `only` that instance alone. An output pin left
/// unconnected, or on a wire nothing else touches, gets a net of its own; an input pin so left
/// fails.
fn circuit(root: &Path, ctx: &CornerContext, mapped: &Mapped, only: Option<&[&str]>, first: &str, outputs: &Outputs) -> Result<Circuit> {
    let kit = ctx.kit();
    let lone = lone_wires(mapped);
    let mut chosen: Vec<&Instance> = mapped.instances.iter().filter(|i| only.is_none_or(|names| names.contains(&i.name.as_str()))).collect();
    let mut lines = Vec::new();
    let mut files: Vec<PathBuf> = Vec::new();
    let mut own: Vec<(bool, String)> = Vec::new();
    for instance in &chosen {
        let file = ctx.netlist_file(root, &instance.cell)?;
        let text = fs::read_to_string(&file).with_context(|| format!("cannot read {}", file.display()))?;
        let ports = kit::subckt_ports(&text, &instance.cell)
            .ok_or_else(|| anyhow!("{} holds no subcircuit {}", file.display(), instance.cell))?;
        for pin in instance.pins.iter().map(|(p, _)| p).chain(&instance.open) {
            if !ports.contains(pin) {
                bail!("{} {} has a pin {} that its subcircuit in {} lacks", instance.cell, instance.name, pin, file.display());
            }
        }
        let cell_outputs = outputs
            .get(&instance.cell)
            .ok_or_else(|| anyhow!("the library gives no pins of {}, which instance {} is", instance.cell, instance.name))?;
        let is_output = |port: &str| cell_outputs.iter().any(|p| p == port);
        let mut words = vec![format!("X{}", instance.name)];
        for port in &ports {
            let net = match instance.net(port) {
                Some(net) if lone.contains(&net) && !is_output(port) => {
                    bail!("{} {} has its input {} on wire {}, which nothing drives", instance.cell, instance.name, port, net)
                }
                Some(net) if lone.contains(&net) => {
                    own.push((instance.name == first, node(net)));
                    node(net)
                }
                Some(net) => node(net),
                None if kit.supplies().iter().any(|(p, _)| p == port) => port.clone(),
                None if is_output(port) => {
                    let net = format!("net_{}_{}", instance.name, port).to_ascii_lowercase();
                    own.push((instance.name == first, net.clone()));
                    net
                }
                None => bail!("{} {} leaves its input {} unconnected", instance.cell, instance.name, port),
            };
            words.push(net);
        }
        words.push(instance.cell.clone());
        lines.push(words.join(" "));
        if !files.contains(&file) {
            files.push(file);
        }
    }
    own.sort_by_key(|(is_first, _)| !is_first);
    chosen.sort_by_key(|i| i.name != first);
    let mut inner = Vec::new();
    for instance in chosen {
        let file = ctx.netlist_file(root, &instance.cell)?;
        let text = fs::read_to_string(&file).with_context(|| format!("cannot read {}", file.display()))?;
        let nets = kit::subckt_nets(&text, &instance.cell).with_context(|| format!("nets of {} in {}", instance.cell, file.display()))?;
        inner.extend(nets.iter().map(|n| format!("x{}.{}", instance.name, n).to_ascii_lowercase()));
    }
    Ok(Circuit { lines: lines.join("\n"), files, own: own.into_iter().map(|(_, n)| n).collect(), inner, between: None })
}

/// The point block of the clock-to-Q bench, for the two measured edges of the first stage: out
/// rises at clock edge B and falls at C. It starts from the state the preamble recorded.
fn point_block(root: &Path, ctx: &CornerContext, slew: f64, fast_slew: f64, added: f64, timing: Timing, nets: &[String]) -> Result<String> {
    let stimulus = flop_stimulus(&ctx.thresholds, slew, fast_slew, added, timing);
    let template = deck::template(root, "delay_point.sp")?;
    let block = delay::point_block(&template, None, &ctx.thresholds, ctx.corner.vdd, 0, slew, added, timing, &stimulus.from_state(), "clk")?;
    Ok(block.replacen("\n", &format!("\n{}\n", crate::tables::from_state(nets)), 1))
}

/// The synchronizer deck of one point.
#[allow(clippy::too_many_arguments)]
fn render(
    root: &Path,
    ctx: &CornerContext,
    cell: &str,
    circuit: &Circuit,
    reset: bool,
    slew: f64,
    fast_slew: f64,
    added: f64,
    timing: Timing,
) -> Result<String> {
    let corner = &ctx.corner;
    let nets = &circuit.state_nets();
    let stimulus = flop_stimulus(&ctx.thresholds, slew, fast_slew, added, timing);
    let mut supplies: Vec<String> = ctx
        .kit()
        .supplies()
        .iter()
        .map(|(port, high)| format!("vsupply_{port} {port} 0 {}", if *high { "{vdd}" } else { "0" }))
        .collect();
    if reset {
        supplies.push(format!("* the design's reset {}, active low, held inactive at the supply", sta::RESET));
        supplies.push(format!("vreset {} 0 {{vdd}}", node(sta::RESET)));
    }
    let includes: Vec<String> = circuit.files.iter().map(|f| format!(".include \"{}\"", f.display())).collect();
    let mut v = Values::new();
    v.set("cell", cell)
        .set("corner", format!("{} ({}, {} V, {} C)", corner.name, corner.process, corner.vdd, corner.temp))
        .set("models", &ctx.models)
        .set("includes", includes.join("\n"))
        .set("temp", corner.temp)
        .set("vdd", corner.vdd)
        .set("supplies", supplies.join("\n"))
        .set("instances", &circuit.lines)
        .set("state", crate::search::state_lines(nets))
        .set("preamble", crate::tables::preamble(nets, &stimulus.params, timing.step, stimulus.clock_b()))
        .set("point", point_block(root, ctx, slew, fast_slew, added, timing, nets)?);
    deck::render(&deck::template(root, "synchronizer.sp")?, &v)
}

/// Run a deck through the cache; true when the records came from it.
fn simulate(root: &Path, ctx: &CornerContext, deck: &str, files: &[PathBuf], folder: &Path, nets: &[String]) -> Result<(DelayRaw, bool)> {
    let version = ngspice::version()?;
    let key = cache::key(deck, files, &ctx.model_files, &version)?;
    let cache = Cache::new(root);
    let (records, cached) = match cache.get(&key, PATH_KNOWN)? {
        Some(records) => (records, true),
        None => {
            let run = ngspice::run(folder, deck, &[], PATH_KNOWN)?;
            cache.put(&key, folder)?;
            (run.records, false)
        }
    };
    let (state, records): (Vec<ngspice::Record>, Vec<ngspice::Record>) = records.into_iter().partition(|r| r.head == "state");
    let state: Vec<&ngspice::Record> = state.iter().collect();
    let what = format!("the state of the synchronizer run in {}", folder.display());
    let values = crate::search::recorded_values(&state, nets, ctx.corner.vdd, &what)?;
    // edge A stores 0 in the first stage
    if values[0] > 0.1 * ctx.corner.vdd {
        bail!("{what} holds the first stage's output at {} V, not 0", values[0]);
    }
    let raw = delay_records(&records, 1).with_context(|| format!("the synchronizer run in {}", folder.display()))?;
    Ok((raw[0], cached))
}

/// ngspice's arrivals at one point, on the netlist OpenSTA timed there, against OpenSTA's.
#[allow(clippy::too_many_arguments)]
fn simulate_point(
    root: &Path,
    ctx: &CornerContext,
    cell: &str,
    inverter: &str,
    run: &sta::Run,
    outputs: &Outputs,
    point: Point,
    slew: f64,
    added: f64,
    total: f64,
) -> Result<(PointRun, Vec<Row>)> {
    let mapped = sta::read_mapped(&run.netlist)?;
    let stages = stages(&mapped, cell, inverter)?;
    let fast_slew = ctx.kit_tables.table(cell, stages.output_pin, stages.clock_pin, TimingType::RisingEdge, "cell_rise")?.index_1[0];
    // at the grid point the first stage, and the inverter after a QN, drive the index value's
    // capacitor alone: the second stage's data pin loads it by less than its Liberty
    // capacitance (charge over a full swing) up to the 50 percent crossing, which would move
    // the rising edge past the 1 ps bound
    let mut driving = vec![stages.first];
    driving.extend(stages.inverter.map(|(name, _)| name));
    let only = (point == Point::Grid).then_some(driving.as_slice());
    let mut circuit = circuit(root, ctx, &mapped, only, stages.first, outputs)?;
    circuit.between = stages.inverter.map(|(_, net)| node(net));
    let nets = circuit.state_nets();
    let reset = mapped.inputs.iter().any(|p| p == sta::RESET);
    let vdd = ctx.corner.vdd;
    let started = Instant::now();
    let mut timing = Pace::of(ctx.kit())?.timing(total);
    let mut attempt = 0;
    // a point whose output is not at rest or whose step is too coarse runs once more, as in the
    // clock-to-Q bench
    let (raw, cached, deck_path) = loop {
        let deck = render(root, ctx, cell, &circuit, reset, slew, fast_slew, added, timing)?;
        let folder = run.folder.join(if attempt == 0 { "ngspice" } else { "ngspice-again" });
        let (raw, cached) = simulate(root, ctx, &deck, &circuit.files, &folder, &nets)?;
        if !folder.join(ngspice::DECK).exists() {
            crate::run::write_file(&folder.join(ngspice::DECK), &deck)?;
        }
        match judge_delay(&raw, timing, vdd) {
            Ok(()) => break (raw, cached, folder.join(ngspice::DECK)),
            Err((next, _)) if attempt == 0 => {
                timing = next;
                attempt += 1;
            }
            Err((_, why)) => bail!("the synchronizer run in {} fails its bench checks twice: {}", folder.display(), why),
        }
    };
    let arrival = |edge: Edge, value: Option<f64>| {
        value.ok_or_else(|| anyhow!("{}: the report has no {} path", run.timed.report.display(), edge.name()))
    };
    let rows = vec![
        judge(point, Edge::Rise, raw.cell_rise, arrival(Edge::Rise, run.timed.arrival_rise)?),
        judge(point, Edge::Fall, raw.cell_fall, arrival(Edge::Fall, run.timed.arrival_fall)?),
    ];
    Ok((
        PointRun {
            point,
            clock_slew: slew,
            total_load: total,
            added_load: added,
            map_seconds: run.map_seconds,
            timing_seconds: run.timing_seconds,
            ngspice_seconds: started.elapsed().as_secs_f64(),
            cached,
            report: run.timed.report.clone(),
            deck: deck_path,
        },
        rows,
    ))
}

/// The one input pin of an inverter in a Liberty file.
fn inverter_input(library: &Path, inverter: &str) -> Result<String> {
    let text = fs::read_to_string(library).with_context(|| format!("cannot read {}", library.display()))?;
    let keep = |kind: &str, args: &[String]| kind == "cell" && args.first().map(String::as_str) == Some(inverter);
    let group = parse_library(&text, &keep).map_err(|e| anyhow!("{}: {}", library.display(), e))?;
    let inputs: Vec<&String> = group
        .child("cell", inverter)?
        .children("pin")
        .filter(|p| p.simple("direction").map(read::unquote) == Some("input"))
        .filter_map(|p| p.args.first())
        .collect();
    match inputs.as_slice() {
        [one] => Ok(one.to_string()),
        _ => bail!("{}: {} has {} input pins where an inverter has one", library.display(), inverter, inputs.len()),
    }
}

/// Capacitance of a pin of a cell in a Liberty file, farads.
fn pin_capacitance(library: &Path, cell: &str, pin: &str) -> Result<f64> {
    let text = fs::read_to_string(library).with_context(|| format!("cannot read {}", library.display()))?;
    let header = read::header_text(&text).map_err(|e| anyhow!("{}: {}", library.display(), e))?;
    let unit = read::capacitance_unit_farads(&header)?;
    let keep = |kind: &str, args: &[String]| kind == "cell" && args.first().map(String::as_str) == Some(cell);
    let group = parse_library(&text, &keep).map_err(|e| anyhow!("{}: {}", library.display(), e))?;
    let value = group
        .child("cell", cell)?
        .child("pin", pin)?
        .simple("capacitance")
        .ok_or_else(|| anyhow!("{}: {} pin {} has no capacitance", library.display(), cell, pin))?;
    let value: f64 = value
        .parse()
        .ok()
        .filter(|v: &f64| v.is_finite() && *v > 0.0)
        .ok_or_else(|| anyhow!("{}: {} pin {} has capacitance {}", library.display(), cell, pin, value))?;
    Ok(value * unit)
}

/// The timed-path proof: the mapped synchronizer of `cell` in ngspice against OpenSTA on
/// `library`, at the design point and at one grid point of the cell's tables.
pub fn prove(root: &Path, ctx: &CornerContext, cell: &Cell, inverter: &Cell, library: &Path) -> Result<PathProof> {
    let time = |point: Point, slew: f64, load: f64| {
        sta::run(root, ctx, &cell.name, &inverter.name, library, &Setting { period: PERIOD, clock_slew: slew, load }, point.name())
    };
    let design_slew = ctx.clock_slew(&cell.name)?;
    let design = time(Point::Design, design_slew, 0.0)?;
    let mapped = sta::read_mapped(&design.netlist)?;
    let stages = stages(&mapped, &cell.name, &inverter.name)?;
    let outputs = output_pins(library, &[cell.name.as_str(), inverter.name.as_str()])?;
    let pin = pin_capacitance(library, &cell.name, stages.data_pin)?;
    let ours = KitLibrary::read(library, &[cell.name.as_str(), inverter.name.as_str()])?;
    let table = ours.table(&cell.name, stages.output_pin, stages.clock_pin, TimingType::RisingEdge, "cell_rise")?;
    // the load index is that of the cell driving wire first: the inverter after a QN
    let loaded = match stages.inverter {
        Some(_) => {
            let outputs = &outputs[&inverter.name];
            let output = outputs.first().ok_or_else(|| anyhow!("{} has no output pin", inverter.name))?;
            let input = inverter_input(library, &inverter.name)?;
            ours.table(&inverter.name, output, &input, TimingType::Combinational, "cell_rise")?
        }
        None => table.clone(),
    };
    if table.index_1.is_empty() || loaded.index_2.is_empty() {
        bail!("{}: the cell_rise table of {} has an empty index", library.display(), cell.name);
    }
    let grid_slew = table.index_1[table.index_1.len() / 2];
    let grid_load = loaded.index_2.iter().skip(loaded.index_2.len() / 2).copied().find(|c| *c > pin).ok_or_else(|| {
        anyhow!("{}: no load index from the middle up exceeds the data pin's {:e} F", library.display(), pin)
    })?;
    let grid = time(Point::Grid, grid_slew, grid_load - pin)?;
    let jobs = [(Point::Design, &design, design_slew, 0.0, pin), (Point::Grid, &grid, grid_slew, grid_load, grid_load)];
    // the two points' ngspice runs side by side
    let results: Vec<Result<(PointRun, Vec<Row>)>> = std::thread::scope(|scope| {
        let handles: Vec<_> = jobs
            .iter()
            .map(|&(p, run, slew, added, total)| {
                let outputs = &outputs;
                scope.spawn(move || simulate_point(root, ctx, &cell.name, &inverter.name, run, outputs, p, slew, added, total))
            })
            .collect();
        handles.into_iter().map(|h| h.join().unwrap_or_else(|_| Err(anyhow!("a point's thread panicked")))).collect()
    });
    let mut points = Vec::new();
    let mut rows = Vec::new();
    for result in results {
        let (run, mut found) = result?;
        points.push(run);
        rows.append(&mut found);
    }
    Ok(PathProof { cell: cell.name.clone(), corner: ctx.corner.name.clone(), library: library.to_path_buf(), points, rows })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn recorded_arrivals_just_past_each_bound() {
        // sky130_fd_sc_hd__dfxtp_1 at nominal, `hungflop prove path`: ngspice and OpenSTA
        let (design_rise, design_fall) = ((321.324e-12, 324.175e-12), (333.771e-12, 335.285e-12));
        let (grid_rise, grid_fall) = (379.503e-12, 366.266e-12);
        assert!(judge(Point::Design, Edge::Rise, design_rise.0, design_rise.1).passes);
        assert!(judge(Point::Design, Edge::Fall, design_fall.0, design_fall.1).passes);
        for (ngspice, edge) in [(design_rise.0, Edge::Rise), (design_fall.0, Edge::Fall)] {
            assert!(judge(Point::Design, edge, ngspice, ngspice * 1.0999).passes);
            assert!(!judge(Point::Design, edge, ngspice, ngspice * 1.1001).passes);
            assert!(judge(Point::Design, edge, ngspice, ngspice * 0.9001).passes);
            assert!(!judge(Point::Design, edge, ngspice, ngspice * 0.8999).passes);
        }
        for (ngspice, edge) in [(grid_rise, Edge::Rise), (grid_fall, Edge::Fall)] {
            assert!(judge(Point::Grid, edge, ngspice, ngspice).passes);
            assert!(judge(Point::Grid, edge, ngspice, ngspice + 0.999e-12).passes);
            assert!(!judge(Point::Grid, edge, ngspice, ngspice + 1.001e-12).passes);
            assert!(judge(Point::Grid, edge, ngspice, ngspice - 0.999e-12).passes);
            assert!(!judge(Point::Grid, edge, ngspice, ngspice - 1.001e-12).passes);
        }
        // the tables swapped: each edge reads the other's value
        assert!(!judge(Point::Grid, Edge::Rise, grid_rise, grid_fall).passes);
        assert!(!judge(Point::Grid, Edge::Fall, grid_fall, grid_rise).passes);
    }

    #[test]
    fn design_point_rows_just_past_ten_percent() {
        let ngspice = 300e-12;
        for (opensta, passes) in [(329.9e-12, true), (330.1e-12, false), (270.1e-12, true), (269.9e-12, false)] {
            let row = judge(Point::Design, Edge::Rise, ngspice, opensta);
            assert_eq!(row.passes, passes, "{row:?}");
            assert!((row.bound - 30e-12).abs() < 1e-24);
        }
    }

    #[test]
    fn grid_point_rows_just_past_one_picosecond() {
        let ngspice = 379.5e-12;
        for (opensta, passes) in [(380.49e-12, true), (380.51e-12, false), (378.51e-12, true), (378.49e-12, false)] {
            let row = judge(Point::Grid, Edge::Fall, ngspice, opensta);
            assert_eq!(row.passes, passes, "{row:?}");
            assert_eq!(row.bound, 1e-12);
        }
    }

    #[test]
    fn an_undecided_row_misses() {
        for (ngspice, opensta) in [(f64::NAN, 3e-10), (3e-10, f64::NAN), (f64::INFINITY, f64::INFINITY), (0.0, 0.0), (-3e-10, -3e-10)] {
            assert!(!judge(Point::Design, Edge::Rise, ngspice, opensta).passes, "{ngspice} {opensta}");
            assert!(!judge(Point::Grid, Edge::Rise, ngspice, opensta).passes, "{ngspice} {opensta}");
        }
    }

    fn proof(rows: Vec<Row>) -> PathProof {
        PathProof { cell: "cell".into(), corner: "nominal".into(), library: PathBuf::from("x.lib"), points: Vec::new(), rows }
    }

    #[test]
    fn a_proof_passes_with_every_row_and_no_miss() {
        let all = vec![
            judge(Point::Design, Edge::Rise, 324e-12, 324.2e-12),
            judge(Point::Design, Edge::Fall, 335e-12, 335.3e-12),
            judge(Point::Grid, Edge::Rise, 379.5e-12, 379.6e-12),
            judge(Point::Grid, Edge::Fall, 366.3e-12, 366.2e-12),
        ];
        assert!(proof(all.clone()).passes());
        assert!(!proof(all[..3].to_vec()).passes());
        assert!(!proof(Vec::new()).passes());
        // a swapped rise and fall at the grid point, in both orders
        let mut swapped = all.clone();
        swapped[2] = judge(Point::Grid, Edge::Rise, 379.5e-12, 366.3e-12);
        assert!(!proof(swapped).passes());
        let mut swapped = all.clone();
        swapped[3] = judge(Point::Grid, Edge::Fall, 366.3e-12, 379.5e-12);
        assert!(!proof(swapped).passes());
        let table = proof(all).table();
        assert_eq!(table.lines().count(), 6, "{table}");
        assert!(table.contains("grid") && !table.contains("MISS"), "{table}");
    }

    const MAPPED: &str = "module sync2(clock, async_in, sync_out);\n input clock;\n input async_in;\n output sync_out;\n wire first;\n wire second;\n flop first_reg (.CLK(clock), .D(async_in), .Q(first));\n flop second_reg (.CLK(clock), .D(first), .Q(second));\n assign sync_out = second;\nendmodule\n";

    #[test]
    fn stages_of_a_mapped_synchronizer() {
        let mapped = sta::parse_mapped(MAPPED).unwrap();
        let s = stages(&mapped, "flop", "inv").unwrap();
        assert_eq!((s.clock_pin, s.output_pin, s.data_pin, s.inverter), ("CLK", "Q", "D", None));
        assert!(stages(&mapped, "other", "inv").is_err());
    }

    // sync2 mapped onto DFFHQNx1_ASAP7_75t_R as Yosys and the inverter rule of sta/map.tcl write it
    const QN_MAPPED: &str = "module sync2(clock, async_in, sync_out);\n input clock;\n input async_in;\n output sync_out;\n wire _0_;\n wire _1_;\n wire first;\n wire second;\n DFFHQNx1_ASAP7_75t_R first_reg (.CLK(clock), .D(async_in), .QN(_0_));\n INVx1_ASAP7_75t_R first_inv (.A(_0_), .Y(first));\n DFFHQNx1_ASAP7_75t_R second_reg (.CLK(clock), .D(first), .QN(_1_));\n INVx1_ASAP7_75t_R second_inv (.A(_1_), .Y(second));\n assign sync_out = second;\nendmodule\n";

    #[test]
    fn the_kit_inverter_after_qn_lies_on_the_path() {
        let (flop, inverter) = ("DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R");
        let mapped = sta::parse_mapped(QN_MAPPED).unwrap();
        let s = stages(&mapped, flop, inverter).unwrap();
        assert_eq!((s.first, s.clock_pin, s.output_pin, s.data_pin, s.inverter), ("first_reg", "CLK", "QN", "D", Some(("first_inv", "_0_"))));
        // another cell between the stages, two inverters on wire first, and a QN net that
        // reaches a third instance are refused
        let error = stages(&mapped, flop, "BUFx2_ASAP7_75t_R").err().unwrap().to_string();
        assert!(error.contains("is not built") && error.contains("0 instances of the kit inverter"), "{error}");
        let two = QN_MAPPED.replace(" INVx1_ASAP7_75t_R second_inv", " INVx1_ASAP7_75t_R third_inv (.A(_0_), .Y(first));\n INVx1_ASAP7_75t_R second_inv");
        assert!(stages(&sta::parse_mapped(&two).unwrap(), flop, inverter).err().unwrap().to_string().contains("2 instances"));
        let shared = QN_MAPPED.replace("second_inv (.A(_1_)", "second_inv (.A(_0_)");
        let error = stages(&sta::parse_mapped(&shared).unwrap(), flop, inverter).err().unwrap().to_string();
        assert!(error.contains("joins 3 instances"), "{error}");
    }

    #[test]
    fn a_cell_between_the_stages_or_an_odd_wiring_is_refused() {
        let between = MAPPED
            .replace(" wire second;", " wire second;\n wire q;")
            .replace(".Q(first));", ".Q(q));\n buf first_buf (.A(q), .Y(first));");
        let error = stages(&sta::parse_mapped(&between).unwrap(), "flop", "inv").err().unwrap().to_string();
        assert!(error.contains("not built"), "{error}");
        let inverted_clock = MAPPED
            .replace(" wire second;", " wire second;\n wire clock_n;")
            .replace("second_reg (.CLK(clock)", "second_reg (.CLK(clock_n)");
        assert!(stages(&sta::parse_mapped(&inverted_clock).unwrap(), "flop", "inv").is_err());
        let two_loads = MAPPED.replace("assign sync_out = second;", "flop third_reg (.CLK(clock), .D(first), .Q(sync_out));");
        assert!(stages(&sta::parse_mapped(&two_loads).unwrap(), "flop", "inv").is_err());
        let no_input = MAPPED.replace(" input async_in;", " wire async_in;");
        assert!(stages(&sta::parse_mapped(&no_input).unwrap(), "flop", "inv").is_err());
    }

    // sync2_reset mapped onto sg13g2_dfrbp_1 as Yosys writes it: Q_N on wires of their own
    const RESET_MAPPED: &str = "module sync2_reset(clock, reset_n, async_in, sync_out);\n input clock;\n wire clock;\n input reset_n;\n wire reset_n;\n input async_in;\n wire async_in;\n output sync_out;\n wire sync_out;\n wire _0_;\n wire _1_;\n wire first;\n wire second;\n sg13g2_dfrbp_1 first_reg (.CLK(clock), .D(async_in), .Q(first), .Q_N(_1_), .RESET_B(reset_n));\n sg13g2_dfrbp_1 second_reg (.CLK(clock), .D(first), .Q(second), .Q_N(_0_), .RESET_B(reset_n));\n assign sync_out = second;\nendmodule\n";

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    fn hand_library() -> String {
        fs::read_to_string(root().join("tests/cases/liberty/reset_flop.lib")).unwrap()
    }

    fn ihp() -> CornerContext {
        let config = crate::config::Config::load(root()).unwrap();
        let corner = config.corner(kit::Kit::IhpSg13g2, "nominal").unwrap().clone();
        CornerContext::load(&config, &corner, None).unwrap()
    }

    fn outputs() -> Outputs {
        output_pins_of_text(&hand_library(), &["sg13g2_dfrbp_1", "sg13g2_inv_1"]).unwrap()
    }

    #[test]
    fn output_pins_come_from_the_library() {
        let found = outputs();
        assert_eq!(found["sg13g2_dfrbp_1"], ["Q", "Q_N"]);
        assert_eq!(found["sg13g2_inv_1"], ["Y"]);
        let text = hand_library();
        assert!(output_pins_of_text(&text, &["nokit_dfrbp_1"]).is_err());
        let odd = text.replacen("direction : output;", "direction : inout;", 1);
        assert!(output_pins_of_text(&odd, &["sg13g2_dfrbp_1"]).unwrap_err().to_string().contains("pin Q has direction"));
        let none = text.replacen("direction : output;", "direction : input;", 2);
        assert!(output_pins_of_text(&none, &["sg13g2_dfrbp_1"]).unwrap_err().to_string().contains("no output pin"));
        assert!(output_pins_of_text(&text[..text.len() / 2], &["sg13g2_dfrbp_1"]).is_err());
    }

    #[test]
    fn unused_outputs_are_the_lone_wires() {
        let mapped = sta::parse_mapped(RESET_MAPPED).unwrap();
        assert_eq!(lone_wires(&mapped), ["_0_", "_1_"]);
        // the second stage's Q reaches the output port through an assignment
        assert!(lone_wires(&sta::parse_mapped(MAPPED).unwrap()).is_empty());
    }

    #[test]
    fn the_reset_is_the_one_input_besides_clock_and_data() {
        let mapped = sta::parse_mapped(RESET_MAPPED).unwrap();
        let s = stages(&mapped, "sg13g2_dfrbp_1", "sg13g2_inv_1").unwrap();
        assert_eq!((s.first, s.clock_pin, s.output_pin, s.data_pin), ("first_reg", "CLK", "Q", "D"));
        let other = RESET_MAPPED.replace("reset_n", "enable_n");
        let error = stages(&sta::parse_mapped(&other).unwrap(), "sg13g2_dfrbp_1", "sg13g2_inv_1").err().unwrap().to_string();
        assert!(error.contains("an input enable_n"), "{error}");
    }

    #[test]
    fn the_reset_flop_is_wired_with_its_reset_held_and_q_n_on_nets_of_its_own() {
        let ctx = ihp();
        let mapped = sta::parse_mapped(RESET_MAPPED).unwrap();
        let both = circuit(root(), &ctx, &mapped, None, "first_reg", &outputs()).unwrap();
        // the kit's port order: Q Q_N CLK D RESET_B VDD VSS
        assert_eq!(
            both.lines,
            "Xfirst_reg out net__1_ clk data reset VDD VSS sg13g2_dfrbp_1\nXsecond_reg net_second net__0_ clk out reset VDD VSS sg13g2_dfrbp_1"
        );
        assert_eq!(both.own, ["net__1_", "net__0_"]);
        let nets = both.state_nets();
        assert_eq!(nets[..3], ["out", "net__1_", "net__0_"]);
        let first_inner = nets.iter().position(|n| n.starts_with("xfirst_reg.")).unwrap();
        let second_inner = nets.iter().position(|n| n.starts_with("xsecond_reg.")).unwrap();
        assert!(first_inner == 3 && first_inner < second_inner, "{nets:?}");
        assert!(!nets.iter().any(|n| n.ends_with(".reset_b") || n.ends_with(".vdd") || n == "reset"), "{nets:?}");
        // the second stage's instance listed first in the netlist: the first stage's nets still lead
        let first_line = " sg13g2_dfrbp_1 first_reg (.CLK(clock), .D(async_in), .Q(first), .Q_N(_1_), .RESET_B(reset_n));\n";
        let swapped = RESET_MAPPED.replace(first_line, "").replace(" assign", &format!("{first_line} assign"));
        let swapped = sta::parse_mapped(&swapped).unwrap();
        assert_eq!(swapped.instances[1].name, "first_reg");
        let order = circuit(root(), &ctx, &swapped, None, "first_reg", &outputs()).unwrap();
        assert_eq!(order.own, ["net__1_", "net__0_"]);
        assert!(order.state_nets()[3].starts_with("xfirst_reg."), "{:?}", order.state_nets());
        // the grid point's first stage alone
        let alone = circuit(root(), &ctx, &mapped, Some(&["first_reg"]), "first_reg", &outputs()).unwrap();
        assert_eq!(alone.lines, "Xfirst_reg out net__1_ clk data reset VDD VSS sg13g2_dfrbp_1");
        assert_eq!(alone.own, ["net__1_"]);
        assert!(!alone.state_nets().iter().any(|n| n.starts_with("xsecond_reg.")));
    }

    #[test]
    fn an_output_written_open_gets_a_net_of_its_own_and_an_open_input_fails() {
        let ctx = ihp();
        let open = RESET_MAPPED.replace(".Q_N(_1_)", ".Q_N()").replace(" wire _1_;\n", "");
        let mapped = sta::parse_mapped(&open).unwrap();
        assert_eq!(mapped.instances[0].open, ["Q_N"]);
        let c = circuit(root(), &ctx, &mapped, None, "first_reg", &outputs()).unwrap();
        assert_eq!(c.own, ["net_first_reg_q_n", "net__0_"]);
        assert!(c.lines.starts_with("Xfirst_reg out net_first_reg_q_n clk"), "{}", c.lines);
        // left out of the instance altogether
        let omitted = RESET_MAPPED.replace(", .Q_N(_1_)", "").replace(" wire _1_;\n", "");
        let c = circuit(root(), &ctx, &sta::parse_mapped(&omitted).unwrap(), None, "first_reg", &outputs()).unwrap();
        assert_eq!(c.own, ["net_first_reg_q_n", "net__0_"]);
        for (garbled, wanted) in [
            (RESET_MAPPED.replace(".RESET_B(reset_n));\n sg13g2_dfrbp_1 second_reg", ".RESET_B());\n sg13g2_dfrbp_1 second_reg"), "leaves its input RESET_B unconnected"),
            (RESET_MAPPED.replace(".D(async_in)", ".D(_1_)").replace(".Q_N(_1_)", ".Q_N(async_in)"), "which nothing drives"),
            (RESET_MAPPED.replace(".Q_N(_1_)", ".Q_B(_1_)"), "has a pin Q_B that its subcircuit"),
        ] {
            let error = match sta::parse_mapped(&garbled) {
                Ok(mapped) => circuit(root(), &ctx, &mapped, None, "first_reg", &outputs()).unwrap_err().to_string(),
                Err(e) => e.to_string(),
            };
            assert!(error.contains(wanted), "{wanted}: {error}");
        }
        let mut missing = outputs();
        missing.remove("sg13g2_dfrbp_1");
        assert!(circuit(root(), &ctx, &mapped, None, "first_reg", &missing).is_err());
    }

    /// The design point's deck of the reset flop, at a pace chosen for the test.
    fn reset_flop_deck(ctx: &CornerContext, circuit: &Circuit) -> String {
        let cell = "sg13g2_dfrbp_1";
        let slew = ctx.clock_slew(cell).unwrap();
        let fast_slew = ctx.kit_tables.table(cell, "Q", "CLK", TimingType::RisingEdge, "cell_rise").unwrap().index_1[0];
        render(root(), ctx, cell, circuit, true, slew, fast_slew, 0.0, Timing { step: 1e-12, settle: 1e-9 }).unwrap()
    }

    #[test]
    fn the_reset_flop_deck_holds_the_reset_at_the_supply_and_starts_q_n_from_the_state() {
        let ctx = ihp();
        let mapped = sta::parse_mapped(RESET_MAPPED).unwrap();
        let circuit = circuit(root(), &ctx, &mapped, None, "first_reg", &outputs()).unwrap();
        let deck = reset_flop_deck(&ctx, &circuit);
        assert!(deck.contains("\nvsupply_VDD VDD 0 {vdd}\nvsupply_VSS VSS 0 0\n* the design's reset reset_n, active low, held inactive at the supply\nvreset reset 0 {vdd}\n"), "{deck}");
        assert_eq!(deck.lines().filter(|l| l.starts_with('X') && l.contains(" reset VDD VSS ")).count(), 2, "{deck}");
        for net in ["out", "net__1_", "net__0_"] {
            assert!(deck.contains(&format!(" v({net})=")), "{net}: {deck}");
            assert!(deck.contains(&format!("state net={net} ")), "{net}: {deck}");
        }
        // a design without a reset has no reset source
        let plain = render(root(), &ctx, "sg13g2_dfrbp_1", &circuit, false, 1e-10, 1e-11, 0.0, Timing { step: 1e-12, settle: 1e-9 }).unwrap();
        assert!(!plain.contains("vreset"), "{plain}");
    }

    #[test]
    fn the_reset_flop_deck_runs_in_ngspice_with_the_reset_inactive() {
        let ctx = ihp();
        let mapped = sta::parse_mapped(RESET_MAPPED).unwrap();
        let circuit = circuit(root(), &ctx, &mapped, None, "first_reg", &outputs()).unwrap();
        let deck = reset_flop_deck(&ctx, &circuit);
        let nets = circuit.state_nets();
        let scratch = tempfile::tempdir().unwrap();
        let (raw, cached) = simulate(scratch.path(), &ctx, &deck, &circuit.files, &scratch.path().join("held"), &nets).unwrap();
        println!("{raw:?}");
        assert!(!cached);
        for (name, value) in [("cell_rise", raw.cell_rise), ("cell_fall", raw.cell_fall)] {
            assert!(value.is_finite() && value > 10e-12 && value < 2e-9, "{name} {value:e}");
        }
        assert!(judge_delay(&raw, Timing { step: 1e-12, settle: 1e-9 }, ctx.corner.vdd).is_ok(), "{raw:?}");
        // both Q_N start at the supply, the complement of the stored 0
        let records = fs::read_to_string(scratch.path().join("held/records.txt")).unwrap();
        for net in ["net__1_", "net__0_"] {
            let line = records.lines().find(|l| l.starts_with(&format!("state net={net} "))).unwrap();
            let volts: f64 = line.rsplit(' ').next().unwrap().parse().unwrap();
            assert!((volts - ctx.corner.vdd).abs() < 0.01, "{line}");
        }
        // deliberate test bug: the reset held active, so the first stage never stores the 1
        let active = deck.replace("vreset reset 0 {vdd}", "vreset reset 0 0");
        assert_ne!(active, deck);
        let error = simulate(scratch.path(), &ctx, &active, &circuit.files, &scratch.path().join("active"), &nets);
        let error = format!("{:#}", error.err().unwrap());
        println!("{error}");
        assert!(error.contains("cell_rise"), "{error}");
    }
}
