use super::capacitance::capacitance;
use super::constraint::{growth, replay, CONSTRAINT_KNOWN, LONG_MARGIN, MAX_RUNS, QUANTUM, STOP_SECONDS, STOP_SHARE, STORED_BAND};
use super::delay::{delay_grid, DelayBench};
use super::{delay_arc, input_pin, number, slots, taken, word, Bench, Pace, Source, GAP, START};
use crate::config;
use crate::corner::{CornerContext, Thresholds};
use crate::deck::{self, Values};
use crate::kit::Kit;
use crate::liberty::model::{Arc, Direction, Pin, Sense, Sequential, Table, TimingType};
use crate::ngspice::Record;
use anyhow::{anyhow, bail, Context, Result};
use indicatif::ProgressBar;
use std::path::Path;

/// The latch group's state variable and its inverse, as the kit's own Liberty names them.
pub fn state_variables(kit: Kit) -> Result<[String; 2]> {
    match kit {
        Kit::Sky130 => Ok(["IQ".into(), "IQ_N".into()]),
        Kit::IhpSg13g2 => Ok(["IQ".into(), "IQN".into()]),
        Kit::Asap7 => bail!("no latch of the asap7 kit is listed, so its state variables are not named here"),
    }
}

/// One constraint table of a latch, against its closing edge (the gate's fall).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LatchArc {
    pub setup: bool,
    pub data_rising: bool,
}

impl LatchArc {
    pub const ALL: [LatchArc; 4] = [
        LatchArc { setup: true, data_rising: true },
        LatchArc { setup: true, data_rising: false },
        LatchArc { setup: false, data_rising: true },
        LatchArc { setup: false, data_rising: false },
    ];

    pub fn timing_type(self) -> TimingType {
        if self.setup {
            TimingType::SetupFalling
        } else {
            TimingType::HoldFalling
        }
    }

    /// Data levels (true: high): while the preamble opens the latch, after the data's first move
    /// (the value the latch must store), and after the edge under test. Setup: the edge under test
    /// brings the value to store. Hold: the value to store comes while the latch is open, and the
    /// edge under test takes it away after the latch closes.
    fn levels(self) -> (bool, bool, bool) {
        let d = self.data_rising;
        if self.setup {
            (!d, !d, d)
        } else {
            (d, !d, d)
        }
    }

    /// Level the output ends at when the latch stores right.
    fn output_final(self) -> bool {
        let (_, moved, last) = self.levels();
        if self.setup {
            last
        } else {
            moved
        }
    }

    pub fn name(self) -> String {
        format!("{}-{}", if self.setup { "setup" } else { "hold" }, word(self.data_rising))
    }
}

/// Layout of one latch constraint grid point, seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LatchTiming {
    /// Opening ramp (fast) and closing ramp (the clock slew under test).
    pub rg: f64,
    pub fg: f64,
    pub ta: f64,
    pub tb: f64,
    /// The closing edge's input threshold crossing.
    pub tbm: f64,
    /// Start of the data's first move, to the value the latch must store.
    pub te: f64,
    pub de: f64,
    pub dt: f64,
    /// Share of the edge under test's ramp before its input threshold.
    pub at: f64,
    /// Input threshold crossing of the data's first move.
    pub moved_mid: f64,
    /// Bracket: separations from -quanta to +quanta.
    pub quanta: i64,
    pub stop: f64,
    pub step: f64,
    /// The latch open and settled at the stored level: the state every point starts from.
    pub preamble_end: f64,
}

pub fn latch_timing(
    t: &Thresholds,
    pace: &Pace,
    arc: LatchArc,
    data_slew: f64,
    clock_slew: f64,
    fast_slew: f64,
    load: f64,
) -> LatchTiming {
    let (stored, moved, last) = arc.levels();
    let rg = t.ramp(fast_slew, true);
    let fg = t.ramp(clock_slew, false);
    let dt = t.ramp(data_slew, last);
    let de = if stored == moved { dt } else { t.ramp(data_slew, moved) };
    let at = t.to_input_threshold(1.0, last);
    let timing = pace.timing(load);
    let ta = START;
    let preamble_end = ta + rg + timing.settle;
    let te = preamble_end + GAP;
    let quanta = ((fg + dt + LONG_MARGIN) / QUANTUM).ceil() as i64;
    let long = quanta as f64 * QUANTUM;
    let tbm = te + de + GAP + at * dt + long;
    let tb = tbm - t.to_input_threshold(fg, false);
    LatchTiming {
        rg,
        fg,
        ta,
        tb,
        tbm,
        te,
        de,
        dt,
        at,
        moved_mid: te + t.to_input_threshold(de, moved),
        quanta,
        stop: tb + fg + timing.settle,
        step: timing.step,
        preamble_end,
    }
}

