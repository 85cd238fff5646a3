use super::refine::{refine, Grid, REFINE_ROUNDS};
use super::{gather, number, split_load, spread, word, Bench, Shape, Timing, GAP, START, STEPS_PER_TRANSITION, STEP_FLOOR};
use crate::corner::Thresholds;
use crate::deck::{self, Values};
use crate::liberty::model::Table;
use crate::ngspice::Record;
use anyhow::{anyhow, bail, Context, Result};

/// Before a measured edge the output must rest within this share of the supply of its rail.
pub const REST_BAND: f64 = 0.002;
/// The delay bench's data settles this long before a rising clock edge.
const FAR: f64 = 1e-9;
/// Fewest points a delay session takes, where there are enough: each session loads the models.
const SESSION_POINTS: usize = 6;
/// Sessions a round of the delay grid is split into, whatever the number of cores, so that the
/// cache keys of its sessions are the same on every machine.
pub const GRID_SESSIONS: usize = 4;

pub const DELAY_KNOWN: &[&str] = &["delay"];
/// A flop's delay session also records the state its points start from.
const FLOP_KNOWN: &[&str] = &["delay", "state"];
/// Time parameters of the flop stimulus, which a point's start moves.
const FLOP_TIMES: [&str; 5] = ["ta", "tb", "tc", "tdr", "tdf"];

/// One measured output edge of a delay point: which way the input and output move.
#[derive(Clone, Copy, Debug, PartialEq)]
pub(crate) struct Edge {
    pub(crate) input_rising: bool,
    pub(crate) output_rising: bool,
    /// Start of the input ramp; the output must rest before it.
    pub(crate) start: f64,
}

/// A delay point's stimulus: parameter values, the two measured edges and the stop time.
pub(crate) struct Stimulus {
    pub(crate) params: Vec<(&'static str, f64)>,
    pub(crate) edges: [Edge; 2],
    pub(crate) stop: f64,
}

/// Clock edge A stores 0, B stores 1 (output rises), C stores 0 (output falls). A and the
/// falling edges use the fast ramp; data moves while the clock is low, `FAR` before B and C.
pub(crate) fn flop_stimulus(t: &Thresholds, slew: f64, fast_slew: f64, load: f64, timing: Timing) -> Stimulus {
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

impl Stimulus {
    /// The flop stimulus moved earlier so that clock edge B starts at `START`: edge A and the
    /// data's rise lie before zero, and the point starts from the state recorded at B's start.
    pub(crate) fn from_state(&self) -> Stimulus {
        let tb = self.params.iter().find(|(n, _)| *n == "tb").map_or(0.0, |p| p.1);
        let shift = tb - START;
        Stimulus {
            params: self.params.iter().map(|&(n, x)| (n, if FLOP_TIMES.contains(&n) { x - shift } else { x })).collect(),
            edges: self.edges.map(|e| Edge { start: e.start - shift, ..e }),
            stop: self.stop - shift,
        }
    }

    /// End of a flop preamble: the start of clock edge B.
    pub(crate) fn clock_b(&self) -> f64 {
        self.params.iter().find(|(n, _)| *n == "tb").map_or(0.0, |p| p.1)
    }
}

/// The point block of a delay deck: the stimulus's parameters, its two measured edges and the
/// measurement thresholds, and where `inverted` holds its template, the same edges measured at
/// the inverted output, which moves the other way.
#[allow(clippy::too_many_arguments)]
pub(crate) fn point_block(
    template: &str,
    inverted: Option<&str>,
    t: &Thresholds,
    vdd: f64,
    index: usize,
    slew: f64,
    load: f64,
    timing: Timing,
    stimulus: &Stimulus,
    input: &str,
) -> Result<String> {
    let mut v = Values::new();
    let alter: Vec<String> = stimulus.params.iter().map(|(n, x)| format!("alterparam {} = {}", n, number(*x))).collect();
    v.set("point", index)
        .set("slew", number(slew))
        .set("load", number(load))
        .set("alter", alter.join("\n"))
        .set("tstep", number(timing.step))
        .set("tstop", number(stimulus.stop))
        .set("tmax", number(timing.step))
        .set("input", input);
    edge_values(&mut v, t, vdd, &stimulus.edges, false);
    let block = match inverted {
        Some(template) => {
            let mut w = Values::new();
            w.set("point", index).set("input", input);
            edge_values(&mut w, t, vdd, &stimulus.edges, true);
            deck::render(template, &w)?
        }
        None => String::new(),
    };
    v.set("inverted", block);
    deck::render(template, &v)
}

/// Thresholds and times of the two measured edges; `flip` for an output that moves against
/// the stimulus's.
fn edge_values(v: &mut Values, t: &Thresholds, vdd: f64, edges: &[Edge; 2], flip: bool) {
    for (prefix, e) in ["a", "b"].iter().zip(edges) {
        let output_rising = e.output_rising != flip;
        let in_mid = if e.input_rising { t.input_rise } else { t.input_fall } * vdd;
        let out_mid = if output_rising { t.output_rise } else { t.output_fall } * vdd;
        let (first, second) = if output_rising {
            (t.lower_rise * vdd, t.upper_rise * vdd)
        } else {
            (t.upper_fall * vdd, t.lower_fall * vdd)
        };
        v.set(&format!("{prefix}_out"), word(output_rising))
            .set(&format!("{prefix}_in"), word(e.input_rising))
            .set(&format!("{prefix}_start"), number(e.start))
            .set(&format!("{prefix}_in_mid"), number(in_mid))
            .set(&format!("{prefix}_out_mid"), number(out_mid))
            .set(&format!("{prefix}_out_first"), number(first))
            .set(&format!("{prefix}_out_second"), number(second));
    }
}

/// The input rises, the output settles, the input falls; the output follows the input or its
/// inverse.
fn combinational_stimulus(t: &Thresholds, slew: f64, load: f64, timing: Timing, inverting: bool) -> Stimulus {
    let rr = t.ramp(slew, true);
    let rf = t.ramp(slew, false);
    let tr = START;
    let tf = tr + rr + timing.settle;
    Stimulus {
        params: vec![("load", load), ("rr", rr), ("rf", rf), ("tr", tr), ("tf", tf)],
        edges: [
            Edge {
                input_rising: true,
                output_rising: !inverting,
                start: tr,
            },
            Edge {
                input_rising: false,
                output_rising: inverting,
                start: tf,
            },
        ],
        stop: tf + rf + timing.settle,
    }
}

/// How a delay bench drives its input and which way the output answers.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Layout {
    /// Clock or gate edges A, B and C, the data moving while the clock is low; points start from
    /// the state recorded at B's start.
    Clocked,
    /// One input rising and falling, the output the inverse; points start from the operating point.
    Inverting,
    /// As `Inverting`, the output following the input: a latch's data with its gate held open.
    Following,
}

/// What one delay point measured, in table units (transitions derated).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DelayValues {
    pub cell_rise: f64,
    pub cell_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
    /// The inverted output's, in the same order and its own sense.
    pub inverted: Option<[f64; 4]>,
}

