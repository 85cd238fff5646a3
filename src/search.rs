use crate::cache::{self, Cache};
use crate::config::{Cell, CellKind, Search};
use crate::deck::{self, Values};
use crate::corner::{CornerContext, Thresholds};
use crate::kit::{self, Kit};
use crate::liberty::model::{Header, TimingType};
use crate::liberty::read;
use crate::ngspice::{self, Record};
use crate::points::{Edge, Final, Kind, Normal, Pass, Point, Session};
use anyhow::{anyhow, bail, Context, Result};
use std::fs;
use std::path::{Path, PathBuf};

pub const PASSES: usize = 8;
pub const FIRST_COUNT: usize = 24;
pub const NEXT_COUNT: usize = 12;
/// Tightest accuracy level of the search, and of the tolerance rerun.
pub const LEVEL_CAP: u32 = 4;
pub const LEVEL_CHECK: u32 = 5;
/// Largest transient step of a kit's bench, seconds. asap7's is 0.1 ps: at 1 ps the balance
/// point of DFFHQNx1_ASAP7_75t_R's falling edge at level 4 lay 2.5e-16 s from its place at
/// 0.1 ps, a quarter of pass 5's window, and one level tighter the tolerance check lost its bracket.
pub fn step(kit: Kit) -> f64 {
    match kit {
        Kit::Asap7 => 0.1e-12,
        Kit::Sky130 | Kit::IhpSg13g2 => 1e-12,
    }
}
/// Time over which the bench's supply ramps up from zero, seconds.
pub const POWER_UP: f64 = 50e-12;
/// Accuracy level of every preamble, so that every point of every session of a cell and corner
/// starts from the same recorded state.
pub const PREAMBLE_LEVEL: u32 = LEVEL_CAP;
/// Quiet time from a point's start, where the recorded state is released, to its first data ramp.
pub const SETTLE: f64 = 50e-12;
/// Start time of the supply and the stored data in a point, and of its idle clock's last edges:
/// before zero, so that all are up when the point starts.
pub const BEFORE: f64 = -1e-8;
/// A time no point or preamble reaches: the preamble's edge under test and its data edge.
pub const NEVER: f64 = 1.0;

/// Pass after which the session sizes its watch from its own first tau.
pub const WATCH_PASS: usize = 2;
/// The watch after the edge under test, in first taus beyond the later normal completion. The
/// first passes lie where r against ln distance still bends, and their tau came out 0.63 to 0.84
/// of the fitted one on sky130_fd_sc_hd__dfxtp_1 at nominal, on both netlists, so 28 of them
/// give the deep passes at least 16 fitted taus while the ratio stays above 0.57.
pub const WATCH_TAUS: f64 = 28.0;

pub const KNOWN: [&str; 8] = ["normal", "normal_open", "normal_delay", "pass", "point", "watch", "first_tau", "state"];

/// Timing of the bench, seconds; offsets are data minus clock at 50 percent.
#[derive(Clone, Debug)]
pub struct Bench {
    pub clock_slew: f64,
    pub clock_ramp: f64,
    pub data_ramp: f64,
    pub t_power: f64,
    /// Preamble: first clock edge, storing the old value, and the clock's return to idle.
    pub t_first: f64,
    pub t_fall: f64,
    /// End of the preamble, where the state is recorded.
    pub t_preamble: f64,
    /// Edge under test of every point, which starts from the recorded state.
    pub t_edge: f64,
    /// Data 50 percent time at zero correction and zero u (pass 0's centre).
    pub t_data: f64,
    pub t_stop: f64,
    pub normal_u: f64,
    pub window: f64,
    pub centre: f64,
    pub vdd: f64,
    /// Nets whose voltages the preamble records and each point starts from: the output and the
    /// load's output, then the inner nets of both instances.
    pub nets: Vec<String>,
    /// A latch's bench: the edge under test is the gate's fall, and these are the setup times,
    /// data rising and data falling, that its setup tables give at the bench's slews.
    pub latch: Option<[f64; 2]>,
}

impl Bench {
    /// The bench of a flip-flop or latch at a corner, with the kit's clock slew of that cell. A
    /// latch's setup times come from the cached sessions of its setup tables.
    pub fn of(root: &Path, ctx: &CornerContext, cell: &Cell) -> Result<Bench> {
        if cell.kind == CellKind::Latch {
            let slew = gate_slew(ctx, cell)?;
            let setups = crate::tables::latch::setup_at(root, ctx, cell, slew, slew)?;
            return Bench::latch(root, ctx, cell, setups);
        }
        let mut bench = Bench::new(&ctx.header, ctx.clock_slew(&cell.name)?, &ctx.search, ctx.corner.vdd)?;
        let file = ctx.netlist_file(root, &cell.name)?;
        bench.nets = match load_inverter(root, ctx, cell)? {
            Some(inverter) => inverted_state_nets(&file, &cell.name, &inverter.file, &inverter.name)?,
            None => state_nets(&file, &cell.name)?,
        };
        Ok(bench)
    }

    /// The bench of a latch with the setup times, data rising and data falling, that its setup
    /// tables give at the bench's data and clock slews.
    pub fn latch(root: &Path, ctx: &CornerContext, cell: &Cell, setups: [f64; 2]) -> Result<Bench> {
        if cell.kind != CellKind::Latch {
            bail!("{} is not a latch", cell.name);
        }
        if let Some(bad) = setups.iter().find(|t| !t.is_finite()) {
            bail!("the setup time {bad} of {} is not a number of seconds", cell.name);
        }
        let mut bench = Bench::new(&ctx.header, gate_slew(ctx, cell)?, &ctx.search, ctx.corner.vdd)?;
        bench.nets = state_nets(&ctx.netlist_file(root, &cell.name)?, &cell.name)?;
        bench.latch = Some(setups);
        Ok(bench)
    }

    /// Ramps sized by the slew thresholds and derate of the kit's Liberty header, so the bench's
    /// edge is the one timing sees.
    pub fn new(header: &Header, clock_slew: f64, search: &Search, vdd: f64) -> Result<Bench> {
        let slew = read::slew_thresholds(header)?;
        if slew.lower_rise != slew.lower_fall || slew.upper_rise != slew.upper_fall {
            bail!(
                "the Liberty header's slew thresholds differ for rise ({}, {}) and fall ({}, {}); the bench has one ramp",
                slew.lower_rise,
                slew.upper_rise,
                slew.lower_fall,
                slew.upper_fall
            );
        }
        let derate = Thresholds::from_header(header)?.derate;
        let clock_ramp = clock_slew * derate / ((slew.upper_rise - slew.lower_rise) / 100.0);
        let data_ramp = clock_ramp;
        // preamble: the master follows the old data for 50 ps and half a ramp after the supply
        // is up, and the clock idles 400 ps after its return
        let t_first = POWER_UP + 50e-12 + clock_ramp;
        let t_fall = t_first + 150e-12 + clock_ramp;
        let t_preamble = whole_picoseconds(t_fall + 400e-12 + clock_ramp);
        // a point: the normal points' data, at the early end of pass 0's window, leads the edge
        let lead = search.window / 2.0 - search.centre;
        if !(lead > 0.0) {
            bail!("pass 0's window ({:e} s about {:e} s) does not start before the clock edge", search.window, search.centre);
        }
        let t_edge = lead + data_ramp / 2.0 + SETTLE;
        let t_data = t_edge + search.centre;
        Ok(Bench {
            clock_slew,
            clock_ramp,
            data_ramp,
            t_power: POWER_UP,
            t_first,
            t_fall,
            t_preamble,
            t_edge,
            t_data,
            t_stop: whole_picoseconds(t_edge + search.observe),
            normal_u: -search.window / 2.0,
            window: search.window,
            centre: search.centre,
            vdd,
            nets: vec!["q".into(), "q_load".into()],
            latch: None,
        })
    }

