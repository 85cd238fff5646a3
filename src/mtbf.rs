use anyhow::{bail, Result};
use std::fmt;

/// A year of 365.25 days, in seconds.
pub const YEAR: f64 = 365.25 * 86_400.0;

fn positive(name: &str, value: f64, unit: &str) -> Result<()> {
    if !(value.is_finite() && value > 0.0) {
        bail!("{name} {value} {unit} is not finite and positive");
    }
    Ok(())
}

fn finite(name: &str, value: f64, unit: &str) -> Result<()> {
    if !value.is_finite() {
        bail!("{name} {value} {unit} is not finite");
    }
    Ok(())
}

fn denominator(window: f64, clock_hz: f64, data_rate: f64) -> Result<f64> {
    positive("window T_w", window, "s")?;
    positive("clock rate f_c", clock_hz, "Hz")?;
    positive("data rate f_d", data_rate, "transitions per second")?;
    Ok(window.ln() + clock_hz.ln() + data_rate.ln())
}

fn checked(ln: f64, what: &str) -> Result<f64> {
    if !ln.is_finite() {
        bail!("ln MTBF of {what} is {ln}, not a number that can be compared");
    }
    Ok(ln)
}

/// Natural logarithm of MTBF = e^(t/tau) / (T_w · f_c · f_d), in ln seconds.
///
/// f_d counts data transitions per second: a data input toggling at frequency f has
/// f_d = 2f. The exponential is never formed, because t/tau reaches thousands and e^x
/// overflows a double past 709. A negative t is refused: the path fails setup, so the second
/// stage gives the first no time to resolve, and the formula does not apply. A t of zero is a
/// resolution time of zero.
pub fn ln_mtbf(t: f64, tau: f64, window: f64, clock_hz: f64, data_rate: f64) -> Result<f64> {
    finite("resolution time t", t, "s")?;
    if t < 0.0 {
        bail!("resolution time t = {t:e} s is negative: the path fails setup, so there is no resolution time and no MTBF");
    }
    positive("tau", tau, "s")?;
    let below = denominator(window, clock_hz, data_rate)?;
    checked(t / tau - below, &format!("t = {t} s and tau = {tau} s"))
}

/// MTBF/N of N independent synchronizers, in ln seconds.
pub fn ln_mtbf_of(ln_single: f64, synchronizers: u64) -> Result<f64> {
    finite("ln MTBF of one synchronizer", ln_single, "ln s")?;
    if synchronizers == 0 {
        bail!("synchronizer count 0: the MTBF of no synchronizer is undefined");
    }
    Ok(ln_single - (synchronizers as f64).ln())
}

/// ln MTBF of a flip-flop with the exponent split at the falling clock edge:
/// t_master/tau_master + t_slave/tau_slave, with t_master + t_slave = t
/// (doc/method.rst, Timing and MTBF).
pub fn ln_mtbf_split(
    t_master: f64,
    tau_master: f64,
    t_slave: f64,
    tau_slave: f64,
    window: f64,
    clock_hz: f64,
    data_rate: f64,
) -> Result<f64> {
    finite("master's resolution time t_m", t_master, "s")?;
    finite("slave's resolution time t_s", t_slave, "s")?;
    positive("master's tau", tau_master, "s")?;
    positive("slave's tau", tau_slave, "s")?;
    let below = denominator(window, clock_hz, data_rate)?;
    let exponent = t_master / tau_master + t_slave / tau_slave;
    checked(exponent - below, &format!("t_m = {t_master} s, t_s = {t_slave} s"))
}

/// Leading number and the unit after it, optionally separated by blanks.
fn number_and_unit<'a>(what: &str, text: &'a str) -> Result<(f64, &'a str)> {
    let trimmed = text.trim();
    if trimmed.is_empty() {
        bail!("{what} \"{text}\" is empty");
    }
    let end = trimmed.find(|c: char| !(c.is_ascii_digit() || ".+-eE".contains(c))).unwrap_or(trimmed.len());
    let (number, unit) = trimmed.split_at(end);
    let Ok(value) = number.parse::<f64>() else {
        bail!("{what} \"{text}\" does not start with a number");
    };
    Ok((value, unit.trim()))
}

fn scaled(what: &str, text: &str, units: &[(&str, f64)], known: &str) -> Result<f64> {
    let (value, unit) = number_and_unit(what, text)?;
    let Some(&(_, factor)) = units.iter().find(|(name, _)| *name == unit) else {
        bail!("{what} \"{text}\": unknown unit \"{unit}\" (known: {known})");
    };
    let value = value * factor;
    if !(value.is_finite() && value > 0.0) {
        bail!("{what} \"{text}\" is not finite and positive");
    }
    Ok(value)
}

/// Frequency in hertz from "1GHz", "500 MHz", "2.5e9" or "1e9Hz". Units are Hz, kHz, MHz
/// and GHz in SI case; a bare number is hertz.
pub fn parse_frequency(text: &str) -> Result<f64> {
    let units = [("", 1.0), ("Hz", 1.0), ("kHz", 1e3), ("MHz", 1e6), ("GHz", 1e9)];
    scaled("frequency", text, &units, "Hz, kHz, MHz, GHz, or none for Hz")
}

