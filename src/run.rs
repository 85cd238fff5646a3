use crate::config::{select, Cell, CellKind, Config, Corner, Selection};
use crate::corner::CornerContext;
use crate::deck::{self, Values};
use crate::fit::{self, Fit, Range, Side};
use crate::kit::Paths;
use crate::liberty::{model, write};
use crate::ngspice::{self, Record};
use crate::points::{Edge, Final, Kind, Point, Session};
use crate::prove::PENDING;
use crate::search::{self, Bench};
use crate::tables::{self, Source};
use anyhow::{anyhow, bail, Context, Result};
use indicatif::{MultiProgress, ProgressBar, ProgressStyle};
use rayon::prelude::*;
use std::collections::{BTreeMap, HashMap};
use std::fs;
use std::path::{Path, PathBuf};

/// Seed of method two's sampling.
pub const HISTOGRAM_SEED: u64 = 20_261_220;
/// Unseen offsets simulated on each data edge.
pub const UNSEEN_PER_EDGE: usize = 8;
/// Tolerance check: tau may move less than this share at one accuracy level tighter.
pub const TOLERANCE_SHARE: f64 = 0.02;
/// Unseen offsets: simulated r within this share of the prediction, or `UNSEEN_SECONDS`.
pub const UNSEEN_SHARE: f64 = 0.05;
pub const UNSEEN_SECONDS: f64 = 2e-12;

/// One attempt of the tolerance check on one data edge.
#[derive(Clone, Debug, PartialEq)]
pub struct Tolerance {
    pub edge: Edge,
    /// The two passes searched again, shallower first.
    pub passes: (usize, usize),
    /// Tau from the two passes as searched, and one level tighter, seconds.
    pub searched: f64,
    pub tighter: f64,
    /// Why the passes could not be simulated one level tighter; the check then fails.
    pub failure: Option<String>,
    /// Why the first pass, one level tighter, held no change of final value: every point fell
    /// on one side of that level's balance point. The attempt refits nothing.
    pub lost: Option<String>,
    /// Attempt of the check, from 1, and why it took this pair.
    pub attempt: usize,
    pub cause: Cause,
}

/// Why an attempt of the tolerance check took its pair of passes on an edge.
#[derive(Clone, Debug, PartialEq)]
pub enum Cause {
    /// The first attempt: the edge's two deepest fitted passes.
    Deepest,
    /// The attempt before put `marked` of this edge below the numerical floor: it moved tau by
    /// `tau_moved` (a share, TOLERANCE_SHARE or more), or the bracket of a pass by a share of its
    /// window above fit::BRACKET_SHIFT with its points off the searched curve, or both.
    Floor { marked: Vec<usize>, tau_moved: Option<f64>, bracket: Option<fit::Rerun> },
    /// The pair checked before, taken again beside the other edge's new pair: method one fits
    /// both edges at once.
    Unchanged,
    /// The attempt before lost the bracket of pass `pass` one level tighter, which put `marked`
    /// below the numerical floor.
    Lost { pass: usize, marked: Vec<usize> },
}

impl Cause {
    /// Why `edge` took its pair in attempt `attempt`, as a clause after the pair.
    pub fn text(&self, edge: Edge, attempt: usize) -> String {
        let before = attempt.saturating_sub(1);
        match self {
            Cause::Deepest => "its two deepest fitted passes".to_string(),
            Cause::Unchanged => "unchanged, checked again beside the other edge's new pair, since method one fits both edges at once".to_string(),
            Cause::Lost { pass, marked } => format!(
                "since attempt {before} lost the bracket of {edge} pass {pass} one level tighter, so {edge} {} below the numerical floor",
                passes_lie(marked)
            ),
            Cause::Floor { marked, tau_moved, bracket } => {
                let mut moved = Vec::new();
                if let Some(share) = tau_moved {
                    moved.push(format!("moved tau by {:.3} percent (bound {} percent)", share * 100.0, TOLERANCE_SHARE * 100.0));
                }
                if let Some(rerun) = bracket {
                    let clause = rerun_clause(rerun).map(|c| format!(", {c}")).unwrap_or_default();
                    moved.push(format!(
                        "moved the bracket of {edge} pass {} by {:.3} of its window (bound {}){clause}",
                        rerun.index,
                        rerun.shift,
                        fit::BRACKET_SHIFT
                    ));
                }
                format!("since attempt {before} {}, so {edge} {} below the numerical floor", moved.join(" and "), passes_lie(marked))
            }
        }
    }
}

fn passes_lie(marked: &[usize]) -> String {
    let listed: Vec<String> = marked.iter().map(|p| p.to_string()).collect();
    match listed.len() {
        0 => "no pass lies".to_string(),
        1 => format!("pass {} lies", listed[0]),
        _ => format!("passes {} lie", names(&listed)),
    }
}

/// How a pass whose bracket moved past fit::BRACKET_SHIFT compares with the search; None for
/// one that moved less.
pub fn rerun_clause(rerun: &fit::Rerun) -> Option<String> {
    if rerun.shift <= fit::BRACKET_SHIFT {
        return None;
    }
    Some(match rerun.departure {
        Some(share) if share <= 1.0 => format!("with its r within {share:.2} of the unseen-offset bound of the searched r"),
        Some(share) => format!("with its r off the searched r by {share:.2} of the unseen-offset bound"),
        None => "with no point to compare with the searched r".to_string(),
    })
}

impl Tolerance {
    pub fn shift(&self) -> f64 {
        (self.tighter - self.searched).abs() / self.searched
    }
}

/// Attempts of the tolerance check on an edge: a miss marks the deeper pass below the
/// numerical floor, and the next pair is checked.
pub const TOLERANCE_ATTEMPTS: usize = 2;

/// An unseen offset against the fit's prediction.
#[derive(Clone, Debug, PartialEq)]
pub struct Unseen {
    pub edge: Edge,
    pub side: Side,
    pub pass: usize,
    pub offset: f64,
    pub distance: f64,
    pub simulated: f64,
    pub predicted: f64,
}

impl Unseen {
    pub fn bound(&self) -> f64 {
        (UNSEEN_SHARE * self.simulated.abs()).max(UNSEEN_SECONDS)
    }

    pub fn error(&self) -> f64 {
        self.predicted - self.simulated
    }

    pub fn passes(&self) -> bool {
        self.error().abs() <= self.bound()
    }
}

/// Everything the metastability session of one flip-flop and corner gave.
#[derive(Clone, Debug)]
pub struct Measured {
    pub session: Session,
    pub range: Range,
    pub counting: Fit,
    pub histogram: Fit,
    /// Tolerance check of each data edge, the last attempt last.
    pub tolerance: Vec<Tolerance>,
    pub unseen: Vec<Unseen>,
    /// Unseen offsets that give no resolution time to judge: unresolved when their pass's watch
    /// ended, quiet, or on the wrong side of the balance point; each a miss.
    pub unseen_failures: Vec<String>,
    /// The watch each search sized: (edge, end of its transient, its first tau), seconds.
    pub watches: Vec<(Edge, f64, f64)>,
}

impl Measured {
    pub fn below_floor(&self, edge: Edge, passes: (usize, usize)) -> bool {
        self.session.passes.iter().any(|p| p.edge == edge && p.floor && (p.index == passes.0 || p.index == passes.1))
    }

    /// Bounds this cell and corner misses, one line each.
    pub fn misses(&self) -> Vec<String> {
        let mut misses = Vec::new();
        for edge in Edge::BOTH {
            match self.tolerance.iter().filter(|t| t.edge == edge).last() {
                Some(Tolerance { failure: Some(why), passes, .. }) => misses.push(format!(
                    "tolerance: {edge} edge passes {} and {} could not be simulated one level tighter: {why}",
                    passes.0, passes.1
                )),
                Some(Tolerance { lost: Some(why), .. }) => {
                    misses.push(format!("tolerance: {edge} edge: {why}, and no attempt is left"))
                }
                Some(t) if self.below_floor(edge, t.passes) => misses.push(format!(
                    "tolerance: {edge} edge passes {} and {} were checked, but one of them lies below the numerical floor and no fitted pair is left to check",
                    t.passes.0, t.passes.1
                )),
                Some(t) if t.shift() < TOLERANCE_SHARE => {}
                Some(t) => misses.push(format!(
                    "tolerance: {} edge passes {} and {}: tau {:.4} ps, {:.4} ps one level tighter ({:.2} percent, bound {} percent)",
                    edge,
                    t.passes.0,
                    t.passes.1,
                    t.searched * 1e12,
                    t.tighter * 1e12,
                    t.shift() * 100.0,
                    TOLERANCE_SHARE * 100.0
                )),
                None => misses.push(format!("tolerance: the {edge} edge was not checked")),
            }
        }
        misses.extend(self.unseen_failures.iter().map(|why| format!("unseen: {why}")));
        if self.unseen.len() != 2 * UNSEEN_PER_EDGE {
            misses.push(format!("unseen: {} offsets simulated where {} are needed", self.unseen.len(), 2 * UNSEEN_PER_EDGE));
        }
        for u in self.unseen.iter().filter(|u| !u.passes()) {
            misses.push(format!(
                "unseen: {} {} pass {} offset {:.10e} s: simulated r {:.3} ps, predicted {:.3} ps, bound {:.3} ps",
                u.edge,
                u.side.name(),
                u.pass,
                u.offset,
                u.simulated * 1e12,
                u.predicted * 1e12,
                u.bound() * 1e12
            ));
        }
        misses
    }
}

pub fn run_folder(root: &Path, ctx: &CornerContext, cell: &Cell) -> PathBuf {
    root.join("build/runs").join(ctx.place()).join(&ctx.corner.name).join(&cell.name)
}

/// Create a folder and its parents; a failure names the folder and the remedy.
pub fn create_folder(folder: &Path) -> Result<()> {
    fs::create_dir_all(folder).map_err(|e| {
        anyhow!(
            "cannot create the folder {} ({e}): each folder on that path must be writable, and no file may stand where a folder must be",
            folder.display()
        )
    })
}

/// Why a program did not start, and what to do; a missing one is looked for on PATH.
pub fn not_started(program: &str, error: &std::io::Error) -> String {
    if error.kind() == std::io::ErrorKind::NotFound {
        let path = std::env::var("PATH").unwrap_or_default();
        format!("{program} is not on PATH ({path}); install it, or add the folder that holds it to PATH")
    } else {
        format!("{error}; {program} on PATH must be a program you may run")
    }
}

/// Write a file, creating its folder first; a failure names the file and the remedy.
pub fn write_file(path: &Path, contents: impl AsRef<[u8]>) -> Result<()> {
    if let Some(folder) = path.parent() {
        create_folder(folder)?;
    }
    fs::write(path, contents).map_err(|e| {
        anyhow!(
            "cannot write {} ({e}): its folder must be writable, and no folder may stand where the file must be",
            path.display()
        )
    })
}

/// Record lines of a one-edge search session in order, true for a point's line: both recorded
/// states, a line a net; the two normal points, each with its delay line; each pass's line and
/// grid, with the watch's two lines after pass WATCH_PASS; and the end.
fn search_layout(nets: usize) -> Vec<bool> {
    let mut lines = vec![false; 2 * nets];
    lines.extend([true, false, true, false]);
    for k in 0..search::PASSES {
        lines.push(false);
        let count = if k == 0 { search::FIRST_COUNT } else { search::NEXT_COUNT };
        lines.extend(std::iter::repeat_n(true, count));
        if k == search::WATCH_PASS {
            lines.extend([false, false]);
        }
    }
    lines.push(false);
    lines
}

