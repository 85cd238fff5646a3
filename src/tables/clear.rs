use super::delay::{judge_delay, DelayRaw, GRID_SESSIONS};
use super::refine::{refine, Grid, REFINE_ROUNDS};
use super::{gather, number, split_load, spread, Bench, Timing, GAP, START};
use crate::corner::Thresholds;
use crate::deck::{self, Values};
use crate::liberty::model::Table;
use crate::ngspice::Record;
use anyhow::{anyhow, bail, Context, Result};

pub const CLEAR_KNOWN: &[&str] = &["clear", "state"];
/// States of clock and data the clear is timed in, one event each.
pub const EVENTS: usize = 4;
const NAMES: [&str; 6] = ["rest_fall", "inverted_rest_rise", "cell_fall", "fall_transition", "inverted_cell_rise", "inverted_rise_transition"];
/// Time parameters of the stimulus, which a point's start moves.
const TIMES: [&str; 17] = ["ta", "e1", "u1", "c1", "e2", "u2", "c2", "c3", "d1", "e3", "u3", "d2", "c4", "c5", "c6", "d3", "e4"];

/// A clear point's stimulus: parameter values, the start of each event's clear ramp, the stop.
pub(crate) struct ClearStimulus {
    params: Vec<(&'static str, f64)>,
    events: [f64; EVENTS],
    stop: f64,
}

/// Clock edge A stores the data's 1; the clear falls at the slew under test from a stored 1 in
/// each state of clock and data, and the 1 is stored again between events. Every edge but the
/// clear's fall uses the fast ramp.
pub(crate) fn clear_stimulus(t: &Thresholds, slew: f64, fast_slew: f64, load: f64, timing: Timing) -> ClearStimulus {
    let rs = t.ramp(slew, false);
    let ru = t.ramp(fast_slew, true);
    let ra = t.ramp(fast_slew, true);
    let ff = t.ramp(fast_slew, false);
    let dr = t.ramp(fast_slew, true);
    let df = t.ramp(fast_slew, false);
    let settle = timing.settle;
    let ta = START;
    // clock low, data high
    let e1 = ta + ra + settle + ff + GAP;
    let u1 = e1 + rs + settle;
    let c1 = u1 + ru + GAP;
    // clock high, data high
    let e2 = c1 + ra + settle;
    let u2 = e2 + rs + settle;
    let c2 = u2 + ru + GAP;
    let c3 = c2 + ff + GAP;
    let d1 = c3 + ra + settle;
    // clock high, data low
    let e3 = d1 + df + GAP;
    let u3 = e3 + rs + settle;
    let d2 = u3 + ru + GAP;
    let c4 = d2 + dr + GAP;
    let c5 = c4 + ff + GAP;
    let c6 = c5 + ra + settle;
    let d3 = c6 + ff + GAP;
    // clock low, data low
    let e4 = d3 + df + GAP;
    let stop = e4 + rs + settle;
    let times = [ta, e1, u1, c1, e2, u2, c2, c3, d1, e3, u3, d2, c4, c5, c6, d3, e4];
    let mut params = vec![("load", load), ("rs", rs), ("ru", ru), ("ra", ra), ("ff", ff), ("dr", dr), ("df", df), ("high", settle)];
    params.extend(TIMES.iter().copied().zip(times));
    ClearStimulus { params, events: [e1, e2, e3, e4], stop }
}

impl ClearStimulus {
    /// The stimulus moved earlier so that event 1 starts at `START`, where a point starts from
    /// the state the preamble recorded.
    fn from_state(&self) -> ClearStimulus {
        let shift = self.events[0] - START;
        ClearStimulus {
            params: self.params.iter().map(|&(n, x)| (n, if TIMES.contains(&n) { x - shift } else { x })).collect(),
            events: self.events.map(|e| e - shift),
            stop: self.stop - shift,
        }
    }
}

/// One event of a point as measured, in the delay record's terms: the output falls and the
/// inverted output rises.
fn event_raw(values: &[f64; 6]) -> DelayRaw {
    DelayRaw {
        rest_rise: values[1],
        rest_fall: values[0],
        cell_rise: values[4],
        cell_fall: values[2],
        rise_transition: values[5],
        fall_transition: values[3],
        inverted: None,
    }
}

/// Gather a clear session's records: every event of every point must have each value once.
pub fn clear_records(records: &[Record], points: usize) -> Result<Vec<[DelayRaw; EVENTS]>> {
    let mut table: Vec<[[Option<f64>; 6]; EVENTS]> = vec![[[None; 6]; EVENTS]; points];
    for r in records.iter().filter(|r| r.head == "clear") {
        let point = r.integer("point")?;
        let slot = usize::try_from(point).ok().filter(|p| *p < points).ok_or_else(|| anyhow!("record on line {} names point {} of {}", r.line, point, points))?;
        let event = r.integer("event")?;
        let e = usize::try_from(event).ok().filter(|e| (1..=EVENTS).contains(e)).ok_or_else(|| anyhow!("record on line {} names event {}", r.line, event))?;
        let (name, value) = r.value.clone().ok_or_else(|| anyhow!("record on line {} has no value", r.line))?;
        let q = NAMES.iter().position(|n| *n == name).ok_or_else(|| anyhow!("record on line {} holds an unknown value '{}'", r.line, name))?;
        if table[slot][e - 1][q].replace(value).is_some() {
            bail!("record on line {}: point {} event {} has '{}' twice", r.line, point, event, name);
        }
    }
    table
        .iter()
        .enumerate()
        .map(|(p, events)| {
            let mut out = [event_raw(&[0.0; 6]); EVENTS];
            for (e, values) in events.iter().enumerate() {
                let mut got = [0.0; 6];
                for (q, value) in values.iter().enumerate() {
                    got[q] = value.ok_or_else(|| anyhow!("point {} event {} has no '{}'", p, e + 1, NAMES[q]))?;
                }
                out[e] = event_raw(&got);
            }
            Ok(out)
        })
        .collect()
}

/// Each output's largest delay and largest transition over the events, each taken on its own:
/// the state with the largest delay can change from one grid point to the next where two
/// states' delays nearly tie, and its transition then jumps (the inverted output's rise, 24.8
/// against 35.5 ps at 1 fF on sg13g2_dfrbp_1), which no grid interpolates.
pub fn slowest(events: &[DelayRaw; EVENTS]) -> [f64; 4] {
    let most = |f: fn(&DelayRaw) -> f64| events.iter().map(f).fold(f64::NEG_INFINITY, f64::max);
    [most(|e| e.cell_fall), most(|e| e.fall_transition), most(|e| e.cell_rise), most(|e| e.rise_transition)]
}

pub(super) struct ClearBench<'a> {
    pub(super) bench: &'a Bench<'a>,
    pub(super) template: String,
    pub(super) point_template: String,
    pub(super) event_template: String,
    /// Slew of the edges that are not measured.
    pub(super) fast_slew: f64,
    /// The load is on the inverted output, the output's is zero.
    pub(super) loads_inverted: bool,
}