/// Data transitions per second from "1e8" or "1e8/s".
pub fn parse_rate(text: &str) -> Result<f64> {
    let units = [("", 1.0), ("/s", 1.0)];
    scaled("data rate", text, &units, "/s, or none")
}

/// Duration in seconds from "36s", "5min", "10h", "3d" or "10y". A year is 365.25 days.
/// A bare number is refused, because "10" could mean seconds or years.
pub fn parse_duration(text: &str) -> Result<f64> {
    let units = [("s", 1.0), ("min", 60.0), ("h", 3600.0), ("d", 86_400.0), ("y", YEAR)];
    scaled("duration", text, &units, "s, min, h, d, y")
}

/// "2.59e15 s" from ln seconds alone, so that e^3300 prints as well as e^30.
pub fn power_of_ten(ln_seconds: f64) -> String {
    format!("{} s", power_text(ln_seconds))
}

fn power_text(ln: f64) -> String {
    if !ln.is_finite() {
        return format!("not finite (ln {ln})");
    }
    let decades = ln / std::f64::consts::LN_10;
    let mut exponent = decades.floor();
    let mut mantissa = (10f64.powf(decades - exponent) * 100.0).round() / 100.0;
    // 9.996 rounds up to 10.00
    if mantissa >= 10.0 {
        mantissa /= 10.0;
        exponent += 1.0;
    }
    format!("{mantissa:.2}e{exponent:.0}")
}

/// The power of ten in seconds, and in years as well from one year up.
pub fn seconds_and_years(ln_seconds: f64) -> String {
    let seconds = power_of_ten(ln_seconds);
    if !ln_seconds.is_finite() {
        return seconds;
    }
    let ln_years = ln_seconds - YEAR.ln();
    if ln_years < 0.0 {
        return seconds;
    }
    // three significant digits, decided after rounding
    let value = ln_years.min(10.0).exp();
    let years = match value {
        v if v < 9.995 => format!("{v:.2}"),
        v if v < 99.95 => format!("{v:.1}"),
        v if v < 9999.5 => format!("{v:.0}"),
        _ => power_text(ln_years),
    };
    format!("{seconds} ({years} years)")
}

/// MTBF/N of one cell at one corner, or the setup failure that leaves it none.
#[derive(Clone, Debug, PartialEq)]
pub enum Outcome {
    /// ln of MTBF/N, ln seconds.
    Mtbf(f64),
    /// The first stage's path fails setup: its slack t, negative, seconds.
    SetupFails(f64),
}

/// MTBF/N of N synchronizers, or a setup failure when t is negative.
pub fn outcome(t: f64, tau: f64, window: f64, clock_hz: f64, data_rate: f64, synchronizers: u64) -> Result<Outcome> {
    // checked before the setup failure too: a garbled input is an error, not a failure
    finite("resolution time t", t, "s")?;
    positive("tau", tau, "s")?;
    denominator(window, clock_hz, data_rate)?;
    if synchronizers == 0 {
        bail!("synchronizer count 0: the MTBF of no synchronizer is undefined");
    }
    if t < 0.0 {
        return Ok(Outcome::SetupFails(t));
    }
    Ok(Outcome::Mtbf(ln_mtbf_of(ln_mtbf(t, tau, window, clock_hz, data_rate)?, synchronizers)?))
}

fn setup_text(t: f64) -> String {
    format!("fails setup by {:.3} ps (t = {:.3} ps), so there is no resolution time and no MTBF", -t * 1e12, t * 1e12)
}

#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub label: String,
    pub outcome: Outcome,
}

/// Setup failures first, the most negative t first; then MTBFs, the least first.
fn rank(outcome: &Outcome) -> (u8, f64) {
    match outcome {
        Outcome::SetupFails(t) => (0, *t),
        Outcome::Mtbf(ln) => (1, *ln),
    }
}

/// The entry of least MTBF, where a setup failure is less than any MTBF; the first of equal ones.
pub fn worst(entries: &[Entry]) -> Option<&Entry> {
    entries.iter().min_by(|a, b| {
        let (a, b) = (rank(&a.outcome), rank(&b.outcome));
        a.0.cmp(&b.0).then(a.1.total_cmp(&b.1))
    })
}

#[derive(Clone, Debug, PartialEq)]
pub enum Verdict {
    Pass { worst: String, ln_mtbf: f64, ln_required: f64 },
    Fail { worst: String, ln_mtbf: f64, ln_required: f64 },
    /// The worst corner fails setup: a failure with no MTBF.
    SetupFails { worst: String, t: f64 },
    /// No entry, or a value that cannot be compared: never a pass.
    Undecided { reason: String },
}

impl Verdict {
    pub fn passed(&self) -> bool {
        matches!(self, Verdict::Pass { .. })
    }
}

