use super::group::parse_library;
use super::model::Header;
use anyhow::{anyhow, bail, Result};
use nom::{
    branch::alt,
    bytes::complete::{tag, take_until, take_while, take_while1},
    character::complete::{char, multispace1},
    combinator::{cut, map, opt, recognize, value},
    multi::{many0, separated_list0},
    sequence::{delimited, preceded, terminated, tuple},
    IResult,
};
use std::fs;
use std::path::Path;

/// Simple attributes of the library group that we take over.
pub const KEPT: &[&str] = &[
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "default_operating_conditions",
];

/// Attributes a header must carry for our tables to mean what the kit's mean.
const REQUIRED: &[&str] = &[
    "time_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
];

/// Slew measurement thresholds, percent of the supply.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SlewThresholds {
    pub lower_rise: f64,
    pub lower_fall: f64,
    pub upper_rise: f64,
    pub upper_fall: f64,
}

/// Read the header of a Liberty file, up to its first cell.
pub fn header(path: &Path) -> Result<Header> {
    let text = text(path)?;
    parse(&text, &path.display().to_string())
}

/// A Liberty file's text; one whose name ends in `.gz` is read through zcat.
pub fn text(path: &Path) -> Result<String> {
    text_with(path, "zcat")
}

fn text_with(path: &Path, zcat: &str) -> Result<String> {
    if path.extension().and_then(|e| e.to_str()) != Some("gz") {
        let bytes = fs::read(path).map_err(|e| anyhow!("{}: cannot read: {}", path.display(), e))?;
        return Ok(String::from_utf8_lossy(&bytes).into_owned());
    }
    if !path.is_file() {
        bail!("{}: cannot read: no such file", path.display());
    }
    let out = std::process::Command::new(zcat)
        .arg(path)
        .output()
        .map_err(|e| anyhow!("{}: cannot run {} to read it: {}", path.display(), zcat, e))?;
    if !out.status.success() {
        bail!("{}: {} failed ({}): {}", path.display(), zcat, out.status, String::from_utf8_lossy(&out.stderr).trim());
    }
    Ok(String::from_utf8_lossy(&out.stdout).into_owned())
}

/// Read a Liberty header from text; messages name it "Liberty text".
pub fn header_text(text: &str) -> Result<Header> {
    parse(text, "Liberty text")
}

/// A value without its surrounding quotes.
pub fn unquote(text: &str) -> &str {
    let text = text.trim();
    if text.len() >= 2 && text.starts_with('"') && text.ends_with('"') {
        &text[1..text.len() - 1]
    } else {
        text
    }
}

/// A kept simple attribute, unquoted.
pub fn attribute<'a>(header: &'a Header, name: &str) -> Option<&'a str> {
    header.attributes.iter().find(|(n, _)| n == name).map(|(_, v)| unquote(v))
}

/// A kept simple attribute that must be a finite number.
pub fn number(header: &Header, name: &str) -> Result<f64> {
    let text = attribute(header, name).ok_or_else(|| anyhow!("the Liberty header has no {}", name))?;
    text.trim()
        .parse::<f64>()
        .ok()
        .filter(|v| v.is_finite())
        .ok_or_else(|| anyhow!("the Liberty header's {} is not a number: {}", name, text))
}

fn time_unit_parts(header: &Header) -> Result<(f64, &'static str, f64)> {
    let text = attribute(header, "time_unit").ok_or_else(|| anyhow!("the Liberty header has no time_unit"))?;
    let split = text.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(text.len());
    let (count, word) = text.split_at(split);
    let count: f64 = count
        .trim()
        .parse()
        .ok()
        .filter(|v: &f64| v.is_finite() && *v > 0.0)
        .ok_or_else(|| anyhow!("the Liberty header's time_unit has no positive count: {}", text))?;
    let (word, scale) = match word.trim().to_ascii_lowercase().as_str() {
        "s" => ("s", 1.0),
        "ms" => ("ms", 1e-3),
        "us" => ("us", 1e-6),
        "ns" => ("ns", 1e-9),
        "ps" => ("ps", 1e-12),
        "fs" => ("fs", 1e-15),
        _ => bail!("the Liberty header's time_unit has an unknown unit: {}", text),
    };
    Ok((count, word, scale))
}