/// Points a one-edge search session simulates, the normal points included.
fn search_points() -> usize {
    search_layout(0).iter().filter(|&&point| point).count()
}

/// Points finished once a one-edge search session has written `lines` whole record lines.
fn search_points_done(lines: usize, nets: usize) -> usize {
    search_layout(nets).iter().take(lines).filter(|&&point| point).count()
}

/// Points finished once a points session has written `lines` whole record lines: its recorded
/// states first, `state_lines` in all, then a pass line, a watch line and the point's own line each.
fn points_done(lines: usize, state_lines: usize, points: usize) -> usize {
    (lines.saturating_sub(state_lines) / 3).min(points)
}

/// One phase of a cell's metastability job, counted in points.
#[derive(Clone, Debug, PartialEq)]
pub struct Phase {
    pub name: String,
    pub planned: usize,
    pub done: usize,
}

/// The phases of one flip-flop and corner as planned so far. A second tolerance attempt runs
/// only when the first needs it, so its two phases are added then.
#[derive(Clone, Debug, PartialEq)]
pub struct Plan {
    pub phases: Vec<Phase>,
    /// Index of the running phase.
    pub current: usize,
}

fn phase(name: &str, planned: usize) -> Phase {
    Phase { name: name.to_string(), planned, done: 0 }
}

impl Plan {
    /// Search, the tolerance check's first attempt and the unseen offsets.
    pub fn flop() -> Plan {
        let pair = 2 * search::NEXT_COUNT;
        Plan {
            phases: vec![
                phase("search", 2 * search_points()),
                phase("check1", pair),
                phase("recheck1", pair),
                phase("unseen", 2 * UNSEEN_PER_EDGE),
            ],
            current: 0,
        }
    }

    /// The running phase, as "phase 2 of 4: check1, 12/24 points".
    pub fn line(&self) -> String {
        let p = &self.phases[self.current];
        format!("phase {} of {}: {}, {}/{} points", self.current + 1, self.phases.len(), p.name, p.done, p.planned)
    }

    /// Start the phase `name` with `points` to simulate. Phases planned between the running one
    /// and it that did not run are dropped and returned; None when the plan has no such phase
    /// from the running one on.
    pub fn start(&mut self, name: &str, points: usize) -> Option<Vec<String>> {
        let at = self.current + self.phases[self.current..].iter().position(|p| p.name == name)?;
        let dropped: Vec<String> =
            if at > self.current { self.phases.drain(self.current + 1..at).map(|p| p.name).collect() } else { Vec::new() };
        self.current = if at > self.current { self.current + 1 } else { at };
        let p = &mut self.phases[self.current];
        p.planned = points;
        p.done = 0;
        Some(dropped)
    }

    /// Insert phases before the phase `before`, which must lie after the running one.
    pub fn add(&mut self, phases: &[(&str, usize)], before: &str) -> Result<()> {
        let at = self.phases.iter().position(|p| p.name == before).filter(|&at| at > self.current);
        let at = at.ok_or_else(|| anyhow!("no phase {before} is planned after {}", self.phases[self.current].name))?;
        for (k, (name, planned)) in phases.iter().enumerate() {
            self.phases.insert(at + k, phase(name, *planned));
        }
        Ok(())
    }

    /// Drop a planned phase that will not run.
    pub fn drop_phase(&mut self, name: &str) -> bool {
        match self.phases.iter().position(|p| p.name == name).filter(|&at| at > self.current) {
            Some(at) => {
                self.phases.remove(at);
                true
            }
            None => false,
        }
    }
}

/// Names joined as "a", "a and b", "a, b and c".
fn names(list: &[String]) -> String {
    match list {
        [] => String::new(),
        [one] => one.clone(),
        [first @ .., last] => format!("{} and {last}", first.join(", ")),
    }
}

/// A flip-flop's metastability job across its phases: a bar on a terminal, and in a log a line
/// at each phase's start, at every tenth of its points, at each change of plan and at the end.
pub struct Job {
    label: String,
    bar: ProgressBar,
    lines: bool,
    started: std::time::Instant,
    state: std::sync::Mutex<JobState>,
}

struct JobState {
    plan: Plan,
    /// Points done in each session of the running phase.
    sessions: BTreeMap<usize, usize>,
    printed: usize,
}

/// Log line at a phase's start.
fn start_line(plan: &Plan, dropped: &[String], points: usize) -> String {
    let mut line = plan.line();
    if !dropped.is_empty() {
        line.push_str(&format!(" ({} did not run)", names(dropped)));
    }
    if points == 0 {
        line.push_str(": every point from an earlier attempt");
    }
    line
}

/// Log line when a job's plan is made.
fn planned_line(plan: &Plan) -> String {
    let all: Vec<String> = plan.phases.iter().map(|p| p.name.clone()).collect();
    format!(
        "{} phases planned: {}; a second tolerance attempt adds two when the first needs it",
        plan.phases.len(),
        names(&all)
    )
}

/// Log line when phases are added to the plan.
fn added_line(plan: &Plan, added: &[String], why: &str) -> String {
    format!("{} added, {why}; {} phases planned", names(added), plan.phases.len())
}

/// Log line at a job's end.
fn finish_line(plan: &Plan, done: bool, seconds: f64) -> String {
    if done {
        format!("{} phases done after {seconds:.0} s", plan.phases.len())
    } else {
        format!("failed in {} after {seconds:.0} s", plan.line())
    }
}

impl Job {
    fn say(&self, line: String) {
        if self.lines {
            eprintln!("{}: {line}", self.label);
        }
    }

    /// A change of plan: a line in a log, and above the bars on a terminal.
    fn announce(&self, line: String) {
        if self.lines {
            eprintln!("{}: {line}", self.label);
        } else {
            self.bar.println(format!("{}: {line}", self.label));
        }
    }

    fn show(&self, plan: &Plan) {
        let p = &plan.phases[plan.current];
        self.bar.set_length(p.planned as u64);
        self.bar.set_position(p.done as u64);
        self.bar.set_message(plan.line());
    }

    /// Start a planned phase; false when the plan has no such phase.
    pub fn start(&self, name: &str, points: usize) -> bool {
        let mut state = self.state.lock().unwrap_or_else(|e| e.into_inner());
        let Some(dropped) = state.plan.start(name, points) else { return false };
        state.sessions.clear();
        state.printed = 0;
        self.show(&state.plan);
        self.say(start_line(&state.plan, &dropped, points));
        true
    }

    /// Points done by one session of the phase `name`.
    fn session(&self, name: &str, index: usize, done: usize) {
        let mut state = self.state.lock().unwrap_or_else(|e| e.into_inner());
        if state.plan.phases[state.plan.current].name != name {
            return;
        }
        state.sessions.insert(index, done);
        let sum: usize = state.sessions.values().sum();
        let current = state.plan.current;
        let p = &mut state.plan.phases[current];
        p.done = sum.min(p.planned);
        let tenth = (p.done * 10).checked_div(p.planned).unwrap_or(10);
        self.show(&state.plan);
        if tenth > state.printed {
            state.printed = tenth;
            self.say(format!("{} after {:.0} s", state.plan.line(), self.started.elapsed().as_secs_f64()));
        }
    }

    /// Add phases before `before`, saying why.
    pub fn add(&self, phases: &[(&str, usize)], before: &str, why: &str) {
        let mut state = self.state.lock().unwrap_or_else(|e| e.into_inner());
        // progress only: a plan that cannot take them never stops the measurement
        if state.plan.add(phases, before).is_err() {
            return;
        }
        self.show(&state.plan);
        let added: Vec<String> = phases.iter().map(|(name, _)| name.to_string()).collect();
        self.announce(added_line(&state.plan, &added, why));
    }

    /// Drop a planned phase that will not run, saying why.
    pub fn drop_phase(&self, name: &str, why: &str) {
        let mut state = self.state.lock().unwrap_or_else(|e| e.into_inner());
        if state.plan.drop_phase(name) {
            self.show(&state.plan);
            self.announce(format!("{name} dropped, {why}; {} phases planned", state.plan.phases.len()));
        }
    }

    pub fn finish(&self, done: bool) {
        let state = self.state.lock().unwrap_or_else(|e| e.into_inner());
        if done {
            self.bar.finish();
        } else {
            self.bar.abandon();
        }
        self.say(finish_line(&state.plan, done, self.started.elapsed().as_secs_f64()));
    }

    pub fn plan(&self) -> Plan {
        self.state.lock().unwrap_or_else(|e| e.into_inner()).plan.clone()
    }
}

/// Where progress is shown: bars on a terminal, lines in a log, nothing for a quiet run.
pub struct Board {
    bars: MultiProgress,
    quiet: bool,
    jobs: std::sync::Mutex<HashMap<String, std::sync::Arc<Job>>>,
}

impl Board {
    pub fn shown() -> Board {
        Board { bars: MultiProgress::new(), quiet: false, jobs: Default::default() }
    }

    /// For runs that read the cache alone: they have nothing to show.
    pub fn hidden() -> Board {
        Board {
            bars: MultiProgress::with_draw_target(indicatif::ProgressDrawTarget::hidden()),
            quiet: true,
            jobs: Default::default(),
        }
    }

    fn lines(&self) -> bool {
        use std::io::IsTerminal;
        !self.quiet && !std::io::stderr().is_terminal()
    }

    /// A job of `label` with its plan, its first phase started.
    pub fn plan(&self, label: &str, plan: Plan) -> std::sync::Arc<Job> {
        let bar = self.bars.add(ProgressBar::new(0));
        bar.set_style(
            ProgressStyle::with_template("{prefix:48} {bar:30} {msg} {elapsed_precise}").unwrap_or_else(|_| ProgressStyle::default_bar()),
        );
        bar.set_prefix(label.to_string());
        let first = plan.phases[plan.current].clone();
        let job = std::sync::Arc::new(Job {
            label: label.to_string(),
            bar,
            lines: self.lines(),
            started: std::time::Instant::now(),
            state: std::sync::Mutex::new(JobState { plan, sessions: BTreeMap::new(), printed: 0 }),
        });
        job.say(planned_line(&job.plan()));
        job.start(&first.name, first.planned);
        self.jobs.lock().unwrap_or_else(|e| e.into_inner()).insert(label.to_string(), job.clone());
        job
    }

    /// The job of `label`, when one is planned.
    pub fn job(&self, label: &str) -> Option<std::sync::Arc<Job>> {
        self.jobs.lock().unwrap_or_else(|e| e.into_inner()).get(label).cloned()
    }
}

/// Label of a cell and corner's job and bars.
fn job_label(ctx: &CornerContext, cell: &Cell) -> String {
    format!("{} {}", cell.name, ctx.corner.name)
}

/// A progress bar on a terminal; elsewhere (CI logs) a line at every tenth of the way. A
/// session of a job's phase leaves its tenths to the job's lines.
pub struct Progress {
    bar: ProgressBar,
    label: String,
    lines: bool,
    started: std::time::Instant,
    printed: std::sync::atomic::AtomicU64,
    phase: Option<(std::sync::Arc<Job>, String, usize)>,
}

impl Progress {
    pub fn set(&self, position: u64) {
        self.bar.set_position(position);
        if let Some((job, name, index)) = &self.phase {
            job.session(name, *index, position as usize);
            return;
        }
        let length = self.bar.length().unwrap_or(0);
        if !self.lines || length == 0 {
            return;
        }
        let tenth = (position * 10 / length).min(10);
        if tenth > self.printed.fetch_max(tenth, std::sync::atomic::Ordering::Relaxed) {
            eprintln!("{}: {}/{} after {:.0} s", self.label, position, length, self.started.elapsed().as_secs_f64());
        }
    }