impl fmt::Display for Verdict {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Verdict::Pass { worst, ln_mtbf, ln_required } | Verdict::Fail { worst, ln_mtbf, ln_required } => {
                let (word, relation) = if self.passed() { ("PASS", "meets") } else { ("FAIL", "is short of") };
                write!(
                    f,
                    "{word}: the worst, {worst}, has MTBF {}, which {relation} the required {}",
                    seconds_and_years(*ln_mtbf),
                    seconds_and_years(*ln_required)
                )
            }
            Verdict::SetupFails { worst, t } => write!(f, "FAIL: the worst, {worst}, {}", setup_text(*t)),
            Verdict::Undecided { reason } => write!(f, "UNDECIDED: {reason}"),
        }
    }
}

/// The worst entry against the required MTBF (ln seconds); an MTBF equal to it meets it.
pub fn verdict(entries: &[Entry], ln_required: f64) -> Verdict {
    if !ln_required.is_finite() {
        return Verdict::Undecided { reason: format!("required ln MTBF {ln_required} is not finite") };
    }
    for entry in entries {
        match entry.outcome {
            Outcome::Mtbf(ln) if !ln.is_finite() => {
                return Verdict::Undecided { reason: format!("{} has ln MTBF {ln}", entry.label) };
            }
            Outcome::SetupFails(t) if !(t.is_finite() && t < 0.0) => {
                return Verdict::Undecided { reason: format!("{} fails setup at a slack of {t} s, which is not negative", entry.label) };
            }
            _ => {}
        }
    }
    let Some(least) = worst(entries) else {
        return Verdict::Undecided { reason: "no corner to judge".into() };
    };
    let worst = least.label.clone();
    match least.outcome {
        Outcome::SetupFails(t) => Verdict::SetupFails { worst, t },
        Outcome::Mtbf(ln_mtbf) if ln_mtbf >= ln_required => Verdict::Pass { worst, ln_mtbf, ln_required },
        Outcome::Mtbf(ln_mtbf) => Verdict::Fail { worst, ln_mtbf, ln_required },
    }
}

/// The two stages of a synchronizer.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Stages {
    /// Two flip-flops on one clock edge: t is the setup slack of the path between them.
    Flops,
    /// Two latches, the second enabled through the inverter: t is the time from the first
    /// latch's closing edge to the second's, less what the data needs, from OpenSTA's
    /// time-borrowing lines.
    Latches,
}

/// One cell at one corner, every time in seconds. Method one (the Liberty's) decides;
/// method two is shown beside it.
#[derive(Clone, Debug)]
pub struct Report {
    pub stages: Stages,
    pub cell: String,
    pub kit: String,
    pub corner: String,
    pub netlist: String,
    pub tau_one: f64,
    pub window_one: f64,
    pub tau_two: f64,
    pub window_two: f64,
    pub t: f64,
    /// The OpenSTA report lines t came from, as they are; of latches, each term of t with the
    /// lines it came from.
    pub t_lines: Vec<String>,
    pub clock_hz: f64,
    pub data_rate: f64,
    pub synchronizers: u64,
    pub required: f64,
}

impl Report {
    /// Method one's MTBF/N, or the setup failure.
    pub fn outcome(&self) -> Result<Outcome> {
        outcome(self.t, self.tau_one, self.window_one, self.clock_hz, self.data_rate, self.synchronizers)
    }