    /// Times the clock's fall and its rise under test take in a point: a flop's clock idles low
    /// and rises at the edge under test; a latch's gate is open from before zero and falls there.
    fn point_clock(&self) -> (f64, f64) {
        match self.latch {
            Some(_) => (self.t_edge, NEVER),
            None => (BEFORE, self.t_edge),
        }
    }

    /// The normal completion of a latch from its measured open point: the closing edge less the
    /// setup time of the data edge, plus the completion delay from the data's 50 percent crossing.
    pub fn latch_normal(&self, edge: Edge, open_completion: f64) -> Result<f64> {
        let setups = self.latch.ok_or_else(|| anyhow!("a flop's bench has no latch normal"))?;
        let setup = match edge {
            Edge::Rise => setups[0],
            Edge::Fall => setups[1],
        };
        Ok(self.t_edge - setup + open_completion - (self.t_data + self.normal_u))
    }
}

/// The middle gate-slew index of a latch's gate-to-output cell_rise table in the kit's Liberty.
fn gate_slew(ctx: &CornerContext, cell: &Cell) -> Result<f64> {
    let table = ctx.kit_tables.table(&cell.name, "Q", "GATE", TimingType::RisingEdge, "cell_rise")?;
    if table.index_1.is_empty() {
        bail!("{}: the gate-to-output cell_rise table of {} has no index_1", ctx.liberty.display(), cell.name);
    }
    Ok(table.index_1[table.index_1.len() / 2])
}

/// Whole picoseconds, which tran receives exactly through ngspice's 6-digit `$&`.
fn whole_picoseconds(t: f64) -> f64 {
    (t * 1e12).ceil() * 1e-12
}

/// The nets a point starts from: the output, the load's output, the inverted outputs of both
/// where the cell has one, and every inner net of the cell under test and of its load, by their
/// instance names.
pub fn state_nets(netlist: &Path, cell: &str) -> Result<Vec<String>> {
    let text = fs::read_to_string(netlist).with_context(|| format!("cannot read the netlist {}", netlist.display()))?;
    let inner = kit::subckt_nets(&text, cell).with_context(|| format!("nets of {cell} in {}", netlist.display()))?;
    let ports = kit::subckt_ports(&text, cell).ok_or_else(|| anyhow!("no subcircuit {cell} in {}", netlist.display()))?;
    let mut nets = vec!["q".to_string(), "q_load".to_string()];
    if ports.iter().any(|p| p == "Q_N") {
        nets.extend(["q_n".to_string(), "q_n_load".to_string()]);
    }
    for instance in ["xdut", "xload"] {
        nets.extend(inner.iter().map(|n| format!("{instance}.{}", n.to_ascii_lowercase())));
    }
    Ok(nets)
}

/// Does the cell have an inverted output only (asap7's DFFHQNx1_ASAP7_75t_R: CLK, D, QN)?
pub fn inverted_only(ports: &[String]) -> bool {
    ports.iter().any(|p| p == "QN") && !ports.iter().any(|p| p == "Q")
}

/// The kit inverter the mapped synchronizer puts between a first stage's QN and the second
/// stage's D.
pub struct LoadInverter {
    pub name: String,
    pub file: PathBuf,
    pub ports: Vec<String>,
}

/// The kit inverter of a flop with an inverted output only; none for any other cell.
pub fn load_inverter(root: &Path, ctx: &CornerContext, cell: &Cell) -> Result<Option<LoadInverter>> {
    if cell.kind != CellKind::Flop {
        return Ok(None);
    }
    let file = ctx.netlist_file(root, &cell.name)?;
    let text = fs::read_to_string(&file).with_context(|| format!("cannot read the netlist {}", file.display()))?;
    let ports = kit::subckt_ports(&text, &cell.name).ok_or_else(|| anyhow!("no subcircuit {} in {}", cell.name, file.display()))?;
    if !inverted_only(&ports) {
        return Ok(None);
    }
    let name = cell.kit.inverter().to_string();
    let file = ctx.netlist_file(root, &name)?;
    let text = fs::read_to_string(&file).with_context(|| format!("cannot read the netlist {}", file.display()))?;
    let ports = kit::subckt_ports(&text, &name).ok_or_else(|| anyhow!("no subcircuit {name} in {}", file.display()))?;
    Ok(Some(LoadInverter { name, file, ports }))
}

/// The nets a point of a flop with QN alone starts from: the watched mirror of QN, QN, the
/// inverter's output, the load's QN, then the inner nets of the cell, the inverter and the load.
pub fn inverted_state_nets(netlist: &Path, cell: &str, inverter_netlist: &Path, inverter: &str) -> Result<Vec<String>> {
    let inner = |file: &Path, name: &str| -> Result<Vec<String>> {
        let text = fs::read_to_string(file).with_context(|| format!("cannot read the netlist {}", file.display()))?;
        kit::subckt_nets(&text, name).with_context(|| format!("nets of {name} in {}", file.display()))
    };
    let (cell_nets, inverter_nets) = (inner(netlist, cell)?, inner(inverter_netlist, inverter)?);
    let mut nets: Vec<String> = ["q", "q_n", "d_load", "q_n_load"].map(String::from).to_vec();
    for (instance, own) in [("xdut", &cell_nets), ("xinverter", &inverter_nets), ("xload", &cell_nets)] {
        nets.extend(own.iter().map(|n| format!("{instance}.{}", n.to_ascii_lowercase())));
    }
    Ok(nets)
}

/// Simulator tolerances of an accuracy level on a kit: reltol, abstol, vntol and gmin. vntol
/// stops at 1e-13 V: on the kit's plain sky130 netlist, whose nets carry no wiring capacitance,
/// the normal points did not converge at 1e-14 V, while easing abstol or gmin instead still
/// failed. asap7's stays at 1e-9 V (`vntol_floor`).
pub fn tolerances(kit: Kit, level: u32) -> [f64; 4] {
    let k = level as i32;
    let decade = |exponent: i32| format!("1e{exponent}").parse::<f64>().unwrap_or(f64::NAN);
    [decade(-6 - k), decade(-15 - k), decade(-9 - k.min(4)).max(vntol_floor(kit)), decade(-15 - k)]
}

/// The least vntol a kit's bench takes. asap7's BSIM-CMG cells needed 4 Newton iterations a
/// time point at 1e-9 V and 20 at 1e-10 V, a preamble 8 times as long; 1e-9 V over the data's
/// slope (0.7 V in 50 ps) moves an offset by 7e-20 s, three decades inside pass 7's window.
pub fn vntol_floor(kit: Kit) -> f64 {
    match kit {
        Kit::Asap7 => 1e-9,
        Kit::Sky130 | Kit::IhpSg13g2 => 0.0,
    }
}

/// ngspice vectors of the tolerances of levels 0 to `LEVEL_CHECK`.
fn level_lines(kit: Kit) -> String {
    ["reltols", "abstols", "vntols", "gmins"]
        .iter()
        .enumerate()
        .map(|(i, name)| {
            let values: Vec<String> = (0..=LEVEL_CHECK).map(|l| format!("{:e}", tolerances(kit, l)[i])).collect();
            format!("compose {name} values {}", values.join(" "))
        })
        .collect::<Vec<_>>()
        .join("\n")
}

/// Parameters and `.ic` lines of the recorded state, one parameter a net.
pub(crate) fn state_lines(nets: &[String]) -> String {
    let params: Vec<String> = (0..nets.len()).map(|j| format!("ic{j}=0")).collect();
    let mut lines: Vec<String> = params.chunks(8).map(|c| format!(".param {}", c.join(" "))).collect();
    for (j, net) in nets.iter().enumerate() {
        lines.push(format!("{} v({net})={{ic{j}}}", if j == 0 { ".ic" } else { "+" }));
    }
    lines.join("\n")
}