/// Seconds in one time unit of the library.
pub fn time_unit_seconds(header: &Header) -> Result<f64> {
    let (count, _, scale) = time_unit_parts(header)?;
    Ok(count * scale)
}

/// The time unit as a comment names it: "ns" for 1ns, "10ps" for 10ps.
pub fn time_unit_label(header: &Header) -> Result<String> {
    let (count, word, _) = time_unit_parts(header)?;
    if count == 1.0 {
        Ok(word.to_string())
    } else {
        Ok(format!("{}{}", count, word))
    }
}

/// Farads in one capacitance unit of the library.
pub fn capacitance_unit_farads(header: &Header) -> Result<f64> {
    let (count, word) = header
        .capacitive_load_unit
        .as_ref()
        .ok_or_else(|| anyhow!("the Liberty header has no capacitive_load_unit"))?;
    if !(count.is_finite() && *count > 0.0) {
        bail!("the Liberty header's capacitive_load_unit has no positive count: {}", count);
    }
    let scale = match word.to_ascii_lowercase().as_str() {
        "ff" => 1e-15,
        "pf" => 1e-12,
        _ => bail!("the Liberty header's capacitive_load_unit has an unknown unit: {}", word),
    };
    Ok(count * scale)
}

/// The four slew thresholds; each lower one must lie below its upper one, inside 0 to 100.
pub fn slew_thresholds(header: &Header) -> Result<SlewThresholds> {
    let thresholds = SlewThresholds {
        lower_rise: number(header, "slew_lower_threshold_pct_rise")?,
        lower_fall: number(header, "slew_lower_threshold_pct_fall")?,
        upper_rise: number(header, "slew_upper_threshold_pct_rise")?,
        upper_fall: number(header, "slew_upper_threshold_pct_fall")?,
    };
    for (edge, lower, upper) in
        [("rise", thresholds.lower_rise, thresholds.upper_rise), ("fall", thresholds.lower_fall, thresholds.upper_fall)]
    {
        if !(0.0 <= lower && lower < upper && upper <= 100.0) {
            bail!("the Liberty header's {} slew thresholds are out of order: {} and {}", edge, lower, upper);
        }
    }
    Ok(thresholds)
}

#[derive(Clone, Debug)]
enum Statement<'a> {
    Simple { name: &'a str, value: &'a str },
    Complex { name: &'a str, arguments: Vec<&'a str> },
    Group { name: &'a str, arguments: Vec<&'a str>, text: &'a str },
}

fn comment(input: &str) -> IResult<&str, &str> {
    recognize(tuple((tag("/*"), take_until("*/"), tag("*/"))))(input)
}

/// Backslash at the end of a line joins it to the next.
fn continuation(input: &str) -> IResult<&str, &str> {
    recognize(tuple((char('\\'), take_while(|c| c == ' ' || c == '\t' || c == '\r'), char('\n'))))(input)
}

fn blank(input: &str) -> IResult<&str, ()> {
    value((), many0(alt((multispace1, comment, continuation))))(input)
}

fn identifier(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.')(input)
}

fn quoted(input: &str) -> IResult<&str, &str> {
    recognize(tuple((char('"'), take_while(|c| c != '"'), char('"'))))(input)
}

fn bare(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| !c.is_whitespace() && !matches!(c, ',' | '(' | ')' | ';' | '{' | '}' | '"' | ':'))(input)
}

fn arguments(input: &str) -> IResult<&str, Vec<&str>> {
    delimited(
        char('('),
        separated_list0(char(','), delimited(blank, alt((quoted, bare)), blank)),
        preceded(blank, char(')')),
    )(input)
}

fn simple_value(input: &str) -> IResult<&str, &str> {
    alt((quoted, map(take_while1(|c: char| !matches!(c, ';' | '\n' | '{' | '}' | '"')), str::trim_end)))(input)
}

fn statement(input: &str) -> IResult<&str, Statement<'_>> {
    let start = input;
    let (input, name) = terminated(identifier, blank)(input)?;
    if let Ok((rest, value)) = delimited(preceded(char(':'), blank), simple_value, preceded(blank, char(';')))(input) {
        return Ok((rest, Statement::Simple { name, value }));
    }
    let (input, arguments) = terminated(arguments, blank)(input)?;
    if let Some(body) = input.strip_prefix('{') {
        // A group that opened must close: cut keeps the innermost failure's position.
        let (rest, _) = cut(tuple((many0(preceded(blank, statement)), blank, char('}'))))(body)?;
        let text = &start[..start.len() - rest.len()];
        return Ok((rest, Statement::Group { name, arguments, text }));
    }
    let (rest, _) = opt(char(';'))(input)?;
    Ok((rest, Statement::Complex { name, arguments }))
}

