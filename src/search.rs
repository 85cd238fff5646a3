use crate::cache::{self, Cache};
use crate::config::{Cell, CellKind, Search};
use crate::deck::{self, Values};
use crate::corner::{CornerContext, Thresholds};
use crate::kit::{self, Kit};
use crate::liberty::model::Header;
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
/// Largest transient step, seconds.
pub const STEP: f64 = 1e-12;
/// Time over which the bench's supply ramps up from zero, seconds.
pub const POWER_UP: f64 = 50e-12;

/// Pass after which the session sizes its watch from its own first tau.
pub const WATCH_PASS: usize = 2;
/// The watch after the edge under test, in first taus beyond the later normal completion. The
/// first passes lie where r against ln distance still bends, and their tau came out 0.63 to 0.84
/// of the fitted one on sky130_fd_sc_hd__dfxtp_1 at nominal, on both netlists, so 28 of them
/// give the deep passes at least 16 fitted taus while the ratio stays above 0.57.
pub const WATCH_TAUS: f64 = 28.0;

const KNOWN: [&str; 6] = ["normal", "normal_delay", "pass", "point", "watch", "first_tau"];

/// Timing of the bench, seconds; offsets are data minus clock at 50 percent.
#[derive(Clone, Debug)]
pub struct Bench {
    pub clock_slew: f64,
    pub clock_ramp: f64,
    pub data_ramp: f64,
    pub t_power: f64,
    pub t_first: f64,
    pub t_fall: f64,
    pub t_edge: f64,
    /// Data 50 percent time at zero correction and zero u (pass 0's centre).
    pub t_data: f64,
    pub t_stop: f64,
    pub normal_u: f64,
    pub window: f64,
    pub centre: f64,
}

impl Bench {
    /// The bench of a flip-flop at a corner, with the kit's clock slew of that cell.
    pub fn of(ctx: &CornerContext, cell: &Cell) -> Result<Bench> {
        Bench::new(&ctx.header, ctx.clock_slew(&cell.name)?, &ctx.search)
    }

    /// Ramps sized by the slew thresholds and derate of the kit's Liberty header, so the bench's
    /// edge is the one timing sees.
    pub fn new(header: &Header, clock_slew: f64, search: &Search) -> Result<Bench> {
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
        // the master follows the old data for 50 ps and half a ramp after the supply is up
        let t_first = POWER_UP + 50e-12 + clock_ramp;
        let t_fall = t_first + 150e-12 + clock_ramp;
        let t_edge = t_fall + 400e-12 + clock_ramp;
        let t_data = t_edge + search.centre;
        // normal points: data switches 50 ps after the master opens
        let normal_u = t_fall + clock_ramp / 2.0 + data_ramp / 2.0 + 50e-12 - t_data;
        Ok(Bench {
            clock_slew,
            clock_ramp,
            data_ramp,
            t_power: POWER_UP,
            t_first,
            t_fall,
            t_edge,
            t_data,
            // whole picoseconds, which tran receives exactly through ngspice's 6-digit $&
            t_stop: ((t_edge + search.observe) * 1e12).ceil() * 1e-12,
            normal_u,
            window: search.window,
            centre: search.centre,
        })
    }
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
/// of a second instance.
pub fn instances(kit: Kit, cell: &Cell, ports: &[String]) -> Result<String> {
    if cell.kind != CellKind::Flop {
        bail!("the metastability bench handles flip-flops only so far ({} is not one)", cell.name);
    }
    let dut_roles = [("CLK", "clock"), ("D", "data"), ("Q", "q")];
    let load_roles = [("CLK", "clock"), ("D", "q"), ("Q", "q_load")];
    let line = |name: &str, roles: &[(&str, &str)]| -> Result<String> {
        let nets: Vec<String> = ports.iter().map(|p| net_of(kit, p, roles)).collect::<Result<_>>()?;
        Ok(format!("{} {} {}", name, nets.join(" "), cell.name))
    };
    Ok(format!("{}\n{}", line("Xdut", &dut_roles)?, line("Xload", &load_roles)?))
}

pub struct Prepared {
    pub deck: String,
    pub netlist: PathBuf,
    pub models: Vec<PathBuf>,
}

/// Values every bench deck of a cell and corner shares: the circuit, its corner and its clock.
pub fn bench_values(root: &Path, ctx: &CornerContext, cell: &Cell, bench: &Bench) -> Result<(Values, PathBuf)> {
    let kit = cell.kit;
    let corner = &ctx.corner;
    let netlist = ctx.netlist_file(root, &cell.name);
    let ports = kit::subckt_ports(&fs::read_to_string(&netlist).with_context(|| format!("cannot read {}", netlist.display()))?, &cell.name)
        .ok_or_else(|| anyhow!("{} holds no subcircuit {}", netlist.display(), cell.name))?;
    let mut values = Values::new();
    values
        .set("cell", &cell.name)
        .set("kit", kit)
        .set("corner", &corner.name)
        .set("models", &ctx.models)
        .set("netlist", format!("\"{}\"", netlist.display()))
        .set("temp", corner.temp)
        .set("vdd", corner.vdd)
        .number("clock_ramp", bench.clock_ramp)
        .number("data_ramp", bench.data_ramp)
        .number("t_power", bench.t_power)
        .number("t_first", bench.t_first)
        .number("t_fall", bench.t_fall)
        .number("t_edge", bench.t_edge)
        .number("t_stop", bench.t_stop)
        .number("t_step", STEP)
        .set("instances", instances(kit, cell, &ports)?)
        .set("drives", deck::template(root, "drives.sp")?.trim_end());
    Ok((values, netlist))
}

pub fn prepare(root: &Path, ctx: &CornerContext, cell: &Cell, bench: &Bench, program: &str) -> Result<Prepared> {
    let (mut values, netlist) = bench_values(root, ctx, cell, bench)?;
    values.number("t_data", bench.t_data).set("program", program);
    let deck = deck::render(&deck::template(root, "metastability.sp")?, &values)?;
    Ok(Prepared { deck, netlist, models: ctx.model_files.clone() })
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
        .set("point", point);
    deck::render(&deck::template(root, "metastability_search.ctl")?, &values)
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
    let key = cache::key(&prepared.deck, &[prepared.netlist.clone()], &prepared.models, &version)?;
    let cache = Cache::new(root);
    if let Some(records) = cache.get(&key, &KNOWN)? {
        return Ok(records);
    }
    if cached_only {
        return Err(crate::tables::Absent::NotCached(folder.to_path_buf()).into());
    }
    fs::create_dir_all(folder.parent().unwrap_or(folder))?;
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
            "first_tau" => {}
            "normal" => {
                let edge = edge_of(record)?;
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
        Bench::new(&sky130_header(), 0.1224745e-9, &Search { window: 500e-12, centre: -100e-12, observe: 1.5e-9 }).unwrap()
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
            Bench::new(&header, 40e-12, &Search { window: 100e-12, centre: -20e-12, observe: 0.4e-9 })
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