    pub fn text(&self) -> Result<String> {
        if self.t_lines.is_empty() {
            bail!("{} at {} {}: no OpenSTA report lines for t", self.cell, self.kit, self.corner);
        }
        positive("required MTBF", self.required, "s")?;
        let n = self.synchronizers;
        let one = self.outcome()?;
        let two = outcome(self.t, self.tau_two, self.window_two, self.clock_hz, self.data_rate, n)?;
        let ln_required = self.required.ln();
        let judged = verdict(&[Entry { label: self.corner.clone(), outcome: one.clone() }], ln_required);
        if let Verdict::Undecided { reason } = &judged {
            bail!("{} at {} {}: verdict undecided: {reason}", self.cell, self.kit, self.corner);
        }

        let mut out = String::new();
        let mut row = |label: &str, value: String| out.push_str(&format!("  {label:<34} {value}\n"));
        row("cell", self.cell.clone());
        row("kit", self.kit.clone());
        row("corner", self.corner.clone());
        row("netlist", self.netlist.clone());
        row("clock rate f_c", format!("{:e} Hz", self.clock_hz));
        row("data rate f_d", format!("{:e} data transitions per second", self.data_rate));
        row("synchronizers N", n.to_string());
        let formula = match self.stages {
            Stages::Flops => "",
            Stages::Latches => " = period/2 + t_inv - t_su,2 - (t_DQ - t_su,1)",
        };
        row("resolution time t", format!("{:.3} ps{formula}, from OpenSTA:", self.t * 1e12));
        for line in &self.t_lines {
            out.push_str(&format!("    {line}\n"));
        }
        if let Outcome::SetupFails(t) = one {
            out.push_str(&format!("  the path from the first stage to the second {}\n", setup_text(t)));
        }

        out.push_str(&format!("  {:<34} {:>10} {:>10} {:>12}   {}\n", "method", "tau (ps)", "T_w (ps)", "ln MTBF", "MTBF"));
        let mut result = |label: &str, tau: f64, window: f64, ln: Option<f64>| {
            let (ln, mtbf) = match ln {
                Some(ln) => (format!("{ln:.4}"), seconds_and_years(ln)),
                None => ("-".into(), "none: the path fails setup".into()),
            };
            out.push_str(&format!("  {label:<34} {:>10.4} {:>10.4} {ln:>12}   {mtbf}\n", tau * 1e12, window * 1e12))
        };
        let plural = if n == 1 { "" } else { "s" };
        for (name, tau, window, all) in [("one, counting", self.tau_one, self.window_one, &one), ("two, histogram", self.tau_two, self.window_two, &two)] {
            match all {
                Outcome::Mtbf(ln_n) => {
                    let single = ln_mtbf(self.t, tau, window, self.clock_hz, self.data_rate)?;
                    result(&format!("{name}, 1 synchronizer"), tau, window, Some(single));
                    if n > 1 {
                        result(&format!("{name}, {n} synchronizer{plural}"), tau, window, Some(*ln_n));
                    }
                }
                Outcome::SetupFails(_) => result(name, tau, window, None),
            }
        }
        out.push_str(&format!("  {:<34} {:>10} {:>10} {ln_required:>12.4}   {}\n", "required", "", "", seconds_and_years(ln_required)));
        out.push_str(&format!("  verdict at this corner, method one: {judged}\n"));
        match (self.stages, &one) {
            (_, Outcome::SetupFails(_)) => {}
            (Stages::Flops, _) => out.push_str(
                "  The slave's tau is not measured yet, so the exponent is not split at the falling clock edge \
                 (doc/method.rst, Timing and MTBF): t/tau counts all of t at the master's tau.\n",
            ),
            (Stages::Latches, _) => out.push_str(
                "  The first latch holds the state in its own loop from its closing edge to the end of t, \
                 so t/tau counts all of t at its tau.\n",
            ),
        }
        Ok(out)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(got: f64, want: f64, share: f64) -> bool {
        ((got - want) / want).abs() < share
    }

    #[test]
    fn hand_value() {
        // e^50 / (20e-12 · 1e9 · 1e8) = 5.1847055e21 / 2e6 = 2.5923527e15 s
        let ln = ln_mtbf(1e-9, 20e-12, 20e-12, 1e9, 1e8).unwrap();
        assert!(close(ln.exp(), 2.5923527e15, 1e-3), "{}", ln.exp());
        assert_eq!(power_of_ten(ln), "2.59e15 s");
    }

    #[test]
    fn data_frequency_counted_as_rate_halves_the_mtbf() {
        let rate = ln_mtbf(1e-9, 20e-12, 20e-12, 1e9, 1e8).unwrap();
        let doubled = ln_mtbf(1e-9, 20e-12, 20e-12, 1e9, 2e8).unwrap();
        let ratio = (rate - doubled).exp();
        assert!(close(ratio, 2.0, 1e-12), "{ratio}");
    }

    #[test]
    fn thousand_synchronizers_at_ten_hours_give_36_seconds() {
        let one = parse_duration("10h").unwrap();
        let all = ln_mtbf_of(one.ln(), 1000).unwrap();
        assert!(close(all.exp(), 36.0, 1e-12), "{}", all.exp());
        assert!(close(all.exp(), parse_duration("36s").unwrap(), 1e-12));
        assert_eq!(ln_mtbf_of(one.ln(), 1).unwrap(), one.ln());
    }

    #[test]
    fn no_synchronizer_refused() {
        let e = ln_mtbf_of(10.0, 0).unwrap_err();
        assert!(e.to_string().contains("0"), "{e}");
        assert!(ln_mtbf_of(f64::NAN, 1).is_err());
        assert!(ln_mtbf_of(f64::INFINITY, 1).is_err());
    }

    #[test]
    fn exponent_of_3300() {
        // tau 3 ps at 100 MHz: t = 9.9 ns, t/tau = 3300;
        // ln = 3300 − ln(20e-12 · 1e8 · 1e7) = 3300 − ln 2e4 = 3290.0965, 10^1428.8708 = 7.43e1428
        let ln = ln_mtbf(9.9e-9, 3e-12, 20e-12, 1e8, 1e7).unwrap();
        assert!(ln.is_finite() && (ln - 3290.096512447464).abs() < 1e-9, "{ln}");
        assert_eq!(power_of_ten(ln), "7.43e1428 s");
        // 3300 / ln 10 = 1433.17179, 10^0.17179 = 1.485
        let text = power_of_ten(3300.0);
        assert_eq!(text, "1.49e1433 s");
        assert!(!text.contains("inf") && !text.contains("NaN"));
    }

    #[test]
    fn power_of_ten_below_one_second_and_at_a_rounding_edge() {
        // e^-50 = 1.9287e-22
        assert_eq!(power_of_ten(-50.0), "1.93e-22 s");
        assert_eq!(power_of_ten(0.0), "1.00e0 s");
        assert_eq!(power_of_ten(9.996e15f64.ln()), "1.00e16 s");
        assert_eq!(power_of_ten(9.994e15f64.ln()), "9.99e15 s");
        assert!(power_of_ten(f64::NAN).starts_with("not finite"));
    }

    #[test]
    fn years_beside_seconds_from_one_year_up() {
        assert_eq!(seconds_and_years(36f64.ln()), "3.60e1 s");
        assert_eq!(seconds_and_years((10.0 * YEAR).ln()), "3.16e8 s (10.0 years)");
        assert_eq!(seconds_and_years(YEAR.ln()), "3.16e7 s (1.00 years)");
        assert_eq!(seconds_and_years((0.99 * YEAR).ln()), "3.12e7 s");
        // 2.5923527e15 s / 31557600 s = 8.2146e7 years
        assert_eq!(seconds_and_years(2.5923527e15f64.ln()), "2.59e15 s (8.21e7 years)");
    }

    #[test]
    fn no_mtbf_below_zero_and_the_least_one_at_zero() {
        // t = 0: ln = −ln(20e-12 · 1e9 · 1e8) = −ln 2e6 = −14.5087, MTBF 5.00e-7 s
        for zero in [0.0, -0.0] {
            let ln = ln_mtbf(zero, 20e-12, 20e-12, 1e9, 1e8).unwrap();
            assert!((ln + 2e6f64.ln()).abs() < 1e-12, "{ln}");
            assert_eq!(power_of_ten(ln), "5.00e-7 s");
            assert_eq!(outcome(zero, 20e-12, 20e-12, 1e9, 1e8, 1).unwrap(), Outcome::Mtbf(ln));
        }
        // just above zero: 1 as / 20 ps = 5e-8 more
        let above = ln_mtbf(1e-18, 20e-12, 20e-12, 1e9, 1e8).unwrap();
        assert!((above + 2e6f64.ln() - 5e-8).abs() < 1e-12, "{above}");
        // just below zero, and the 5 GHz slack of dfxtp_1
        for t in [-1e-18, -225e-12] {
            let e = ln_mtbf(t, 20e-12, 20e-12, 1e9, 1e8).unwrap_err().to_string();
            assert!(e.contains("fails setup") && e.contains("no MTBF"), "{e}");
            assert_eq!(outcome(t, 20e-12, 20e-12, 1e9, 1e8, 1).unwrap(), Outcome::SetupFails(t));
        }
        // a setup failure does not excuse a garbled input
        assert!(outcome(-1e-12, 0.0, 20e-12, 1e9, 1e8, 1).is_err());
        assert!(outcome(-1e-12, 20e-12, f64::NAN, 1e9, 1e8, 1).is_err());
        assert!(outcome(-1e-12, 20e-12, 20e-12, 1e9, 1e8, 0).is_err());
        assert!(outcome(f64::NEG_INFINITY, 20e-12, 20e-12, 1e9, 1e8, 1).is_err());
    }

    #[test]
    fn bad_inputs_refused_by_name() {
        let good = (1e-9, 20e-12, 20e-12, 1e9, 1e8);
        assert!(ln_mtbf(good.0, good.1, good.2, good.3, good.4).is_ok());
        for bad in [0.0, -1e-12, f64::NAN, f64::INFINITY] {
            let e = ln_mtbf(good.0, bad, good.2, good.3, good.4).unwrap_err().to_string();
            assert!(e.contains("tau"), "{e}");
            let e = ln_mtbf(good.0, good.1, bad, good.3, good.4).unwrap_err().to_string();
            assert!(e.contains("window"), "{e}");
            let e = ln_mtbf(good.0, good.1, good.2, bad, good.4).unwrap_err().to_string();
            assert!(e.contains("clock"), "{e}");
            let e = ln_mtbf(good.0, good.1, good.2, good.3, bad).unwrap_err().to_string();
            assert!(e.contains("data rate"), "{e}");
        }
        for bad in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            let e = ln_mtbf(bad, good.1, good.2, good.3, good.4).unwrap_err().to_string();
            assert!(e.contains("resolution time t"), "{e}");
        }
        // just inside: the least positive normal tau still gives a finite exponent for a small t
        assert!(ln_mtbf(1e-300, f64::MIN_POSITIVE, good.2, good.3, good.4).is_ok());
        // an exponent that overflows is refused, not returned as inf
        assert!(ln_mtbf(1.0, 5e-324, good.2, good.3, good.4).is_err());
    }