fn line_of(text: &str, rest: &str) -> usize {
    text[..text.len() - rest.len()].matches('\n').count() + 1
}

fn excerpt(rest: &str) -> String {
    let line = rest.lines().next().unwrap_or("").trim();
    line.chars().take(60).collect()
}

/// Where a failed statement stopped: the end of the text or the first line it cannot read.
fn failure<'a>(text: &str, start: &'a str, error: nom::Err<nom::error::Error<&'a str>>, origin: &str) -> anyhow::Error {
    let stopped = match error {
        nom::Err::Error(e) | nom::Err::Failure(e) => e.input,
        nom::Err::Incomplete(_) => "",
    };
    let stopped = blank(stopped).map(|(rest, _)| rest).unwrap_or(stopped);
    let name = identifier(start).map(|(_, n)| n).unwrap_or("?");
    let opened = line_of(text, start);
    if stopped.is_empty() || (stopped.starts_with("/*") && !stopped.contains("*/")) {
        anyhow!("{}: the file ends inside the '{}' statement of line {}", origin, name, opened)
    } else {
        anyhow!(
            "{}: line {}: cannot read '{}' inside the '{}' statement of line {}",
            origin,
            line_of(text, stopped),
            excerpt(stopped),
            name,
            opened
        )
    }
}