const FLOP_PREAMBLE: &str = "* preamble of edge s: supply up from zero, a first clock edge storing the old value, the clock
* idle until every net has settled; the state at its end is the one each point of edge s starts from";
const LATCH_PREAMBLE: &str = "* preamble of edge s: supply up from zero, then the gate open, the latch passing the old value
* until every net has settled; the state at its end is the one each point of edge s starts from";

/// The preamble of each edge whose points the session runs, then the point settings back.
pub fn preamble(root: &Path, bench: &Bench, edges: &[Edge]) -> Result<String> {
    let n = bench.nets.len();
    let mut lines = vec![
        format!("let state_count = {n}"),
        format!("let state_rise = vector({n}) * 0"),
        format!("let state_fall = vector({n}) * 0"),
        "let state_known = vector(2) * 0".to_string(),
    ];
    // vectors of the const plot that the preamble's transient plot assigns to must exist
    lines.extend((0..n).map(|j| format!("let state_{j} = 0")));
    let template = deck::template(root, "metastability_preamble.ctl")?;
    for &edge in edges {
        let name = edge.name();
        let cleared: Vec<String> = (0..n).map(|j| format!("alterparam ic{j} = 0")).collect();
        let taken: Vec<String> =
            bench.nets.iter().enumerate().map(|(j, net)| format!("let const.state_{j} = v({net})[length(time) - 1]")).collect();
        let kept: Vec<String> = bench
            .nets
            .iter()
            .enumerate()
            .map(|(j, net)| {
                format!(
                    "let state_{name}[{j}] = state_{j}\necho -n \"state edge={name} net={net} \" >> records.txt\nprint state_{j} >> records.txt"
                )
            })
            .collect();
        let mut values = Values::new();
        // a latch's gate opens and stays open: the latch idles transparent before its closing edge
        let t_fall = if bench.latch.is_some() { NEVER } else { bench.t_fall };
        values
            .set("about", if bench.latch.is_some() { LATCH_PREAMBLE } else { FLOP_PREAMBLE })
            .set("s", if edge == Edge::Rise { 1 } else { 0 })
            .set("level", PREAMBLE_LEVEL)
            .number("t_first", bench.t_first)
            .number("t_fall", t_fall)
            .number("t_never", NEVER)
            .number("t_preamble", bench.t_preamble)
            .set("cleared", cleared.join("\n"))
            .set("taken", taken.join("\n"))
            .set("kept", kept.join("\n"));
        lines.push(deck::render(&template, &values)?.trim_end().to_string());
    }
    lines.push("* the point settings again".into());
    let (clock_fall, clock_edge) = bench.point_clock();
    for (name, value) in [("t_on", BEFORE), ("t_first", BEFORE), ("t_fall", clock_fall), ("t_edge", clock_edge), ("u", 0.0)] {
        lines.push(format!("alterparam {name} = {value:.16e}"));
    }
    Ok(lines.join("\n"))
}

/// The recorded states of a session's records, each a value a net in the bench's order, checked:
/// every edge in `needed` recorded once, every net of the bench in order, each voltage within
/// the rails' reach, and the output at the stored value.
pub fn states(records: &[Record], bench: &Bench, needed: &[Edge]) -> Result<Vec<(Edge, Vec<f64>)>> {
    let mut found: Vec<(Edge, Vec<f64>)> = Vec::new();
    for edge in Edge::BOTH {
        let mine: Vec<&Record> =
            records.iter().filter(|r| r.head == "state" && r.field("edge").ok() == Some(edge.name())).collect();
        if !mine.is_empty() {
            found.push((edge, recorded_values(&mine, &bench.nets, bench.vdd, &format!("the {edge} state"))?));
        }
    }
    if let Some(r) = records.iter().find(|r| r.head == "state" && edge_of(r).is_err()) {
        bail!("line {}: a state record of no known edge", r.line);
    }
    for (edge, values) in &found {
        // the old value: data rising onto a stored 0, falling onto a stored 1
        let q = values[0];
        let stored = match edge {
            Edge::Rise => q < 0.1 * bench.vdd,
            Edge::Fall => q > 0.9 * bench.vdd,
        };
        if !stored {
            bail!("the {edge} state holds q at {q} V: the preamble did not store the old value");
        }
    }
    for edge in needed {
        if !found.iter().any(|(e, _)| e == edge) {
            bail!("no recorded state for the {edge} edge");
        }
    }
    Ok(found)
}

/// The voltages of one recorded state, checked: every net in order, once, each printed under its
/// index and less than a supply beyond either rail. A stack node that is off while the clock idles
/// can be pumped past the rail by the clock's coupling: on the kit's plain sky130_fd_sc_hd__dfxtp_1
/// one sat at 2.25 V of 1.8 V in the hold bench's preamble.
pub fn recorded_values(records: &[&Record], nets: &[String], vdd: f64, what: &str) -> Result<Vec<f64>> {
    let mut values = Vec::new();
    for record in records {
        let net = record.field("net")?;
        let j = values.len();
        match nets.get(j) {
            Some(expected) if expected == net => {}
            Some(expected) => bail!("line {}: {what} records net {net} where {expected} comes", record.line),
            None => bail!("line {}: {what} records net {net} past the bench's {} nets, or twice", record.line, nets.len()),
        }
        let value = record.value(&format!("state_{j}"))?;
        if value <= -vdd || value >= 2.0 * vdd {
            bail!("line {}: {what} holds {net} at {value} V, beyond the rails of {vdd} V", record.line);
        }
        values.push(value);
    }
    if values.len() != nets.len() {
        bail!("{what} records {} of the bench's {} nets", values.len(), nets.len());
    }
    Ok(values)
}

/// Net a cell port is tied to in the bench: supplies to their rails, reset and set inactive.
fn net_of(kit: Kit, port: &str, roles: &[(&str, &str)]) -> Result<String> {
    if let Some((_, net)) = roles.iter().find(|(p, _)| *p == port) {
        return Ok(net.to_string());
    }
    if let Some((_, high)) = kit.supplies().iter().find(|(p, _)| *p == port) {
        return Ok(if *high { "vdd".into() } else { "0".into() });
    }
    match port {
        "RESET_B" | "SET_B" => Ok("vdd".into()),
        _ => bail!("no net for port {port}"),
    }
}

/// The cell under test and the load the mapped synchronizer puts on its output: the data pin
/// of a second instance. Q is the output watched; an inverted output Q_N has a net of its own
/// in each instance. A latch's load has its gate on the clock's complement, as the synchronizer's
/// second latch, which the kit inverter enables.
pub fn instances(kit: Kit, cell: &Cell, ports: &[String], inverter: Option<&LoadInverter>) -> Result<String> {
    if let Some(inverter) = inverter {
        return inverted_instances(kit, cell, ports, inverter);
    }
    let (dut_roles, load_roles): (&[(&str, &str)], &[(&str, &str)]) = match cell.kind {
        CellKind::Flop => (
            &[("CLK", "clock"), ("D", "data"), ("Q", "q"), ("Q_N", "q_n")],
            &[("CLK", "clock"), ("D", "q"), ("Q", "q_load"), ("Q_N", "q_n_load")],
        ),
        CellKind::Latch => (&[("GATE", "clock"), ("D", "data"), ("Q", "q")], &[("GATE", "clock_n"), ("D", "q"), ("Q", "q_load")]),
        CellKind::Inverter => bail!("the metastability bench takes flip-flops and latches ({} is neither)", cell.name),
    };
    let line = |name: &str, roles: &[(&str, &str)]| -> Result<String> {
        let nets: Vec<String> = ports.iter().map(|p| net_of(kit, p, roles)).collect::<Result<_>>()?;
        Ok(format!("{} {} {}", name, nets.join(" "), cell.name))
    };
    Ok(format!("{}\n{}", line("Xdut", dut_roles)?, line("Xload", load_roles)?))
}