    /// Count this bar as session `index` of the phase `name` of `job`, when there is one.
    fn in_phase(mut self, job: Option<std::sync::Arc<Job>>, name: &str, index: usize) -> Progress {
        self.phase = job.map(|job| (job, name.to_string(), index));
        self
    }

    /// End the bar; `done` says whether its job succeeded.
    pub fn finish(&self, done: bool) {
        if done {
            // a session from the cache reports no lines: all its points count as done
            if let (Some((job, name, index)), Some(length)) = (&self.phase, self.bar.length()) {
                self.bar.set_position(length);
                job.session(name, *index, length as usize);
            }
            self.bar.finish();
        } else {
            self.bar.abandon();
        }
        if self.lines {
            eprintln!("{}", ending(&self.label, done, self.started.elapsed().as_secs_f64()));
        }
    }

    pub fn inner(&self) -> &ProgressBar {
        &self.bar
    }
}

/// The last progress line of a job.
pub fn ending(label: &str, done: bool, seconds: f64) -> String {
    format!("{label}: {} after {seconds:.0} s", if done { "done" } else { "failed" })
}

fn bar(board: &Board, length: u64, label: String) -> Progress {
    let lines = board.lines();
    let bar = board.bars.add(ProgressBar::new(length));
    bar.set_style(
        ProgressStyle::with_template("{prefix:48} {bar:30} {pos:>4}/{len:4} {elapsed_precise}")
            .unwrap_or_else(|_| ProgressStyle::default_bar()),
    );
    bar.set_prefix(label.clone());
    if lines {
        eprintln!("{label}: started");
    }
    Progress { bar, label, lines, started: std::time::Instant::now(), printed: std::sync::atomic::AtomicU64::new(0), phase: None }
}

/// Search both data edges side by side, one session each, and merge them.
pub fn search_both(
    root: &Path,
    ctx: &CornerContext,
    cell: &Cell,
    progress: &Board,
    cached_only: bool,
) -> Result<(Session, Vec<Record>, Bench)> {
    let label = job_label(ctx, cell);
    let job = progress.plan(&label, Plan::flop());
    let searched = search_sessions(root, ctx, cell, progress, &job, cached_only);
    if searched.is_err() {
        job.finish(false);
    }
    searched
}

fn search_sessions(
    root: &Path,
    ctx: &CornerContext,
    cell: &Cell,
    progress: &Board,
    job: &std::sync::Arc<Job>,
    cached_only: bool,
) -> Result<(Session, Vec<Record>, Bench)> {
    let bench = Bench::of(root, ctx, cell)?;
    let folder = run_folder(root, ctx, cell);
    let one = |edge: Edge| -> Result<(Session, Vec<Record>)> {
        let program = search::search_program(root, &bench, &[edge])?;
        let prepared = search::prepare(root, ctx, cell, &bench, &Edge::BOTH, &program)?;
        let index = if edge == Edge::Rise { 0 } else { 1 };
        let bar = bar(progress, search_points() as u64, format!("{} search {edge}", job_label(ctx, cell)))
            .in_phase(Some(job.clone()), "search", index);
        let folder = folder.join(format!("search-{edge}"));
        let records = search::run_cached_watched(root, &prepared, &folder, cached_only, &|n| bar.set(search_points_done(n, bench.nets.len()) as u64));
        bar.finish(records.is_ok());
        let records = records?;
        search::states(&records, &bench, &Edge::BOTH).with_context(|| format!("records of {}", folder.display()))?;
        let session = search::parse_session(&records, &bench).with_context(|| format!("records of {}", folder.display()))?;
        Ok((session, records))
    };
    let (rise, fall) = rayon::join(|| one(Edge::Rise), || one(Edge::Fall));
    let (rise, rise_records) = rise?;
    let (fall, fall_records) = fall?;
    let mut session = Session {
        normal_high: rise.normal_high,
        normal_low: rise.normal_low,
        passes: rise.passes,
        points: rise.points,
    };
    // both sessions measure the same normal points; their completions must agree
    for (a, b, name) in [(rise.normal_high, fall.normal_high, "high"), (rise.normal_low, fall.normal_low, "low")] {
        let (a, b) = (a.ok_or_else(|| anyhow!("no normal {name}"))?, b.ok_or_else(|| anyhow!("no normal {name}"))?);
        if (a.completion - b.completion).abs() > 1e-15 {
            bail!("the two sessions disagree on the normal {name} completion: {:e} and {:e} s", a.completion, b.completion);
        }
    }
    session.passes.extend(fall.passes);
    session.points.extend(fall.points);
    // both sessions record the same states from the same preambles; the merged records keep one
    if search::states(&rise_records, &bench, &Edge::BOTH)? != search::states(&fall_records, &bench, &Edge::BOTH)? {
        bail!("the two search sessions of {} recorded different states", cell.name);
    }
    let mut records = rise_records;
    records.extend(fall_records.into_iter().filter(|r| r.head != "state"));
    Ok((session, records, bench))
}

/// Fits, the tolerance check and the unseen offsets of a searched session.
#[allow(clippy::too_many_arguments)]
pub fn measure(
    root: &Path,
    ctx: &CornerContext,
    cell: &Cell,
    session: Session,
    records: &[Record],
    bench: &Bench,
    progress: &Board,
    cached_only: bool,
) -> Result<Measured> {
    let job = progress.job(&job_label(ctx, cell));
    let measured = measure_phases(root, ctx, cell, session, records, bench, progress, job.as_deref(), cached_only);
    if let Some(job) = &job {
        job.finish(measured.is_ok());
    }
    measured
}

#[allow(clippy::too_many_arguments)]
fn measure_phases(
    root: &Path,
    ctx: &CornerContext,
    cell: &Cell,
    session: Session,
    records: &[Record],
    bench: &Bench,
    progress: &Board,
    job: Option<&Job>,
    cached_only: bool,
) -> Result<Measured> {
    let mut session = session;
    fit::mark_floor(&mut session)?;
    // point sessions of an earlier run would count in this run's cost per level
    if !cached_only {
        if let Ok(entries) = fs::read_dir(run_folder(root, ctx, cell)) {
            for path in entries.flatten().map(|e| e.path()) {
                let name = path.file_name().and_then(|n| n.to_str()).unwrap_or("");
                if ["check", "recheck", "unseen"].iter().any(|k| name.starts_with(k)) && path.is_dir() {
                    fs::remove_dir_all(&path).with_context(|| format!("cannot remove {}", path.display()))?;
                }
            }
        }
    }

    // tolerance: a pass pair that moves tau by 2 percent or more one level tighter puts its
    // deeper pass below the numerical floor, as does a pass whose bracket moves; the next pair
    // shallower is then checked
    let mut tolerance = Vec::new();
    let mut done = Simulated::default();
    let mut open: Vec<(Edge, Cause)> = Edge::BOTH.iter().map(|&edge| (edge, Cause::Deepest)).collect();
    for attempt in 0..TOLERANCE_ATTEMPTS {
        if open.is_empty() {
            break;
        }
        let edges: Vec<Edge> = open.iter().map(|(edge, _)| *edge).collect();
        let rerun = tolerance_rerun(root, ctx, cell, bench, &session, records, &edges, attempt, &mut done, progress, cached_only);
        let (checks, points) = match rerun {
            Ok(checked) => checked,
            Err(e) => {
                let Some(failed) = ngspice::failed_run(&e) else { return Err(e) };
                for (edge, cause) in &open {
                    tolerance.push(Tolerance {
                        edge: *edge,
                        passes: deepest_pair(&session, *edge)?,
                        searched: f64::NAN,
                        tighter: f64::NAN,
                        failure: Some(failed.to_string()),
                        lost: None,
                        attempt: attempt + 1,
                        cause: cause.clone(),
                    });
                }
                break;
            }
        };
        // a point taken again from an earlier attempt is in the session already
        for p in points {
            let known = session.points.iter().any(|q| {
                q.kind == p.kind && q.edge == p.edge && q.pass == p.pass && q.level == p.level && q.offset == p.offset && q.stop == p.stop
            });
            if !known {
                session.points.push(p);
            }
        }
        let fitted_before: Vec<(Edge, usize)> = session.passes.iter().filter(|p| !p.floor).map(|p| (p.edge, p.index)).collect();
        let moved = fit::mark_moved(&mut session)?;
        let mut still: Vec<(Edge, Cause)> = Vec::new();
        for (check, (_, cause)) in checks.into_iter().zip(&open) {
            // a lost bracket refits nothing: the pass and those deeper leave the fit
            if check.lost.is_some() {
                if attempt + 1 < TOLERANCE_ATTEMPTS {
                    let upper = check.passes.0;
                    let mut marked = Vec::new();
                    for pass in session.passes.iter_mut().filter(|p| p.edge == check.edge && p.index >= upper) {
                        if !pass.floor {
                            marked.push(pass.index);
                        }
                        pass.floor = true;
                    }
                    still.push((check.edge, Cause::Lost { pass: upper, marked }));
                }
                tolerance.push(Tolerance { attempt: attempt + 1, cause: cause.clone(), ..check });
                continue;
            }
            let pair = |index: usize| index == check.passes.0 || index == check.passes.1;
            let pair_moved = moved.iter().any(|&(edge, index)| edge == check.edge && pair(index));
            let tau_moved = check.shift() >= TOLERANCE_SHARE;
            if (tau_moved || pair_moved) && attempt + 1 < TOLERANCE_ATTEMPTS {
                for pass in session.passes.iter_mut().filter(|p| p.edge == check.edge && p.index >= check.passes.1) {
                    pass.floor = true;
                }
                let bracket = if pair_moved {
                    fit::reruns(&session, check.edge)?
                        .into_iter()
                        .find(|rerun| pair(rerun.index) && rerun.below_floor())
                } else {
                    None
                };
                let marked = session
                    .passes
                    .iter()
                    .filter(|p| p.edge == check.edge && p.floor && fitted_before.contains(&(p.edge, p.index)))
                    .map(|p| p.index)
                    .collect();
                still.push((check.edge, Cause::Floor { marked, tau_moved: tau_moved.then(|| check.shift()), bracket }));
            }
            tolerance.push(Tolerance { attempt: attempt + 1, cause: cause.clone(), ..check });
        }
        if let (Some(job), false) = (job, still.is_empty()) {
            let why: Vec<String> = still.iter().map(|(edge, cause)| cause.text(*edge, attempt + 2)).collect();
            let pair = 2 * search::NEXT_COUNT;
            let (check, recheck) = (format!("check{}", attempt + 2), format!("recheck{}", attempt + 2));
            job.add(&[(&check, pair), (&recheck, pair)], "unseen", &why.join("; "));
        }
        // method one fits both edges at once, so a new pair on one edge checks both again; an
        // unchanged pair's points come from the earlier attempt
        open = if still.is_empty() {
            still
        } else {
            Edge::BOTH
                .iter()
                .map(|&edge| match still.iter().find(|(e, _)| *e == edge) {
                    Some((_, cause)) => (edge, cause.clone()),
                    None => (edge, Cause::Unchanged),
                })
                .collect()
        };
    }
    let range = fit::range(&session)?;
    let counting = fit::count::fit(&session, range).context("method one (counting)")?;
    let histogram = fit::histogram::fit(&session, range, HISTOGRAM_SEED).context("method two (histogram)")?;

    // unseen offsets, midway between grid points
    let chosen = choose_unseen(&session, &counting, range)?;
    let mut placed = Vec::new();
    for point in &chosen {
        let c = corrections(records, point.edge, point.pass)?;
        let sum: f64 = c.iter().map(|v| v.parse::<f64>().unwrap_or(f64::NAN)).sum();
        let u = point.offset - bench.centre - sum;
        if !u.is_finite() {
            bail!("cannot place the unseen offset {:e} s", point.offset);
        }
        placed.push(Placed {
            edge: point.edge,
            pass: point.pass,
            level: point.level,
            corrections: c,
            u: format!("{u:.16e}"),
            stop: point.stop,
        });
    }
    let unseen_records = if placed.is_empty() {
        if let Some(job) = job {
            job.drop_phase("unseen", "since no unseen offset lies in the fitted range");
        }
        Vec::new()
    } else {
        if let Some(job) = job {
            job.start("unseen", placed.len());
        }
        simulate_points(root, ctx, cell, bench, "unseen", "unseen", &placed, 4, progress, cached_only)?
    };
    let unseen_session = search::parse_session(&unseen_records, bench)?;
    let mut unseen = Vec::new();
    let mut unseen_failures = Vec::new();
    for point in unseen_session.points.iter().filter(|p| p.kind == Kind::Unseen) {
        let balance = fit::balance(&session, point.edge)?;
        let side = if point.offset < balance { Side::Early } else { Side::Late };
        let distance = (point.offset - balance).abs();
        let expected = if side == Side::Early { point.edge.captured() } else { other(point.edge.captured()) };
        let place = format!("{} {} pass {} offset {:.10e} s", point.edge, side.name(), point.pass, point.offset);
        if point.final_value == Final::Unresolved {
            unseen_failures.push(format!("{place}: unresolved when its pass's watch ended at {:.0} ps", point.stop * 1e12));
            continue;
        }
        if point.final_value != expected {
            unseen_failures.push(format!("{place}: ended on the wrong side of the balance point"));
            continue;
        }
        let Some(simulated) = session.resolution(point) else {
            unseen_failures.push(format!("{place}: the output never left its final band, so it has no resolution time"));
            continue;
        };
        let predicted = fit::predict(&counting, point.edge, side, distance)?;
        unseen.push(Unseen { edge: point.edge, side, pass: point.pass, offset: point.offset, distance, simulated, predicted });
        session.points.push(point.clone());
    }
    let watches = search::watches(records)?;
    Ok(Measured { session, range, counting, histogram, tolerance, unseen, unseen_failures, watches })
}

