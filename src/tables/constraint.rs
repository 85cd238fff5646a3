use super::{number, word, Bench, Pace, GAP, START};
use crate::corner::Thresholds;
use crate::deck::{self, Values};
use crate::kit::Kit;
use crate::liberty::model::{Table, TimingType};
use crate::ngspice::Record;
use anyhow::{anyhow, bail, Context, Result};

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
/// The constraint bracket's separation exceeds the two ramps by this much on sky130 and
/// ihp-sg13g2, and on every latch.
pub(super) const LONG_MARGIN: f64 = 1e-9;

pub const CONSTRAINT_KNOWN: &[&str] = &["step", "found", "state"];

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

/// The removal criterion: the cleared output ends low and never came within `STORED_BAND` of
/// the supply's share above it, so the clock edge before the release stored nothing.
pub fn quiet_passes(stored: bool, peak: f64, vdd: f64) -> bool {
    stored && peak < STORED_BAND * vdd
}

/// What a constraint run is judged by.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Criterion {
    /// Clock-to-output within `growth` of its value at the longest separation.
    Delay,
    /// The output stays at its cleared level.
    Quiet,
}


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

    /// Recovery and removal of an active-low clear: the clear's release against the clock.
    pub const RESET: [ConstraintArc; 2] = [
        ConstraintArc {
            timing_type: TimingType::RecoveryRising,
            data_rising: true,
        },
        ConstraintArc {
            timing_type: TimingType::RemovalRising,
            data_rising: true,
        },
    ];

    /// Setup and recovery: the edge under test comes before the clock edge.
    fn setup(self) -> bool {
        matches!(self.timing_type, TimingType::SetupRising | TimingType::RecoveryRising)
    }

    /// Recovery and removal drive the clear where the others drive the data, which is then
    /// held high.
    pub fn on_reset(self) -> bool {
        matches!(self.timing_type, TimingType::RecoveryRising | TimingType::RemovalRising)
    }

    pub fn criterion(self) -> Criterion {
        if self.timing_type == TimingType::RemovalRising {
            Criterion::Quiet
        } else {
            Criterion::Delay
        }
    }

    /// The output's level in the recorded state: what edge A stored, or the cleared 0 when the
    /// clear is the pin under test (asserted at edge A for recovery, before the state for
    /// removal).
    fn state_output(self) -> bool {
        !self.on_reset() && self.levels().0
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
        let kind = match self.timing_type {
            TimingType::SetupRising => "setup",
            TimingType::RecoveryRising => "recovery",
            TimingType::RemovalRising => "removal",
            _ => "hold",
        };
        format!("{}-{}", kind, word(self.data_rising))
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
    /// Rest after the data's first move, before the state is recorded.
    pub quiet: f64,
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
    // a clear's assertion moves the output, which must rest before the state is recorded
    let quiet = if arc.on_reset() { GAP.max(timing.settle) } else { GAP };
    let quanta = ((rc + dt + pace.long_margin) / QUANTUM).ceil() as i64;
    let long = quanta as f64 * QUANTUM;
    let tbm = te + de + quiet + at * dt + long;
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
        quiet,
        dt,
        at,
        quanta,
        stop: tb + rc + timing.settle,
        step: timing.step,
    }
}

impl ConstraintTiming {
    /// End of the preamble: edge A has stored, the data has moved to the level edge B captures,
    /// and the clock idles, before the data edge under test at its longest separation.
    pub fn preamble_end(&self) -> f64 {
        self.te + self.de + self.quiet
    }

    /// The layout moved earlier so that the preamble's end falls at `START`: a point starts
    /// there from the recorded state.
    pub fn from_state(&self) -> ConstraintTiming {
        let shift = self.preamble_end() - START;
        ConstraintTiming { ta: self.ta - shift, tb: self.tb - shift, tbm: self.tbm - shift, te: self.te - shift, stop: self.stop - shift, ..*self }
    }