impl DelayValues {
    fn to_vec(self) -> Vec<f64> {
        let mut values = vec![
            self.cell_rise,
            self.cell_fall,
            self.rise_transition,
            self.fall_transition,
        ];
        values.extend(self.inverted.into_iter().flatten());
        values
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
    /// The inverted output's six values, in this order and its own sense, where it is measured.
    pub inverted: Option<[f64; 6]>,
}

impl DelayRaw {
    /// The inverted output's values as a record of their own.
    fn inverted_output(&self) -> Option<DelayRaw> {
        self.inverted.map(|v| DelayRaw {
            rest_rise: v[0],
            rest_fall: v[1],
            cell_rise: v[2],
            cell_fall: v[3],
            rise_transition: v[4],
            fall_transition: v[5],
            inverted: None,
        })
    }
}

const RAW_NAMES: [&str; 6] = ["rest_rise", "rest_fall", "cell_rise", "cell_fall", "rise_transition", "fall_transition"];
const INVERTED_PREFIX: &str = "inverted_";

/// Gather the records of a delay session by point; every point must have each value once, and
/// an inverted output's values all or none.
pub fn delay_records(records: &[Record], points: usize) -> Result<Vec<DelayRaw>> {
    const NAMES: [&str; 12] = [
        "rest_rise",
        "rest_fall",
        "cell_rise",
        "cell_fall",
        "rise_transition",
        "fall_transition",
        "inverted_rest_rise",
        "inverted_rest_fall",
        "inverted_cell_rise",
        "inverted_cell_fall",
        "inverted_rise_transition",
        "inverted_fall_transition",
    ];
    debug_assert!(NAMES[6..].iter().zip(RAW_NAMES).all(|(n, r)| n.strip_prefix(INVERTED_PREFIX) == Some(r)));
    let mut table: Vec<[Option<f64>; 12]> = vec![[None; 12]; points];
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
            let inverted = if v[6..].iter().all(Option::is_none) {
                None
            } else {
                let mut values = [0.0; 6];
                for (q, value) in values.iter_mut().enumerate() {
                    *value = get(6 + q)?;
                }
                Some(values)
            };
            Ok(DelayRaw {
                rest_rise: get(0)?,
                rest_fall: get(1)?,
                cell_rise: get(2)?,
                cell_fall: get(3)?,
                rise_transition: get(4)?,
                fall_transition: get(5)?,
                inverted,
            })
        })
        .collect()
}