fn other(value: Final) -> Final {
    match value {
        Final::High => Final::Low,
        Final::Low => Final::High,
        Final::Unresolved => Final::Unresolved,
    }
}

/// Tolerance check: the two deepest fitted passes of each given edge searched again one level
/// tighter, the first on its old centre and the second centred on the first's new bracket, which
/// is its searched grid again when that bracket has not moved.
/// The balance point moves with the accuracy level (by about 1e-16 s from level 4 to 5 on
/// sky130_fd_sc_hd__dfxtp_1), so each level's tau comes from its own two passes about its own
/// balance point: the slope of r against ln distance on the active sides.
#[allow(clippy::too_many_arguments)]
pub fn tolerance_rerun(
    root: &Path,
    ctx: &CornerContext,
    cell: &Cell,
    bench: &Bench,
    session: &Session,
    records: &[Record],
    edges: &[Edge],
    attempt: usize,
    done: &mut Simulated,
    progress: &Board,
    cached_only: bool,
) -> Result<(Vec<Tolerance>, Vec<Point>)> {
    let mut deepest = Vec::new();
    for &edge in edges {
        let mut fitted: Vec<&crate::points::Pass> = session.passes.iter().filter(|p| p.edge == edge && !p.floor).collect();
        fitted.sort_by_key(|p| p.index);
        if fitted.len() < 2 {
            bail!("{edge}: fewer than two fitted passes for the tolerance check");
        }
        deepest.push(((*fitted[fitted.len() - 2]).clone(), (*fitted[fitted.len() - 1]).clone()));
    }
    // the first pass again, on its old centre
    let mut first = Vec::new();
    for (upper, _) in &deepest {
        let level = (upper.level + 1).min(search::LEVEL_CHECK);
        let stop = stop_of(session, upper.edge, upper.index)?;
        for index in 0..upper.count {
            first.push(placed_again(records, upper.edge, upper.index, index, level, stop)?);
        }
    }
    // two sessions an edge at most: each loads the models once, and CI may have two cores
    let sessions = 2 * deepest.len();
    let label = format!("check{}", attempt + 1);
    if let Some(job) = progress.job(&job_label(ctx, cell)) {
        job.start(&label, done.missing(&first));
    }
    let first_records = done.simulate(&first, |missing| {
        simulate_points(root, ctx, cell, bench, "check", &label, missing, check_sessions(missing.len(), sessions), progress, cached_only)
    })?;
    let first_points = search::parse_session(&first_records, bench)?.points;
    // a first pass whose points all fall on one side has lost the balance point: nothing to refit
    let mut lost = Vec::new();
    for (upper, _) in &deepest {
        let grid: Vec<&Point> = first_points.iter().filter(|p| p.edge == upper.edge && p.pass == upper.index).collect();
        if let Some(why) = lost_bracket(&grid, upper) {
            lost.push((upper.edge, why));
        }
    }
    if !lost.is_empty() {
        let checks = deepest
            .iter()
            .map(|(upper, lower)| Tolerance {
                edge: upper.edge,
                passes: (upper.index, lower.index),
                searched: f64::NAN,
                tighter: f64::NAN,
                failure: None,
                lost: lost.iter().find(|(edge, _)| *edge == upper.edge).map(|(_, why)| why.clone()),
                attempt: attempt + 1,
                cause: Cause::Deepest,
            })
            .collect();
        return Ok((checks, Vec::new()));
    }
    // the second pass centred on the first one's new bracket
    let mut second = Vec::new();
    for (upper, lower) in &deepest {
        let edge = upper.edge;
        let mut grid: Vec<&Point> = first_points.iter().filter(|p| p.edge == edge && p.pass == upper.index).collect();
        grid.sort_by(|a, b| a.offset.total_cmp(&b.offset));
        let (a, b) = bracket_of(&grid, edge)
            .ok_or_else(|| anyhow!("{edge} pass {} one level tighter: no change of final value; the bracket is lost", upper.index))?;
        let level = (lower.level + 1).min(search::LEVEL_CHECK);
        let stop = stop_of(session, edge, lower.index)?;
        // an unmoved bracket centres the second pass where the search put it: its own grid again
        let searched = fit::bracket(session, edge, upper.index)?;
        if searched.early == a.offset && searched.late == b.offset {
            for index in 0..lower.count {
                second.push(placed_again(records, edge, lower.index, index, level, stop)?);
            }
            continue;
        }
        let mut corrections = corrections(records, edge, upper.index)?;
        let sum: f64 = corrections.iter().map(|v| v.parse::<f64>().unwrap_or(f64::NAN)).sum();
        let centre = 0.5 * (a.offset + b.offset) - bench.centre - sum;
        corrections[lower.index] = format!("{centre:.16e}");
        for index in 0..lower.count {
            let u = lower.window * ((index as f64 + 0.5) / lower.count as f64 - 0.5);
            second.push(Placed { edge, pass: lower.index, level, corrections: corrections.clone(), u: format!("{u:.16e}"), stop });
        }
    }
    let label = format!("recheck{}", attempt + 1);
    if let Some(job) = progress.job(&job_label(ctx, cell)) {
        job.start(&label, done.missing(&second));
    }
    let second_records = done.simulate(&second, |missing| {
        simulate_points(root, ctx, cell, bench, "check", &label, missing, check_sessions(missing.len(), sessions), progress, cached_only)
    })?;
    let second_points = search::parse_session(&second_records, bench)?.points;
    // method one on the session as searched, and with the two passes as searched again
    let mut tight = session.clone();
    for (upper, lower) in &deepest {
        let edge = upper.edge;
        let replaced = |p: &Point| p.edge == edge && p.kind == Kind::Search && (p.pass == upper.index || p.pass == lower.index);
        tight.points.retain(|p| !replaced(p));
        for p in first_points.iter().chain(&second_points).filter(|p| p.edge == edge) {
            tight.points.push(Point { kind: Kind::Search, ..p.clone() });
        }
        let mut grid: Vec<&Point> = first_points.iter().filter(|p| p.edge == edge && p.pass == upper.index).collect();
        grid.sort_by(|a, b| a.offset.total_cmp(&b.offset));
        let (a, b) = bracket_of(&grid, edge).ok_or_else(|| anyhow!("{edge}: bracket lost one level tighter"))?;
        let pass = tight
            .passes
            .iter_mut()
            .find(|p| p.edge == edge && p.index == lower.index)
            .ok_or_else(|| anyhow!("{edge}: no pass {}", lower.index))?;
        pass.centre = 0.5 * (a.offset + b.offset);
    }
    let searched = fit::count::fit(session, fit::range(session)?).context("method one as searched")?.tau;
    let tighter = fit::count::fit(&tight, fit::range(&tight).context("range one level tighter")?)
        .context("method one one level tighter")?
        .tau;
    let checks = deepest
        .iter()
        .map(|(upper, lower)| Tolerance {
            edge: upper.edge,
            passes: (upper.index, lower.index),
            searched,
            tighter,
            failure: None,
            lost: None,
            attempt: attempt + 1,
            cause: Cause::Deepest,
        })
        .collect();
    let mut points = first_points;
    points.extend(second_points);
    Ok((checks, points))
}

/// Fewest points a check session takes where there are enough: the points of a second attempt
/// that the first did not place are few, and each session loads the models.
const CHECK_SESSION_POINTS: usize = 6;

fn check_sessions(points: usize, most: usize) -> usize {
    most.min(points.div_ceil(CHECK_SESSION_POINTS)).max(1)
}

/// Check points already simulated in this session's earlier attempts, by what ngspice received:
/// a point placed the same way again is taken from here, not simulated twice.
#[derive(Default)]
pub struct Simulated {
    records: HashMap<String, Vec<Record>>,
}

impl Simulated {
    fn key(p: &Placed) -> String {
        format!("{} {} {} {} {} {:e}", p.edge, p.pass, p.level, p.corrections.join(","), p.u, p.stop)
    }

    /// Offsets of `placed` not simulated yet, each counted once.
    fn missing(&self, placed: &[Placed]) -> usize {
        let mut keys: Vec<String> = placed.iter().map(Self::key).filter(|k| !self.records.contains_key(k)).collect();
        keys.sort();
        keys.dedup();
        keys.len()
    }

    /// Records of every placed offset, in order, simulating with `run` only those not done yet.
    /// A points session writes three records an offset: its pass line, its watch and the point.
    fn simulate(&mut self, placed: &[Placed], run: impl FnOnce(&[Placed]) -> Result<Vec<Record>>) -> Result<Vec<Record>> {
        let mut missing: Vec<Placed> = Vec::new();
        for p in placed {
            let key = Self::key(p);
            if !self.records.contains_key(&key) && !missing.iter().any(|m| Self::key(m) == key) {
                missing.push(p.clone());
            }
        }
        if !missing.is_empty() {
            let records = run(&missing)?;
            if records.len() != 3 * missing.len() {
                bail!("{} records for {} offsets; each writes three", records.len(), missing.len());
            }
            for (p, three) in missing.iter().zip(records.chunks(3)) {
                let heads: Vec<&str> = three.iter().map(|r| r.head.as_str()).collect();
                if heads != ["pass", "watch", "point"] {
                    bail!("the records of an offset read {heads:?}, not a pass line, a watch and a point");
                }
                self.records.insert(Self::key(p), three.to_vec());
            }
        }
        Ok(placed.iter().flat_map(|p| self.records[&Self::key(p)].clone()).collect())
    }
}