impl LatchTiming {
    /// The layout moved earlier so that the preamble's end falls at `START`.
    pub fn from_state(&self) -> LatchTiming {
        let shift = self.preamble_end - START;
        LatchTiming {
            ta: self.ta - shift,
            tb: self.tb - shift,
            tbm: self.tbm - shift,
            te: self.te - shift,
            moved_mid: self.moved_mid - shift,
            stop: self.stop - shift,
            preamble_end: START,
            ..*self
        }
    }

    fn params(&self) -> [(&'static str, f64); 9] {
        [
            ("rg", self.rg),
            ("fg", self.fg),
            ("ta", self.ta),
            ("tb", self.tb),
            ("tbm", self.tbm),
            ("te", self.te),
            ("de", self.de),
            ("dt", self.dt),
            ("at", self.at),
        ]
    }
}

pub(super) struct LatchConstraintBench<'a> {
    pub(super) bench: &'a Bench<'a>,
    pub(super) template: String,
    pub(super) point_template: String,
    pub(super) load: f64,
    pub(super) fast_slew: f64,
}

impl<'a> LatchConstraintBench<'a> {
    pub(super) fn new(bench: &'a Bench<'a>, load: f64, fast_slew: f64) -> Result<LatchConstraintBench<'a>> {
        Ok(LatchConstraintBench {
            bench,
            template: deck::template(bench.root, "latch_constraint.sp")?,
            point_template: deck::template(bench.root, "constraint_point.sp")?,
            load,
            fast_slew,
        })
    }

    /// One session a constraint table: every (data slew, clock slew) point bisected in turn.
    pub(super) fn table(&self, arc: LatchArc, data_index: &[f64], clock_index: &[f64]) -> Result<Table> {
        let b = self.bench;
        let vdd = b.vdd();
        let t = &b.ctx.thresholds;
        let level = |high: bool| if high { "{vdd}" } else { "0" };
        let (stored, moved, last) = arc.levels();
        let output_high = arc.output_final();
        let final_output = if output_high { vdd } else { 0.0 };
        let out_mid = if output_high { t.output_rise } else { t.output_fall } * vdd;
        let kit_growth = growth(b.cell.kit);
        let nets = b.state_nets()?;
        let mut points = Vec::new();
        let mut blocks = Vec::new();
        let mut preamble = None;
        for &ds in data_index {
            for &cs in clock_index {
                let searched = latch_timing(t, &b.pace, arc, ds, cs, self.fast_slew, self.load);
                if preamble.is_none() {
                    preamble = Some(super::preamble(&nets, &searched.params(), searched.step, searched.preamble_end));
                }
                let c = searched.from_state();
                let mut alter = vec![super::from_state(&nets)];
                alter.extend(c.params().iter().map(|(n, x)| format!("alterparam {} = {}", n, number(*x))));
                // setup: from the edge under test, which moves with k; hold: from the first move
                let origin = if arc.setup {
                    format!("({} - k * {})", number(c.tbm), number(QUANTUM))
                } else {
                    number(c.moved_mid)
                };
                let mut v = Values::new();
                v.set("point", points.len())
                    .set("data_slew", number(ds))
                    .set("clock_slew", number(cs))
                    .set("alter", alter.join("\n"))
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
                    // the output's last crossing after the data first moves
                    .set("judge", format!(
                        "meas tran crossing when v(out)={} cross=LAST td={}\n    let delay = crossing - {origin}",
                        number(out_mid),
                        number(c.te)
                    ))
                    .set("passes", format!("delay <= {} * ref", number(kit_growth)))
                    .set("measured", "delay")
                    .set("reference", "ref");
                blocks.push(deck::render(&self.point_template, &v)?);
                points.push(c);
            }
        }
        let names = |high: bool| if high { "1" } else { "0" };
        let mut v = b.values();
        v.set("arc", format!("{} {}_constraint", arc.timing_type().liberty_name(), word(arc.data_rising)))
            .set("edge", if arc.data_rising { "rising" } else { "falling" })
            .set("stored", names(stored))
            .set("moved", names(moved))
            .set("final", names(last))
            .set("side", if arc.setup { "before" } else { "after" })
            .set("stored_level", level(stored))
            .set("moved_level", level(moved))
            .set("final_level", level(last))
            .set("direction", if arc.setup { "-" } else { "+" })
            .set("load", number(self.load))
            .set("quantum", number(QUANTUM))
            .set("growth", number(kit_growth))
            .set("instance", b.instance(&b.nets())?)
            .set("state", crate::search::state_lines(&nets))
            .set("preamble", preamble.unwrap_or_default())
            .set("points", blocks.join("\n"));
        let deck = deck::render(&self.template, &v)?;
        // a typical bisection: two bracket runs and about 14 steps
        let planned = points.len() * 16;
        let records = b.run(&arc.name(), &deck, CONSTRAINT_KNOWN, planned, &|lines| lines)?;
        // the open latch passes the stored level before any point starts
        let records = b.without_state(records, &nets, stored, &arc.name())?;
        constraint_table(&records, &points, data_index, clock_index, final_output, vdd, kit_growth)
            .with_context(|| format!("{} {} in {}", b.cell.name, arc.name(), b.work.join(arc.name()).display()))
    }
}