/// Accept a point, or give the timing to run it again with: a longer settle when the output
/// had not come to rest before an edge, a finer step when a transition spans too few steps.
pub fn judge_delay(raw: &DelayRaw, timing: Timing, vdd: f64) -> std::result::Result<(), (Timing, String)> {
    let mut next = timing;
    let mut why = Vec::new();
    let outputs: Vec<(&str, DelayRaw)> = std::iter::once(("output", *raw)).chain(raw.inverted_output().map(|r| ("inverted output", r))).collect();
    for (name, r) in &outputs {
        if r.rest_rise.abs() > REST_BAND * vdd || (r.rest_fall - vdd).abs() > REST_BAND * vdd {
            next.settle = 2.0 * timing.settle;
            why.push(format!("{name} not at rest before an edge ({:.4} V, {:.4} V)", r.rest_rise, r.rest_fall));
        }
    }
    let fastest = outputs.iter().map(|(_, r)| r.rise_transition.min(r.fall_transition)).fold(f64::INFINITY, f64::min);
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

pub(super) struct DelayBench<'a> {
    pub(super) bench: &'a Bench<'a>,
    pub(super) template: String,
    pub(super) point_template: String,
    /// Measurements of the inverted output, where the cell has one.
    pub(super) inverted_template: Option<String>,
    /// The bench's load is on the inverted output, the output's is zero.
    pub(super) loads_inverted: bool,
    /// Input pin net in the bench.
    pub(super) input: &'static str,
    /// Slew of the edges that are not measured.
    pub(super) fast_slew: f64,
    pub(super) label: &'static str,
}

impl<'a> DelayBench<'a> {
    /// A delay bench from its session template, driving `input` and timing the output.
    pub(super) fn new(
        bench: &'a Bench<'a>,
        template: &str,
        input: &'static str,
        fast_slew: f64,
        label: &'static str,
    ) -> Result<DelayBench<'a>> {
        Ok(DelayBench {
            bench,
            template: deck::template(bench.root, template)?,
            point_template: deck::template(bench.root, "delay_point.sp")?,
            inverted_template: match bench.inverted() {
                Some(_) => Some(deck::template(bench.root, "delay_inverted.sp")?),
                None => None,
            },
            loads_inverted: false,
            input,
            fast_slew,
            label,
        })
    }
}