/// The two deepest fitted passes of an edge, shallower first.
fn deepest_pair(session: &Session, edge: Edge) -> Result<(usize, usize)> {
    let mut fitted: Vec<usize> = session.passes.iter().filter(|p| p.edge == edge && !p.floor).map(|p| p.index).collect();
    fitted.sort();
    match fitted[..] {
        [.., a, b] => Ok((a, b)),
        _ => bail!("{edge}: fewer than two fitted passes for the tolerance check"),
    }
}

/// Neighbouring resolved points of a sorted grid whose final values change from the captured
/// value to the old one.
/// Why a pass searched again one level tighter holds no bracket because every resolved point
/// took one final value, the balance point having moved out of its window; None otherwise.
fn lost_bracket(grid: &[&Point], pass: &crate::points::Pass) -> Option<String> {
    let mut finals: Vec<Final> = grid.iter().map(|p| p.final_value).filter(|&v| v != Final::Unresolved).collect();
    let count = finals.len();
    finals.dedup();
    match finals[..] {
        [value] if count == grid.len() && count == pass.count => {
            let side = if value == pass.edge.captured() { "captured the new value" } else { "kept the old value" };
            Some(format!(
                "pass {} lost its bracket one level tighter: all {count} of its points {side}, so that level's balance point lies outside its window",
                pass.index
            ))
        }
        _ => None,
    }
}

fn bracket_of<'a>(grid: &[&'a Point], edge: Edge) -> Option<(&'a Point, &'a Point)> {
    let resolved: Vec<&&Point> = grid.iter().filter(|p| p.final_value != Final::Unresolved).collect();
    resolved
        .windows(2)
        .find(|w| w[0].final_value == edge.captured() && w[1].final_value != edge.captured())
        .map(|w| (*w[0], *w[1]))
}

/// Offsets midway between neighbouring grid points on one side of the balance point, at
/// predicted depths spread evenly over the fitted range.
pub fn choose_unseen(session: &Session, fit: &Fit, range: Range) -> Result<Vec<Point>> {
    let mut chosen = Vec::new();
    for edge in Edge::BOTH {
        let balance = fit::balance(session, edge)?;
        let mut candidates: Vec<(f64, Point, Side)> = Vec::new();
        for pass in session.passes.iter().filter(|p| p.edge == edge && !p.floor) {
            let mut grid: Vec<&Point> = session
                .points
                .iter()
                .filter(|p| p.kind == Kind::Search && p.edge == edge && p.pass == pass.index)
                .collect();
            grid.sort_by(|a, b| a.offset.total_cmp(&b.offset));
            for pair in grid.windows(2) {
                let (a, b) = (pair[0], pair[1]);
                if a.final_value != b.final_value || a.final_value == Final::Unresolved {
                    continue;
                }
                let offset = 0.5 * (a.offset + b.offset);
                // a pass's cell boundary can be a shallower pass's grid point, already fitted
                let tolerance = 1e-3 * pass.spacing();
                if session.points.iter().any(|p| p.edge == edge && (p.offset - offset).abs() < tolerance) {
                    continue;
                }
                let side = if offset < balance { Side::Early } else { Side::Late };
                if (a.offset < balance) != (b.offset < balance) {
                    continue;
                }
                // a side silent at the output has no window to predict
                let coefficient = fit
                    .sides
                    .iter()
                    .find(|(e, ..)| *e == edge)
                    .map(|&(_, early, late)| if side == Side::Early { early } else { late })
                    .unwrap_or(0.0);
                if !(coefficient > 0.0) {
                    continue;
                }
                let predicted = fit::predict(fit, edge, side, (offset - balance).abs())?;
                if predicted >= range.first && predicted <= range.last {
                    let point = Point { kind: Kind::Unseen, offset, ..a.clone() };
                    candidates.push((predicted, point, side));
                }
            }
        }
        // too few candidates in a short range is the proof's miss, named by Measured::misses
        let mut picked: Vec<usize> = Vec::new();
        for i in 0..UNSEEN_PER_EDGE {
            let target = range.first + (i as f64 + 0.5) / UNSEEN_PER_EDGE as f64 * (range.last - range.first);
            let best = candidates
                .iter()
                .enumerate()
                .filter(|(j, _)| !picked.contains(j))
                .min_by(|a, b| (a.1 .0 - target).abs().total_cmp(&(b.1 .0 - target).abs()))
                .map(|(j, _)| j);
            match best {
                Some(j) => picked.push(j),
                None => break,
            }
        }
        picked.sort();
        chosen.extend(picked.into_iter().map(|j| candidates[j].1.clone()));
    }
    Ok(chosen)
}

/// Corrections c0..c7 of a pass as the search's records wrote them (6 significant digits).
pub(crate) fn corrections(records: &[Record], edge: Edge, pass: usize) -> Result<Vec<String>> {
    let record = records
        .iter()
        .find(|r| r.head == "pass" && r.field("kind").ok() == Some("search") && r.field("edge").ok() == Some(edge.name()) && r.integer("index").ok() == Some(pass as i64))
        .ok_or_else(|| anyhow!("no pass line for {edge} pass {pass}"))?;
    (0..8).map(|j| record.field(&format!("c{j}")).map(String::from)).collect()
}

/// ngspice lines that build a vector element by element; two elements at least, since a
/// one-element vector is a scalar that cannot be indexed.
fn vector_lines(name: &str, values: &[String]) -> String {
    let mut lines = vec![format!("let {name} = vector({})", values.len().max(2))];
    for (i, value) in values.iter().enumerate() {
        lines.push(format!("let {name}[{i}] = {value}"));
    }
    lines.join("\n")
}

/// An offset to simulate as the search placed it: its pass's corrections and u, as ngspice
/// received them.
#[derive(Clone, Debug)]
pub struct Placed {
    pub edge: Edge,
    pub pass: usize,
    pub level: u32,
    pub corrections: Vec<String>,
    pub u: String,
    /// End of the transient, seconds: the watch its pass had.
    pub stop: f64,
}

/// End of the transient of a pass's search points.
pub(crate) fn stop_of(session: &Session, edge: Edge, pass: usize) -> Result<f64> {
    session
        .points
        .iter()
        .find(|p| p.kind == Kind::Search && p.edge == edge && p.pass == pass)
        .map(|p| p.stop)
        .ok_or_else(|| anyhow!("{edge} pass {pass} has no search points"))
}

/// The search point of `records` at a grid index, placed again at another level.
fn placed_again(records: &[Record], edge: Edge, pass: usize, index: usize, level: u32, stop: f64) -> Result<Placed> {
    let record = records
        .iter()
        .find(|r| {
            r.head == "point"
                && r.field("kind").ok() == Some("search")
                && r.field("edge").ok() == Some(edge.name())
                && r.integer("pass").ok() == Some(pass as i64)
                && r.integer("index").ok() == Some(index as i64)
        })
        .ok_or_else(|| anyhow!("no search point {edge} pass {pass} index {index}"))?;
    Ok(Placed { edge, pass, level, corrections: corrections(records, edge, pass)?, u: record.field("u")?.to_string(), stop })
}

/// Offsets of one kind in `sessions` ngspice runs side by side; their records, in order.
#[allow(clippy::too_many_arguments)]
pub(crate) fn simulate_points(
    root: &Path,
    ctx: &CornerContext,
    cell: &Cell,
    bench: &Bench,
    kind: &str,
    label: &str,
    placed: &[Placed],
    sessions: usize,
    progress: &Board,
    cached_only: bool,
) -> Result<Vec<Record>> {
    if placed.is_empty() {
        bail!("no {kind} offsets to simulate");
    }
    let size = placed.len().div_ceil(sessions.max(1));
    let chunks: Vec<&[Placed]> = placed.chunks(size).collect();
    let outcomes: Vec<Result<Vec<Record>>> = chunks
        .par_iter()
        .enumerate()
        .map(|(n, chunk)| -> Result<Vec<Record>> {
            let mut flat = Vec::new();
            for j in 0..8 {
                for p in chunk.iter() {
                    flat.push(p.corrections[j].clone());
                }
            }
            let edges: Vec<String> = chunk.iter().map(|p| if p.edge == Edge::Rise { "1".into() } else { "0".into() }).collect();
            let passes: Vec<String> = chunk.iter().map(|p| p.pass.to_string()).collect();
            let levels: Vec<String> = chunk.iter().map(|p| p.level.to_string()).collect();
            let us: Vec<String> = chunk.iter().map(|p| p.u.clone()).collect();
            let stops: Vec<String> = chunk.iter().map(|p| format!("{:.16e}", p.stop)).collect();
            let vectors = [("p_s", &edges), ("p_pass", &passes), ("p_level", &levels), ("p_u", &us), ("p_stop", &stops), ("p_c", &flat)]
                .iter()
                .map(|(name, values)| vector_lines(name, values))
                .collect::<Vec<_>>()
                .join("\n");
            let mut values = Values::new();
            values
                .set("count", chunk.len())
                .set("kind", kind)
                .set("vectors", vectors)
                .set("point", deck::template(root, "metastability_point.ctl")?);
            let program = deck::render(&deck::template(root, "metastability_points.ctl")?, &values)?;
            let mut point_edges: Vec<Edge> = chunk.iter().map(|p| p.edge).collect();
            point_edges.sort();
            point_edges.dedup();
            let prepared = search::prepare(root, ctx, cell, bench, &point_edges, &program)?;
            let state_lines = point_edges.len() * bench.nets.len();
            let job = progress.job(&job_label(ctx, cell));
            let bar = bar(progress, chunk.len() as u64, format!("{} {label} {}", job_label(ctx, cell), n + 1)).in_phase(job, label, n);
            let folder = run_folder(root, ctx, cell).join(format!("{label}-{}", n + 1));
            let records =
                search::run_cached_watched(root, &prepared, &folder, cached_only, &|k| bar.set(points_done(k, state_lines, chunk.len()) as u64));
            bar.finish(records.is_ok());
            let records = records?;
            search::states(&records, bench, &point_edges).with_context(|| format!("records of {}", folder.display()))?;
            // the state is the search's; the offsets' records follow it
            Ok(records.into_iter().filter(|r| r.head != "state").collect())
        })
        .collect();
    let mut records = Vec::new();
    for outcome in outcomes {
        records.extend(outcome?);
    }
    Ok(records)
}

/// Load each kit and corner of a selection once.
pub fn contexts(
    config: &Config,
    chosen: &[(Cell, Corner)],
    netlist: Option<crate::kit::Netlist>,
) -> Result<BTreeMap<(crate::kit::Kit, String), CornerContext>> {
    let mut contexts = BTreeMap::new();
    for (_, corner) in chosen {
        let key = (corner.kit, corner.name.clone());
        if !contexts.contains_key(&key) {
            let ctx = CornerContext::load(config, corner, netlist)
                .with_context(|| format!("loading {} {}", corner.kit, corner.name))?;
            contexts.insert(key, ctx);
        }
    }
    Ok(contexts)
}