/// The table of a constraint session's records, each point's bisection replayed.
fn constraint_table(
    records: &[Record],
    points: &[LatchTiming],
    data_index: &[f64],
    clock_index: &[f64],
    final_output: f64,
    vdd: f64,
    growth: f64,
) -> Result<Table> {
    if points.len() != data_index.len() * clock_index.len() {
        bail!("{} points for a {} x {} table", points.len(), data_index.len(), clock_index.len());
    }
    if let Some(r) = records.iter().find(|r| r.integer("point").map_or(true, |p| p < 0 || p as usize >= points.len())) {
        bail!("line {}: a record of no point of the table", r.line);
    }
    let mut values = vec![vec![0.0; clock_index.len()]; data_index.len()];
    for (p, c) in points.iter().enumerate() {
        let mine: Vec<&Record> = records.iter().filter(|r| r.integer("point").ok() == Some(p as i64)).collect();
        let point = replay(&mine, c.quanta, final_output, vdd, growth).with_context(|| format!("point {p}"))?;
        values[p / clock_index.len()][p % clock_index.len()] = point.high as f64 * QUANTUM;
    }
    Ok(Table { index_1: data_index.to_vec(), index_2: clock_index.to_vec(), values })
}

/// A table's value at (index_1, index_2) by bilinear interpolation, as timing reads it; a point
/// outside the table's indexes fails.
pub fn interpolate(table: &Table, x: f64, y: f64) -> Result<f64> {
    fn bracket(index: &[f64], v: f64, what: &str) -> Result<(usize, f64)> {
        if index.len() < 2 || index.iter().any(|x| !x.is_finite()) || index.windows(2).any(|w| !(w[0] < w[1])) {
            bail!("the {what} index {index:?} does not hold two or more rising values");
        }
        if !(index[0] <= v && v <= index[index.len() - 1]) {
            bail!("{v:e} lies outside the {what} index {:e} to {:e}", index[0], index[index.len() - 1]);
        }
        let i = index.windows(2).position(|w| v <= w[1]).unwrap_or(index.len() - 2);
        Ok((i, (v - index[i]) / (index[i + 1] - index[i])))
    }
    let (i, u) = bracket(&table.index_1, x, "first")?;
    let (j, w) = bracket(&table.index_2, y, "second")?;
    let at = |a: usize, b: usize| -> Result<f64> {
        table
            .values
            .get(a)
            .and_then(|row| row.get(b))
            .copied()
            .filter(|v| v.is_finite())
            .ok_or_else(|| anyhow!("the table has no finite value at [{a}][{b}]"))
    };
    let low = (1.0 - w) * at(i, j)? + w * at(i, j + 1)?;
    let high = (1.0 - w) * at(i + 1, j)? + w * at(i + 1, j + 1)?;
    Ok((1.0 - u) * low + u * high)
}