fn parse(text: &str, origin: &str) -> Result<Header> {
    let rest = blank(text).map(|(r, _)| r).unwrap_or(text);
    let opening = tuple((tag("library"), blank, arguments, blank, char('{')))(rest);
    let mut rest = match opening {
        Ok((rest, (_, _, arguments, _, _))) if arguments.len() == 1 => rest,
        _ => bail!("{}: line {}: expected 'library (NAME) {{', found '{}'", origin, line_of(text, rest), excerpt(rest)),
    };

    let mut header = Header::default();
    let mut conditions: Vec<(String, String)> = Vec::new();
    loop {
        rest = blank(rest).map(|(r, _)| r).unwrap_or(rest);
        if rest.is_empty() || (rest.starts_with("/*") && !rest.contains("*/")) {
            bail!("{}: the file ends inside the library group, before its first cell", origin);
        }
        if rest.starts_with('}') {
            break;
        }
        if tuple((tag::<_, _, nom::error::Error<&str>>("cell"), blank, char('(')))(rest).is_ok() {
            break;
        }
        let start = rest;
        let (after, statement) = statement(rest).map_err(|e| failure(text, start, e, origin))?;
        rest = after;
        let line = line_of(text, start);
        match statement {
            Statement::Simple { name, value } if KEPT.contains(&name) => {
                if header.attributes.iter().any(|(n, _)| n == name) {
                    bail!("{}: line {}: {} appears twice", origin, line, name);
                }
                header.attributes.push((name.to_string(), value.to_string()));
            }
            Statement::Complex { name: "capacitive_load_unit", arguments } => {
                let unit = match arguments.as_slice() {
                    [count, word] => unquote(count)
                        .parse::<f64>()
                        .ok()
                        .filter(|v| v.is_finite())
                        .map(|v| (v, unquote(word).to_string())),
                    _ => None,
                };
                let Some(unit) = unit else {
                    bail!("{}: line {}: capacitive_load_unit needs a count and a unit: {:?}", origin, line, arguments);
                };
                if header.capacitive_load_unit.is_some() {
                    bail!("{}: line {}: capacitive_load_unit appears twice", origin, line);
                }
                header.capacitive_load_unit = Some(unit);
            }
            Statement::Complex { name: "voltage_map", arguments } => {
                let entry = match arguments.as_slice() {
                    [name, volts] => unquote(volts)
                        .parse::<f64>()
                        .ok()
                        .filter(|v| v.is_finite())
                        .map(|v| (unquote(name).to_string(), v)),
                    _ => None,
                };
                let Some(entry) = entry else {
                    bail!("{}: line {}: voltage_map needs a name and a voltage: {:?}", origin, line, arguments);
                };
                if header.voltage_maps.iter().any(|(n, _)| *n == entry.0) {
                    bail!("{}: line {}: voltage_map {} appears twice", origin, line, entry.0);
                }
                header.voltage_maps.push(entry);
            }
            Statement::Group { name: "operating_conditions", arguments, text: group } => {
                let [name] = arguments.as_slice() else {
                    bail!("{}: line {}: operating_conditions needs one name", origin, line);
                };
                conditions.push((unquote(name).to_string(), group.to_string()));
            }
            _ => {}
        }
    }

    header.operating_conditions = match attribute(&header, "default_operating_conditions") {
        Some(default) => match conditions.iter().find(|(n, _)| n == default) {
            Some((_, group)) => Some(group.clone()),
            None => {
                bail!("{}: default_operating_conditions names {}, which the header does not define", origin, default)
            }
        },
        None => conditions.into_iter().next().map(|(_, group)| group),
    };

    for name in REQUIRED {
        if attribute(&header, name).is_none() {
            bail!("{}: the library header has no {}", origin, name);
        }
    }
    if header.capacitive_load_unit.is_none() {
        bail!("{}: the library header has no capacitive_load_unit", origin);
    }
    let checks = [
        time_unit_seconds(&header).map(|_| ()),
        capacitance_unit_farads(&header).map(|_| ()),
        slew_thresholds(&header).map(|_| ()),
        number(&header, "input_threshold_pct_rise").map(|_| ()),
        number(&header, "input_threshold_pct_fall").map(|_| ()),
        number(&header, "output_threshold_pct_rise").map(|_| ()),
        number(&header, "output_threshold_pct_fall").map(|_| ()),
    ];
    for check in checks {
        check.map_err(|e| anyhow!("{}: {}", origin, e))?;
    }
    Ok(header)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    const SKY130_TT: &str = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    const IHP_TYP: &str = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
    const ASAP7_SEQ_TT: &str = "/opt/orfs/flow/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib";

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name)
    }

    fn case_text() -> String {
        fs::read_to_string(case("header.lib")).unwrap()
    }

    /// The case header with every line holding `needle` removed.
    fn without(needle: &str) -> String {
        let text = case_text();
        let kept: Vec<&str> = text.lines().filter(|l| !l.contains(needle)).collect();
        assert!(kept.len() < text.lines().count(), "no line holds {}", needle);
        kept.join("\n")
    }

    #[test]
    fn case_header() {
        let h = header(&case("header.lib")).unwrap();
        let names: Vec<&str> = h.attributes.iter().map(|(n, _)| n.as_str()).collect();
        assert_eq!(
            names,
            [
                "delay_model",
                "time_unit",
                "voltage_unit",
                "current_unit",
                "leakage_power_unit",
                "pulling_resistance_unit",
                "input_threshold_pct_rise",
                "input_threshold_pct_fall",
                "output_threshold_pct_rise",
                "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise",
                "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise",
                "slew_upper_threshold_pct_fall",
                "slew_derate_from_library",
                "nom_process",
                "nom_temperature",
                "nom_voltage",
                "default_operating_conditions",
            ]
        );
        assert_eq!(h.attributes[1].1, "\"1ns\"");
        assert_eq!(h.attributes[0].1, "table_lookup");
        assert_eq!(attribute(&h, "time_unit"), Some("1ns"));
        assert_eq!(attribute(&h, "input_threshold_pct_fall"), Some("50.0"));
        assert_eq!(number(&h, "nom_voltage").unwrap(), 1.5);
        assert_eq!(number(&h, "nom_temperature").unwrap(), 27.0);
        assert_eq!(attribute(&h, "bus_naming_style"), None);
        assert_eq!(attribute(&h, "comment"), None);
        assert_eq!(h.capacitive_load_unit, Some((1.0, "pf".to_string())));
        assert_eq!(h.voltage_maps, vec![("VDD".to_string(), 1.5), ("VSS".to_string(), 0.0)]);
        let conditions = h.operating_conditions.as_deref().unwrap();
        assert!(conditions.starts_with("operating_conditions (typical_27C) {"), "{}", conditions);
        assert!(conditions.ends_with('}') && conditions.contains("tree_type : balanced_tree;"));
        assert!(!conditions.contains("slow_100C"));
        assert_eq!(time_unit_seconds(&h).unwrap(), 1e-9);
        assert_eq!(time_unit_label(&h).unwrap(), "ns");
        assert_eq!(capacitance_unit_farads(&h).unwrap(), 1e-12);
        assert_eq!(
            slew_thresholds(&h).unwrap(),
            SlewThresholds { lower_rise: 10.0, lower_fall: 12.0, upper_rise: 90.0, upper_fall: 88.0 }
        );
        assert_eq!(header_text(&case_text()).unwrap(), h);
    }

    #[test]
    fn sky130_tt_header() {
        let h = header(Path::new(SKY130_TT)).unwrap();
        assert_eq!(time_unit_seconds(&h).unwrap(), 1e-9);
        assert_eq!(capacitance_unit_farads(&h).unwrap(), 1e-12);
        assert_eq!(
            slew_thresholds(&h).unwrap(),
            SlewThresholds { lower_rise: 20.0, lower_fall: 20.0, upper_rise: 80.0, upper_fall: 80.0 }
        );
        assert_eq!(number(&h, "input_threshold_pct_rise").unwrap(), 50.0);
        assert_eq!(number(&h, "nom_voltage").unwrap(), 1.8);
        assert_eq!(attribute(&h, "delay_model"), Some("table_lookup"));
        assert!(h.voltage_maps.contains(&("VPWR".to_string(), 1.8)));
        assert!(h.voltage_maps.contains(&("VGND".to_string(), 0.0)));
        assert_eq!(h.voltage_maps.len(), 8);
        let conditions = h.operating_conditions.unwrap();
        assert!(conditions.starts_with("operating_conditions (\"tt_025C_1v80\")"), "{}", conditions);
    }

    #[test]
    fn ihp_and_asap7_headers() {
        let h = header(Path::new(IHP_TYP)).unwrap();
        assert_eq!(time_unit_seconds(&h).unwrap(), 1e-9);
        assert_eq!(capacitance_unit_farads(&h).unwrap(), 1e-12);
        assert_eq!(slew_thresholds(&h).unwrap().lower_rise, 20.0);
        assert_eq!(slew_thresholds(&h).unwrap().upper_fall, 80.0);
        assert!(h.voltage_maps.is_empty());
        assert!(h.operating_conditions.unwrap().contains("voltage : 1.2;"));

        let h = header(Path::new(ASAP7_SEQ_TT)).unwrap();
        assert_eq!(time_unit_seconds(&h).unwrap(), 1e-12);
        assert_eq!(time_unit_label(&h).unwrap(), "ps");
        assert_eq!(capacitance_unit_farads(&h).unwrap(), 1e-15);
        assert_eq!(
            slew_thresholds(&h).unwrap(),
            SlewThresholds { lower_rise: 10.0, lower_fall: 10.0, upper_rise: 90.0, upper_fall: 90.0 }
        );
        assert_eq!(h.voltage_maps[0], ("VDD".to_string(), 0.7));
        assert!(h.operating_conditions.unwrap().starts_with("operating_conditions (PVT_0P7V_25C)"));
    }

    #[test]
    fn truncated_header_fails_naming_the_file() {
        let error = header(&case("truncated.lib")).unwrap_err().to_string();
        assert!(error.contains("truncated.lib"), "{}", error);
        assert!(error.contains("ends inside the 'wire_load' statement of line"), "{}", error);
        let error = header_text("library (x) {\n  time_unit : \"1ns\";\n").unwrap_err().to_string();
        assert!(error.contains("ends inside the library group"), "{}", error);
        let error = header_text("library (x) {\n  /* open comment\n  time_unit : \"1ns\";\n").unwrap_err().to_string();
        assert!(error.contains("ends inside"), "{}", error);
    }

    #[test]
    fn garbled_header_fails_naming_the_line() {
        let error = header(&case("garbled.lib")).unwrap_err().to_string();
        assert!(error.contains("garbled.lib"), "{}", error);
        assert!(error.contains("line 8:"), "{}", error);
        assert!(error.contains("time_unit"), "{}", error);
        let text = case_text().replace("    slope : 2;", "    slope 2;");
        let error = header_text(&text).unwrap_err().to_string();
        assert!(error.contains("'wire_load' statement"), "{}", error);
        let text = case_text().replace("  nom_process : 1;", "  nom_process : 1");
        assert!(header_text(&text).is_err());
    }

    #[test]
    fn missing_library_group_fails() {
        let text = case_text().replace("library (case_header) {", "");
        let error = header_text(&text).unwrap_err().to_string();
        assert!(error.contains("expected 'library (NAME) {'"), "{}", error);
        assert!(header_text("").is_err());
        let error = header(Path::new("/nonexistent/nokit.lib")).unwrap_err().to_string();
        assert!(error.contains("/nonexistent/nokit.lib"), "{}", error);
    }

    #[test]
    fn missing_units_or_thresholds_fail() {
        for needle in [
            "time_unit",
            "capacitive_load_unit",
            "slew_lower_threshold_pct_rise",
            "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_rise",
            "slew_upper_threshold_pct_fall",
            "input_threshold_pct_rise",
            "output_threshold_pct_fall",
        ] {
            let error = header_text(&without(needle)).unwrap_err().to_string();
            assert!(error.contains(needle), "{}: {}", needle, error);
            assert!(error.starts_with("Liberty text:"), "{}", error);
        }
    }

    #[test]
    fn thresholds_just_past_their_limits_fail() {
        let with = |old: &str, new: &str| {
            let text = case_text();
            assert!(text.contains(old));
            header_text(&text.replace(old, new))
        };
        assert!(with("slew_lower_threshold_pct_rise : 10;", "slew_lower_threshold_pct_rise : 0;").is_ok());
        assert!(with("slew_lower_threshold_pct_rise : 10;", "slew_lower_threshold_pct_rise : -0.5;").is_err());
        assert!(with("slew_upper_threshold_pct_fall : 88;", "slew_upper_threshold_pct_fall : 100;").is_ok());
        assert!(with("slew_upper_threshold_pct_fall : 88;", "slew_upper_threshold_pct_fall : 100.5;").is_err());
        assert!(with("slew_lower_threshold_pct_fall : 12;", "slew_lower_threshold_pct_fall : 88;").is_err());
        assert!(with("slew_lower_threshold_pct_fall : 12;", "slew_lower_threshold_pct_fall : 87.9;").is_ok());
        assert!(with("slew_upper_threshold_pct_rise : 90;", "slew_upper_threshold_pct_rise : ninety;").is_err());
    }

    #[test]
    fn units() {
        let with = |old: &str, new: &str| header_text(&case_text().replace(old, new));
        let h = with("time_unit : \"1ns\";", "time_unit : \"10ps\";").unwrap();
        assert_eq!(time_unit_seconds(&h).unwrap(), 1e-11);
        assert_eq!(time_unit_label(&h).unwrap(), "10ps");
        let h = with("time_unit : \"1ns\";", "time_unit : 1ps;").unwrap();
        assert_eq!(time_unit_seconds(&h).unwrap(), 1e-12);
        assert!(with("time_unit : \"1ns\";", "time_unit : \"1min\";").is_err());
        assert!(with("time_unit : \"1ns\";", "time_unit : \"ns\";").is_err());
        let h = with("capacitive_load_unit (1, pf);", "capacitive_load_unit (1.0000, \"ff\");").unwrap();
        assert_eq!(capacitance_unit_farads(&h).unwrap(), 1e-15);
        assert!(with("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, nf);").is_err());
        assert!(with("capacitive_load_unit (1, pf);", "capacitive_load_unit (pf);").is_err());
    }

    #[test]
    fn operating_conditions_follow_the_default() {
        let h = header_text(&without("default_operating_conditions")).unwrap();
        assert!(h.operating_conditions.unwrap().contains("slow_100C"));
        let text = case_text()
            .replace("default_operating_conditions : typical_27C;", "default_operating_conditions : nokit_27C;");
        let error = header_text(&text).unwrap_err().to_string();
        assert!(error.contains("nokit_27C"), "{}", error);
    }

    #[test]
    fn repeated_attribute_fails() {
        let text = case_text().replace("  nom_process : 1;", "  nom_process : 1;\n  nom_process : 2;");
        assert!(header_text(&text).unwrap_err().to_string().contains("twice"));
    }

    #[test]
    fn a_gzipped_liberty_reads_through_zcat_and_fails_without_it() {
        let folder = tempfile::tempdir().unwrap();
        let plain = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/header.lib")).unwrap();
        let zipped = folder.path().join("header.lib.gz");
        let status = std::process::Command::new("sh")
            .arg("-c")
            .arg(format!("gzip -c {} > {}", Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/header.lib").display(), zipped.display()))
            .status()
            .unwrap();
        assert!(status.success());
        assert_eq!(text(&zipped).unwrap(), plain);
        assert_eq!(header(&zipped).unwrap(), header_text(&plain).unwrap());
        let missing = text_with(&zipped, "nokit-zcat").unwrap_err().to_string();
        assert!(missing.contains("cannot run nokit-zcat") && missing.contains("header.lib.gz"), "{missing}");
        let garbled = folder.path().join("garbled.lib.gz");
        fs::write(&garbled, &plain).unwrap();
        let err = text(&garbled).unwrap_err().to_string();
        assert!(err.contains("zcat failed") && err.contains("garbled.lib.gz"), "{err}");
        assert!(text(&folder.path().join("absent.lib.gz")).is_err());
    }
}

/// Tau and T_w of one cell of a written library, seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CellMetastability {
    pub tau: f64,
    pub window: f64,
}