    #[test]
    fn split_exponent_with_unequal_taus_in_both_orders() {
        // t_m = 500 ps, t_s = 100 ps, T_w = 20 ps, f_c = 1 GHz, f_d = 1e8; ln 2e6 = 14.5086577385
        // tau_m 20 ps, tau_s 25 ps: 25 + 4 = 29, ln = 14.4913422615
        let a = ln_mtbf_split(500e-12, 20e-12, 100e-12, 25e-12, 20e-12, 1e9, 1e8).unwrap();
        assert!((a - 14.491342261475781).abs() < 1e-9, "{a}");
        // tau_m 25 ps, tau_s 20 ps: 20 + 5 = 25, ln = 10.4913422615
        let b = ln_mtbf_split(500e-12, 25e-12, 100e-12, 20e-12, 20e-12, 1e9, 1e8).unwrap();
        assert!((b - 10.491342261475781).abs() < 1e-9, "{b}");
        // equal taus: the single formula
        let split = ln_mtbf_split(500e-12, 20e-12, 100e-12, 20e-12, 20e-12, 1e9, 1e8).unwrap();
        let single = ln_mtbf(600e-12, 20e-12, 20e-12, 1e9, 1e8).unwrap();
        assert!((split - single).abs() < 1e-12);
        assert!(ln_mtbf_split(500e-12, 20e-12, 100e-12, 0.0, 20e-12, 1e9, 1e8).unwrap_err().to_string().contains("slave"));
        assert!(ln_mtbf_split(500e-12, -1.0, 100e-12, 20e-12, 20e-12, 1e9, 1e8).unwrap_err().to_string().contains("master"));
        assert!(ln_mtbf_split(f64::NAN, 20e-12, 100e-12, 20e-12, 20e-12, 1e9, 1e8).is_err());
        assert!(ln_mtbf_split(500e-12, 20e-12, 100e-12, 20e-12, 20e-12, 1e9, 0.0).is_err());
    }