impl<'a> ClearBench<'a> {
    pub(super) fn new(bench: &'a Bench<'a>, fast_slew: f64, loads_inverted: bool) -> Result<ClearBench<'a>> {
        if bench.inverted().is_none() {
            bail!("{}: the clear bench times an inverted output, and a flop with a clear but none is not built yet", bench.cell.name);
        }
        Ok(ClearBench {
            bench,
            template: deck::template(bench.root, "clear.sp")?,
            point_template: deck::template(bench.root, "clear_point.sp")?,
            event_template: deck::template(bench.root, "clear_event.sp")?,
            fast_slew,
            loads_inverted,
        })
    }

    fn stimulus(&self, slew: f64, load: f64, timing: Timing) -> ClearStimulus {
        let mut stimulus = clear_stimulus(&self.bench.ctx.thresholds, slew, self.fast_slew, load, timing);
        split_load(&mut stimulus.params, load, self.loads_inverted);
        stimulus
    }

    fn name(&self) -> &'static str {
        if self.loads_inverted {
            "clear-inverted"
        } else {
            "clear"
        }
    }

    fn point_text(&self, index: usize, slew: f64, load: f64, timing: Timing, nets: &[String]) -> Result<String> {
        let t = &self.bench.ctx.thresholds;
        let vdd = self.bench.vdd();
        let stimulus = self.stimulus(slew, load, timing).from_state();
        let mut alter = vec![super::from_state(nets)];
        alter.extend(stimulus.params.iter().map(|(n, x)| format!("alterparam {} = {}", n, number(*x))));
        let mut events = Vec::new();
        for (e, start) in stimulus.events.iter().enumerate() {
            let mut v = Values::new();
            v.set("point", index)
                .set("event", e + 1)
                .set("start", number(*start))
                .set("in_mid", number(t.input_fall * vdd))
                .set("out_fall_mid", number(t.output_fall * vdd))
                .set("out_rise_mid", number(t.output_rise * vdd))
                .set("upper_fall", number(t.upper_fall * vdd))
                .set("lower_fall", number(t.lower_fall * vdd))
                .set("lower_rise", number(t.lower_rise * vdd))
                .set("upper_rise", number(t.upper_rise * vdd));
            events.push(deck::render(&self.event_template, &v)?);
        }
        let mut v = Values::new();
        v.set("point", index)
            .set("slew", number(slew))
            .set("load", number(load))
            .set("alter", alter.join("\n"))
            .set("tstep", number(timing.step))
            .set("tstop", number(stimulus.stop))
            .set("tmax", number(timing.step))
            .set("events", events.join(""));
        deck::render(&self.point_template, &v)
    }

    fn session(&self, name: &str, points: &[(f64, f64, Timing)]) -> Result<Vec<[DelayRaw; EVENTS]>> {
        let b = self.bench;
        let nets = b.state_nets()?;
        let blocks: Vec<String> = points.iter().enumerate().map(|(i, p)| self.point_text(i, p.0, p.1, p.2, &nets)).collect::<Result<_>>()?;
        let first = points.first().ok_or_else(|| anyhow!("a clear session without points"))?;
        let stimulus = self.stimulus(first.0, first.1, first.2);
        let mut v = b.values();
        v.set("reset", "the clear")
            .set("instance", b.loaded_instance(&b.nets_with_reset("reset_b"))?)
            .set("state", crate::search::state_lines(&nets))
            .set("preamble", super::preamble(&nets, &stimulus.params, first.2.step, stimulus.events[0]))
            .set("points", blocks.join("\n"));
        let deck = deck::render(&self.template, &v)?;
        let per_point = 6 * EVENTS;
        let records = b.run(name, &deck, CLEAR_KNOWN, points.len(), &|lines| lines / per_point)?;
        // edge A stores the data's 1 before the state is recorded
        let records = b.without_state(records, &nets, true, name)?;
        clear_records(&records, points.len()).with_context(|| format!("clear session {name}"))
    }

    fn run<'s>(&'s self, scope: &rayon::ScopeFifo<'s>, name: &str, points: &[(f64, f64, Timing)]) -> Result<Vec<[DelayRaw; EVENTS]>> {
        let groups = spread(points.len(), GRID_SESSIONS).into_iter().enumerate().map(|(g, m)| (format!("{}-{name}-{g}", self.name()), m)).collect();
        gather(scope, points, groups, move |folder: &str, mine: &[(f64, f64, Timing)]| self.session(folder, mine))
    }

    /// Every event of a point must pass the delay bench's checks; a point that fails runs once
    /// more with the timing its worst event asks for.
    fn judge(&self, events: &[DelayRaw; EVENTS], timing: Timing, vdd: f64) -> std::result::Result<(), (Timing, String)> {
        let mut next = timing;
        let mut why = Vec::new();
        for (e, raw) in events.iter().enumerate() {
            // the unloaded output moves far faster than the step its load's pace gives, and its
            // values are not used
            let mut loaded = *raw;
            if self.loads_inverted {
                loaded.fall_transition = f64::INFINITY;
            } else {
                loaded.rise_transition = f64::INFINITY;
            }
            if let Err((wanted, reason)) = judge_delay(&loaded, timing, vdd) {
                next.settle = next.settle.max(wanted.settle);
                next.step = next.step.min(wanted.step);
                why.push(format!("event {}: {reason}", e + 1));
            }
        }
        if why.is_empty() {
            Ok(())
        } else {
            Err((next, why.join("; ")))
        }
    }

    pub(super) fn simulate<'s>(&'s self, scope: &rayon::ScopeFifo<'s>, name: &str, points: &[(f64, f64)]) -> Result<Vec<Vec<f64>>> {
        let pace = self.bench.pace;
        let vdd = self.bench.vdd();
        let first: Vec<(f64, f64, Timing)> = points.iter().map(|&(s, c)| (s, c, pace.timing(c))).collect();
        let mut raw = self.run(scope, name, &first)?;
        let mut again: Vec<(usize, (f64, f64, Timing), String)> = Vec::new();
        for (p, r) in raw.iter().enumerate() {
            if let Err((timing, why)) = self.judge(r, first[p].2, vdd) {
                again.push((p, (first[p].0, first[p].1, timing), why));
            }
        }
        if !again.is_empty() {
            let retry: Vec<(f64, f64, Timing)> = again.iter().map(|a| a.1).collect();
            let second = self.run(scope, &format!("{name}-again"), &retry)?;
            for ((p, point, first_why), r) in again.iter().zip(second) {
                if let Err((_, why)) = self.judge(&r, point.2, vdd) {
                    bail!("clear point (slew {:e} s, load {:e} F) fails its bench checks twice: {} (first: {})", point.0, point.1, why, first_why);
                }
                raw[*p] = r;
            }
        }
        let t = &self.bench.ctx.thresholds;
        Ok(raw
            .iter()
            .map(|events| {
                let [fall, fall_transition, rise, rise_transition] = slowest(events);
                vec![fall, t.transition(fall_transition), rise, t.transition(rise_transition)]
            })
            .collect())
    }
}

