use super::{number, Bench, START, STEP_FLOOR};
use crate::deck;
use crate::ngspice::Record;
use anyhow::{anyhow, bail, Context, Result};

/// Capacitance bench: quiet time after each edge.
const CHARGE_QUIET: f64 = 1.5e-9;

pub const CHARGE_KNOWN: &[&str] = &["charge"];

/// Capacitance of one input pin by charge, the other inputs held at the given levels.
pub(super) fn capacitance(
    b: &Bench,
    template: &str,
    pin: &str,
    nets: &[(&str, &'static str)],
    held: &[(&str, bool)],
    slew: f64,
) -> Result<f64> {
    let t = &b.ctx.thresholds;
    let vdd = b.vdd();
    let net = nets
        .iter()
        .find(|(p, _)| *p == pin)
        .map(|(_, n)| *n)
        .ok_or_else(|| anyhow!("pin {} has no net", pin))?;
    let r = t.ramp(slew, true);
    let f = t.ramp(slew, false);
    let t1 = START;
    let t2 = t1 + r + CHARGE_QUIET;
    let t3 = t2 + f + CHARGE_QUIET;
    let t4 = t3 + r + CHARGE_QUIET;
    let stop = t4 + f + CHARGE_QUIET;
    let step = (r.min(f) / 50.0).max(STEP_FLOOR);
    let held_lines: Vec<String> = held
        .iter()
        .map(|(p, high)| -> Result<String> {
            let n = nets
                .iter()
                .find(|(q, _)| q == p)
                .map(|(_, n)| *n)
                .ok_or_else(|| anyhow!("pin {} has no net", p))?;
            Ok(format!("vheld_{n} {n} 0 {}", if *high { "{vdd}" } else { "0" }))
        })
        .collect::<Result<_>>()?;
    let held_text = if held.is_empty() {
        "none".to_string()
    } else {
        held.iter()
            .map(|(p, h)| format!("{} {}", p, if *h { "high" } else { "low" }))
            .collect::<Vec<_>>()
            .join(", ")
    };
    let mut v = b.values();
    v.set("pin", pin)
        .set("held_text", held_text)
        .set("held", held_lines.join("\n"))
        .set("net", net)
        .set("t1", number(t1))
        .set("t1_end", number(t1 + r))
        .set("t2", number(t2))
        .set("t2_end", number(t2 + f))
        .set("t3", number(t3))
        .set("t3_end", number(t3 + r))
        .set("t4", number(t4))
        .set("t4_end", number(t4 + f))
        .set("tstep", number(step))
        .set("tstop", number(stop))
        .set("tmax", number(step))
        .set("instance", b.instance(nets)?);
    let deck = deck::render(template, &v)?;
    let records = b.run(&format!("capacitance-{pin}"), &deck, CHARGE_KNOWN, 1, &|lines| {
        lines / 2
    })?;
    pin_capacitance(&records, vdd).with_context(|| format!("{} pin {}", b.cell.name, pin))
}

/// Capacitance from the charge records: the source delivers charge into the pin on the rise
/// (its branch current is then negative) and takes it back on the fall; rise and fall averaged.
pub fn pin_capacitance(records: &[Record], vdd: f64) -> Result<f64> {
    let value = |name: &str| -> Result<f64> {
        let found: Vec<f64> = records
            .iter()
            .filter_map(|r| r.value.as_ref().filter(|(n, _)| n == name).map(|(_, v)| *v))
            .collect();
        match found.as_slice() {
            [one] => Ok(*one),
            _ => bail!("expected one '{}' record, found {}", name, found.len()),
        }
    };
    let rise = -value("charge_rise")? / vdd;
    let fall = value("charge_fall")? / vdd;
    if !(rise > 0.0 && fall > 0.0) {
        bail!(
            "the charge over a swing is not positive (rise {:e} F, fall {:e} F)",
            rise,
            fall
        );
    }
    Ok(0.5 * (rise + fall))
}


#[cfg(test)]
mod tests {
    use super::*;
    use crate::ngspice;

    #[test]
    fn capacitance_from_charge() {
        let text = "charge pin=A charge_rise = -3.6e-15\ncharge pin=A charge_fall = 4.0e-15\nend\n";
        let records = ngspice::parse_records(text, CHARGE_KNOWN).unwrap();
        assert!((pin_capacitance(&records, 1.8).unwrap() - 3.8e-15 / 1.8).abs() < 1e-27);
        let flipped = ngspice::parse_records(&text.replace("-3.6", "3.6"), CHARGE_KNOWN).unwrap();
        assert!(pin_capacitance(&flipped, 1.8).is_err());
        let missing = ngspice::parse_records("charge pin=A charge_rise = -3.6e-15\nend\n", CHARGE_KNOWN).unwrap();
        assert!(pin_capacitance(&missing, 1.8).is_err());
    }

}