/// The kit's table of a latch, with the arc that names it.
fn kit_table(b: &Bench, pin: &str, related: &str, timing_type: TimingType, name: &str) -> Result<Table> {
    b.ctx.kit_tables.table(&b.cell.name, pin, related, timing_type, name)
}

/// The setup tables of both data edges, data rising first, over the kit's indexes.
fn setup_pair(b: &Bench, gate: &str, data: &str, output: &str) -> Result<[Table; 2]> {
    let kit_gate = kit_table(b, output, gate, TimingType::RisingEdge, "cell_rise")?;
    let kit_setup = kit_table(b, data, gate, TimingType::SetupFalling, "rise_constraint")?;
    let constraint = LatchConstraintBench::new(b, kit_gate.index_2[kit_gate.index_2.len() / 2], kit_gate.index_1[0])?;
    let (rise, fall) = rayon::join(
        || constraint.table(LatchArc::ALL[0], &kit_setup.index_1, &kit_setup.index_2),
        || constraint.table(LatchArc::ALL[1], &kit_setup.index_1, &kit_setup.index_2),
    );
    Ok([rise?, fall?])
}

/// The latch's setup tables, from the cache or simulated as `source` says: the sessions the
/// latch's tables run, so that either finds the other's records.
pub fn setup_tables(
    root: &Path,
    ctx: &CornerContext,
    cell: &config::Cell,
    work: &Path,
    progress: &ProgressBar,
    source: &Source,
) -> Result<[Table; 2]> {
    let bench = Bench::new(root, ctx, cell, work, progress, source)?;
    let super::Shape::Latch { gate, data, output } = &bench.shape else {
        bail!("{} is not a latch", cell.name);
    };
    setup_pair(&bench, gate, data, output)
}

/// The setup time of each data edge, rising first, that the setup tables give at a data and a
/// clock slew, from the cached sessions of the latch's tables.
pub fn setup_at(root: &Path, ctx: &CornerContext, cell: &config::Cell, data_slew: f64, clock_slew: f64) -> Result<[f64; 2]> {
    let work = crate::run::run_folder(root, ctx, cell).join("tables");
    let tables = setup_tables(root, ctx, cell, &work, &ProgressBar::hidden(), &Source::Cache)
        .with_context(|| format!("the setup tables of {}, which its metastability bench needs", cell.name))?;
    let mut setups = [0.0; 2];
    for (setup, (table, edge)) in setups.iter_mut().zip(tables.iter().zip(["rising", "falling"])) {
        *setup = interpolate(table, data_slew, clock_slew)
            .with_context(|| format!("the setup table of {} with data {edge}", cell.name))?;
    }
    Ok(setups)
}