/// `metastability_tau` and `metastability_window` of `cell`, scaled by the library's time unit.
pub fn metastability(path: &Path, cell: &str) -> Result<CellMetastability> {
    let bytes = fs::read(path).map_err(|e| anyhow!("{}: cannot read: {}", path.display(), e))?;
    metastability_text(&String::from_utf8_lossy(&bytes), cell).map_err(|e| anyhow!("{}: {}", path.display(), e))
}

pub fn metastability_text(text: &str, cell: &str) -> Result<CellMetastability> {
    let keep = |kind: &str, args: &[String]| kind == "cell" && args.first().map(String::as_str) == Some(cell);
    let library = parse_library(text, &keep)?;
    let time_unit = library.simple("time_unit").ok_or_else(|| anyhow!("the library has no time_unit"))?;
    let header = Header { attributes: vec![("time_unit".into(), time_unit.into())], ..Header::default() };
    let unit = time_unit_seconds(&header)?;
    let group = library.child("cell", cell)?;
    let value = |name: &str| -> Result<f64> {
        let text = group.simple(name).ok_or_else(|| anyhow!("cell {} has no {}", cell, name))?;
        text.trim()
            .parse::<f64>()
            .ok()
            .filter(|v| v.is_finite() && *v > 0.0)
            .map(|v| v * unit)
            .ok_or_else(|| anyhow!("cell {}'s {} is not a positive number: {}", cell, name, text))
    };
    Ok(CellMetastability { tau: value("metastability_tau")?, window: value("metastability_window")? })

}