/// A flop with QN alone, loaded as the mapped synchronizer loads it: the kit inverter on QN,
/// driving the second instance's D. The watched net q is QN mirrored about the supply, so that
/// every rule written for Q reads QN unchanged: q crosses 90 percent where QN crosses 10.
fn inverted_instances(kit: Kit, cell: &Cell, ports: &[String], inverter: &LoadInverter) -> Result<String> {
    if cell.kind != CellKind::Flop {
        bail!("{} is not a flip-flop, and only a flip-flop's QN is loaded through the kit inverter", cell.name);
    }
    let line = |name: &str, subcircuit: &str, ports: &[String], roles: &[(&str, &str)]| -> Result<String> {
        let nets: Vec<String> = ports.iter().map(|p| net_of(kit, p, roles)).collect::<Result<_>>()?;
        Ok(format!("{} {} {}", name, nets.join(" "), subcircuit))
    };
    Ok([
        line("Xdut", &cell.name, ports, &[("CLK", "clock"), ("D", "data"), ("QN", "q_n")])?,
        line("Xinverter", &inverter.name, &inverter.ports, &[("A", "q_n"), ("Y", "d_load")])?,
        line("Xload", &cell.name, ports, &[("CLK", "clock"), ("D", "d_load"), ("QN", "q_n_load")])?,
        "* the watched output: QN mirrored, vdd - v(q_n), a Norton drive that loads nothing".to_string(),
        "Bmirror 0 q I = (vdd - v(q_n)) / r_drive".to_string(),
        "Rmirror q 0 {r_drive}".to_string(),
    ]
    .join("\n"))
}

pub struct Prepared {
    pub deck: String,
    /// The netlists the deck includes, in its order.
    pub netlists: Vec<PathBuf>,
    pub models: Vec<PathBuf>,
}

/// Values every bench deck of a cell and corner shares: the circuit, its corner and its clock.
pub fn bench_values(root: &Path, ctx: &CornerContext, cell: &Cell, bench: &Bench) -> Result<(Values, Vec<PathBuf>)> {
    let kit = cell.kit;
    let corner = &ctx.corner;
    let netlist = ctx.netlist_file(root, &cell.name)?;
    let ports = kit::subckt_ports(&fs::read_to_string(&netlist).with_context(|| format!("cannot read {}", netlist.display()))?, &cell.name)
        .ok_or_else(|| anyhow!("{} holds no subcircuit {}", netlist.display(), cell.name))?;
    let inverter = load_inverter(root, ctx, cell)?;
    let mut instances = instances(kit, cell, &ports, inverter.as_ref())?;
    let mut netlists = vec![netlist];
    netlists.extend(inverter.map(|i| i.file));
    if bench.latch.is_some() {
        instances = format!("{}\n{instances}", deck::template(root, "metastability_latch_load.sp")?.trim_end());
    }
    let (clock_fall, clock_edge) = bench.point_clock();
    let mut values = Values::new();
    values
        .set("cell", &cell.name)
        .set("kit", kit)
        .set("corner", &corner.name)
        .set("models", &ctx.models)
        .set("netlist", netlists.iter().map(|f| format!("\"{}\"", f.display())).collect::<Vec<_>>().join("\n.include "))
        .set("temp", corner.temp)
        .set("vdd", corner.vdd)
        .number("clock_ramp", bench.clock_ramp)
        .number("data_ramp", bench.data_ramp)
        .number("t_power", bench.t_power)
        .number("t_before", BEFORE)
        .number("clock_fall", clock_fall)
        .number("clock_edge", clock_edge)
        .number("t_edge", bench.t_edge)
        .number("t_stop", bench.t_stop)
        .number("t_step", step(kit))
        .set("instances", instances)
        .set("state", state_lines(&bench.nets))
        .set("drives", deck::template(root, "drives.sp")?.trim_end());
    Ok((values, netlists))
}

/// The bench deck of a program whose points are on `edges`: their preambles first.
pub fn prepare(root: &Path, ctx: &CornerContext, cell: &Cell, bench: &Bench, edges: &[Edge], program: &str) -> Result<Prepared> {
    let (mut values, netlists) = bench_values(root, ctx, cell, bench)?;
    values
        .number("t_data", bench.t_data)
        .set("levels", level_lines(cell.kit))
        .set("preamble", preamble(root, bench, edges)?)
        .set("program", program);
    let deck = deck::render(&deck::template(root, "metastability.sp")?, &values)?;
    Ok(Prepared { deck, netlists, models: ctx.model_files.clone() })
}

pub fn search_program(root: &Path, bench: &Bench, edges: &[Edge]) -> Result<String> {
    program(root, bench, edges, PASSES, LEVEL_CAP)
}

/// The search program with its two normal points only, at one accuracy level.
pub fn normal_program(root: &Path, bench: &Bench, level: u32) -> Result<String> {
    if level > LEVEL_CHECK {
        bail!("accuracy level {level} is past the tightest, {LEVEL_CHECK}");
    }
    program(root, bench, &[Edge::Rise], 0, level)
}

fn program(root: &Path, bench: &Bench, edges: &[Edge], passes: usize, level_cap: u32) -> Result<String> {
    if edges.is_empty() || edges.len() > 2 {
        bail!("a search takes one or two data edges");
    }
    let point = deck::template(root, "metastability_point.ctl")?;
    let mut values = Values::new();
    values
        .set("passes", passes)
        .set("first_count", FIRST_COUNT)
        .set("next_count", NEXT_COUNT)
        .set("level_cap", level_cap)
        .set("watch_pass", WATCH_PASS)
        .set("watch_taus", WATCH_TAUS)
        .number("first_window", bench.window)
        .number("normal_u", bench.normal_u)
        .set("edges", {
            let mut codes: Vec<&str> = edges.iter().map(|e| if *e == Edge::Rise { "1" } else { "0" }).collect();
            codes.resize(2, "2");
            codes.join(" ")
        })
        .set("edge_count", edges.len())
        .set("normals", normals(root, bench, &point)?)
        .set("point", point);
    deck::render(&deck::template(root, "metastability_search.ctl")?, &values)
}

/// The normal points of a search: a flop's with the data far ahead of the clock edge; a latch's
/// with its gate held open, from which the normal completions are built.
fn normals(root: &Path, bench: &Bench, point: &str) -> Result<String> {
    let mut values = Values::new();
    values.set("point", point);
    let template = match bench.latch {
        None => "metastability_normals.ctl",
        Some([rise, fall]) => {
            values
                .number("setup_rise", rise)
                .number("setup_fall", fall)
                .number("t_data", bench.t_data)
                .number("t_edge", bench.t_edge)
                .number("t_never", NEVER);
            "metastability_latch_normals.ctl"
        }
    };
    Ok(deck::render(&deck::template(root, template)?, &values)?.trim_end().to_string())
}

/// Run a rendered deck, or take its records from the cache.
pub fn run_cached(root: &Path, prepared: &Prepared, folder: &Path) -> Result<Vec<Record>> {
    run_cached_watched(root, prepared, folder, false, &|_| {})
}

/// As `run_cached`; with `cached_only` a miss is an error rather than a simulation.
pub fn run_cached_watched(
    root: &Path,
    prepared: &Prepared,
    folder: &Path,
    cached_only: bool,
    progress: &(dyn Fn(usize) + Sync),
) -> Result<Vec<Record>> {
    let version = ngspice::version()?;
    let key = cache::key(&prepared.deck, &prepared.netlists, &prepared.models, &version)?;
    let cache = Cache::new(root);
    if let Some(records) = cache.get(&key, &KNOWN)? {
        return Ok(records);
    }
    if cached_only {
        return Err(crate::tables::Absent::NotCached(folder.to_path_buf()).into());
    }
    crate::run::create_folder(folder.parent().unwrap_or(folder))?;
    let run = ngspice::run_watched(folder, &prepared.deck, &[], &KNOWN, progress)?;
    cache.put(&key, folder)?;
    Ok(run.records)
}