    #[test]
    fn frequencies() {
        for (text, hz) in [("1GHz", 1e9), ("500 MHz", 5e8), ("100MHz", 1e8), ("2.5e9", 2.5e9), ("1e9Hz", 1e9), ("32 kHz", 3.2e4), (" 1e-3 ", 1e-3)] {
            assert_eq!(parse_frequency(text).unwrap(), hz, "{text}");
        }
        for text in ["", "  ", "GHz", "fast", "1.2.3GHz", "1ghz", "1 MHZ", "1 THz", "1GHzz", "0", "0GHz", "-1GHz", "inf", "NaN", "1e400", "1e300GHz"] {
            let e = parse_frequency(text).unwrap_err().to_string();
            assert!(e.contains(&format!("\"{text}\"")), "{text}: {e}");
        }
    }

    #[test]
    fn rates() {
        for (text, rate) in [("1e8", 1e8), ("1e8/s", 1e8), ("2e8 /s", 2e8), ("5000", 5e3)] {
            assert_eq!(parse_rate(text).unwrap(), rate, "{text}");
        }
        for text in ["", "/s", "many", "1e8/h", "1e8 Hz", "0", "0/s", "-1e8", "1e8//s"] {
            let e = parse_rate(text).unwrap_err().to_string();
            assert!(e.contains(&format!("\"{text}\"")), "{text}: {e}");
        }
    }

    #[test]
    fn durations() {
        for (text, seconds) in [
            ("10y", 315_576_000.0),
            ("36s", 36.0),
            ("10h", 36_000.0),
            ("3d", 259_200.0),
            ("1e9s", 1e9),
            ("5min", 300.0),
            ("5 min", 300.0),
        ] {
            assert_eq!(parse_duration(text).unwrap(), seconds, "{text}");
        }
        for text in ["", "y", "ten years", "10", "10 years", "5m", "10Y", "0s", "0y", "-1h", "1e400s", "1e301y", "1.2.3s"] {
            let e = parse_duration(text).unwrap_err().to_string();
            assert!(e.contains(&format!("\"{text}\"")), "{text}: {e}");
        }
    }

    fn entry(label: &str, ln_mtbf: f64) -> Entry {
        Entry { label: label.into(), outcome: Outcome::Mtbf(ln_mtbf) }
    }

    fn setup(label: &str, t: f64) -> Entry {
        Entry { label: label.into(), outcome: Outcome::SetupFails(t) }
    }