#[cfg(test)]
mod metastability_tests {
    use super::*;

    const LIBRARY: &str = "library (l) {\n  time_unit : \"1ns\";\n  cell (a) {\n    metastability_tau : 0.0669532; /* ns */\n    metastability_window : 0.0073269;\n  }\n  cell (b) {\n    area : 1;\n  }\n}\n";

    #[test]
    fn tau_and_window_in_seconds() {
        let m = metastability_text(LIBRARY, "a").unwrap();
        assert!((m.tau - 66.9532e-12).abs() < 1e-18);
        assert!((m.window - 7.3269e-12).abs() < 1e-18);
        let ps = LIBRARY.replace("1ns", "1ps");
        assert!((metastability_text(&ps, "a").unwrap().tau - 0.0669532e-12).abs() < 1e-21);
    }

    #[test]
    fn a_cell_without_the_attributes_or_absent_fails() {
        assert!(metastability_text(LIBRARY, "b").unwrap_err().to_string().contains("no metastability_tau"));
        assert!(metastability_text(LIBRARY, "nokit_cell").is_err());
        assert!(metastability_text(&LIBRARY.replace("0.0073269", "-1"), "a").is_err());
        assert!(metastability_text(&LIBRARY.replace("0.0073269", "x"), "a").is_err());
        assert!(metastability_text("", "a").is_err());
        assert!(metastability(Path::new("/nonexistent/none.lib"), "a").is_err());
    }

}