    fn params(&self) -> [(&'static str, f64); 11] {
        [
            ("rc", self.rc),
            ("ra", self.ra),
            ("ff", self.ff),
            ("high", self.high),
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
    replay_by(records, quanta, final_level, vdd, growth, Criterion::Delay)
}

/// `replay` under either criterion; a quiet run records the output's peak where a delay run
/// records its delay.
pub fn replay_by(records: &[&Record], quanta: i64, final_level: f64, vdd: f64, growth: f64, criterion: Criterion) -> Result<ConstraintPoint> {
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
        let passed = match criterion {
            Criterion::Delay => {
                let delay = r.value("delay")?;
                let reference = *reference.get_or_insert(delay);
                constraint_passes(stored, delay, reference, growth)
            }
            Criterion::Quiet => {
                let peak = r.value("peak")?;
                reference.get_or_insert(peak);
                quiet_passes(stored, peak, vdd)
            }
        };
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
    let recorded = match criterion {
        Criterion::Delay => found.value("ref")?,
        Criterion::Quiet => found.value("ref_peak")?,
    };
    if recorded != reference {
        bail!("line {}: the deck's reference differs from its first run", found.line);
    }
    Ok(ConstraintPoint {
        reference,
        low,
        high,
        runs: steps.len(),
    })
}

pub(super) struct ConstraintBench<'a> {
    pub(super) bench: &'a Bench<'a>,
    pub(super) template: String,
    pub(super) point_template: String,
    pub(super) load: f64,
    pub(super) fast_slew: f64,
}

impl ConstraintBench<'_> {
    /// One session a constraint table: every (data slew, clock slew) point bisected in turn.
    pub(super) fn table(&self, arc: ConstraintArc, data_index: &[f64], clock_index: &[f64]) -> Result<Table> {
        let b = self.bench;
        let vdd = b.vdd();
        let t = &b.ctx.thresholds;
        let level = |high: bool| if high { "{vdd}" } else { "0" };
        let (stored, captured, last) = arc.levels();
        let output_high = b.output_level(arc.output_final());
        let final_output = if output_high { vdd } else { 0.0 };
        let out_mid = if output_high { t.output_rise } else { t.output_fall } * vdd;
        let criterion = arc.criterion();
        let nets = b.state_nets()?;
        let mut points = Vec::new();
        let mut blocks = Vec::new();
        let mut preamble = None;
        for &ds in data_index {
            for &cs in clock_index {
                let searched = constraint_timing(t, &b.pace, arc, ds, cs, self.fast_slew, self.load);
                if preamble.is_none() {
                    preamble = Some(super::preamble(&nets, &searched.params(), searched.step, searched.preamble_end()));
                }
                let c = searched.from_state();
                let mut alter = vec![super::from_state(&nets)];
                alter.extend(c.params().iter().map(|(n, x)| format!("alterparam {} = {}", n, number(*x))));
                let alter = alter.join("\n");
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
                    .set("judge", match criterion {
                        Criterion::Delay => format!(
                            "meas tran crossing when v(out)={} cross=LAST td={}\n    let delay = crossing - {}",
                            number(out_mid),
                            number(c.tb),
                            number(c.tbm)
                        ),
                        Criterion::Quiet => "let peak = vecmax(v(out))".to_string(),
                    })
                    .set("passes", match criterion {
                        Criterion::Delay => format!("delay <= {} * ref", number(growth(b.cell.kit))),
                        Criterion::Quiet => format!("peak < {}", number(STORED_BAND * vdd)),
                    })
                    .set("measured", match criterion {
                        Criterion::Delay => "delay",
                        Criterion::Quiet => "peak",
                    })
                    .set("reference", match criterion {
                        Criterion::Delay => "ref",
                        Criterion::Quiet => "ref_peak",
                    });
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
        .set("criterion", match criterion {
            Criterion::Delay => format!(
                "the output ends at the value B must store and its\n* clock-to-output delay is at most {} times that at the longest separation",
                number(growth(b.cell.kit))
            ),
            Criterion::Quiet => format!(
                "the cleared output ends low and its peak stays below {:.3} V,\n* so that edge B stored nothing",
                STORED_BAND * vdd
            ),
        })
        .set("instance", b.loaded_instance(&if arc.on_reset() { b.reset_constraint_nets() } else { b.nets() })?)
        .set("state", crate::search::state_lines(&nets))
        .set("preamble", preamble.unwrap_or_default())
        .set("points", blocks.join("\n"));
        let deck = deck::render(&self.template, &v)?;
        // a typical bisection: two bracket runs and about 14 steps
        let planned = points.len() * 16;
        let records = b.run(&arc.name(), &deck, CONSTRAINT_KNOWN, planned, &|lines| lines)?;
        let records = b.without_state(records, &nets, b.output_level(arc.state_output()), &arc.name())?;
        let mut values = vec![vec![0.0; clock_index.len()]; data_index.len()];
        for (p, c) in points.iter().enumerate() {
            let mine: Vec<&Record> = records
                .iter()
                .filter(|r| r.integer("point").ok() == Some(p as i64))
                .collect();
            let point = replay_by(&mine, c.quanta, final_output, vdd, growth(b.cell.kit), criterion).with_context(|| {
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


#[cfg(test)]
mod tests {
    use super::*;
    use crate::ngspice;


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

    #[test]
    fn quiet_just_past_the_band() {
        // 10 percent of 1.2 V
        assert!(quiet_passes(true, 0.1199, 1.2));
        assert!(!quiet_passes(true, 0.1201, 1.2));
        assert!(!quiet_passes(false, 0.0, 1.2));
    }

    #[test]
    fn recovery_and_removal_drive_the_clear_and_judge_their_own_way() {
        let [recovery, removal] = ConstraintArc::RESET;
        assert!(recovery.on_reset() && removal.on_reset());
        assert!(ConstraintArc::ALL.iter().all(|a| !a.on_reset() && a.criterion() == Criterion::Delay));
        // recovery: released before edge B, which stores the held 1 from the cleared 0
        assert!(recovery.setup() && recovery.criterion() == Criterion::Delay);
        assert_eq!(recovery.levels(), (false, false, true));
        assert!(recovery.output_final() && !recovery.state_output());
        // removal: asserted after edge A stored a 1, released after edge B, which must store nothing
        assert!(!removal.setup() && removal.criterion() == Criterion::Quiet);
        assert_eq!(removal.levels(), (true, false, true));
        assert!(!removal.output_final() && !removal.state_output());
        assert_eq!((recovery.name(), removal.name()), ("recovery-rise".to_string(), "removal-rise".to_string()));
    }

    /// Records of a removal bisection: the output's peak rises once the clear is released
    /// before `boundary` quanta.
    fn removal_records(boundary: i64, quanta: i64) -> String {
        let mut lines = Vec::new();
        let (lo, hi) = bisect(-quanta, quanta, QUANTUM, MAX_RUNS, &mut |k| {
            let peak = if k >= boundary { 0.001 } else { 1.2 };
            let qend = if k >= boundary { 0.0 } else { 1.2 };
            let pass = quiet_passes(qend < 0.12, peak, 1.2);
            let shown = if qend < 0.12 { peak } else { -1.0 };
            lines.push(format!("step point=0 k={k} qend={qend} pass={} peak = {shown:.15e}\n", pass as i64));
            Ok(pass)
        })
        .unwrap();
        let mut text = lines.concat();
        text.push_str(&format!("found point=0 low={lo} high={hi} ref_peak = {:.15e}\nend\n", 0.001));
        text
    }

    #[test]
    fn a_removal_deck_replays_by_its_peak() {
        let text = removal_records(-1500, 60_000);
        let records = ngspice::parse_records(&text, CONSTRAINT_KNOWN).unwrap();
        let mine: Vec<&Record> = records.iter().collect();
        let point = replay_by(&mine, 60_000, 0.0, 1.2, 1.10, Criterion::Quiet).unwrap();
        assert!(point.low < -1500 && point.high >= -1500, "{point:?}");
        // the delay criterion cannot read a peak
        assert!(replay_by(&mine, 60_000, 0.0, 1.2, 1.10, Criterion::Delay).is_err());
        let garbled = ngspice::parse_records(&text.replacen("peak = ", "peak = x", 1), CONSTRAINT_KNOWN);
        assert!(garbled.is_err());
        let missing = ngspice::parse_records(&text.replacen("ref_peak", "ref", 1), CONSTRAINT_KNOWN).unwrap();
        let mine: Vec<&Record> = missing.iter().collect();
        assert!(replay_by(&mine, 60_000, 0.0, 1.2, 1.10, Criterion::Quiet).is_err());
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

}