impl DelayBench<'_> {
    fn layout(&self) -> Layout {
        match self.bench.shape {
            Shape::Flop { .. } => Layout::Clocked,
            Shape::Inverter { .. } => Layout::Inverting,
            Shape::Latch { .. } if self.input == "gate" => Layout::Clocked,
            Shape::Latch { .. } => Layout::Following,
        }
    }

    fn stimulus(&self, slew: f64, load: f64, timing: Timing) -> Stimulus {
        let t = &self.bench.ctx.thresholds;
        let mut stimulus = match self.layout() {
            Layout::Clocked => {
                let mut stimulus = flop_stimulus(t, slew, self.fast_slew, load, timing);
                for edge in &mut stimulus.edges {
                    edge.output_rising = self.bench.output_level(edge.output_rising);
                }
                stimulus
            }
            Layout::Inverting => combinational_stimulus(t, slew, load, timing, true),
            Layout::Following => combinational_stimulus(t, slew, load, timing, false),
        };
        if self.inverted_template.is_some() {
            split_load(&mut stimulus.params, load, self.loads_inverted);
        }
        stimulus
    }

    fn point_text(&self, index: usize, slew: f64, load: f64, timing: Timing, state: Option<&[String]>) -> Result<String> {
        let stimulus = self.stimulus(slew, load, timing);
        let inverted = self.inverted_template.as_deref();
        let (t, vdd) = (&self.bench.ctx.thresholds, self.bench.vdd());
        let Some(nets) = state else {
            return point_block(&self.point_template, inverted, t, vdd, index, slew, load, timing, &stimulus, self.input);
        };
        let block = point_block(&self.point_template, inverted, t, vdd, index, slew, load, timing, &stimulus.from_state(), self.input)?;
        // the state before the point's own settings, so that reset takes both
        Ok(block.replacen("\n", &format!("\n{}\n", super::from_state(nets)), 1))
    }

    /// One session of delay points.
    fn session(&self, name: &str, points: &[(f64, f64, Timing)]) -> Result<Vec<DelayRaw>> {
        let nets = match self.layout() {
            Layout::Clocked => Some(self.bench.state_nets()?),
            Layout::Inverting | Layout::Following => None,
        };
        let blocks: Vec<String> = points
            .iter()
            .enumerate()
            .map(|(i, p)| self.point_text(i, p.0, p.1, p.2, nets.as_deref()))
            .collect::<Result<_>>()?;
        let mut v = self.bench.values();
        v.set("instance", self.bench.loaded_instance(&self.bench.nets())?)
            .set("points", blocks.join("\n"));
        if let (Some(nets), Some(first)) = (&nets, points.first()) {
            let stimulus = self.stimulus(first.0, first.1, first.2);
            v.set("state", crate::search::state_lines(nets))
                .set("preamble", super::preamble(nets, &stimulus.params, first.2.step, stimulus.clock_b()));
        }
        let deck = deck::render(&self.template, &v)?;
        let known = if nets.is_some() { FLOP_KNOWN } else { DELAY_KNOWN };
        let per_point = if self.inverted_template.is_some() { 12 } else { 6 };
        let records = self.bench.run(name, &deck, known, points.len(), &|lines| lines / per_point)?;
        // edge A stores 0 before the state is recorded
        let records = match &nets {
            Some(nets) => self.bench.without_state(records, nets, self.bench.output_level(false), name)?,
            None => records,
        };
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
        let groups = spread(points.len(), sessions.min(points.len().div_ceil(SESSION_POINTS)))
            .into_iter()
            .enumerate()
            .map(|(g, m)| (format!("{}-{}-{}", self.label, name, g), m))
            .collect();
        gather(scope, points, groups, move |folder: &str, mine: &[(f64, f64, Timing)]| self.session(folder, mine))
    }

    /// The loaded output's record, which the bench checks judge: the unloaded one moves far
    /// faster than the step its load's pace gives, and its values are not used.
    fn loaded(&self, raw: &DelayRaw) -> DelayRaw {
        match (self.loads_inverted, raw.inverted_output()) {
            (true, Some(inverted)) => inverted,
            _ => DelayRaw { inverted: None, ..*raw },
        }
    }

    /// Simulate points; those whose guessed timing proves wrong run once more with timing from
    /// their own measurement.
    pub(super) fn simulate<'s>(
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
            if let Err((timing, why)) = judge_delay(&self.loaded(r), first[p].2, vdd) {
                again.push((p, (first[p].0, first[p].1, timing), why));
            }
        }
        if !again.is_empty() {
            let retry: Vec<(f64, f64, Timing)> = again.iter().map(|a| a.1).collect();
            let second = self.run(scope, &format!("{name}-again"), &retry, sessions)?;
            for ((p, point, first_why), r) in again.iter().zip(second) {
                if let Err((_, why)) = judge_delay(&self.loaded(&r), point.2, vdd) {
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
        let t = &self.bench.ctx.thresholds;
        Ok(raw
            .iter()
            .map(|r| DelayValues {
                cell_rise: r.cell_rise,
                cell_fall: r.cell_fall,
                rise_transition: t.transition(r.rise_transition),
                fall_transition: t.transition(r.fall_transition),
                inverted: r.inverted.map(|v| [v[2], v[3], t.transition(v[4]), t.transition(v[5])]),
            })
            .collect())
    }
}

/// The delay grid from the kit's indexes, refined where interpolation misses a midpoint; with
/// `inverted`, the bench that loads the inverted output gives its four tables after the output's.
pub(super) fn delay_grid<'s>(scope: &rayon::ScopeFifo<'s>, delay: &'s DelayBench, inverted: Option<&'s DelayBench>, kit: &Table) -> Result<Grid> {
    let mut round = 0;
    let quantities = if inverted.is_some() { 8 } else { 4 };
    refine(&kit.index_1, &kit.index_2, quantities, REFINE_ROUNDS, &mut |points| {
        let name = format!("r{round}");
        round += 1;
        let values = delay.simulate(scope, &name, points, GRID_SESSIONS)?;
        let Some(inverted) = inverted else {
            return Ok(values.into_iter().map(|v| v.to_vec()[..4].to_vec()).collect());
        };
        let other = inverted.simulate(scope, &name, points, GRID_SESSIONS)?;
        values
            .into_iter()
            .zip(other)
            .map(|(v, w)| {
                let own = w.inverted.ok_or_else(|| anyhow!("the inverted output's point measured no inverted output"))?;
                let mut row = v.to_vec()[..4].to_vec();
                row.extend(own);
                Ok(row)
            })
            .collect()
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ngspice;

    fn raw(rest_rise: f64, rest_fall: f64, transition: f64) -> DelayRaw {
        DelayRaw {
            rest_rise,
            rest_fall,
            cell_rise: 3e-10,
            cell_fall: 3e-10,
            rise_transition: transition,
            fall_transition: 2.0 * transition,
            inverted: None,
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

}