/// Sessions of one latch, spawned into the pool first in first out: the constraint tables and
/// pin capacitances, then the rounds of the gate-to-output grid, which this thread drives, and of
/// the data-to-output grid, which a thread of its own drives.
pub(super) fn build(
    b: &Bench,
    pool: &rayon::ThreadPool,
    gate: &str,
    data: &str,
    output: &str,
) -> Result<(Vec<Pin>, Option<Sequential>, f64)> {
    let root = b.root;
    let kit_gate = kit_table(b, output, gate, TimingType::RisingEdge, "cell_rise")?;
    let kit_data = kit_table(b, output, data, TimingType::Combinational, "cell_rise")?;
    let kit_setup = kit_table(b, data, gate, TimingType::SetupFalling, "rise_constraint")?;
    let load = kit_gate.index_2[kit_gate.index_2.len() / 2];
    let cap_slew = kit_gate.index_1[kit_gate.index_1.len() / 2];
    let gate_delay = DelayBench::new(b, "gate_to_q.sp", "gate", kit_gate.index_1[0], "gate-to-q")?;
    let data_delay = DelayBench::new(b, "data_to_q.sp", "data", kit_data.index_1[0], "data-to-q")?;
    let constraint = LatchConstraintBench::new(b, load, kit_gate.index_1[0])?;
    let variables = state_variables(b.cell.kit)?;
    let cap_template = deck::template(root, "capacitance.sp")?;
    let nets = b.nets();
    let held_gate = [(gate, false)];
    let held_data = [(data, false)];
    let cap_pins: [(&str, &[(&str, bool)]); 2] = [(gate, &held_data), (data, &held_gate)];
    let constraint_slots = slots::<Table>(LatchArc::ALL.len());
    let cap_slots = slots::<f64>(cap_pins.len());
    let (gate_grid, data_grid) = pool.in_place_scope_fifo(|scope| {
        for (slot, &arc) in constraint_slots.iter().zip(LatchArc::ALL.iter()) {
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
        // each grid's driver waits for its rounds, so neither may be a thread of the pool
        std::thread::scope(|threads| {
            let data_driver = threads.spawn(|| delay_grid(scope, &data_delay, None, &kit_data));
            let gate_grid = delay_grid(scope, &gate_delay, None, &kit_gate);
            let data_grid = data_driver.join().unwrap_or_else(|_| Err(anyhow!("the data-to-output grid's driver panicked")));
            (gate_grid, data_grid)
        })
    });
    let constraints = taken(constraint_slots)?;
    let caps = taken(cap_slots)?;
    let (gate_grid, data_grid) = (gate_grid?, data_grid?);
    let mut setup = Arc::new(gate, TimingType::SetupFalling, Sense::NonUnate);
    setup.rise_constraint = Some(constraints[0].clone());
    setup.fall_constraint = Some(constraints[1].clone());
    let mut hold = Arc::new(gate, TimingType::HoldFalling, Sense::NonUnate);
    hold.rise_constraint = Some(constraints[2].clone());
    hold.fall_constraint = Some(constraints[3].clone());
    let pins = vec![
        input_pin(data, caps[1], false, vec![setup, hold]),
        input_pin(gate, caps[0], true, Vec::new()),
        Pin {
            name: output.to_string(),
            direction: Direction::Output,
            capacitance: None,
            clock: false,
            function: Some(variables[0].clone()),
            arcs: vec![
                delay_arc(gate, TimingType::RisingEdge, Sense::NonUnate, &gate_grid),
                delay_arc(data, TimingType::Combinational, Sense::PositiveUnate, &data_grid),
            ],
        },
    ];
    let sequential = Sequential::Latch {
        enable: gate.to_string(),
        data_in: data.to_string(),
        clear: None,
        preset: None,
        variables,
    };
    Ok((pins, Some(sequential), gate_grid.worst.0.max(data_grid.worst.0)))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Paths;
    use crate::ngspice;

    /// The arguments of the cell's `latch (...)` group in the kit's shipped Liberty.
    fn kit_latch_group(kit: Kit, process: &str, vdd: f64, cell: &str) -> Vec<String> {
        let path = Paths::of(kit).liberty(process, vdd, 25.0).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        let start = text.find(&format!("cell (\"{cell}\")")).or_else(|| text.find(&format!("cell ({cell})"))).unwrap();
        let group = &text[start..][text[start..].find("latch (").unwrap() + "latch (".len()..];
        group[..group.find(')').unwrap()].split(',').map(|w| w.trim().trim_matches('"').to_string()).collect()
    }

    #[test]
    fn state_variables_are_the_kits_own() {
        assert_eq!(kit_latch_group(Kit::Sky130, "tt", 1.8, "sky130_fd_sc_hd__dlxtp_1"), state_variables(Kit::Sky130).unwrap());
        assert_eq!(kit_latch_group(Kit::IhpSg13g2, "tt", 1.2, "sg13g2_dlhq_1"), state_variables(Kit::IhpSg13g2).unwrap());
        assert!(state_variables(Kit::Asap7).is_err());
    }

    fn table() -> Table {
        Table {
            index_1: vec![1e-11, 5e-10, 1.5e-9],
            index_2: vec![1e-11, 5e-10],
            values: vec![vec![2e-10, 1e-10], vec![3e-10, 1.6e-10], vec![4e-10, 2e-10]],
        }
    }

    #[test]
    fn interpolation_is_bilinear_and_exact_at_the_grid() {
        let t = table();
        for (i, &x) in t.index_1.iter().enumerate() {
            for (j, &y) in t.index_2.iter().enumerate() {
                assert_eq!(interpolate(&t, x, y).unwrap(), t.values[i][j]);
            }
        }
        // the centre of the first cell: the mean of its four corners
        let centre = interpolate(&t, 2.55e-10, 2.55e-10).unwrap();
        assert!((centre - 1.9e-10).abs() < 1e-22, "{centre:e}");
        // a quarter along the first index between its second and third values, on the second
        let quarter = interpolate(&t, 7.5e-10, 5e-10).unwrap();
        assert!((quarter - 1.7e-10).abs() < 1e-22, "{quarter:e}");
    }

    #[test]
    fn interpolation_outside_the_indexes_or_on_a_garbled_table_fails() {
        let t = table();
        for (x, y) in [(0.99e-11, 1e-10), (1.5001e-9, 1e-10), (1e-10, 0.99e-11), (1e-10, 5.001e-10), (f64::NAN, 1e-10)] {
            assert!(interpolate(&t, x, y).is_err(), "({x:e}, {y:e})");
        }
        let mut nan = table();
        nan.values[1][0] = f64::NAN;
        assert!(interpolate(&nan, 2e-10, 2e-11).is_err());
        // a NaN outside the cell read is not read
        nan.values[1][0] = 3e-10;
        nan.values[0][0] = f64::NAN;
        assert!(interpolate(&nan, 1.5e-9, 5e-10).is_ok());
        let mut short = table();
        short.values[2].pop();
        assert!(interpolate(&short, 1.5e-9, 5e-10).is_err());
        let mut falling = table();
        falling.index_2 = vec![5e-10, 1e-11];
        assert!(interpolate(&falling, 1e-10, 1e-10).is_err());
        let one = Table { index_1: vec![1e-11], index_2: vec![1e-11, 5e-10], values: vec![vec![1e-10, 1e-10]] };
        assert!(interpolate(&one, 1e-11, 1e-10).is_err());
    }

    #[test]
    fn each_arc_stores_the_value_its_edges_leave() {
        let ends: Vec<(String, TimingType, bool)> =
            LatchArc::ALL.iter().map(|a| (a.name(), a.timing_type(), a.output_final())).collect();
        assert_eq!(
            ends,
            [
                ("setup-rise".to_string(), TimingType::SetupFalling, true),
                ("setup-fall".to_string(), TimingType::SetupFalling, false),
                ("hold-rise".to_string(), TimingType::HoldFalling, false),
                ("hold-fall".to_string(), TimingType::HoldFalling, true),
            ]
        );
        // setup: the edge under test brings the stored value; hold: it takes it away
        for arc in LatchArc::ALL {
            let (before, moved, last) = arc.levels();
            assert_eq!(last, arc.data_rising);
            assert_eq!(before == moved, arc.setup, "{arc:?}");
        }
    }

    fn sky130_thresholds() -> Thresholds {
        let path = Paths::of(Kit::Sky130).liberty("tt", 1.8, 25.0).unwrap();
        Thresholds::from_header(&crate::liberty::read::header(&path).unwrap()).unwrap()
    }

    #[test]
    fn the_layout_opens_the_latch_before_the_data_moves_and_closes_it_after() {
        let t = sky130_thresholds();
        let pace = Pace::of(Kit::Sky130).unwrap();
        for arc in LatchArc::ALL {
            for (ds, cs) in [(1e-11, 1.5e-9), (1.5e-9, 1e-11)] {
                let c = latch_timing(&t, &pace, arc, ds, cs, 1e-11, 9e-15);
                // the preamble ends with the gate open, before the data's first move
                assert!(c.ta + c.rg < c.preamble_end && c.preamble_end < c.te, "{c:?}");
                // at the longest separation the edge under test starts a gap after the first move
                let long = c.quanta as f64 * QUANTUM;
                let tt = if arc.setup { c.tbm - long } else { c.tbm + long };
                let earliest = if arc.setup { tt } else { c.tbm - long };
                assert!((earliest - c.at * c.dt - (c.te + c.de + GAP)).abs() < 1e-18, "{arc:?} {c:?}");
                // the bracket's long end exceeds both ramps and the margin, one quantum less does not
                assert!(long >= c.fg + c.dt + LONG_MARGIN && long - QUANTUM < c.fg + c.dt + LONG_MARGIN);
                // the closing edge crosses the input threshold at tbm
                assert!((c.tb + t.to_input_threshold(c.fg, false) - c.tbm).abs() < 1e-18);
                assert!(c.stop > c.tb + c.fg);
                // a point starts from the recorded state: the layout moves, its spacing does not
                let s = c.from_state();
                assert_eq!(s.preamble_end, START);
                for (a, b) in [(c.ta, s.ta), (c.tb, s.tb), (c.tbm, s.tbm), (c.te, s.te), (c.moved_mid, s.moved_mid), (c.stop, s.stop)] {
                    assert!((a - b - (c.preamble_end - START)).abs() < 1e-18);
                }
            }
        }
    }

    fn step(point: usize, k: i64, qend: f64, pass: bool, delay: f64) -> String {
        format!("step point={point} k={k} qend={qend} pass={} delay = {delay:.15e}\n", pass as i64)
    }

    /// A faithful session of one point: output right from k = 3000 quanta on, delay 3e-10 s at the
    /// longest separation and growing below 3500.
    fn session(quanta: i64) -> String {
        let mut lines = String::new();
        let delay_at = |k: i64| if k >= 3500 { 3e-10 } else { 3e-10 + 1e-13 * (3500 - k) as f64 };
        let (low, high) = super::super::constraint::bisect(-quanta, quanta, QUANTUM, MAX_RUNS, &mut |k| {
            let right = k >= 3000;
            let delay = if right { delay_at(k) } else { -1.0 };
            let pass = right && delay <= 1.1 * 3e-10;
            lines.push_str(&step(0, k, if right { 1.8 } else { 0.0 }, pass, delay));
            Ok(pass)
        })
        .unwrap();
        lines.push_str(&format!("found point=0 low={low} high={high} ref = {:.15e}\nend\n", 3e-10));
        lines
    }

    fn one_point(quanta: i64) -> LatchTiming {
        let t = sky130_thresholds();
        let c = latch_timing(&t, &Pace::of(Kit::Sky130).unwrap(), LatchArc::ALL[0], 1e-11, 1e-11, 1e-11, 9e-15);
        LatchTiming { quanta, ..c }
    }

    #[test]
    fn a_faithful_session_makes_the_table() {
        let records = ngspice::parse_records(&session(25_000), CONSTRAINT_KNOWN).unwrap();
        let table = constraint_table(&records, &[one_point(25_000)], &[1e-11], &[1e-11], 1.8, 1.8, 1.1).unwrap();
        // delay 3e-10 + 1e-13 (3500 - k) reaches 1.1 times 3e-10 at k = 3200, and the bracket
        // closes within 1 percent of it
        let setup = table.values[0][0];
        assert!((3200.0 * QUANTUM..=3232.0 * QUANTUM).contains(&setup), "{setup:e}");
    }

    #[test]
    fn a_garbled_or_short_session_fails() {
        let text = session(25_000);
        let table = |text: &str| -> Result<Table> {
            let records = ngspice::parse_records(text, CONSTRAINT_KNOWN)?;
            constraint_table(&records, &[one_point(25_000)], &[1e-11], &[1e-11], 1.8, 1.8, 1.1)
        };
        assert!(table(&text).is_ok());
        // a record of a point the table does not have
        assert!(table(&text.replacen("step point=0", "step point=1", 1)).is_err());
        // the found line missing, so the bisection's end is not recorded
        let cut: String = text.lines().filter(|l| !l.starts_with("found")).map(|l| format!("{l}\n")).collect();
        assert!(table(&cut).is_err());
        // no end line
        assert!(table(text.trim_end_matches("end\n")).is_err());
        // a garbled step
        assert!(table(&text.replacen("qend=", "qend ", 1)).is_err());
        // a bracket the table cannot hold
        assert!(constraint_table(&[], &[one_point(25_000)], &[1e-11, 5e-10], &[1e-11], 1.8, 1.8, 1.1).is_err());
    }
}