fn edge_of(record: &Record) -> Result<Edge> {
    let text = record.field("edge")?;
    Edge::parse(text).ok_or_else(|| anyhow!("line {}: unknown edge '{}'", record.line, text))
}

/// The watch each search session sized for itself: (edge, end of the transient, first tau),
/// seconds.
pub fn watches(records: &[Record]) -> Result<Vec<(Edge, f64, f64)>> {
    let mut found = Vec::new();
    let mut stop = None;
    for record in records {
        match record.head.as_str() {
            "watch" => stop = Some((edge_of(record)?, record.value("t_stop")?)),
            "first_tau" => {
                let edge = edge_of(record)?;
                match stop.take() {
                    Some((e, s)) if e == edge => found.push((edge, s, record.value("tau_first")?)),
                    _ => bail!("line {}: a first tau without its watch", record.line),
                }
            }
            _ => {}
        }
    }
    Ok(found)
}

/// Build a session from the records of a search or points run. Offsets are formed in double
/// precision from the same 6-digit strings that ngspice's alterparam received.
pub fn parse_session(records: &[Record], bench: &Bench) -> Result<Session> {
    let mut session = Session::default();
    let mut corrections: Option<(Edge, usize, f64)> = None;
    let mut stops: Vec<(Edge, f64)> = Vec::new();
    for record in records {
        match record.head.as_str() {
            "watch" => {
                let edge = edge_of(record)?;
                let stop = record.value("t_stop")?;
                if !(stop > bench.t_edge) {
                    bail!("line {}: the watch ends at {stop:e} s, before the edge under test", record.line);
                }
                stops.retain(|(e, _)| *e != edge);
                stops.push((edge, stop));
            }
            "first_tau" | "state" => {}
            "normal" => {
                let edge = edge_of(record)?;
                if bench.latch.is_some() {
                    bail!("line {}: a latch's normal points hold its gate open", record.line);
                }
                let final_value = Final::parse(record.field("final")?)
                    .ok_or_else(|| anyhow!("line {}: bad final value", record.line))?;
                if final_value != edge.captured() {
                    bail!("line {}: the normal point of the {} edge did not capture the new value", record.line, edge);
                }
                let completion = record.value("completion").with_context(|| {
                    format!("line {}: the normal point of the {} edge has no completion", record.line, edge)
                })?;
                let normal = Normal { completion, clock_to_q: f64::NAN };
                match edge {
                    Edge::Rise => session.normal_high = Some(normal),
                    Edge::Fall => session.normal_low = Some(normal),
                }
            }
            "normal_open" => {
                let edge = edge_of(record)?;
                if bench.latch.is_none() {
                    bail!("line {}: an open-gate normal point in a flop's session", record.line);
                }
                let final_value = Final::parse(record.field("final")?)
                    .ok_or_else(|| anyhow!("line {}: bad final value", record.line))?;
                if final_value != edge.captured() {
                    bail!("line {}: the open latch did not pass the new value of the {} edge", record.line, edge);
                }
                let open = record.value("completion").with_context(|| {
                    format!("line {}: the open-gate normal point of the {} edge has no completion", record.line, edge)
                })?;
                let normal = Normal { completion: bench.latch_normal(edge, open)?, clock_to_q: f64::NAN };
                match edge {
                    Edge::Rise => session.normal_high = Some(normal),
                    Edge::Fall => session.normal_low = Some(normal),
                }
            }
            "normal_delay" => {
                let edge = edge_of(record)?;
                let delay = record.value("delay")?;
                let slot = match edge {
                    Edge::Rise => &mut session.normal_high,
                    Edge::Fall => &mut session.normal_low,
                };
                let normal = slot.as_mut().ok_or_else(|| anyhow!("line {}: delay before its normal point", record.line))?;
                normal.clock_to_q = delay;
            }
            "pass" => {
                let edge = edge_of(record)?;
                let index = record.integer("index")? as usize;
                let mut sum = 0.0;
                for j in 0..8 {
                    sum += record.number(&format!("c{j}"))?;
                }
                corrections = Some((edge, index, sum));
                if record.field("kind")? == "search" {
                    session.passes.push(Pass {
                        edge,
                        index,
                        level: record.integer("level")? as u32,
                        centre: bench.centre + sum,
                        window: record.number("window")?,
                        count: record.integer("count")? as usize,
                        floor: false,
                    });
                }
            }
            "point" => {
                let edge = edge_of(record)?;
                let pass = record.integer("pass")? as usize;
                let kind = match record.field("kind")? {
                    "search" => Kind::Search,
                    "check" => Kind::Check,
                    "unseen" => Kind::Unseen,
                    "count" => Kind::Count,
                    other => bail!("line {}: unknown point kind '{}'", record.line, other),
                };
                let (c_edge, c_pass, sum) =
                    corrections.ok_or_else(|| anyhow!("line {}: point before any pass line", record.line))?;
                if c_edge != edge || c_pass != pass {
                    bail!("line {}: point of {} pass {} under the pass line of {} pass {}", record.line, edge, pass, c_edge, c_pass);
                }
                let final_value = Final::parse(record.field("final")?)
                    .ok_or_else(|| anyhow!("line {}: bad final value", record.line))?;
                let completion = match record.field("completion") {
                    Ok("none") => None,
                    Ok(other) => bail!("line {}: completion={} is not 'none'", record.line, other),
                    Err(_) => Some(record.value("completion")?),
                };
                if final_value == Final::Unresolved && completion.is_some() {
                    bail!("line {}: an unresolved point with a completion time", record.line);
                }
                session.points.push(Point {
                    kind,
                    edge,
                    pass,
                    level: record.integer("level")? as u32,
                    offset: bench.centre + sum + record.number("u")?,
                    final_value,
                    completion,
                    stop: stops.iter().find(|(e, _)| *e == edge).map_or(bench.t_stop, |&(_, s)| s),
                });
            }
            other => bail!("line {}: unknown record '{}'", record.line, other),
        }
    }
    let searched = session.points.iter().any(|p| p.kind == Kind::Search);
    if searched {
        for (value, name) in [(session.normal_high, "data rising"), (session.normal_low, "data falling")] {
            let normal = value.ok_or_else(|| anyhow!("the session has no normal point for {}", name))?;
            if !(normal.clock_to_q > 0.0) {
                bail!("the normal point for {} has no clock-to-Q", name);
            }
        }
    }
    Ok(session)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ngspice::parse_records;

    fn sky130_header() -> Header {
        read::header(&crate::kit::Paths::of(Kit::Sky130).liberty("tt", 1.8, 25.0).unwrap()).unwrap()
    }

    fn bench() -> Bench {
        Bench::new(&sky130_header(), 0.1224745e-9, &Search { window: 500e-12, centre: -100e-12, observe: 1.5e-9 }, 1.8).unwrap()
    }

    const RECORDS: &str = "\
normal edge=rise level=4 u=-5.5E-10 final=1 completion = 1.40e-09
normal_delay edge=rise delay = 3.3e-10
normal edge=fall level=4 u=-5.5E-10 final=0 completion = 1.39e-09
normal_delay edge=fall delay = 3.2e-10
pass kind=search edge=rise index=1 level=1 count=12 window=5E-11 c0=0 c1=1.04167E-11 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0
point kind=search edge=rise pass=1 level=1 index=0 u=-2.29167E-11 final=1 completion = 1.45e-09
point kind=search edge=rise pass=1 level=1 index=11 u=2.29167E-11 final=0 completion=none
end
";

    /// A bench of three recorded nets and both states' records, the output at its stored value.
    fn three_nets() -> (Bench, String) {
        let mut b = bench();
        b.nets = vec!["q".into(), "q_load".into(), "xdut.a_1#".into()];
        let text = "state edge=rise net=q state_0 = 1e-07\nstate edge=rise net=q_load state_1 = 1.8\n\
                    state edge=rise net=xdut.a_1# state_2 = 0.77\nstate edge=fall net=q state_0 = 1.79\n\
                    state edge=fall net=q_load state_1 = 2e-08\nstate edge=fall net=xdut.a_1# state_2 = 1.1\nend\n";
        (b, text.to_string())
    }

    fn states_of(b: &Bench, text: &str, needed: &[Edge]) -> Result<Vec<(Edge, Vec<f64>)>> {
        states(&parse_records(text, &KNOWN)?, b, needed)
    }

    #[test]
    fn the_ihp_flop_with_reset_records_both_outputs_and_its_inner_nets() {
        let netlist = crate::kit::Paths::of(Kit::IhpSg13g2).cell_spice;
        let nets = state_nets(&netlist, "sg13g2_dfrbp_1").unwrap();
        assert_eq!(nets[..4], ["q", "q_load", "q_n", "q_n_load"]);
        // the device lines are X lines with parameters; ports and the rails are left out
        assert_eq!(nets.len(), 4 + 2 * 15, "{nets:?}");
        assert!(nets.contains(&"xdut.clkneg".to_string()) && nets.contains(&"xload.net5".to_string()), "{nets:?}");
        assert!(!nets.iter().any(|n| n.ends_with(".vss") || n.ends_with(".vdd") || n.ends_with(".reset_b")), "{nets:?}");
        // a cell without Q_N records no inverted outputs
        let sky130 = state_nets(&crate::kit::Paths::of(Kit::Sky130).cell_spice, "sky130_fd_sc_hd__dfxtp_1").unwrap();
        assert!(!sky130.iter().any(|n| n.starts_with("q_n")), "{sky130:?}");
    }

    #[test]
    fn the_ihp_flop_with_reset_has_its_reset_inactive_and_q_n_on_nets_of_its_own() {
        let cell = Cell { kit: Kit::IhpSg13g2, name: "sg13g2_dfrbp_1".into(), kind: CellKind::Flop, ci: false };
        let ports = crate::kit::Paths::of(Kit::IhpSg13g2).ports(&cell.name).unwrap();
        let lines = instances(Kit::IhpSg13g2, &cell, &ports, None).unwrap();
        assert_eq!(
            lines,
            "Xdut q q_n clock data vdd vdd 0 sg13g2_dfrbp_1\nXload q_load q_n_load clock q vdd vdd 0 sg13g2_dfrbp_1"
        );
        let odd: Vec<String> = ports.iter().map(|p| if p == "Q_N" { "QB".to_string() } else { p.clone() }).collect();
        assert!(instances(Kit::IhpSg13g2, &cell, &odd, None).unwrap_err().to_string().contains("no net for port QB"));
    }

    #[test]
    fn a_flop_with_qn_alone_drives_the_kit_inverter_into_its_load() {
        let cell = Cell { kit: Kit::Asap7, name: "DFFHQNx1_ASAP7_75t_R".into(), kind: CellKind::Flop, ci: false };
        let ports: Vec<String> = ["VSS", "VDD", "CLK", "D", "QN"].map(String::from).to_vec();
        assert!(inverted_only(&ports) && !inverted_only(&["Q".to_string(), "QN".to_string()]));
        let inverter = LoadInverter {
            name: "INVx1_ASAP7_75t_R".into(),
            file: PathBuf::from("INVx1_ASAP7_75t_R.sp"),
            ports: ["VSS", "VDD", "A", "Y"].map(String::from).to_vec(),
        };
        let lines = instances(Kit::Asap7, &cell, &ports, Some(&inverter)).unwrap();
        let devices: Vec<&str> = lines.lines().filter(|l| !l.starts_with('*')).collect();
        assert_eq!(
            devices,
            [
                "Xdut 0 vdd clock data q_n DFFHQNx1_ASAP7_75t_R",
                "Xinverter 0 vdd q_n d_load INVx1_ASAP7_75t_R",
                "Xload 0 vdd clock d_load q_n_load DFFHQNx1_ASAP7_75t_R",
                "Bmirror 0 q I = (vdd - v(q_n)) / r_drive",
                "Rmirror q 0 {r_drive}",
            ]
        );
        let odd = ports.iter().map(|p| if p == "QN" { "QB".to_string() } else { p.clone() }).collect::<Vec<_>>();
        assert!(instances(Kit::Asap7, &cell, &odd, Some(&inverter)).unwrap_err().to_string().contains("no net for port QB"));
        let latch = Cell { kind: CellKind::Latch, ..cell.clone() };
        assert!(instances(Kit::Asap7, &latch, &ports, Some(&inverter)).is_err());
    }

    #[test]
    fn the_qn_flops_state_holds_its_mirror_first_and_every_instances_nets() {
        let paths = crate::kit::Paths::of(Kit::Asap7);
        let dir = tempfile::tempdir().unwrap();
        let file = |cell: &str| {
            let path = dir.path().join(format!("{cell}.sp"));
            fs::write(&path, crate::finfet::copy_text(&paths.cell_spice, &paths.models, cell).unwrap()).unwrap();
            path
        };
        let (flop, inverter) = (file("DFFHQNx1_ASAP7_75t_R"), file("INVx1_ASAP7_75t_R"));
        let nets = inverted_state_nets(&flop, "DFFHQNx1_ASAP7_75t_R", &inverter, "INVx1_ASAP7_75t_R").unwrap();
        assert_eq!(nets[..4], ["q", "q_n", "d_load", "q_n_load"]);
        let count = |prefix: &str| nets.iter().filter(|n| n.starts_with(prefix)).count();
        assert_eq!((count("xdut."), count("xload.")), (186, 186), "{nets:?}");
        assert!(count("xinverter.") > 0 && nets.iter().all(|n| !n.ends_with(".vss")), "{nets:?}");
        assert!(inverted_state_nets(&flop, "nokit_cell", &inverter, "INVx1_ASAP7_75t_R").is_err());
    }

    #[test]
    fn recorded_states_are_read_in_the_bench_order() {
        let (b, text) = three_nets();
        let found = states_of(&b, &text, &Edge::BOTH).unwrap();
        assert_eq!(found, vec![(Edge::Rise, vec![1e-7, 1.8, 0.77]), (Edge::Fall, vec![1.79, 2e-8, 1.1])]);
        // a session of one edge needs that edge's state alone
        let rise_only: String = text.lines().filter(|l| !l.contains("edge=fall")).map(|l| format!("{l}\n")).collect();
        assert_eq!(states_of(&b, &rise_only, &[Edge::Rise]).unwrap().len(), 1);
        assert!(states_of(&b, &rise_only, &[Edge::Fall]).unwrap_err().to_string().contains("no recorded state for the fall edge"));
    }

    #[test]
    fn a_broken_state_fails() {
        let (b, text) = three_nets();
        let fails = |broken: &str, says: &str| {
            let err = match parse_records(broken, &KNOWN) {
                Ok(records) => format!("{:#}", states(&records, &b, &Edge::BOTH).unwrap_err()),
                Err(e) => format!("{e:#}"),
            };
            assert!(err.contains(says), "{says}: {err}");
        };
        fails(&text.replace("state edge=fall net=q_load state_1 = 2e-08\n", ""), "records net xdut.a_1# where q_load comes");
        fails(&text.replace("state edge=rise net=xdut.a_1# state_2 = 0.77\n", ""), "records 2 of the bench's 3 nets");
        fails(&text.replace("state_2 = 0.77", "state_2 = nan"), "not a record");
        fails(&text.replace("state_2 = 0.77", "state_2 = x"), "not a record");
        fails(&text.replace("state_2 = 0.77", "state_1 = 0.77"), "prints 'state_1' where 'state_2' was expected");
        fails(&format!("{}state edge=rise net=q state_0 = 0\nend\n", text.trim_end_matches("end\n")), "past the bench's 3 nets, or twice");
        fails(&text.replace("net=xdut.a_1#", "net=xdut.a_2#"), "records net xdut.a_2# where xdut.a_1# comes");
    }

    #[test]
    fn a_state_just_past_its_limits_fails() {
        let (b, text) = three_nets();
        // each net less than a supply beyond either rail
        assert!(states_of(&b, &text.replace("state_2 = 0.77", "state_2 = 3.599"), &Edge::BOTH).is_ok());
        assert!(states_of(&b, &text.replace("state_2 = 0.77", "state_2 = 3.601"), &Edge::BOTH).is_err());
        assert!(states_of(&b, &text.replace("state_2 = 0.77", "state_2 = -1.799"), &Edge::BOTH).is_ok());
        assert!(states_of(&b, &text.replace("state_2 = 0.77", "state_2 = -1.801"), &Edge::BOTH).is_err());
        // the output at the stored value: below 10 percent of the supply for a stored 0, above 90 for a 1
        assert!(states_of(&b, &text.replace("state_0 = 1e-07", "state_0 = 0.179"), &Edge::BOTH).is_ok());
        assert!(states_of(&b, &text.replace("state_0 = 1e-07", "state_0 = 0.181"), &Edge::BOTH).is_err());
        assert!(states_of(&b, &text.replace("state_0 = 1.79", "state_0 = 1.621"), &Edge::BOTH).is_ok());
        assert!(states_of(&b, &text.replace("state_0 = 1.79", "state_0 = 1.619"), &Edge::BOTH).is_err());
    }

    #[test]
    fn level_five_keeps_vntol_at_level_four() {
        for kit in [Kit::Sky130, Kit::IhpSg13g2] {
            assert_eq!(tolerances(kit, 4), [1e-10, 1e-19, 1e-13, 1e-19]);
            assert_eq!(tolerances(kit, 5), [1e-11, 1e-20, 1e-13, 1e-20]);
            assert_eq!(tolerances(kit, 0), [1e-6, 1e-15, 1e-9, 1e-15]);
            assert!(level_lines(kit).contains("compose vntols values 1e-9 1e-10 1e-11 1e-12 1e-13 1e-13"), "{}", level_lines(kit));
        }
    }

    #[test]
    fn asap7_takes_a_tenth_of_the_others_largest_step() {
        assert_eq!(step(Kit::Asap7), 0.1e-12);
        assert_eq!((step(Kit::Sky130), step(Kit::IhpSg13g2)), (1e-12, 1e-12));
    }

    #[test]
    fn asap7_keeps_vntol_at_its_floor_and_tightens_the_rest() {
        assert_eq!(tolerances(Kit::Asap7, 0), [1e-6, 1e-15, 1e-9, 1e-15]);
        assert_eq!(tolerances(Kit::Asap7, 5), [1e-11, 1e-20, 1e-9, 1e-20]);
        let lines = level_lines(Kit::Asap7);
        assert!(lines.contains("compose vntols values 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9"), "{lines}");
        assert!(lines.contains("compose reltols values 1e-6 1e-7 1e-8 1e-9 1e-10 1e-11"), "{lines}");
    }

    #[test]
    fn a_point_starts_after_its_lead_and_the_preamble_stores_before_it_ends() {
        let b = bench();
        // the normal point's data ramp, at the early end of pass 0's window, starts SETTLE in
        let normal_switch = b.t_data + b.normal_u;
        assert!((normal_switch - b.data_ramp / 2.0 - SETTLE).abs() < 1e-18, "{normal_switch:e}");
        assert!((b.t_edge + b.centre + b.normal_u - b.t_edge + 350e-12).abs() < 1e-18);
        assert!(b.t_fall + b.clock_ramp < b.t_preamble && (b.t_preamble * 1e12 - (b.t_preamble * 1e12).round()).abs() < 1e-6);
        let late = Bench::new(&sky130_header(), 0.1224745e-9, &Search { window: 100e-12, centre: 60e-12, observe: 1.5e-9 }, 1.8);
        assert!(late.is_err());
    }

    #[test]
    fn records_make_a_session() {
        let records = parse_records(RECORDS, &KNOWN).unwrap();
        let s = parse_session(&records, &bench()).unwrap();
        assert_eq!(s.points.len(), 2);
        let expect = -100e-12 + 1.04167e-11 - 2.29167e-11;
        assert!((s.points[0].offset - expect).abs() < 1e-24);
        assert_eq!(s.points[1].completion, None);
        assert!((s.resolution(&s.points[0]).unwrap() - 0.05e-9).abs() < 1e-18);
        assert_eq!(s.passes[0].count, 12);
    }

    #[test]
    fn point_far_from_balance_has_zero_resolution_time() {
        // a point whose completion equals the normal one resolves at r = 0
        let text = RECORDS.replace("completion = 1.45e-09", "completion = 1.40e-09");
        let s = parse_session(&parse_records(&text, &KNOWN).unwrap(), &bench()).unwrap();
        assert!(s.resolution(&s.points[0]).unwrap().abs() < 1e-12);
    }

    #[test]
    fn broken_sessions_fail() {
        let no_normal = RECORDS.replace("normal edge=fall level=4 u=-5.5E-10 final=0 completion = 1.39e-09\nnormal_delay edge=fall delay = 3.2e-10\n", "");
        assert!(parse_session(&parse_records(&no_normal, &KNOWN).unwrap(), &bench()).is_err());
        let wrong_capture = RECORDS.replace("final=1 completion = 1.40e-09", "final=0 completion = 1.40e-09");
        assert!(parse_session(&parse_records(&wrong_capture, &KNOWN).unwrap(), &bench()).is_err());
        let orphan = RECORDS.replace("pass=1 level=1 index=0", "pass=2 level=1 index=0");
        assert!(parse_session(&parse_records(&orphan, &KNOWN).unwrap(), &bench()).is_err());
        let bad_c = RECORDS.replace("c1=1.04167E-11", "c1=nan");
        assert!(parse_session(&parse_records(&bad_c, &KNOWN).unwrap(), &bench()).is_err());
        let unresolved_with_time = RECORDS.replace("final=0 completion=none", "final=x completion = 1e-9");
        assert!(parse_session(&parse_records(&unresolved_with_time, &KNOWN).unwrap(), &bench()).is_err());
    }

    #[test]
    fn watches_pair_each_first_tau_with_its_watch() {
        let text = "watch edge=rise t_stop = 2.999e-09\nfirst_tau edge=rise tau_first = 4.3e-11\nend\n";
        let found = watches(&parse_records(text, &KNOWN).unwrap()).unwrap();
        assert_eq!(found, vec![(Edge::Rise, 2.999e-9, 4.3e-11)]);
        let alone = "first_tau edge=rise tau_first = 4.3e-11\nend\n";
        assert!(watches(&parse_records(alone, &KNOWN).unwrap()).is_err());
        let crossed = "watch edge=fall t_stop = 2.999e-09\nfirst_tau edge=rise tau_first = 4.3e-11\nend\n";
        assert!(watches(&parse_records(crossed, &KNOWN).unwrap()).is_err());
    }

    #[test]
    fn a_watch_before_the_edge_fails() {
        let early = RECORDS.replace("pass kind=search edge=rise index=1", "watch edge=rise t_stop = 1e-10\npass kind=search edge=rise index=1");
        assert!(parse_session(&parse_records(&early, &KNOWN).unwrap(), &bench()).is_err());
        let later = RECORDS.replace("pass kind=search edge=rise index=1", "watch edge=rise t_stop = 3e-09\npass kind=search edge=rise index=1");
        let s = parse_session(&parse_records(&later, &KNOWN).unwrap(), &bench()).unwrap();
        assert!(s.points.iter().all(|p| p.stop == 3e-9));
    }

    /// A latch's bench with unequal setup times: 150 ps with data rising, 130 ps falling.
    fn latch_bench() -> Bench {
        Bench { latch: Some([150e-12, 130e-12]), ..bench() }
    }

    const LATCH_RECORDS: &str = "\
normal_open edge=rise level=4 u=-2.5E-10 final=1 completion = 5.4e-10
normal_delay edge=rise delay = 3.5e-10
normal_open edge=fall level=4 u=-2.5E-10 final=0 completion = 4.3e-10
normal_delay edge=fall delay = 2.7e-10
pass kind=search edge=rise index=1 level=1 count=12 window=5E-11 c0=0 c1=1.04167E-11 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0
point kind=search edge=rise pass=1 level=1 index=0 u=-2.29167E-11 final=1 completion = 9e-10
end
";

    #[test]
    fn a_latch_normal_is_the_closing_edge_less_the_setup_plus_the_open_latchs_completion_delay() {
        let b = latch_bench();
        let s = parse_session(&parse_records(LATCH_RECORDS, &KNOWN).unwrap(), &b).unwrap();
        // the open-gate points' data crosses 50 percent at t_data + normal_u
        let t_switch = b.t_data + b.normal_u;
        let high = s.normal_high.unwrap();
        let low = s.normal_low.unwrap();
        assert!((high.completion - (b.t_edge - 150e-12 + 5.4e-10 - t_switch)).abs() < 1e-21, "{high:?}");
        assert!((low.completion - (b.t_edge - 130e-12 + 4.3e-10 - t_switch)).abs() < 1e-21, "{low:?}");
        assert_eq!((high.clock_to_q, low.clock_to_q), (3.5e-10, 2.7e-10));
        // each data edge takes its own setup time: swapped, each normal moves by their difference
        let swapped = Bench { latch: Some([130e-12, 150e-12]), ..bench() };
        let t = parse_session(&parse_records(LATCH_RECORDS, &KNOWN).unwrap(), &swapped).unwrap();
        assert!((t.normal_high.unwrap().completion - high.completion - 20e-12).abs() < 1e-21);
        assert!((t.normal_low.unwrap().completion - low.completion + 20e-12).abs() < 1e-21);
        // r of a point is its completion less the normal of its final value
        assert!((s.resolution(&s.points[0]).unwrap() - (9e-10 - high.completion)).abs() < 1e-21);
        assert!(bench().latch_normal(Edge::Rise, 5.4e-10).is_err());
    }

    #[test]
    fn a_latch_session_with_a_flops_normals_or_a_broken_open_point_fails() {
        let fails = |text: &str, b: &Bench, says: &str| {
            let err = format!("{:#}", parse_session(&parse_records(text, &KNOWN).unwrap(), b).unwrap_err());
            assert!(err.contains(says), "{says}: {err}");
        };
        fails(RECORDS, &latch_bench(), "hold its gate open");
        fails(LATCH_RECORDS, &bench(), "in a flop's session");
        fails(&LATCH_RECORDS.replace("final=1 completion = 5.4e-10", "final=0 completion = 5.4e-10"), &latch_bench(), "did not pass the new value");
        fails(&LATCH_RECORDS.replace("final=0 completion = 4.3e-10", "final=x completion = 4.3e-10"), &latch_bench(), "did not pass the new value");
        fails(&LATCH_RECORDS.replace("completion = 4.3e-10", "completion=none"), &latch_bench(), "has no completion");
        fails(&LATCH_RECORDS.replace("normal_open edge=fall level=4 u=-2.5E-10 final=0 completion = 4.3e-10\nnormal_delay edge=fall delay = 2.7e-10\n", ""), &latch_bench(), "no normal point for data falling");
        let garbled = LATCH_RECORDS.replace("completion = 5.4e-10", "completion = 5.4e-1O");
        assert!(parse_records(&garbled, &KNOWN).is_err());
    }

    #[test]
    fn a_latch_point_keeps_its_gate_open_until_the_edge_under_test() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let (latch, flop) = (latch_bench(), bench());
        assert_eq!(latch.point_clock(), (latch.t_edge, NEVER));
        assert_eq!(flop.point_clock(), (BEFORE, flop.t_edge));
        let text = preamble(root, &latch, &[Edge::Rise]).unwrap();
        let alters: Vec<(&str, f64)> = text
            .lines()
            .filter_map(|l| l.strip_prefix("alterparam "))
            .filter_map(|l| l.split_once(" = "))
            .filter_map(|(n, v)| v.parse::<f64>().ok().map(|v| (n, v)))
            .collect();
        let last = |name: &str| alters.iter().rev().find(|(n, _)| *n == name).unwrap().1;
        let first = |name: &str| alters.iter().find(|(n, _)| *n == name).unwrap().1;
        // the preamble opens the gate after the supply is up and never closes it
        assert!(first("t_first") > latch.t_power && first("t_fall") == NEVER && first("t_edge") == NEVER, "{text}");
        // a point: the gate open from before zero, closing at the edge under test, and no rise after
        assert_eq!((last("t_first"), last("t_fall"), last("t_edge")), (BEFORE, latch.t_edge, NEVER), "{text}");
        assert!(text.contains("then the gate open, the latch passing the old value"), "{text}");
        let text = preamble(root, &flop, &[Edge::Rise]).unwrap();
        assert!(text.contains("a first clock edge storing the old value"), "{text}");
    }

    #[test]
    fn the_latch_and_its_load_have_their_gates_on_the_clock_and_its_complement() {
        let cell = |kind: CellKind| Cell { kit: Kit::Sky130, name: "sky130_fd_sc_hd__dlxtp_1".into(), kind, ci: false };
        let ports: Vec<String> = ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"].iter().map(|p| p.to_string()).collect();
        assert_eq!(
            instances(Kit::Sky130, &cell(CellKind::Latch), &ports, None).unwrap(),
            "Xdut data clock 0 0 vdd vdd q sky130_fd_sc_hd__dlxtp_1\nXload q clock_n 0 0 vdd vdd q_load sky130_fd_sc_hd__dlxtp_1"
        );
        assert!(instances(Kit::Sky130, &cell(CellKind::Inverter), &ports, None).is_err());
        let odd: Vec<String> = ports.iter().map(|p| if p == "GATE" { "GATE_N".to_string() } else { p.clone() }).collect();
        assert!(instances(Kit::Sky130, &cell(CellKind::Latch), &odd, None).unwrap_err().to_string().contains("no net for port GATE_N"));
    }

    #[test]
    fn bench_ramp_meets_the_slew_between_thresholds() {
        let b = bench();
        // 20 to 80 percent of a straight ramp is 0.6 of its full time
        assert!((b.clock_ramp * 0.6 - 0.1224745e-9).abs() < 1e-18);
        let with = |pairs: &[(&str, &str)]| {
            let mut header = sky130_header();
            for (name, value) in pairs {
                header.attributes.retain(|(n, _)| n != name);
                header.attributes.push((name.to_string(), value.to_string()));
            }
            Bench::new(&header, 40e-12, &Search { window: 100e-12, centre: -20e-12, observe: 0.4e-9 }, 0.7)
        };
        let ten_ninety = [
            ("slew_lower_threshold_pct_rise", "10"),
            ("slew_lower_threshold_pct_fall", "10"),
            ("slew_upper_threshold_pct_rise", "90"),
            ("slew_upper_threshold_pct_fall", "90"),
        ];
        assert!((with(&ten_ninety).unwrap().clock_ramp * 0.8 - 40e-12).abs() < 1e-20);
        let mut derated = ten_ninety.to_vec();
        derated.push(("slew_derate_from_library", "0.5"));
        assert!((with(&derated).unwrap().clock_ramp - 25e-12).abs() < 1e-20);
        assert!(with(&[("slew_upper_threshold_pct_fall", "70")]).is_err());
    }
}