/// The clear arc's grid from the kit's indexes, refined where interpolation misses a midpoint:
/// the output's fall and transition with the output loaded, the inverted output's rise and
/// transition with it loaded.
pub(super) fn clear_grid<'s>(scope: &rayon::ScopeFifo<'s>, clear: &'s ClearBench, inverted: &'s ClearBench, kit: &Table) -> Result<Grid> {
    let mut round = 0;
    refine(&kit.index_1, &kit.index_2, 4, REFINE_ROUNDS, &mut |points| {
        let name = format!("r{round}");
        round += 1;
        let direct = clear.simulate(scope, &name, points)?;
        let other = inverted.simulate(scope, &name, points)?;
        Ok(direct.into_iter().zip(other).map(|(d, o)| vec![d[0], d[1], o[2], o[3]]).collect())
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ngspice;

    fn event_lines(point: usize, event: usize, fall: f64) -> String {
        let values = [1.2, 0.0, fall, 3e-11, 2e-10, 4e-11];
        NAMES.iter().zip(values).map(|(n, v)| format!("clear point={point} event={event} {n} = {v:e}\n")).collect()
    }

    fn session(falls: [f64; EVENTS]) -> String {
        let mut text: String = falls.iter().enumerate().map(|(e, f)| event_lines(0, e + 1, *f)).collect();
        text.push_str("end\n");
        text
    }

    #[test]
    fn the_slowest_event_sets_each_output_in_either_order() {
        for falls in [[1e-10, 3e-10, 2e-10, 1.5e-10], [3e-10, 1e-10, 1.5e-10, 2e-10]] {
            let records = ngspice::parse_records(&session(falls), CLEAR_KNOWN).unwrap();
            let events = clear_records(&records, 1).unwrap().remove(0);
            assert_eq!(slowest(&events)[0], 3e-10);
        }
        let mut events = clear_records(&ngspice::parse_records(&session([1e-10; 4]), CLEAR_KNOWN).unwrap(), 1).unwrap().remove(0);
        events[2].cell_rise = 5e-10;
        events[2].rise_transition = 7e-11;
        events[1].cell_rise = 4e-10;
        events[1].rise_transition = 9e-11;
        assert_eq!(&slowest(&events)[2..], &[5e-10, 9e-11]);
        events.swap(1, 2);
        assert_eq!(&slowest(&events)[2..], &[5e-10, 9e-11]);
    }

    #[test]
    fn garbled_clear_records_fail() {
        let good = session([1e-10, 2e-10, 3e-10, 4e-10]);
        assert!(clear_records(&ngspice::parse_records(&good, CLEAR_KNOWN).unwrap(), 1).is_ok());
        assert!(clear_records(&ngspice::parse_records(&good, CLEAR_KNOWN).unwrap(), 2).is_err());
        let missing = good.replacen("clear point=0 event=3 cell_fall", "clear point=0 event=3 other", 1);
        assert!(clear_records(&ngspice::parse_records(&missing, CLEAR_KNOWN).unwrap(), 1).is_err());
        let twice = good.replacen("event=4", "event=3", 1);
        assert!(clear_records(&ngspice::parse_records(&twice, CLEAR_KNOWN).unwrap(), 1).is_err());
        let stray = good.replacen("event=4", "event=5", 1);
        assert!(clear_records(&ngspice::parse_records(&stray, CLEAR_KNOWN).unwrap(), 1).is_err());
        assert!(ngspice::parse_records(&good.replacen("= 1e-10", "= nan", 1), CLEAR_KNOWN).is_err());
    }

    #[test]
    fn each_event_starts_from_a_stored_one_in_its_own_state() {
        let t = Thresholds {
            input_rise: 0.5,
            input_fall: 0.5,
            output_rise: 0.5,
            output_fall: 0.5,
            lower_rise: 0.2,
            upper_rise: 0.8,
            lower_fall: 0.2,
            upper_fall: 0.8,
            derate: 1.0,
        };
        let timing = Timing { step: 1e-12, settle: 1e-9 };
        let s = clear_stimulus(&t, 1e-10, 2e-11, 1e-15, timing);
        let at = |name: &str| s.params.iter().find(|(n, _)| *n == name).unwrap().1;
        // each release and restore ends before the next event
        let order = ["ta", "e1", "u1", "c1", "e2", "u2", "c2", "c3", "d1", "e3", "u3", "d2", "c4", "c5", "c6", "d3", "e4"];
        assert!(order.windows(2).all(|w| at(w[0]) < at(w[1])), "{:?}", s.params);
        // an event's clear ramp and settle end before its release
        for (e, u) in [("e1", "u1"), ("e2", "u2"), ("e3", "u3")] {
            assert!(at(e) + at("rs") + timing.settle <= at(u) + 1e-18);
        }
        assert!(at("e4") + at("rs") + timing.settle <= s.stop + 1e-18);
        let moved = s.from_state();
        assert!((moved.events[0] - START).abs() < 1e-18);
        assert!((moved.stop - s.stop - (START - s.events[0])).abs() < 1e-18);
        assert_eq!(moved.params.iter().find(|(n, _)| *n == "rs").unwrap().1, at("rs"));
    }
}