    #[test]
    fn worst_corner_in_both_orders() {
        let up = [entry("nominal", 30.0), entry("hot-slow", 20.0)];
        let down = [entry("hot-slow", 20.0), entry("nominal", 30.0)];
        assert_eq!(worst(&up).unwrap().label, "hot-slow");
        assert_eq!(worst(&down).unwrap().label, "hot-slow");
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn a_setup_failure_is_worse_than_any_mtbf_in_both_orders() {
        let up = [entry("nominal", -20.0), setup("hot-slow", -1e-12)];
        let down = [setup("hot-slow", -1e-12), entry("nominal", -20.0)];
        for entries in [&up, &down] {
            assert_eq!(worst(entries).unwrap().label, "hot-slow");
            let judged = verdict(entries, -30.0);
            assert!(matches!(&judged, Verdict::SetupFails { worst, .. } if worst == "hot-slow"), "{judged:?}");
            assert!(!judged.passed());
            let text = judged.to_string();
            assert!(text.starts_with("FAIL: the worst, hot-slow, fails setup by 1.000 ps"), "{text}");
            assert!(text.contains("no resolution time") && !text.contains("e-"), "{text}");
        }
        // of two setup failures, the larger one
        let up = [setup("nominal", -1e-12), setup("hot-slow", -2e-12)];
        let down = [setup("hot-slow", -2e-12), setup("nominal", -1e-12)];
        assert_eq!(worst(&up).unwrap().label, "hot-slow");
        assert_eq!(worst(&down).unwrap().label, "hot-slow");
        // a setup failure with a slack that is not negative cannot be judged
        assert!(matches!(verdict(&[setup("nominal", 0.0)], 0.0), Verdict::Undecided { .. }));
        assert!(matches!(verdict(&[setup("nominal", f64::NAN)], 0.0), Verdict::Undecided { .. }));
    }

    #[test]
    fn verdict_just_past_the_required_mtbf_on_each_side() {
        for entries in [[entry("nominal", 30.0), entry("hot-slow", 20.0)], [entry("hot-slow", 20.0), entry("nominal", 30.0)]] {
            let short = verdict(&entries, 20.0 + 1e-9);
            assert!(matches!(&short, Verdict::Fail { worst, .. } if worst == "hot-slow"), "{short:?}");
            let met = verdict(&entries, 20.0 - 1e-9);
            assert!(matches!(&met, Verdict::Pass { worst, .. } if worst == "hot-slow"), "{met:?}");
            assert!(verdict(&entries, 20.0).passed());
        }
    }

    #[test]
    fn empty_or_garbled_verdict_is_never_a_pass() {
        assert!(matches!(verdict(&[], 0.0), Verdict::Undecided { .. }));
        let nan = verdict(&[entry("nominal", 30.0), entry("hot-slow", f64::NAN)], 0.0);
        assert!(matches!(&nan, Verdict::Undecided { reason } if reason.contains("hot-slow")), "{nan:?}");
        assert!(!verdict(&[entry("nominal", 30.0)], f64::NAN).passed());
        assert!(!verdict(&[entry("nominal", f64::INFINITY)], 0.0).passed());
    }

    fn report() -> Report {
        Report {
            stages: Stages::Flops,
            cell: "sky130_fd_sc_hd__dfxtp_1".into(),
            kit: "sky130".into(),
            corner: "nominal".into(),
            netlist: "extracted".into(),
            tau_one: 20e-12,
            window_one: 20e-12,
            tau_two: 25e-12,
            window_two: 10e-12,
            t: 1e-9,
            t_lines: vec!["   1.000000   slack (MET)".into()],
            clock_hz: 1e9,
            data_rate: 1e8,
            synchronizers: 1000,
            required: 10.0 * YEAR,
        }
    }

    #[test]
    fn the_report_prints_the_inverter_after_qn() {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sta/qn_inverter.txt");
        let timed = crate::sta::parse_report(&std::fs::read_to_string(&path).unwrap(), &path, 1e-12).unwrap();
        let report = Report { cell: "DFFHQNx1_ASAP7_75t_R".into(), kit: "asap7".into(), t: timed.slack, t_lines: timed.lines, ..report() };
        let text = report.text().unwrap();
        assert!(text.contains("    57.582310   57.582310 v _2_/QN (DFFHQNx1_ASAP7_75t_R)\n"), "{text}");
        assert!(text.contains("    10.172873   67.755180 ^ first_inv/Y (INVx1_ASAP7_75t_R)\n"), "{text}");
        assert!(text.contains("resolution time t                  928.198 ps"), "{text}");
    }

    #[test]
    fn report_text() {
        let text = report().text().unwrap();
        for part in [
            "sky130_fd_sc_hd__dfxtp_1",
            "extracted",
            "1e9 Hz",
            "1e8 data transitions per second",
            "synchronizers N                    1000",
            "1000.000 ps, from OpenSTA:\n       1.000000   slack (MET)\n",
            // one synchronizer 2.59e15 s; 1000 of them 2.59e12 s, ln 35.4913 − ln 1000 = 28.5836
            "2.59e15 s (8.21e7 years)",
            "28.5836   2.59e12 s (8.21e4 years)",
            "3.16e8 s (10.0 years)",
            "PASS: the worst, nominal,",
            "The slave's tau is not measured yet",
        ] {
            assert!(text.contains(part), "missing {part:?} in\n{text}");
        }
        // method two: 40 − ln(10e-12 · 1e9 · 1e8) = 40 − ln 1e6 = 26.1845
        assert!(text.contains("26.1845"), "{text}");
        assert!(!text.contains("NaN") && !text.contains("inf"));
    }

    /// A figure such as "2.59e15 s" on the line.
    fn seconds_figure(line: &str) -> bool {
        let words: Vec<&str> = line.split_whitespace().collect();
        words.windows(2).any(|w| w[1] == "s" && w[0].contains('e') && w[0].parse::<f64>().is_ok())
    }

    fn rows(text: &str, head: &str) -> usize {
        text.lines().filter(|l| l.trim_start().starts_with(head)).count()
    }

    #[test]
    fn one_synchronizer_prints_each_method_once() {
        let text = Report { synchronizers: 1, ..report() }.text().unwrap();
        assert_eq!(rows(&text, "one, counting"), 1, "{text}");
        assert_eq!(rows(&text, "two, histogram"), 1, "{text}");
        assert!(text.contains("one, counting, 1 synchronizer ") && text.contains("2.59e15 s (8.21e7 years)"), "{text}");
        assert!(!text.contains("synchronizers  "), "{text}");
        // two: both rows
        let text = Report { synchronizers: 2, ..report() }.text().unwrap();
        assert_eq!(rows(&text, "one, counting"), 2, "{text}");
        assert_eq!(rows(&text, "two, histogram"), 2, "{text}");
        assert!(text.contains("one, counting, 2 synchronizers"), "{text}");
    }

    #[test]
    fn report_of_negative_slack_fails_setup_without_an_mtbf() {
        // the slack of dfxtp_1 at 5 GHz
        for n in [1, 1000] {
            let lines = vec!["  -0.225000   slack (VIOLATED)".into()];
            let text = Report { t: -225e-12, t_lines: lines, synchronizers: n, ..report() }.text().unwrap();
            assert!(text.contains("-225.000 ps, from OpenSTA"), "{text}");
            assert!(text.contains("the path from the first stage to the second fails setup by 225.000 ps"), "{text}");
            assert!(text.contains("FAIL: the worst, nominal, fails setup by 225.000 ps (t = -225.000 ps), so there is no resolution time and no MTBF"), "{text}");
            assert_eq!(rows(&text, "one, counting"), 1, "{text}");
            assert_eq!(rows(&text, "two, histogram"), 1, "{text}");
            assert!(text.contains("none: the path fails setup"), "{text}");
            // the required MTBF is the only figure in seconds
            let figures: Vec<&str> = text.lines().filter(|l| seconds_figure(l)).collect();
            assert_eq!(figures.len(), 1, "{text}");
            assert!(figures[0].trim_start().starts_with("required"), "{text}");
            assert!(!text.contains("t/tau"), "{text}");
        }
        // just below zero fails setup, zero and just above have an MTBF
        let below = Report { t: -1e-18, ..report() }.text().unwrap();
        assert!(below.contains("fails setup") && below.contains("FAIL"), "{below}");
        for t in [0.0, 1e-18] {
            let text = Report { t, ..report() }.text().unwrap();
            assert!(!text.contains("fails setup"), "{text}");
            // MTBF/1000 at t = 0: 5.00e-7 s / 1000
            assert!(text.contains("5.00e-10 s") && text.contains("FAIL: the worst, nominal, has MTBF 5.00e-10 s"), "{text}");
        }
    }

    #[test]
    fn a_latch_report_counts_t_at_the_first_latchs_tau() {
        let lines = vec!["period/2    1000.000 ps   clock' nominal pulse width              1.000000".into()];
        let latch = Report { stages: Stages::Latches, t_lines: lines, ..report() };
        let text = latch.text().unwrap();
        assert!(text.contains("1000.000 ps = period/2 + t_inv - t_su,2 - (t_DQ - t_su,1), from OpenSTA:\n    period/2"), "{text}");
        assert!(text.contains("The first latch holds the state in its own loop") && !text.contains("slave"), "{text}");
        // the same MTBF as two flip-flops with the same t
        let flops = report().text().unwrap();
        assert!(flops.contains("The slave's tau") && !flops.contains("first latch") && !flops.contains("period/2"), "{flops}");
        assert_eq!(latch.outcome().unwrap(), report().outcome().unwrap());
        // no resolution time, no note
        let short = Report { stages: Stages::Latches, t: -1e-12, ..latch }.text().unwrap();
        assert!(short.contains("fails setup") && !short.contains("first latch holds"), "{short}");
    }

    #[test]
    fn report_just_past_the_required_mtbf() {
        // MTBF/N of method one is e^50 / 2e9 s
        let ln = 50.0 - 2e9f64.ln();
        let met = Report { required: (ln - 1e-9).exp(), ..report() }.text().unwrap();
        assert!(met.contains("PASS"), "{met}");
        let short = Report { required: (ln + 1e-9).exp(), ..report() }.text().unwrap();
        assert!(short.contains("FAIL"), "{short}");
    }

    #[test]
    fn report_refuses_missing_or_garbled_inputs() {
        assert!(Report { t_lines: Vec::new(), ..report() }.text().is_err());
        assert!(Report { required: 0.0, ..report() }.text().is_err());
        assert!(Report { synchronizers: 0, ..report() }.text().is_err());
        assert!(Report { tau_two: 0.0, ..report() }.text().is_err());
        assert!(Report { window_one: f64::NAN, ..report() }.text().is_err());
        assert!(Report { t: f64::INFINITY, ..report() }.text().is_err());
    }
}