/// Characterize the selection; then gather, for each kit and corner it touched, every listed
/// cell whose results are in the cache, so that a library keeps the cells of earlier runs.
pub fn run(root: &Path, config: &Config, selection: &Selection, jobs: Option<usize>, cached_only: bool) -> Result<Results> {
    let selected = select(config, selection)?;
    check_wired(root, config, &selected)?;
    // a cell no bench takes is left out and named; the others run
    let mut chosen = Vec::new();
    let mut not_built = Vec::new();
    for (cell, corner) in selected {
        let netlist = cell.kit.netlist(selection.netlist)?;
        match tables::shape(root, &cell, netlist) {
            Ok(_) => chosen.push((cell, corner)),
            Err(e) => match tables::absent(&e) {
                Some(why @ tables::Absent::NotBuilt(_)) => {
                    let why = format!("no bench takes it yet: {why}; {}", pending_rows(root, &[(&cell.name, &corner.name)]));
                    not_built.push((cell, corner, why));
                }
                _ => return Err(e),
            },
        }
    }
    let contexts = contexts(config, &chosen, selection.netlist)?;
    let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
    if jobs == 0 {
        bail!("0 sessions would run nothing");
    }
    let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs.max(3)).build()?;
    let board = if cached_only { Board::hidden() } else { Board::shown() };
    let ctx_of = |corner: &Corner| &contexts[&(corner.kit, corner.name.clone())];
    let outcomes: Vec<(Cell, Corner, Result<CellResult>)> = pool.install(|| {
        chosen
            .par_iter()
            .map(|(cell, corner)| {
                let result = characterize(root, ctx_of(corner), cell, jobs, &board, cached_only);
                (cell.clone(), corner.clone(), result)
            })
            .collect()
    });
    let mut results = Results::default();
    for (cell, corner, outcome) in outcomes {
        let outcome = outcome.with_context(|| format!("{} at {} {}", cell.name, cell.kit, corner.name))?;
        results.cells.push((cell, corner, outcome));
    }
    // the listed cells of each touched kit and corner that this run did not characterize
    let quiet = Board::hidden();
    for ctx in contexts.values() {
        let corner = &ctx.corner;
        for cell in config.cells.iter().filter(|c| c.kit == corner.kit) {
            let mut selected = chosen.iter().map(|(c, k)| (c, k)).chain(not_built.iter().map(|(c, k, _)| (c, k)));
            if selected.any(|(c, k)| c.name == cell.name && k.name == corner.name) {
                continue;
            }
            match pool.install(|| characterize(root, ctx, cell, jobs, &quiet, true)) {
                Ok(result) => results.earlier.push((cell.clone(), corner.clone(), result)),
                Err(e) => match tables::absent(&e) {
                    Some(why) => results.absent.push((cell.clone(), corner.clone(), why.to_string())),
                    None => {
                        return Err(e.context(format!("{} at {} {}, from the cache of an earlier run", cell.name, cell.kit, corner.name)))
                    }
                },
            }
        }
    }
    Ok(Results { contexts, not_built, ..results })
}

/// The open list's rows of cells and corners, as `signoff/pending` keys them, and whether
/// each stands there.
fn pending_rows(root: &Path, pairs: &[(&str, &str)]) -> String {
    let text = fs::read_to_string(root.join(PENDING)).unwrap_or_default();
    let (mut listed, mut missing) = (Vec::new(), Vec::new());
    for (cell, corner) in pairs {
        let row = format!("hungflop:cell:{cell}/{corner}");
        if text.lines().any(|l| l.split_whitespace().next() == Some(row.as_str())) {
            listed.push(row);
        } else {
            missing.push(row);
        }
    }
    let mut parts = Vec::new();
    if !listed.is_empty() {
        parts.push(format!("{} in {PENDING}: {}", if listed.len() == 1 { "open item" } else { "open items" }, listed.join(", ")));
    }
    if !missing.is_empty() {
        parts.push(format!("not in {PENDING} yet: {}", missing.join(", ")));
    }
    parts.join("; ")
}

/// Why the benches cannot take a kit and corner yet: its device models or its Liberty header
/// are not wired in.
fn unwired(corner: &Corner) -> Option<String> {
    let header = || Paths::of(corner.kit).liberty(&corner.process, corner.vdd, corner.temp);
    match (crate::corner::model_lines(corner), header(), tables::Pace::of(corner.kit)) {
        (Err(e), _, _) | (_, Err(e), _) | (_, _, Err(e)) => Some(format!("{e:#}")),
        _ => None,
    }
}

/// The kits, corners and cells the benches take today, for errors that refuse the rest.
fn wired(root: &Path, config: &Config) -> String {
    let mut kits = Vec::new();
    for kit in config.search.keys() {
        let corners: Vec<&str> =
            config.corners.iter().filter(|c| c.kit == *kit && unwired(c).is_none()).map(|c| c.name.as_str()).collect();
        if corners.is_empty() {
            continue;
        }
        let cells: Vec<&str> = config
            .cells
            .iter()
            .filter(|c| c.kit == *kit && kit.netlist(None).and_then(|n| tables::shape(root, c, n)).is_ok())
            .map(|c| c.name.as_str())
            .collect();
        kits.push(format!("{kit} at {}, for {}", corners.join(", "), if cells.is_empty() { "no cell".to_string() } else { cells.join(", ") }));
    }
    if kits.is_empty() {
        "no kit".to_string()
    } else {
        kits.join("; ")
    }
}

/// Fail at once on a kit and corner of the selection that the benches cannot take yet, naming
/// what they take and the open list's rows of the cells refused.
fn check_wired(root: &Path, config: &Config, chosen: &[(Cell, Corner)]) -> Result<()> {
    let mut refused = Vec::new();
    let mut seen = std::collections::BTreeSet::new();
    for (_, corner) in chosen {
        if !seen.insert((corner.kit, corner.name.clone())) {
            continue;
        }
        let Some(why) = unwired(corner) else { continue };
        let pairs: Vec<(&str, &str)> = chosen
            .iter()
            .filter(|(_, k)| k.kit == corner.kit && k.name == corner.name)
            .map(|(c, _)| (c.name.as_str(), corner.name.as_str()))
            .collect();
        refused.push(format!("{} {}: {why}; {}", corner.kit, corner.name, pending_rows(root, &pairs)));
    }
    if refused.is_empty() {
        return Ok(());
    }
    bail!(
        "the benches do not take these kits and corners of the selection yet:\n  {}\nwired today: {}",
        refused.join("\n  "),
        wired(root, config)
    )
}

#[derive(Debug)]
pub struct CellResult {
    pub liberty: model::Cell,
    pub measured: Option<Measured>,
}

#[derive(Default)]
pub struct Results {
    /// Cells and corners this run characterized.
    pub cells: Vec<(Cell, Corner, CellResult)>,
    /// Listed cells of the same kits and corners whose results an earlier run left in the cache.
    pub earlier: Vec<(Cell, Corner, CellResult)>,
    /// Listed cells of the same kits and corners that have no results yet, and why.
    pub absent: Vec<(Cell, Corner, String)>,
    /// Chosen cells and corners that no bench takes yet, and why: left out of the run, which
    /// then exits 1.
    pub not_built: Vec<(Cell, Corner, String)>,
    pub contexts: BTreeMap<(crate::kit::Kit, String), CornerContext>,
}

fn characterize(
    root: &Path,
    ctx: &CornerContext,
    cell: &Cell,
    jobs: usize,
    board: &Board,
    cached_only: bool,
) -> Result<CellResult> {
    let corner = &ctx.corner;
    let work = run_folder(root, ctx, cell).join("tables");
    let source = if cached_only { Source::Cache } else { Source::Simulate };
    // a latch's metastability bench takes its setup times from its setup tables, so they run first
    if cell.kind == CellKind::Latch {
        let bar = bar(board, 0, format!("{} {} setup tables", cell.name, corner.name));
        let setup = tables::latch::setup_tables(root, ctx, cell, &work, bar.inner(), &source);
        bar.finish(setup.is_ok());
        setup?;
    }
    let (tables, measured) = rayon::join(
        || {
            let bar = bar(board, 0, format!("{} {} tables", cell.name, corner.name));
            let tables = tables::characterize(root, ctx, cell, &work, jobs, bar.inner(), &source);
            bar.finish(tables.is_ok());
            tables.map(|t| t.cell)
        },
        || -> Result<Option<Measured>> {
            if cell.kind == CellKind::Inverter {
                return Ok(None);
            }
            let (session, records, bench) = search_both(root, ctx, cell, board, cached_only)?;
            Ok(Some(measure(root, ctx, cell, session, &records, &bench, board, cached_only)?))
        },
    );
    let mut liberty = tables?;
    let measured = measured?;
    if let Some(m) = &measured {
        liberty.metastability = Some(model::Metastability {
            tau: m.counting.tau,
            window: m.counting.window,
            method: "method one".into(),
        });
    }
    Ok(CellResult { liberty, measured })
}

/// Library of one kit and corner from the cells that meet every bound, in list order; the rest
/// are named with their misses.
pub fn library(ctx: &CornerContext, cells: &[(&str, &CellResult)]) -> (model::Library, Vec<String>) {
    let corner = &ctx.corner;
    let mut kept = Vec::new();
    let mut left_out = Vec::new();
    for (name, result) in cells {
        let misses = result.measured.as_ref().map(|m| m.misses()).unwrap_or_default();
        if misses.is_empty() {
            kept.push(result.liberty.clone());
        } else {
            left_out.push(format!("{name}: {}", misses.join("; ")));
        }
    }
    let library = model::Library {
        name: format!("hungflop_{}_{}", ctx.place().replace('-', "_"), corner.name.replace('-', "_")),
        header: ctx.header.clone(),
        cells: kept,
        comments: vec!["Generated by `hungflop run` from its own ngspice runs; do not edit.".to_string()],
    };
    (library, left_out)
}

/// A written library: its path, the cells it holds and those left out.
pub struct Written {
    pub path: PathBuf,
    pub cells: Vec<String>,
    pub left_out: Vec<String>,
}

/// The written library of a kit and corner.
pub fn library_path(root: &Path, ctx: &CornerContext) -> PathBuf {
    root.join("build/lib").join(ctx.place()).join(format!("{}.lib", ctx.corner.name))
}

/// One library a kit and corner, from this run's cells and earlier runs' alike, in the order of
/// the cell list. Each file is written whole and then moved into place, so a reader never sees
/// half of it.
pub fn write_libraries(root: &Path, config: &Config, results: &Results) -> Result<Vec<Written>> {
    let mut written = Vec::new();
    for ((kit, corner_name), ctx) in &results.contexts {
        let mut members: Vec<(&str, &CellResult)> = Vec::new();
        for cell in config.cells.iter().filter(|c| c.kit == *kit) {
            let found = results
                .cells
                .iter()
                .chain(&results.earlier)
                .find(|(c, k, _)| c.name == cell.name && &k.name == corner_name);
            if let Some((_, _, result)) = found {
                members.push((cell.name.as_str(), result));
            }
        }
        let (library, left_out) = library(ctx, &members);
        let path = library_path(root, ctx);
        // no cell meets every bound: an earlier file would speak for cells that now miss
        if library.cells.is_empty() {
            if path.exists() {
                fs::remove_file(&path).with_context(|| format!("cannot remove {}", path.display()))?;
            }
            written.push(Written { path, cells: Vec::new(), left_out });
            continue;
        }
        let partial = path.with_extension("lib.partial");
        write_file(&partial, write::library(&library)?)?;
        fs::rename(&partial, &path).with_context(|| format!("cannot move {} into place", partial.display()))?;
        written.push(Written { path, cells: library.cells.iter().map(|c| c.name.clone()).collect(), left_out });
    }
    Ok(written)
}


#[cfg(test)]
mod tests {
    use super::*;

    fn unseen(simulated: f64, predicted: f64) -> Unseen {
        Unseen { edge: Edge::Rise, side: Side::Early, pass: 3, offset: -5e-11, distance: 1e-14, simulated, predicted }
    }

    #[test]
    fn unseen_bound_is_five_percent_or_two_ps() {
        // 5 percent of 300 ps is 15 ps
        assert!(unseen(300e-12, 314.9e-12).passes());
        assert!(!unseen(300e-12, 315.1e-12).passes());
        assert!(!unseen(300e-12, 284.9e-12).passes());
        // below 40 ps the 2 ps floor governs
        assert!(unseen(20e-12, 21.9e-12).passes());
        assert!(!unseen(20e-12, 22.1e-12).passes());
        assert!(!unseen(20e-12, 17.9e-12).passes());
    }

    fn measured(tau: f64, tighter: f64) -> Measured {
        let fit = Fit {
            tau,
            window: 1e-10,
            samples: vec![],
            residuals: vec![],
            sides: vec![],
            bins: vec![],
            bin_residuals: vec![],
        };
        let unseen = (0..2 * UNSEEN_PER_EDGE).map(|_| unseen(300e-12, 301e-12)).collect();
        Measured {
            session: Session::default(),
            range: Range { first: 1e-10, last: 5e-10 },
            counting: fit.clone(),
            histogram: fit,
            tolerance: Edge::BOTH
                .iter()
                .map(|&edge| Tolerance { edge, passes: (5, 6), searched: tau, tighter, failure: None, lost: None, attempt: 1, cause: Cause::Deepest })
                .collect(),
            unseen,
            unseen_failures: Vec::new(),
            watches: Vec::new(),
        }
    }

    #[test]
    fn an_unseen_offset_without_a_resolution_time_is_a_miss() {
        let mut m = measured(67e-12, 67e-12);
        let before = m.misses().len();
        m.unseen_failures.push("fall early pass 5 offset -1.480250e-10 s: unresolved when its pass's watch ended at 2325 ps".into());
        let misses = m.misses();
        assert_eq!(misses.len(), before + 1);
        assert!(misses.iter().any(|m| m == "unseen: fall early pass 5 offset -1.480250e-10 s: unresolved when its pass's watch ended at 2325 ps"), "{misses:?}");
    }

    #[test]
    fn tolerance_just_past_two_percent_in_both_directions() {
        assert!(measured(50e-12, 50.99e-12).misses().is_empty());
        assert_eq!(measured(50e-12, 51.01e-12).misses().len(), 2);
        assert_eq!(measured(50e-12, 48.99e-12).misses().len(), 2);
        assert!(measured(50e-12, 49.01e-12).misses().is_empty());
        // the last attempt of an edge decides
        let mut m = measured(50e-12, 50e-12);
        m.tolerance.insert(0, Tolerance { edge: Edge::Rise, passes: (6, 7), searched: 50e-12, tighter: 55e-12, failure: None, lost: None, attempt: 1, cause: Cause::Deepest });
        assert!(m.misses().is_empty());
        m.tolerance.push(Tolerance { edge: Edge::Fall, passes: (4, 5), searched: 50e-12, tighter: 55e-12, failure: None, lost: None, attempt: 1, cause: Cause::Deepest });
        assert_eq!(m.misses().len(), 1);
        m.tolerance.retain(|t| t.edge != Edge::Rise);
        assert_eq!(m.misses().len(), 2);
    }

    #[test]
    fn missing_unseen_offsets_are_a_miss() {
        let mut m = measured(50e-12, 50e-12);
        m.unseen.pop();
        assert_eq!(m.misses().len(), 1);
        let mut m = measured(50e-12, 50e-12);
        m.unseen[0] = unseen(300e-12, 400e-12);
        assert_eq!(m.misses().len(), 1);
    }

    fn placed(u: &str) -> Placed {
        Placed { edge: Edge::Rise, pass: 6, level: 5, corrections: vec!["0".into(); 8], u: u.into(), stop: 3e-9 }
    }

    fn three(u: &str) -> Vec<Record> {
        [
            "pass kind=check edge=rise index=6 level=5 count=1 window=0 c0=0".to_string(),
            "watch edge=rise t_stop = 3e-09".to_string(),
            format!("point kind=check edge=rise pass=6 level=5 index=0 u={u} final=1 completion = 2.5e-09"),
        ]
        .iter()
        .enumerate()
        .map(|(i, line)| ngspice::parse_record(line, i + 1).unwrap())
        .collect()
    }

    #[test]
    fn check_sessions_take_six_points_at_least() {
        assert_eq!(check_sessions(48, 4), 4);
        assert_eq!(check_sessions(12, 4), 2);
        assert_eq!(check_sessions(13, 4), 3);
        assert_eq!(check_sessions(1, 4), 1);
    }

    #[test]
    fn an_offset_placed_again_is_not_simulated_twice() {
        let mut done = Simulated::default();
        let first = done.simulate(&[placed("1e-17"), placed("2e-17")], |m| Ok(m.iter().flat_map(|p| three(&p.u)).collect())).unwrap();
        assert_eq!(first.len(), 6);
        let mut asked = Vec::new();
        let again = done
            .simulate(&[placed("3e-17"), placed("1e-17")], |m| {
                asked = m.iter().map(|p| p.u.clone()).collect();
                Ok(m.iter().flat_map(|p| three(&p.u)).collect())
            })
            .unwrap();
        assert_eq!(asked, ["3e-17"]);
        assert_eq!(done.missing(&[placed("1e-17"), placed("4e-17"), placed("4e-17"), placed("3e-17")]), 1);
        assert_eq!(again[2].field("u").unwrap(), "3e-17");
        assert_eq!(again[5].field("u").unwrap(), "1e-17");
    }

    #[test]
    fn short_or_garbled_points_records_fail() {
        let mut done = Simulated::default();
        assert!(done.simulate(&[placed("1e-17")], |_| Ok(three("1e-17")[..2].to_vec())).is_err());
        let mut swapped = three("1e-17");
        swapped.swap(0, 1);
        assert!(done.simulate(&[placed("1e-17")], |_| Ok(swapped)).is_err());
    }

    #[test]
    fn a_checked_pair_below_the_floor_is_a_miss() {
        let mut m = measured(50e-12, 50e-12);
        let pass = |index: usize, floor: bool| crate::points::Pass {
            edge: Edge::Rise,
            index,
            level: 4,
            centre: 0.0,
            window: 5e-16,
            count: 12,
            floor,
        };
        m.session.passes = vec![pass(5, false), pass(6, true)];
        let misses = m.misses();
        assert_eq!(misses.len(), 1, "{misses:?}");
        assert!(misses[0].contains("below the numerical floor"), "{misses:?}");
        m.session.passes = vec![pass(5, false), pass(6, false)];
        assert!(m.misses().is_empty());
    }

    #[test]
    fn a_check_that_could_not_run_is_a_miss() {
        let mut m = measured(50e-12, 50e-12);
        m.tolerance[1].failure = Some("ngspice run in build/runs/x failed: Timestep too small".into());
        let misses = m.misses();
        assert_eq!(misses.len(), 1);
        assert!(misses[0].contains("could not be simulated one level tighter") && misses[0].contains("Timestep too small"), "{misses:?}");
    }

    #[test]
    fn a_bracket_lost_on_the_last_attempt_is_a_miss() {
        let mut m = measured(50e-12, 50e-12);
        m.tolerance[0].lost = Some("pass 6 lost its bracket one level tighter".into());
        let misses = m.misses();
        assert_eq!(misses.len(), 1, "{misses:?}");
        assert!(misses[0].starts_with("tolerance: rise edge: pass 6 lost its bracket") && misses[0].ends_with("no attempt is left"), "{misses:?}");
    }

    fn grid(finals: &[Final]) -> (crate::points::Pass, Vec<Point>) {
        let pass = crate::points::Pass { edge: Edge::Rise, index: 6, level: 5, centre: 0.0, window: 1e-16, count: finals.len(), floor: false };
        let points = finals
            .iter()
            .enumerate()
            .map(|(j, &final_value)| Point {
                kind: Kind::Check,
                edge: Edge::Rise,
                pass: 6,
                level: 5,
                offset: pass.offset(j),
                final_value,
                completion: (final_value != Final::Unresolved).then_some(3e-10),
                stop: 4e-10,
            })
            .collect();
        (pass, points)
    }

    #[test]
    fn a_bracket_is_lost_only_when_every_point_takes_one_value() {
        use Final::{High, Low, Unresolved};
        let lost = |finals: &[Final]| {
            let (pass, points) = grid(finals);
            let refs: Vec<&Point> = points.iter().collect();
            lost_bracket(&refs, &pass)
        };
        let captured = lost(&[High; 12]).unwrap();
        assert!(captured.starts_with("pass 6 lost its bracket") && captured.contains("all 12 of its points captured the new value"), "{captured}");
        assert!(lost(&[Low; 12]).unwrap().contains("kept the old value"));
        // a bracket, an unresolved point or a missing point is no lost bracket
        assert!(lost(&[[High; 6], [Low; 6]].concat()).is_none());
        assert!(lost(&[&[Unresolved][..], &[High; 11][..]].concat()).is_none());
        let (pass, points) = grid(&[High; 12]);
        let short: Vec<&Point> = points.iter().take(11).collect();
        assert!(lost_bracket(&short, &pass).is_none());
    }

    #[test]
    fn a_nan_tolerance_is_a_miss() {
        assert_eq!(measured(50e-12, f64::NAN).misses().len(), 2);
    }

    #[test]
    fn a_failed_job_never_says_done() {
        assert_eq!(ending("inv_1 nominal tables", true, 56.2), "inv_1 nominal tables: done after 56 s");
        assert_eq!(ending("inv_1 nominal tables", false, 0.0), "inv_1 nominal tables: failed after 0 s");
    }

    #[test]
    fn search_points_follow_the_record_lines() {
        // two normal points and 24 + 7 x 12 grid points in 123 record lines, after both states
        assert_eq!(search_layout(0).len(), 123);
        assert_eq!(search_layout(24).len(), 171);
        assert_eq!(search_points(), 110);
        assert_eq!(search_points_done(0, 0), 0);
        assert_eq!(search_points_done(1, 0), 1);
        assert_eq!(search_points_done(4, 0), 2);
        // the states' lines hold no point
        assert_eq!(search_points_done(48, 24), 0);
        assert_eq!(search_points_done(49, 24), 1);
        // pass 0's line, then its first point
        assert_eq!(search_points_done(5, 0), 2);
        assert_eq!(search_points_done(6, 0), 3);
        // pass 2's last point, then the watch's two lines
        let pass_two_end = 4 + 3 + 24 + 2 * 12;
        assert_eq!(search_points_done(pass_two_end, 0), 50);
        assert_eq!(search_points_done(pass_two_end + 2, 0), 50);
        assert_eq!(search_points_done(123, 0), 110);
        assert_eq!(search_points_done(500, 0), 110);
        assert_eq!(points_done(0, 0, 6), 0);
        assert_eq!(points_done(2, 0, 6), 0);
        assert_eq!(points_done(3, 0, 6), 1);
        assert_eq!(points_done(19, 0, 6), 6);
        assert_eq!(points_done(24, 24, 6), 0);
        assert_eq!(points_done(27, 24, 6), 1);
    }

    #[test]
    fn a_plan_names_each_phase_and_its_points() {
        let mut plan = Plan::flop();
        assert_eq!(plan.line(), "phase 1 of 4: search, 0/220 points");
        assert_eq!(
            planned_line(&plan),
            "4 phases planned: search, check1, recheck1 and unseen; a second tolerance attempt adds two when the first needs it"
        );
        assert_eq!(plan.start("check1", 24), Some(vec![]));
        plan.phases[plan.current].done = 12;
        assert_eq!(plan.line(), "phase 2 of 4: check1, 12/24 points");
        assert_eq!(start_line(&plan, &[], 24), "phase 2 of 4: check1, 12/24 points");
        assert_eq!(plan.start("recheck1", 24), Some(vec![]));
        // a second attempt adds two phases before the unseen offsets
        plan.add(&[("check2", 24), ("recheck2", 24)], "unseen").unwrap();
        let why = "since attempt 1 moved the bracket of fall pass 7 by 1.833 of its window (bound 0.25), so fall pass 7 lies below the numerical floor";
        assert_eq!(
            added_line(&plan, &["check2".into(), "recheck2".into()], why),
            format!("check2 and recheck2 added, {why}; 6 phases planned")
        );
        assert_eq!(plan.line(), "phase 3 of 6: recheck1, 0/24 points");
        assert_eq!(plan.start("check2", 12), Some(vec![]));
        assert_eq!(plan.line(), "phase 4 of 6: check2, 0/12 points");
        assert_eq!(plan.start("recheck2", 0), Some(vec![]));
        assert_eq!(start_line(&plan, &[], 0), "phase 5 of 6: recheck2, 0/0 points: every point from an earlier attempt");
        assert_eq!(plan.start("unseen", 16), Some(vec![]));
        assert_eq!(finish_line(&plan, true, 912.4), "6 phases done after 912 s");
        assert_eq!(finish_line(&plan, false, 3.0), "failed in phase 6 of 6: unseen, 0/16 points after 3 s");
        // a phase not planned, or planned before the running one, is not started
        assert_eq!(plan.start("count", 10), None);
        assert_eq!(plan.start("check1", 10), None);
        assert!(plan.add(&[("check3", 24)], "search").is_err());
    }

    #[test]
    fn a_phase_that_did_not_run_is_named_and_dropped() {
        let mut plan = Plan::flop();
        plan.start("check1", 24).unwrap();
        // check1's rerun failed: recheck1 never starts
        let dropped = plan.start("unseen", 16).unwrap();
        assert_eq!(dropped, ["recheck1"]);
        assert_eq!(start_line(&plan, &dropped, 16), "phase 3 of 3: unseen, 0/16 points (recheck1 did not run)");
        let mut plan = Plan::flop();
        assert!(plan.drop_phase("unseen"));
        assert_eq!(plan.line(), "phase 1 of 3: search, 0/220 points");
        assert!(!plan.drop_phase("search"));
    }

    #[test]
    fn a_job_adds_up_its_sessions_in_the_running_phase() {
        let board = Board::hidden();
        let job = board.plan("dfxtp_1 nominal", Plan::flop());
        assert!(board.job("dfxtp_1 nominal").is_some() && board.job("dfxtp_1 slow").is_none());
        job.session("search", 0, 40);
        job.session("search", 1, 30);
        job.session("search", 0, 45);
        assert_eq!(job.plan().line(), "phase 1 of 4: search, 75/220 points");
        assert!(job.start("check1", 24));
        // a session of another phase, and more points than planned
        job.session("search", 1, 110);
        job.session("check1", 2, 6);
        job.session("check1", 3, 30);
        assert_eq!(job.plan().line(), "phase 2 of 4: check1, 24/24 points");
        assert!(!job.start("count", 5));
        job.add(&[("check2", 24), ("recheck2", 24)], "unseen", "since attempt 1 moved tau by 2.100 percent (bound 2 percent)");
        assert_eq!(job.plan().phases.len(), 6);
        let names: Vec<String> = job.plan().phases.iter().map(|p| p.name.clone()).collect();
        assert_eq!(names, ["search", "check1", "recheck1", "check2", "recheck2", "unseen"]);
    }

    #[test]
    fn each_cause_names_its_attempt_and_reason() {
        assert_eq!(Cause::Deepest.text(Edge::Rise, 1), "its two deepest fitted passes");
        let rerun = |index: usize, shift: f64, departure: Option<f64>| Some(fit::Rerun { index, shift, departure });
        let bracket = Cause::Floor { marked: vec![7], tau_moved: None, bracket: rerun(7, 1.8333, None) };
        assert_eq!(
            bracket.text(Edge::Fall, 2),
            "since attempt 1 moved the bracket of fall pass 7 by 1.833 of its window (bound 0.25), with no point to compare \
             with the searched r, so fall pass 7 lies below the numerical floor"
        );
        let off = Cause::Floor { marked: vec![6, 7], tau_moved: None, bracket: rerun(6, 0.5, Some(1.204)) };
        assert!(off.text(Edge::Rise, 2).contains("by 0.500 of its window (bound 0.25), with its r off the searched r by 1.20 of the unseen-offset bound, so"));
        let tau = Cause::Floor { marked: vec![6, 7], tau_moved: Some(0.0215), bracket: None };
        assert_eq!(
            tau.text(Edge::Rise, 2),
            "since attempt 1 moved tau by 2.150 percent (bound 2 percent), so rise passes 6 and 7 lie below the numerical floor"
        );
        let both = Cause::Floor { marked: vec![7], tau_moved: Some(0.03), bracket: rerun(7, 0.5, None) };
        assert!(both.text(Edge::Rise, 2).contains("moved tau by 3.000 percent (bound 2 percent) and moved the bracket of rise pass 7"));
        assert!(Cause::Unchanged.text(Edge::Rise, 2).contains("method one fits both edges at once"));
        assert_eq!(
            Cause::Lost { pass: 6, marked: vec![6, 7] }.text(Edge::Rise, 2),
            "since attempt 1 lost the bracket of rise pass 6 one level tighter, so rise passes 6 and 7 lie below the numerical floor"
        );
    }

    #[test]
    fn vector_lines_never_make_a_scalar() {
        let one = vector_lines("p_u", &["-1.5e-11".to_string()]);
        assert_eq!(one, "let p_u = vector(2)\nlet p_u[0] = -1.5e-11");
        let two = vector_lines("p_u", &["1e-11".to_string(), "-2e-11".to_string()]);
        assert!(two.contains("let p_u[1] = -2e-11"));
    }
}

#[cfg(test)]
mod selection_tests {
    use super::*;
    use crate::config::Search;
    use crate::kit::Kit;

    #[test]
    fn open_rows_are_named_listed_or_missing_in_either_order() {
        let dir = tempfile::tempdir().unwrap();
        assert_eq!(pending_rows(dir.path(), &[("a", "nominal")]), "not in signoff/pending yet: hungflop:cell:a/nominal");
        fs::create_dir(dir.path().join("signoff")).unwrap();
        let text = "# open\nhungflop:cell:a/nominal   not built\nhungflop:cell:b/nominal-2 not built\n#hungflop:cell:c/nominal\n";
        fs::write(dir.path().join(PENDING), text).unwrap();
        assert_eq!(pending_rows(dir.path(), &[("a", "nominal")]), "open item in signoff/pending: hungflop:cell:a/nominal");
        // a longer key and a comment are other lines
        assert_eq!(pending_rows(dir.path(), &[("b", "nominal")]), "not in signoff/pending yet: hungflop:cell:b/nominal");
        assert_eq!(pending_rows(dir.path(), &[("c", "nominal")]), "not in signoff/pending yet: hungflop:cell:c/nominal");
        let both = "open item in signoff/pending: hungflop:cell:a/nominal; not in signoff/pending yet: hungflop:cell:b/nominal";
        assert_eq!(pending_rows(dir.path(), &[("a", "nominal"), ("b", "nominal")]), both);
        assert_eq!(pending_rows(dir.path(), &[("b", "nominal"), ("a", "nominal")]), both);
    }

    fn config() -> Config {
        let cell = |kit, name: &str, kind| Cell { kit, name: name.into(), kind, ci: false };
        let corner = |kit, name: &str| match kit {
            Kit::Asap7 => Corner { kit, name: name.into(), process: "ss".into(), vdd: 0.63, temp: 100.0 },
            _ => Corner { kit, name: name.into(), process: "tt".into(), vdd: 1.8, temp: 25.0 },
        };
        let search = Search { window: 5e-10, centre: -1e-10, observe: 1.5e-9 };
        Config {
            cells: vec![
                cell(Kit::Sky130, "sky130_fd_sc_hd__dfxtp_1", CellKind::Flop),
                cell(Kit::Sky130, "sky130_fd_sc_hd__dlxtp_1", CellKind::Latch),
                cell(Kit::Asap7, "DFFHQNx1_ASAP7_75t_R", CellKind::Flop),
            ],
            corners: vec![corner(Kit::Sky130, "nominal"), corner(Kit::Asap7, "hot-slow")],
            search: [(Kit::Sky130, search.clone()), (Kit::Asap7, search)].into_iter().collect(),
        }
    }

    #[test]
    fn a_kit_not_wired_is_refused_naming_what_is() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let config = config();
        let pairs: Vec<(Cell, Corner)> = config.cells.iter().map(|c| (c.clone(), config.corners[usize::from(c.kit == Kit::Asap7)].clone())).collect();
        assert!(check_wired(root, &config, &pairs[..2]).is_ok());
        for chosen in [pairs.clone(), pairs.iter().rev().cloned().collect()] {
            let error = check_wired(root, &config, &chosen).unwrap_err().to_string();
            assert!(error.contains("asap7 hot-slow: the asap7 models are not wired") && error.contains("hungflop:cell:DFFHQNx1_ASAP7_75t_R/hot-slow"), "{error}");
            assert!(error.ends_with("wired today: sky130 at nominal, for sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__dlxtp_1"), "{error}");
        }
    }
}

#[cfg(test)]
mod choice_tests {
    use super::*;
    use crate::fit::synthetic;

    fn measured() -> (Session, Fit, Range) {
        let mut session = synthetic::session(synthetic::silent_late(2.0613e-10, 1.4377e-10), 2e-10, 8);
        fit::mark_floor(&mut session).unwrap();
        let range = fit::range(&session).unwrap();
        let counting = fit::count::fit(&session, range).unwrap();
        (session, counting, range)
    }

    #[test]
    fn unseen_offsets_lie_between_grid_points_on_active_sides_in_the_range() {
        let (session, counting, range) = measured();
        let chosen = choose_unseen(&session, &counting, range).unwrap();
        assert_eq!(chosen.len(), 2 * UNSEEN_PER_EDGE);
        for point in &chosen {
            let balance = fit::balance(&session, point.edge).unwrap();
            // the late sides are silent, so every offset is early
            assert!(point.offset < balance, "{:e}", point.offset);
            let predicted = fit::predict(&counting, point.edge, Side::Early, balance - point.offset).unwrap();
            assert!(predicted >= range.first && predicted <= range.last);
            // never a grid point of any pass
            for p in &session.points {
                assert!((p.offset - point.offset).abs() > 1e-30, "{:e} pass {} is the grid point of {} pass {}", point.offset, point.pass, p.edge, p.pass);
            }
            assert_eq!(point.kind, Kind::Unseen);
        }
    }

    #[test]
    fn too_narrow_a_range_leaves_too_few_unseen_offsets() {
        let (session, counting, range) = measured();
        let narrow = Range { first: range.first, last: range.first * 1.0001 };
        let chosen = choose_unseen(&session, &counting, narrow).unwrap();
        assert!(chosen.len() < 2 * UNSEEN_PER_EDGE, "{} offsets in a range of 0.01 percent", chosen.len());
    }
}
