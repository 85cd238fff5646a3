use super::model::{Arc, Cell, Direction, Header, Library, Pin, Sequential, Table, TimingType, Variable};
use super::read;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::fs;
use std::path::Path;

/// Names of the state variables in `ff` and `latch` groups, which output functions refer to.
/// They are the kits' names: OpenSTA warns when a cell read from two libraries names them
/// differently.
pub const STATE: &str = "IQ";

const PG_TYPES: &[&str] = &["primary_power", "primary_ground", "nwell", "pwell"];

struct Units {
    time: f64,
    capacitance: f64,
    time_label: String,
}

impl Units {
    fn of(header: &Header) -> Result<Units> {
        read::slew_thresholds(header)?;
        Ok(Units {
            time: read::time_unit_seconds(header)?,
            capacitance: read::capacitance_unit_farads(header)?,
            time_label: read::time_unit_label(header)?,
        })
    }
}

/// Lookup-table shape: one (variable, length) an index.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
struct Shape {
    indices: Vec<(&'static str, usize)>,
}

impl Shape {
    fn name(&self) -> String {
        let parts: Vec<String> = self.indices.iter().map(|(v, n)| format!("{}_{}", v, n)).collect();
        parts.join("_")
    }
}

/// Delay arcs carry output tables and a timing_sense; the others are constraints.
fn is_delay(timing_type: TimingType) -> bool {
    matches!(
        timing_type,
        TimingType::Combinational
            | TimingType::RisingEdge
            | TimingType::FallingEdge
            | TimingType::Clear
            | TimingType::Preset
    )
}

/// A value as the library holds it: rounded to ten significant digits.
pub fn as_written(x: f64) -> f64 {
    format!("{:.9e}", x).parse().unwrap_or(x)
}

/// A number with ten significant digits, in the shortest text that holds them.
fn number(x: f64) -> String {
    let rounded = as_written(x);
    if rounded == 0.0 {
        "0".to_string()
    } else if (1e-4..1e6).contains(&rounded.abs()) {
        format!("{}", rounded)
    } else {
        format!("{:e}", rounded)
    }
}

fn finite(x: f64, what: &str) -> Result<f64> {
    if x.is_finite() {
        Ok(x)
    } else {
        bail!("{} is {}", what, x)
    }
}

fn positive(x: f64, what: &str) -> Result<f64> {
    if finite(x, what)? > 0.0 {
        Ok(x)
    } else {
        bail!("{} must be positive, not {}", what, x)
    }
}

/// A name written inside quotes.
fn check_name(name: &str, what: &str) -> Result<()> {
    if name.is_empty()
        || name.chars().any(|c| c.is_whitespace() || c.is_control() || matches!(c, '"' | '\\' | '{' | '}' | ';'))
    {
        bail!("{} {:?} cannot be written as a Liberty name", what, name);
    }
    Ok(())
}

/// A Boolean expression written inside quotes.
fn check_expression(text: &str, what: &str) -> Result<()> {
    if text.trim().is_empty() || text.chars().any(|c| c.is_control() || matches!(c, '"' | '\\' | ';')) {
        bail!("{} {:?} cannot be written as a Liberty expression", what, text);
    }
    Ok(())
}

fn check_comment(text: &str, what: &str) -> Result<()> {
    if text.contains("*/") || text.chars().any(|c| c.is_control()) {
        bail!("{} {:?} cannot be written inside a comment", what, text);
    }
    Ok(())
}

fn check_index(index: &[f64], what: &str) -> Result<()> {
    for (k, x) in index.iter().enumerate() {
        finite(*x, &format!("{}[{}]", what, k))?;
        if *x < 0.0 {
            bail!("{}[{}] is negative: {}", what, k, x);
        }
        if k > 0 && *x <= index[k - 1] {
            bail!("{} does not increase at entry {}: {} after {}", what, k, x, index[k - 1]);
        }
    }
    Ok(())
}

fn check_table(table: &Table) -> Result<()> {
    if table.index_1.is_empty() {
        bail!("index_1 is empty");
    }
    check_index(&table.index_1, "index_1")?;
    check_index(&table.index_2, "index_2")?;
    if table.values.len() != table.index_1.len() {
        bail!("{} rows of values for {} index_1 entries", table.values.len(), table.index_1.len());
    }
    let columns = table.index_2.len().max(1);
    for (i, row) in table.values.iter().enumerate() {
        if row.len() != columns {
            bail!("row {} holds {} values where {} are needed", i, row.len(), columns);
        }
        for (j, x) in row.iter().enumerate() {
            finite(*x, &format!("value [{}][{}]", i, j))?;
        }
    }
    Ok(())
}

/// The output's own tables, or the constraint tables, with the variables of their indices.
fn tables(arc: &Arc) -> Vec<(&'static str, &Table, [Variable; 2])> {
    let delay = [Variable::InputTransition, Variable::OutputLoad];
    let constraint = [Variable::ConstrainedPinTransition, Variable::RelatedPinTransition];
    let entries = [
        ("cell_rise", &arc.cell_rise, delay),
        ("rise_transition", &arc.rise_transition, delay),
        ("cell_fall", &arc.cell_fall, delay),
        ("fall_transition", &arc.fall_transition, delay),
        ("rise_constraint", &arc.rise_constraint, constraint),
        ("fall_constraint", &arc.fall_constraint, constraint),
    ];
    entries.into_iter().filter_map(|(name, table, variables)| table.as_ref().map(|t| (name, t, variables))).collect()
}

fn scale(variable: Variable, units: &Units) -> f64 {
    match variable {
        Variable::OutputLoad => units.capacitance,
        _ => units.time,
    }
}

/// The largest of the entries, if there are any; it must be positive, since a limit of zero
/// would flag every net.
fn largest<'a>(entries: impl IntoIterator<Item = &'a f64>, what: &str) -> Result<Option<f64>> {
    let mut largest: Option<f64> = None;
    for &x in entries {
        finite(x, what)?;
        if largest.is_none_or(|l| x > l) {
            largest = Some(x);
        }
    }
    largest.map(|x| positive(x, what)).transpose()
}

/// The indices of the cell's tables that hold this pin's own transition or load.
fn characterized<'a>(cell: &'a Cell, name: &str) -> Vec<(Variable, &'a [f64])> {
    let mut found = Vec::new();
    for owner in &cell.pins {
        for arc in &owner.arcs {
            for (_, table, variables) in tables(arc) {
                for (variable, index) in variables.into_iter().zip([&table.index_1, &table.index_2]) {
                    let pin = match variable {
                        Variable::InputTransition | Variable::RelatedPinTransition => &arc.related_pin,
                        Variable::ConstrainedPinTransition | Variable::OutputLoad => &owner.name,
                    };
                    if pin == name {
                        found.push((variable, index.as_slice()));
                    }
                }
            }
        }
    }
    found
}

/// An output's largest characterized load, or an input's largest characterized transition.
/// None for an output without a load index and for an input no table indexes by its transition.
fn limit(cell: &Cell, pin: &Pin) -> Result<Option<f64>> {
    let (what, wanted): (&str, fn(Variable) -> bool) = match pin.direction {
        Direction::Output => ("max_capacitance", |v| v == Variable::OutputLoad),
        Direction::Input => ("max_transition", |v| v != Variable::OutputLoad),
    };
    let indices = characterized(cell, &pin.name);
    largest(indices.into_iter().filter(|(v, _)| wanted(*v)).flat_map(|(_, index)| index), what)
}

fn list(values: &[f64], unit: f64) -> String {
    let items: Vec<String> = values.iter().map(|x| number(x / unit)).collect();
    format!("\"{}\"", items.join(", "))
}

fn write_table(
    out: &mut String,
    name: &str,
    table: &Table,
    variables: [Variable; 2],
    units: &Units,
    shapes: &mut BTreeSet<Shape>,
) -> Result<()> {
    check_table(table)?;
    let mut shape = Shape { indices: vec![(variables[0].liberty_name(), table.index_1.len())] };
    if !table.index_2.is_empty() {
        shape.indices.push((variables[1].liberty_name(), table.index_2.len()));
    }
    let _ = writeln!(out, "        {} (\"{}\") {{", name, shape.name());
    let _ = writeln!(out, "          index_1 ({});", list(&table.index_1, scale(variables[0], units)));
    if !table.index_2.is_empty() {
        let _ = writeln!(out, "          index_2 ({});", list(&table.index_2, scale(variables[1], units)));
    }
    let rows: Vec<String> = table.values.iter().map(|row| list(row, units.time)).collect();
    let _ = writeln!(out, "          values ({});", rows.join(", \\\n                  "));
    let _ = writeln!(out, "        }}");
    shapes.insert(shape);
    Ok(())
}

fn write_arc(out: &mut String, arc: &Arc, units: &Units, shapes: &mut BTreeSet<Shape>) -> Result<()> {
    let delay = is_delay(arc.timing_type);
    let tables = tables(arc);
    if tables.is_empty() {
        bail!("no tables");
    }
    if let Some((name, _, _)) = tables.iter().find(|(name, _, _)| name.ends_with("_constraint") == delay) {
        bail!("a {} arc cannot carry {}", arc.timing_type.liberty_name(), name);
    }
    let _ = writeln!(out, "      timing () {{");
    let _ = writeln!(out, "        related_pin : \"{}\";", arc.related_pin);
    let _ = writeln!(out, "        timing_type : {};", arc.timing_type.liberty_name());
    if delay {
        let _ = writeln!(out, "        timing_sense : {};", arc.sense.liberty_name());
    }
    for (name, table, variables) in tables {
        write_table(out, name, table, variables, units, shapes).with_context(|| name.to_string())?;
    }
    let _ = writeln!(out, "      }}");
    Ok(())
}

fn write_arcs(out: &mut String, cell: &Cell, pin: &Pin, units: &Units, shapes: &mut BTreeSet<Shape>) -> Result<()> {
    for arc in &pin.arcs {
        let context = || format!("arc from {} ({})", arc.related_pin, arc.timing_type.liberty_name());
        match cell.pins.iter().find(|p| p.name == arc.related_pin) {
            Some(related) if related.direction == Direction::Input && related.name != pin.name => {}
            _ => return Err(anyhow!("the related pin is not another input of the cell")).with_context(context),
        }
        let delay = is_delay(arc.timing_type);
        if delay != (pin.direction == Direction::Output) {
            return Err(anyhow!("a {:?} pin cannot carry this arc", pin.direction)).with_context(context);
        }
        write_arc(out, arc, units, shapes).with_context(context)?;
    }
    Ok(())
}

/// A pin group around its arcs, written and checked beforehand.
fn write_pin(
    out: &mut String,
    pin: &Pin,
    limit: Option<f64>,
    supplies: Option<(&str, &str)>,
    units: &Units,
    arcs: &str,
) -> Result<()> {
    let _ = writeln!(out, "    pin (\"{}\") {{", pin.name);
    match pin.direction {
        Direction::Input => {
            let capacitance = pin.capacitance.ok_or_else(|| anyhow!("an input needs its capacitance"))?;
            positive(capacitance, "capacitance")?;
            if pin.function.is_some() {
                bail!("an input has no function");
            }
            let _ = writeln!(out, "      direction : input;");
            let _ = writeln!(out, "      capacitance : {};", number(capacitance / units.capacitance));
            if pin.clock {
                let _ = writeln!(out, "      clock : true;");
            }
            if let Some(transition) = limit {
                let _ = writeln!(out, "      max_transition : {};", number(transition / units.time));
            }
        }
        Direction::Output => {
            if pin.capacitance.is_some() {
                bail!("an output carries no input capacitance");
            }
            if pin.clock {
                bail!("an output cannot be a clock");
            }
            let _ = writeln!(out, "      direction : output;");
            if let Some(function) = &pin.function {
                check_expression(function, "function")?;
                let _ = writeln!(out, "      function : \"{}\";", function);
            }
            if let Some(load) = limit {
                let _ = writeln!(out, "      max_capacitance : {};", number(load / units.capacitance));
            }
        }
    }
    if let Some((power, ground)) = supplies {
        let _ = writeln!(out, "      related_power_pin : \"{}\";", power);
        let _ = writeln!(out, "      related_ground_pin : \"{}\";", ground);
    }
    out.push_str(arcs);
    let _ = writeln!(out, "    }}");
    Ok(())
}

/// An output whose function is a bare name must name one of the cell's state variables.
fn check_states(cell: &Cell) -> Result<()> {
    let variables: Vec<&str> = match &cell.sequential {
        Some(Sequential::Ff { variables, .. } | Sequential::Latch { variables, .. }) => variables.iter().map(String::as_str).collect(),
        None => Vec::new(),
    };
    for pin in &cell.pins {
        let Some(function) = pin.function.as_deref() else { continue };
        let bare = !function.is_empty() && function.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
        let input = cell.pins.iter().any(|p| p.direction == Direction::Input && p.name == function);
        if bare && !input && !variables.contains(&function) {
            bail!("pin {}'s function {} names no state variable of the cell ({})", pin.name, function, if variables.is_empty() { "none".to_string() } else { variables.join(", ") });
        }
    }
    Ok(())
}

fn write_sequential(out: &mut String, sequential: &Sequential) -> Result<()> {
    let (group, first, second, clear, preset, variables) = match sequential {
        Sequential::Ff { clocked_on, next_state, clear, preset, variables } => {
            ("ff", ("clocked_on", clocked_on), ("next_state", next_state), clear, preset, [variables[0].as_str(), variables[1].as_str()])
        }
        Sequential::Latch { enable, data_in, clear, preset, variables } => {
            ("latch", ("enable", enable), ("data_in", data_in), clear, preset, [variables[0].as_str(), variables[1].as_str()])
        }
    };
    for variable in variables {
        check_name(variable, "state variable")?;
    }
    if variables[0] == variables[1] {
        bail!("the state and its inverse are both named {}", variables[0]);
    }
    let _ = writeln!(out, "    {} (\"{}\", \"{}\") {{", group, variables[0], variables[1]);
    let optional = [("clear", clear.as_ref()), ("preset", preset.as_ref())];
    let entries = [(first.0, Some(first.1)), (second.0, Some(second.1))].into_iter().chain(optional);
    for (name, text) in entries {
        if let Some(text) = text {
            check_expression(text, name)?;
            let _ = writeln!(out, "      {} : \"{}\";", name, text);
        }
    }
    let _ = writeln!(out, "    }}");
    Ok(())
}

/// Write the cell; returns the largest max_transition of its inputs.
fn write_cell(
    out: &mut String,
    cell: &Cell,
    header: &Header,
    units: &Units,
    shapes: &mut BTreeSet<Shape>,
) -> Result<Option<f64>> {
    positive(cell.area, "area")?;
    let _ = writeln!(out, "  cell (\"{}\") {{", cell.name);
    let _ = writeln!(out, "    area : {};", number(cell.area));
    if let Some(m) = &cell.metastability {
        positive(m.tau, "metastability tau")?;
        positive(m.window, "metastability window")?;
        if m.method.trim().is_empty() {
            bail!("the metastability method has no name");
        }
        check_comment(&m.method, "metastability method")?;
        let _ = writeln!(
            out,
            "    metastability_tau : {}; /* {}, {} */",
            number(m.tau / units.time),
            units.time_label,
            m.method
        );
        let _ = writeln!(
            out,
            "    metastability_window : {}; /* {}, at completion = normal clock-to-Q */",
            number(m.window / units.time),
            units.time_label
        );
    }

    let mut names = BTreeSet::new();
    for pg in &cell.pg_pins {
        check_name(&pg.name, "pg_pin")?;
        if !names.insert(pg.name.as_str()) {
            bail!("pin {} appears twice", pg.name);
        }
        if !PG_TYPES.contains(&pg.pg_type.as_str()) {
            bail!("pg_pin {} has an unknown pg_type {:?}", pg.name, pg.pg_type);
        }
        if !header.voltage_maps.iter().any(|(n, _)| *n == pg.voltage_name) {
            bail!("pg_pin {}: the header has no voltage_map for {:?}", pg.name, pg.voltage_name);
        }
        let _ = writeln!(out, "    pg_pin (\"{}\") {{", pg.name);
        let _ = writeln!(out, "      pg_type : {};", pg.pg_type);
        let _ = writeln!(out, "      voltage_name : \"{}\";", pg.voltage_name);
        let _ = writeln!(out, "    }}");
    }
    let first = |kind: &str| cell.pg_pins.iter().find(|p| p.pg_type == kind).map(|p| p.name.as_str());
    let supplies = match (first("primary_power"), first("primary_ground")) {
        (Some(power), Some(ground)) => Some((power, ground)),
        (None, None) if cell.pg_pins.is_empty() => None,
        _ => bail!("the pg_pins need a primary_power and a primary_ground"),
    };

    if let Some(sequential) = &cell.sequential {
        write_sequential(out, sequential)?;
    }
    check_states(cell)?;
    if cell.pins.is_empty() {
        bail!("no pins");
    }
    // Arcs before pins: the limits read tables already checked.
    let mut arcs = Vec::new();
    for pin in &cell.pins {
        check_name(&pin.name, "pin")?;
        if !names.insert(pin.name.as_str()) {
            bail!("pin {} appears twice", pin.name);
        }
        let mut text = String::new();
        write_arcs(&mut text, cell, pin, units, shapes).with_context(|| format!("pin {}", pin.name))?;
        arcs.push(text);
    }
    let mut transitions = Vec::new();
    for (pin, text) in cell.pins.iter().zip(&arcs) {
        let context = || format!("pin {}", pin.name);
        let limit = limit(cell, pin).with_context(context)?;
        if pin.direction == Direction::Input {
            transitions.extend(limit);
        }
        write_pin(out, pin, limit, supplies, units, text).with_context(context)?;
    }
    let _ = writeln!(out, "  }}");
    largest(&transitions, "max_transition")
}

fn write_header(out: &mut String, header: &Header, max_transition: Option<f64>, units: &Units) -> Result<()> {
    let default = "default_operating_conditions";
    if header.attributes.iter().any(|(n, _)| n == "default_max_transition") {
        bail!("the header carries a default_max_transition; the written one comes from the tables' indices");
    }
    for (name, value) in header.attributes.iter().filter(|(n, _)| n != default) {
        let _ = writeln!(out, "  {} : {};", name, value);
    }
    let (count, word) = header.capacitive_load_unit.as_ref().ok_or_else(|| anyhow!("no capacitive_load_unit"))?;
    let _ = writeln!(out, "  capacitive_load_unit ({}, {});", number(*count), word);
    if let Some(transition) = max_transition {
        let _ = writeln!(out, "  default_max_transition : {};", number(transition / units.time));
    }
    for (name, volts) in &header.voltage_maps {
        check_name(name, "voltage_map")?;
        finite(*volts, &format!("voltage_map {}", name))?;
        let _ = writeln!(out, "  voltage_map (\"{}\", {});", name, number(*volts));
    }
    if let Some(group) = &header.operating_conditions {
        let _ = writeln!(out, "  {}", group.trim());
    }
    if let Some((name, value)) = header.attributes.iter().find(|(n, _)| n == default) {
        if header.operating_conditions.is_none() {
            bail!("{} names a group the header does not hold", default);
        }
        let _ = writeln!(out, "  {} : {};", name, value);
    }
    Ok(())
}

/// A complete Liberty file of the library, in the header's units.
pub fn library(lib: &Library) -> Result<String> {
    let context = || format!("library {}", lib.name);
    check_name(&lib.name, "library").with_context(context)?;
    let units = Units::of(&lib.header).with_context(context)?;
    match lib.comments.first() {
        Some(first) if first.contains("hungflop") => {}
        _ => {
            return Err(anyhow!("the first comment must name the hungflop command that wrote it")).with_context(context)
        }
    }
    if lib.cells.is_empty() {
        return Err(anyhow!("no cells")).with_context(context);
    }

    let mut shapes = BTreeSet::new();
    let mut cells = String::new();
    let mut names = BTreeSet::new();
    let mut transitions = Vec::new();
    for cell in &lib.cells {
        check_name(&cell.name, "cell").with_context(context)?;
        if !names.insert(cell.name.as_str()) {
            return Err(anyhow!("cell {} appears twice", cell.name)).with_context(context);
        }
        let transition = write_cell(&mut cells, cell, &lib.header, &units, &mut shapes)
            .with_context(|| format!("library {}, cell {}", lib.name, cell.name))?;
        transitions.extend(transition);
    }
    let max_transition = largest(&transitions, "default_max_transition").with_context(context)?;

    let mut out = String::new();
    for comment in &lib.comments {
        check_comment(comment, "comment").with_context(context)?;
        let _ = writeln!(out, "/* {} */", comment);
    }
    let _ = writeln!(out, "library (\"{}\") {{", lib.name);
    write_header(&mut out, &lib.header, max_transition, &units).with_context(context)?;
    let _ = writeln!(out, "  define (metastability_tau, cell, float);");
    let _ = writeln!(out, "  define (metastability_window, cell, float);");
    for shape in &shapes {
        let _ = writeln!(out, "  lu_table_template (\"{}\") {{", shape.name());
        for (k, (variable, _)) in shape.indices.iter().enumerate() {
            let _ = writeln!(out, "    variable_{} : {};", k + 1, variable);
        }
        for (k, (_, length)) in shape.indices.iter().enumerate() {
            let placeholder: Vec<String> = (1..=*length).map(|i| i.to_string()).collect();
            let _ = writeln!(out, "    index_{} (\"{}\");", k + 1, placeholder.join(", "));
        }
        let _ = writeln!(out, "  }}");
    }
    out.push_str(&cells);
    out.push_str("}\n");
    Ok(out)
}

/// Write the library to a file, creating its folder.
pub fn to_file(lib: &Library, path: &Path) -> Result<()> {
    let text = library(lib)?;
    if let Some(parent) = path.parent() {
        fs::create_dir_all(parent).with_context(|| format!("cannot create {}", parent.display()))?;
    }
    fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::model::{Metastability, PgPin, Sense};
    use std::process::Command;

    fn case(name: &str) -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name)
    }

    /// A table whose every entry differs: base + a·i + b·j + c·i·j.
    fn table(index_1: &[f64], index_2: &[f64], base: f64, a: f64, b: f64, c: f64) -> Table {
        let columns = index_2.len().max(1);
        let values = (0..index_1.len())
            .map(|i| (0..columns).map(|j| base + a * i as f64 + b * j as f64 + c * (i * j) as f64).collect())
            .collect();
        Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values }
    }

    const SLEWS: [f64; 3] = [5e-12, 4e-11, 2.5e-10];
    const LOADS: [f64; 4] = [5e-16, 3e-15, 1.2e-14, 4.8e-14];
    const CLOCK_SLEWS: [f64; 2] = [1e-11, 1.5e-10];

    fn delay_arc(related: &str, timing_type: TimingType, sense: Sense, base: f64) -> Arc {
        let mut arc = Arc::new(related, timing_type, sense);
        arc.cell_rise = Some(table(&SLEWS, &LOADS, base, 2.1e-11, 3.3e-12, 1.7e-13));
        arc.cell_fall = Some(table(&SLEWS, &LOADS, base * 0.9, 1.9e-11, 2.7e-12, 1.1e-13));
        arc.rise_transition = Some(table(&SLEWS, &LOADS, 2.2e-11, 1.3e-11, 7.1e-12, 2.3e-13));
        arc.fall_transition = Some(table(&SLEWS, &LOADS, 1.8e-11, 1.1e-11, 5.9e-12, 1.9e-13));
        arc
    }

    fn constraint_arc(timing_type: TimingType, base: f64) -> Arc {
        let mut arc = Arc::new("CLK", timing_type, Sense::NonUnate);
        arc.rise_constraint = Some(table(&SLEWS, &CLOCK_SLEWS, base, 1.3e-11, -4.1e-12, 3e-13));
        arc.fall_constraint = Some(table(&SLEWS, &CLOCK_SLEWS, base * 1.4, 1.7e-11, -3.7e-12, 2e-13));
        arc
    }

    fn supplies() -> Vec<PgPin> {
        vec![
            PgPin { name: "VDD".into(), pg_type: "primary_power".into(), voltage_name: "VDD".into() },
            PgPin { name: "VSS".into(), pg_type: "primary_ground".into(), voltage_name: "VSS".into() },
        ]
    }

    fn input(name: &str, capacitance: f64, clock: bool, arcs: Vec<Arc>) -> Pin {
        Pin {
            name: name.into(),
            direction: Direction::Input,
            capacitance: Some(capacitance),
            clock,
            function: None,
            arcs,
        }
    }

    fn output(name: &str, function: &str, arcs: Vec<Arc>) -> Pin {
        Pin {
            name: name.into(),
            direction: Direction::Output,
            capacitance: None,
            clock: false,
            function: Some(function.into()),
            arcs,
        }
    }

    fn sample(header: Header) -> Library {
        let inverter = Cell {
            name: "case_inv".into(),
            area: 3.75,
            pg_pins: supplies(),
            sequential: None,
            pins: vec![
                input("A", 1.7e-15, false, vec![]),
                output("Y", "!A", vec![delay_arc("A", TimingType::Combinational, Sense::NegativeUnate, 1.5e-11)]),
            ],
            metastability: None,
        };
        let flop = Cell {
            name: "case_dff".into(),
            area: 19.5,
            pg_pins: supplies(),
            sequential: Some(Sequential::Ff {
                clocked_on: "CLK".into(),
                next_state: "D".into(),
                clear: None,
                preset: None,
                variables: [STATE.into(), crate::kit::Kit::Sky130.inverted_state().into()],
            }),
            pins: vec![
                input("CLK", 1.8e-15, true, vec![]),
                input(
                    "D",
                    1.6e-15,
                    false,
                    vec![
                        constraint_arc(TimingType::SetupRising, 6e-11),
                        constraint_arc(TimingType::HoldRising, -3e-11),
                    ],
                ),
                output("Q", STATE, vec![delay_arc("CLK", TimingType::RisingEdge, Sense::NonUnate, 2.8e-10)]),
            ],
            metastability: Some(Metastability { tau: 2.17e-11, window: 7.7e-10, method: "method one".into() }),
        };
        Library {
            name: "case_lib".into(),
            header,
            cells: vec![inverter, flop],
            comments: vec!["Generated by hungflop run; tables are made up for the writer's tests".into()],
        }
    }

    fn case_header() -> Header {
        read::header(&case("header.lib")).unwrap()
    }

    /// The case header in picoseconds and femtofarads.
    fn ps_ff_header() -> Header {
        let text = fs::read_to_string(case("header.lib"))
            .unwrap()
            .replace("time_unit : \"1ns\";", "time_unit : \"1ps\";")
            .replace("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);");
        read::header_text(&text).unwrap()
    }

    /// A table group of one pin of one cell, read back: index_1, index_2 and rows.
    fn read_back(
        text: &str,
        cell: &str,
        pin: &str,
        nth_arc: usize,
        group: &str,
    ) -> (Vec<f64>, Vec<f64>, Vec<Vec<f64>>) {
        let cell_at = text.find(&format!("cell (\"{}\")", cell)).expect("cell");
        let pin_at = cell_at + text[cell_at..].find(&format!("pin (\"{}\")", pin)).expect("pin");
        let mut at = pin_at;
        for _ in 0..=nth_arc {
            at += text[at..].find("timing ()").expect("timing") + 1;
        }
        let start = at + text[at..].find(&format!("{} (", group)).expect("group");
        let body = &text[start..start + text[start..].find('}').unwrap()];
        let numbers = |quoted: &str| -> Vec<f64> {
            quoted.split(',').map(|x| x.trim().parse::<f64>().unwrap_or_else(|_| panic!("{:?}", x))).collect()
        };
        let strings =
            |line: &str| -> Vec<String> { line.split('"').skip(1).step_by(2).map(|s| s.to_string()).collect() };
        let line = |name: &str| body.lines().find(|l| l.trim_start().starts_with(name)).map(|l| l.to_string());
        let index_1 = numbers(&strings(&line("index_1").unwrap())[0]);
        let index_2 = line("index_2").map(|l| numbers(&strings(&l)[0])).unwrap_or_default();
        let values_at = body.find("values (").unwrap();
        let rows = strings(&body[values_at..]).iter().map(|r| numbers(r)).collect();
        (index_1, index_2, rows)
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
    }

    fn assert_table(read: (Vec<f64>, Vec<f64>, Vec<Vec<f64>>), scales: (f64, f64, f64), expected: &Table) {
        let (index_1, index_2, rows) = read;
        assert_eq!(index_1.len(), expected.index_1.len());
        assert_eq!(index_2.len(), expected.index_2.len());
        for (x, e) in index_1.iter().zip(&expected.index_1) {
            assert!(close(x * scales.0, *e), "{} against {}", x * scales.0, e);
        }
        for (x, e) in index_2.iter().zip(&expected.index_2) {
            assert!(close(x * scales.1, *e), "{} against {}", x * scales.1, e);
        }
        assert_eq!(rows.len(), expected.values.len());
        for (row, e_row) in rows.iter().zip(&expected.values) {
            assert_eq!(row.len(), e_row.len());
            for (x, e) in row.iter().zip(e_row) {
                assert!(close(x * scales.2, *e), "{} against {}", x * scales.2, e);
            }
        }
    }

    #[test]
    fn tables_read_back_in_si_units() {
        for (header, time, capacitance) in [(case_header(), 1e-9, 1e-12), (ps_ff_header(), 1e-12, 1e-15)] {
            let lib = sample(header);
            let text = library(&lib).unwrap();
            let inv_arc = &lib.cells[0].pins[1].arcs[0];
            let q_arc = &lib.cells[1].pins[2].arcs[0];
            let hold = &lib.cells[1].pins[1].arcs[1];
            let delay = (time, capacitance, time);
            let constraint = (time, time, time);
            assert_table(read_back(&text, "case_inv", "Y", 0, "cell_rise"), delay, inv_arc.cell_rise.as_ref().unwrap());
            assert_table(
                read_back(&text, "case_inv", "Y", 0, "fall_transition"),
                delay,
                inv_arc.fall_transition.as_ref().unwrap(),
            );
            assert_table(read_back(&text, "case_dff", "Q", 0, "cell_fall"), delay, q_arc.cell_fall.as_ref().unwrap());
            assert_table(
                read_back(&text, "case_dff", "D", 1, "fall_constraint"),
                constraint,
                hold.fall_constraint.as_ref().unwrap(),
            );
            assert!(text.contains(&format!("      capacitance : {};", number(1.7e-15 / capacitance))));
        }
    }

    #[test]
    fn metastability_in_the_library_time_unit() {
        let text = library(&sample(case_header())).unwrap();
        assert!(text.contains("    metastability_tau : 0.0217; /* ns, method one */\n"), "{}", text);
        assert!(text.contains("    metastability_window : 0.77; /* ns, at completion = normal clock-to-Q */\n"));
        let text = library(&sample(ps_ff_header())).unwrap();
        assert!(text.contains("    metastability_tau : 21.7; /* ps, method one */\n"));
        assert!(text.contains("    metastability_window : 770; /* ps, at completion = normal clock-to-Q */\n"));
        assert!(text
            .contains("  define (metastability_tau, cell, float);\n  define (metastability_window, cell, float);\n"));
    }

    /// The sample's flop with QN alone, its state as asap7's DFFHQNx1_ASAP7_75t_R keeps it.
    fn inverse_flop(lib: &mut Library) {
        let flop = &mut lib.cells[1];
        flop.sequential = Some(Sequential::Ff {
            clocked_on: "CLK".into(),
            next_state: "!D".into(),
            clear: None,
            preset: None,
            variables: ["IQN".into(), "IQNN".into()],
        });
        flop.pins[2].name = "QN".into();
        flop.pins[2].function = Some("IQN".into());
    }

    #[test]
    fn a_flop_with_qn_alone_keeps_the_state_of_qn_as_its_kit_does() {
        let mut lib = sample(case_header());
        inverse_flop(&mut lib);
        let text = library(&lib).unwrap();
        assert!(text.contains("    ff (\"IQN\", \"IQNN\") {\n      clocked_on : \"CLK\";\n      next_state : \"!D\";\n    }\n"), "{text}");
        assert!(text.contains("    pin (\"QN\") {\n      direction : output;\n      function : \"IQN\";\n"), "{text}");
        // the kit's own group for the cell, read back in the same terms
        let kit = crate::kit::Paths::of(crate::kit::Kit::Asap7).liberty("tt", 0.7, 25.0).unwrap();
        let kit = fs::read_to_string(kit).unwrap();
        let keep = |kind: &str, args: &[String]| kind == "cell" && args.first().map(String::as_str) == Some("DFFHQNx1_ASAP7_75t_R");
        let kit = crate::liberty::group::parse_library(&kit, &keep).unwrap();
        let kit_cell = kit.child("cell", "DFFHQNx1_ASAP7_75t_R").unwrap();
        let ff = kit_cell.children("ff").next().unwrap();
        assert_eq!(ff.args, ["IQN", "IQNN"]);
        assert_eq!((ff.simple("clocked_on"), ff.simple("next_state")), (Some("CLK"), Some("!D")));
        assert_eq!(kit_cell.child("pin", "QN").unwrap().simple("function"), Some("IQN"));
        let ours = crate::liberty::group::parse_library(&text, &|kind, _| kind == "cell").unwrap();
        let ours = ours.child("cell", "case_dff").unwrap();
        let written = ours.children("ff").next().unwrap();
        assert_eq!((&written.args, written.simple("clocked_on"), written.simple("next_state")), (&ff.args, Some("CLK"), Some("!D")));
    }

    #[test]
    fn an_output_naming_no_state_variable_fails() {
        let mut lib = sample(case_header());
        inverse_flop(&mut lib);
        // QN's state named as the kits name a Q_N's: the ff holds no IQN
        lib.cells[1].sequential = Some(Sequential::Ff {
            clocked_on: "CLK".into(),
            next_state: "!D".into(),
            clear: None,
            preset: None,
            variables: [STATE.into(), "IQ_N".into()],
        });
        let err = format!("{:#}", library(&lib).unwrap_err());
        assert!(err.contains("QN's function IQN names no state variable of the cell (IQ, IQ_N)"), "{err}");
        lib.cells[1].sequential = None;
        assert!(library(&lib).is_err());
        // an inverter's function names its input, not a state
        let mut lib = sample(case_header());
        lib.cells[0].pins[1].function = Some("A".into());
        assert!(library(&lib).is_ok());
    }

    #[test]
    fn the_nanosecond_kits_take_exactly_the_scale_of_the_tau_in_ns_fault() {
        // tests/faults/tau_in_ns.patch divides tau by 1e-9 s: on these kits' headers that is the
        // unit itself, so the patch changes no byte of their libraries
        use crate::kit::{Kit, Paths};
        for (kit, vdd) in [(Kit::Sky130, 1.8), (Kit::IhpSg13g2, 1.2)] {
            let path = Paths::of(kit).liberty("tt", vdd, 25.0).unwrap();
            let units = Units::of(&read::header(&path).unwrap()).unwrap();
            assert_eq!(units.time.to_bits(), 1e-9f64.to_bits(), "{kit}");
        }
        let path = Paths::of(Kit::Asap7).liberty("tt", 0.7, 25.0).unwrap();
        assert_eq!(Units::of(&read::header(&path).unwrap()).unwrap().time, 1e-12);
    }

    #[test]
    fn tau_of_four_picoseconds_is_four_under_the_asap7_header() {
        let path = crate::kit::Paths::of(crate::kit::Kit::Asap7).liberty("tt", 0.7, 25.0).unwrap();
        let mut lib = sample(read::header(&path).unwrap());
        for cell in &mut lib.cells {
            cell.pg_pins = vec![
                PgPin { name: "VDD".into(), pg_type: "primary_power".into(), voltage_name: "VDD".into() },
                PgPin { name: "VSS".into(), pg_type: "primary_ground".into(), voltage_name: "VSS".into() },
            ];
        }
        lib.cells[1].metastability = Some(Metastability { tau: 4e-12, window: 1.5e-12, method: "method one".into() });
        let text = library(&lib).unwrap();
        assert!(text.contains("  time_unit : \"1ps\";\n"), "{text}");
        assert!(text.contains("    metastability_tau : 4; /* ps, method one */\n"), "{text}");
        assert!(text.contains("    metastability_window : 1.5; /* ps, at completion = normal clock-to-Q */\n"), "{text}");
        assert_eq!(read::metastability_text(&text, "case_dff").unwrap(), read::CellMetastability { tau: 4e-12, window: 1.5e-12 });
        // every table in picoseconds and femtofarads
        let (delay, constraint) = ((1e-12, 1e-15, 1e-12), (1e-12, 1e-12, 1e-12));
        let q_arc = &lib.cells[1].pins[2].arcs[0];
        let setup = &lib.cells[1].pins[1].arcs[0];
        assert_table(read_back(&text, "case_dff", "Q", 0, "cell_rise"), delay, q_arc.cell_rise.as_ref().unwrap());
        assert_table(read_back(&text, "case_dff", "Q", 0, "rise_transition"), delay, q_arc.rise_transition.as_ref().unwrap());
        assert_table(read_back(&text, "case_dff", "D", 0, "rise_constraint"), constraint, setup.rise_constraint.as_ref().unwrap());
        assert_table(read_back(&text, "case_inv", "Y", 0, "cell_fall"), delay, lib.cells[0].pins[1].arcs[0].cell_fall.as_ref().unwrap());
        assert!(text.contains(&format!("      capacitance : {};", number(1.7e-15 / 1e-15))));
        assert!(text.contains("  default_max_transition : "), "{text}");
        let limit = text.lines().find(|l| l.starts_with("  default_max_transition : ")).unwrap();
        let written: f64 = limit.trim_end_matches(';').rsplit(' ').next().unwrap().parse().unwrap();
        let largest = SLEWS.iter().chain(CLOCK_SLEWS.iter()).fold(0.0_f64, |a, &b| a.max(b));
        assert!(close(written * 1e-12, largest), "{limit}");
    }

    /// Method one's fit of the synthetic session, recorded on the flop as the run records it.
    fn with_method_one(header: Header) -> (Library, f64, f64) {
        let session = crate::fit::synthetic::session(crate::fit::synthetic::cells(2.0613e-10, 1.4377e-10), 2e-10, 8);
        let range = crate::fit::range(&session).unwrap();
        let one = crate::fit::count::fit(&session, range).unwrap();
        let mut lib = sample(header);
        lib.cells[1].metastability = Some(Metastability { tau: one.tau, window: one.window, method: "method one".into() });
        (lib, one.tau, one.window)
    }

    #[test]
    fn written_tau_and_window_are_method_one_record_to_the_digits_written() {
        for header in [case_header(), ps_ff_header()] {
            let unit = read::time_unit_seconds(&header).unwrap();
            let (lib, tau, window) = with_method_one(header);
            let text = library(&lib).unwrap();
            let written = read::metastability_text(&text, "case_dff").unwrap();
            assert_eq!(written.tau, as_written(tau / unit) * unit, "{text}");
            assert_eq!(written.window, as_written(window / unit) * unit);
            // the record itself, not rounded, differs past the tenth digit
            assert!(((written.tau - tau) / tau).abs() <= 5e-10 && ((written.window - window) / window).abs() <= 5e-10);
        }
    }

    #[test]
    fn a_record_half_a_tenth_digit_away_is_written_otherwise() {
        let (mut lib, ..) = with_method_one(case_header());
        let meta = |lib: &mut Library, tau: f64| {
            lib.cells[1].metastability.as_mut().unwrap().tau = tau;
            read::metastability_text(&library(lib).unwrap(), "case_dff").unwrap().tau
        };
        // 0.06695321235 ns is written for records from 0.066953212345 up to 0.066953212355
        let written = meta(&mut lib, 0.0669532123456789e-9);
        assert_eq!(written, 0.06695321235 * 1e-9);
        assert_eq!(meta(&mut lib, 0.0669532123451e-9), written);
        assert_ne!(meta(&mut lib, 0.0669532123449e-9), written);
        assert_eq!(meta(&mut lib, 0.0669532123549e-9), written);
        assert_ne!(meta(&mut lib, 0.0669532123551e-9), written);
    }

    #[test]
    fn layout_of_the_file() {
        let text = library(&sample(case_header())).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], "/* Generated by hungflop run; tables are made up for the writer's tests */");
        assert_eq!(lines[1], "library (\"case_lib\") {");
        assert_eq!(lines[2], "  delay_model : table_lookup;");
        assert_eq!(lines[3], "  time_unit : \"1ns\";");
        assert!(text.contains("  capacitive_load_unit (1, pf);\n"));
        assert!(text.contains("  voltage_map (\"VDD\", 1.5);\n  voltage_map (\"VSS\", 0);\n"));
        assert!(text.contains("  slew_lower_threshold_pct_fall : 12;\n"));
        let conditions = text.find("  operating_conditions (typical_27C) {").unwrap();
        let default = text.find("  default_operating_conditions : typical_27C;").unwrap();
        assert!(conditions < default);
        assert!(text.contains(
            "  lu_table_template (\"input_net_transition_3_total_output_net_capacitance_4\") {\n    \
             variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n    \
             index_1 (\"1, 2, 3\");\n    index_2 (\"1, 2, 3, 4\");\n  }\n"
        ));
        assert!(text.contains("lu_table_template (\"constrained_pin_transition_3_related_pin_transition_2\")"));
        assert_eq!(text.matches("lu_table_template").count(), 2);
        assert!(text.contains("      related_power_pin : \"VDD\";\n      related_ground_pin : \"VSS\";\n"));
        assert!(text
            .contains("    ff (\"IQ\", \"IQ_N\") {\n      clocked_on : \"CLK\";\n      next_state : \"D\";\n    }\n"));
        assert!(text.contains("  capacitive_load_unit (1, pf);\n  default_max_transition : 0.25;\n  voltage_map"));
        assert!(text.contains("      clock : true;\n      max_transition : 0.25;\n      related_power_pin"));
        assert!(text.contains("      function : \"IQ\";\n      max_capacitance : 0.048;\n      related_power_pin"));
        assert!(text.contains("        timing_type : rising_edge;\n        timing_sense : non_unate;\n"));
        assert!(text.contains("        timing_type : setup_rising;\n        rise_constraint ("));
        assert_eq!(text.matches("timing_sense").count(), 2);
        assert!(text.contains("      clock : true;"));
        assert!(text.ends_with("  }\n}\n"));
    }

    #[test]
    fn numbers_keep_ten_digits() {
        assert_eq!(number(2e-11 / 1e-9), "0.02");
        assert_eq!(number(0.0123456789049), "0.0123456789");
        assert_eq!(number(1.5e-7), "1.5e-7");
        assert_eq!(number(-0.0), "0");
        assert_eq!(number(-4.1e-3), "-0.0041");
        assert_eq!(number(123456789012.0), "1.23456789e11");
    }

    #[test]
    fn same_input_same_bytes() {
        let lib = sample(case_header());
        let first = library(&lib).unwrap();
        assert_eq!(first, library(&lib.clone()).unwrap());
        assert_eq!(first, library(&sample(case_header())).unwrap());
    }

    #[test]
    fn one_dimensional_table() {
        let mut lib = sample(case_header());
        let mut arc = Arc::new("CLK", TimingType::RecoveryRising, Sense::NonUnate);
        arc.rise_constraint = Some(table(&SLEWS, &[], 4e-11, 1e-11, 0.0, 0.0));
        lib.cells[1].pins[1].arcs.push(arc);
        let text = library(&lib).unwrap();
        assert!(text.contains(
            "  lu_table_template (\"constrained_pin_transition_3\") {\n    variable_1 : constrained_pin_transition;\n    index_1 (\"1, 2, 3\");\n  }\n"
        ));
        assert!(text.contains(
            "          values (\"0.04\", \\\n                  \"0.05\", \\\n                  \"0.06\");\n"
        ));
    }

    fn fails(change: impl Fn(&mut Library), expected: &str) {
        let mut lib = sample(case_header());
        change(&mut lib);
        let error = format!("{:#}", library(&lib).unwrap_err());
        assert!(error.contains(expected), "expected {:?} in: {}", expected, error);
    }

    fn inv_rise(lib: &mut Library) -> &mut Table {
        lib.cells[0].pins[1].arcs[0].cell_rise.as_mut().unwrap()
    }

    #[test]
    fn bad_numbers_fail() {
        fails(|l| inv_rise(l).values[2][3] = f64::NAN, "value [2][3] is NaN");
        fails(|l| inv_rise(l).values[0][0] = f64::INFINITY, "value [0][0] is inf");
        fails(|l| inv_rise(l).index_1[1] = f64::NAN, "index_1[1] is NaN");
        fails(|l| inv_rise(l).index_2[3] = f64::NEG_INFINITY, "index_2[3] is -inf");
        fails(|l| l.cells[1].metastability.as_mut().unwrap().tau = f64::NAN, "metastability tau is NaN");
        fails(|l| l.cells[1].metastability.as_mut().unwrap().window = f64::INFINITY, "window is inf");
        fails(|l| l.cells[1].metastability.as_mut().unwrap().tau = 0.0, "must be positive");
        fails(|l| l.cells[0].pins[0].capacitance = Some(f64::NAN), "capacitance is NaN");
        fails(|l| l.cells[0].area = f64::NAN, "area is NaN");
        fails(|l| l.header.voltage_maps[0].1 = f64::NAN, "voltage_map VDD is NaN");
    }

    #[test]
    fn bad_tables_fail() {
        fails(|l| *inv_rise(l) = Table { index_1: vec![], index_2: vec![], values: vec![] }, "index_1 is empty");
        fails(
            |l| {
                inv_rise(l).values[1].pop();
            },
            "row 1 holds 3 values where 4 are needed",
        );
        fails(|l| inv_rise(l).values[0].push(1e-11), "row 0 holds 5 values where 4 are needed");
        fails(
            |l| {
                inv_rise(l).values.pop();
            },
            "2 rows of values for 3 index_1 entries",
        );
        fails(|l| inv_rise(l).index_1.push(1e-9), "3 rows of values for 4 index_1 entries");
        fails(
            |l| {
                inv_rise(l).index_2.pop();
            },
            "holds 4 values where 3 are needed",
        );
        fails(|l| inv_rise(l).index_1.swap(0, 1), "index_1 does not increase at entry 1");
        fails(|l| inv_rise(l).index_2[2] = inv_rise(l).index_2[1], "index_2 does not increase at entry 2");
        fails(|l| inv_rise(l).index_2[0] = -1e-16, "index_2[0] is negative");
    }

    #[test]
    fn inconsistent_cells_fail() {
        fails(|l| l.comments.clear(), "first comment");
        fails(|l| l.comments.push("a */ b".into()), "cannot be written inside a comment");
        fails(|l| l.cells[0].pins[1].arcs[0].related_pin = "B".into(), "related pin");
        fails(
            |l| l.cells[1].pins[1].arcs[0].cell_rise = Some(table(&SLEWS, &LOADS, 1e-11, 1e-12, 1e-12, 0.0)),
            "cannot carry cell_rise",
        );
        fails(
            |l| {
                l.cells[0].pins[1].arcs[0].rise_constraint = Some(table(&SLEWS, &CLOCK_SLEWS, 1e-11, 1e-12, 1e-12, 0.0))
            },
            "cannot carry rise_constraint",
        );
        fails(
            |l| l.cells[0].pins[0].arcs.push(delay_arc("A", TimingType::Combinational, Sense::PositiveUnate, 1e-11)),
            "related pin",
        );
        fails(|l| l.cells[0].pins[0].capacitance = None, "needs its capacitance");
        fails(|l| l.cells[0].pg_pins[0].voltage_name = "VDDX".into(), "no voltage_map");
        fails(|l| l.cells[0].pg_pins[1].pg_type = "nwell".into(), "primary_ground");
        fails(|l| l.cells[0].pg_pins[0].pg_type = "power".into(), "unknown pg_type");
        fails(|l| l.cells[1].name = "case_inv".into(), "appears twice");
        fails(|l| l.cells[1].pins[1].name = "CLK".into(), "appears twice");
        fails(|l| l.cells[0].pins[1].function = Some("\"A".into()), "Liberty expression");
        fails(|l| l.header.capacitive_load_unit = None, "capacitive_load_unit");
        fails(|l| l.header.attributes.retain(|(n, _)| n != "time_unit"), "time_unit");
        fails(
            |l| l.header.attributes.retain(|(n, _)| n != "slew_upper_threshold_pct_rise"),
            "slew_upper_threshold_pct_rise",
        );
        fails(|l| l.cells.clear(), "no cells");
    }

    fn run(program: &str, arguments: &[&str]) -> String {
        let output = Command::new(program)
            .args(arguments)
            .output()
            .unwrap_or_else(|e| panic!("{} must be on PATH to check the written Liberty: {}", program, e));
        let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        assert!(output.status.success(), "{} failed:\n{}", program, text);
        text
    }

    /// Write the library, read it with OpenSTA and Yosys, and return OpenSTA's cell report.
    fn read_by_tools(lib: &Library) -> String {
        let dir = tempfile::tempdir().unwrap();
        let lib_path = dir.path().join("written.lib");
        to_file(lib, &lib_path).unwrap();
        let script = dir.path().join("read.tcl");
        let mut commands = format!("read_liberty {}\n", lib_path.display());
        for cell in &lib.cells {
            commands += &format!("report_lib_cell {}/{}\n", lib.name, cell.name);
        }
        fs::write(&script, commands).unwrap();
        let sta = run("sta", &["-no_init", "-no_splash", "-exit", script.to_str().unwrap()]);
        let lower = sta.to_lowercase();
        assert!(!lower.contains("warning") && !lower.contains("error"), "{}", sta);

        let yosys = run("yosys", &["-p", &format!("read_liberty -lib {}", lib_path.display())]);
        let lower = yosys.to_lowercase();
        assert!(!lower.contains("warning") && !lower.contains("error"), "{}", yosys);
        let imported = format!("Imported {} cell types from liberty file.", lib.cells.len());
        assert!(yosys.contains(&imported), "{}", yosys);
        sta
    }

    #[test]
    fn opensta_and_yosys_read_the_written_file() {
        let sta = read_by_tools(&sample(case_header()));
        for expected in
            ["Cell case_inv", "A -> Y", "Cell case_dff", "Reg Clk to Q", "setup", "hold", "Q output function=IQ"]
        {
            assert!(sta.contains(expected), "OpenSTA did not report {:?}:\n{}", expected, sta);
        }
    }

    #[test]
    fn kit_headers_written_and_read_by_the_tools() {
        let sky130 = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
        let ihp = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
        let asap7 = "/opt/orfs/flow/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib";
        let pg =
            |name: &str, pg_type: &str| PgPin { name: name.into(), pg_type: pg_type.into(), voltage_name: name.into() };
        let kits = [
            (
                sky130,
                vec![pg("VGND", "primary_ground"), pg("VNB", "pwell"), pg("VPB", "nwell"), pg("VPWR", "primary_power")],
            ),
            (ihp, vec![]),
            (asap7, vec![pg("VDD", "primary_power"), pg("VSS", "primary_ground")]),
        ];
        for (path, pg_pins) in kits {
            let mut lib = sample(read::header(Path::new(path)).unwrap());
            for cell in &mut lib.cells {
                cell.pg_pins = pg_pins.clone();
            }
            let sta = read_by_tools(&lib);
            assert!(sta.contains("Reg Clk to Q"), "{}: {}", path, sta);
        }
    }

    /// A simple attribute of one pin group, above its arcs; it must appear at most once.
    fn pin_attribute(text: &str, cell: &str, pin: &str, name: &str) -> Option<String> {
        let cell_at = text.find(&format!("  cell (\"{}\") {{\n", cell)).expect("cell");
        let pin_at = cell_at + text[cell_at..].find(&format!("    pin (\"{}\") {{\n", pin)).expect("pin");
        let group = &text[pin_at..pin_at + text[pin_at..].find("\n    }\n").expect("end of pin")];
        let head = &group[..group.find("      timing () {").unwrap_or(group.len())];
        let prefix = format!("      {} : ", name);
        let values: Vec<&str> = head.lines().filter_map(|l| l.strip_prefix(&prefix)).collect();
        assert!(values.len() <= 1, "{} appears {} times in pin {} of {}", name, values.len(), pin, cell);
        assert_eq!(group.matches(&format!(" {} :", name)).count(), values.len(), "{} below the arcs", name);
        values.first().map(|v| v.strip_suffix(';').expect("semicolon").to_string())
    }

    fn library_attribute(text: &str, name: &str) -> Option<String> {
        let prefix = format!("  {} : ", name);
        let values: Vec<&str> = text.lines().filter_map(|l| l.strip_prefix(&prefix)).collect();
        assert!(values.len() <= 1, "{} appears {} times", name, values.len());
        values.first().map(|v| v.strip_suffix(';').expect("semicolon").to_string())
    }

    fn limits(lib: &Library, pins: &[(&str, &str, &str)]) -> Vec<Option<String>> {
        let text = library(lib).unwrap();
        pins.iter().map(|(cell, pin, name)| pin_attribute(&text, cell, pin, name)).collect()
    }

    fn max_transition(lib: &Library, cell: &str, pin: &str) -> Option<String> {
        pin_attribute(&library(lib).unwrap(), cell, pin, "max_transition")
    }

    fn default_max_transition(lib: &Library) -> Option<String> {
        library_attribute(&library(lib).unwrap(), "default_max_transition")
    }

    fn cell_rise(arc: &mut Arc) -> &mut Table {
        arc.cell_rise.as_mut().unwrap()
    }

    fn fall_transition(arc: &mut Arc) -> &mut Table {
        arc.fall_transition.as_mut().unwrap()
    }

    fn rise_constraint(arc: &mut Arc) -> &mut Table {
        arc.rise_constraint.as_mut().unwrap()
    }

    fn fall_constraint(arc: &mut Arc) -> &mut Table {
        arc.fall_constraint.as_mut().unwrap()
    }

    fn delay_tables(arc: &mut Arc) -> [&mut Table; 4] {
        [
            arc.cell_rise.as_mut().unwrap(),
            arc.cell_fall.as_mut().unwrap(),
            arc.rise_transition.as_mut().unwrap(),
            arc.fall_transition.as_mut().unwrap(),
        ]
    }

    fn constraint_tables(arc: &mut Arc) -> [&mut Table; 2] {
        [arc.rise_constraint.as_mut().unwrap(), arc.fall_constraint.as_mut().unwrap()]
    }

    fn widen(index: &mut [f64], last: f64) {
        *index.last_mut().unwrap() = last;
    }

    #[test]
    fn state_variables_carry_the_kit_names() {
        let mut lib = sample(case_header());
        let text = library(&lib).unwrap();
        assert!(text.contains("    ff (\"IQ\", \"IQ_N\") {\n"), "{}", text);
        let latch = |variables: [&str; 2]| Sequential::Latch {
            enable: "CLK".into(),
            data_in: "D".into(),
            clear: None,
            preset: None,
            variables: variables.map(String::from),
        };
        lib.cells[1].sequential = Some(latch(["IQ", "IQ_N"]));
        let text = library(&lib).unwrap();
        assert!(text.contains("    latch (\"IQ\", \"IQ_N\") {\n      enable : \"CLK\";\n"), "{}", text);
        assert!(!text.contains("IQN"));
        // the ihp-sg13g2 kit names the inverse IQN
        lib.cells[1].sequential = Some(latch(["IQ", "IQN"]));
        let text = library(&lib).unwrap();
        assert!(text.contains("    latch (\"IQ\", \"IQN\") {\n      enable : \"CLK\";\n      data_in : \"D\";\n"), "{}", text);
        for (bad, says) in [(["IQ", "IQ"], "both named"), (["IQ", ""], "state variable"), (["IQ", "I Q"], "state variable")] {
            lib.cells[1].sequential = Some(latch(bad));
            let err = format!("{:#}", library(&lib).unwrap_err());
            assert!(err.contains(says), "{bad:?}: {err}");
        }
    }

    #[test]
    fn outputs_limit_the_largest_characterized_load() {
        let pins = [("case_inv", "Y", "max_capacitance"), ("case_dff", "Q", "max_capacitance")];
        let lib = sample(case_header());
        assert_eq!(limits(&lib, &pins), [Some("0.048".into()), Some("0.048".into())]);
        for pin in ["A", "CLK", "D"] {
            let cell = if pin == "A" { "case_inv" } else { "case_dff" };
            assert_eq!(pin_attribute(&library(&lib).unwrap(), cell, pin, "max_capacitance"), None);
        }

        // One table of the arc reaching further, first or last
        for pick in [cell_rise, fall_transition] {
            let mut lib = sample(case_header());
            widen(&mut pick(&mut lib.cells[0].pins[1].arcs[0]).index_2, 7.2e-14);
            assert_eq!(limits(&lib, &pins), [Some("0.072".into()), Some("0.048".into())]);
        }

        // Two arcs, the further-reaching one first or last
        for further_first in [false, true] {
            let mut lib = sample(case_header());
            let inverter = &mut lib.cells[0];
            inverter.pins.insert(1, input("B", 1.7e-15, false, vec![]));
            inverter.pins[2].function = Some("!(A&B)".into());
            let mut arc = delay_arc("B", TimingType::Combinational, Sense::NegativeUnate, 1.6e-11);
            for slot in delay_tables(&mut arc) {
                widen(&mut slot.index_2, 9.6e-14);
            }
            inverter.pins[2].arcs.push(arc);
            if further_first {
                inverter.pins[2].arcs.reverse();
            }
            assert_eq!(limits(&lib, &pins), [Some("0.096".into()), Some("0.048".into())]);
        }
    }

    #[test]
    fn inputs_limit_the_largest_characterized_transition() {
        let pins = [
            ("case_inv", "A", "max_transition"),
            ("case_dff", "CLK", "max_transition"),
            ("case_dff", "D", "max_transition"),
        ];
        let lib = sample(case_header());
        assert_eq!(limits(&lib, &pins), [Some("0.25".into()), Some("0.25".into()), Some("0.25".into())]);
        assert_eq!(pin_attribute(&library(&lib).unwrap(), "case_dff", "Q", "max_transition"), None);

        // Clock: the constraints' related-pin index, first or last table, beyond the clock-to-Q index
        for (arc, pick) in [(0, rise_constraint as fn(&mut Arc) -> &mut Table), (1, fall_constraint)] {
            let mut lib = sample(case_header());
            widen(&mut pick(&mut lib.cells[1].pins[1].arcs[arc]).index_2, 4e-10);
            assert_eq!(limits(&lib, &pins), [Some("0.25".into()), Some("0.4".into()), Some("0.25".into())]);
        }

        // Clock: the clock-to-Q index beyond the constraints' related-pin index
        let mut lib = sample(case_header());
        for arc in &mut lib.cells[1].pins[1].arcs {
            for slot in constraint_tables(arc) {
                widen(&mut slot.index_2, 4e-10);
            }
        }
        widen(&mut fall_transition(&mut lib.cells[1].pins[2].arcs[0]).index_1, 5e-10);
        assert_eq!(limits(&lib, &pins), [Some("0.25".into()), Some("0.5".into()), Some("0.25".into())]);

        // Data: its own constraint index, the further-reaching arc first or last
        for (setup, hold, expected) in [(3e-10, 3.5e-10, "0.35"), (3.5e-10, 3e-10, "0.35"), (3e-10, 2.5e-10, "0.3")] {
            let mut lib = sample(case_header());
            let arcs = &mut lib.cells[1].pins[1].arcs;
            widen(&mut rise_constraint(&mut arcs[0]).index_1, setup);
            widen(&mut fall_constraint(&mut arcs[1]).index_1, hold);
            assert_eq!(limits(&lib, &pins), [Some("0.25".into()), Some("0.25".into()), Some(expected.into())]);
        }
    }

    #[test]
    fn library_default_is_the_largest_input_limit() {
        assert_eq!(default_max_transition(&sample(case_header())).as_deref(), Some("0.25"));
        for (cell, pin, last, expected) in [(0, 1, 6e-10, "0.6"), (1, 2, 7e-10, "0.7")] {
            for reversed in [false, true] {
                let mut lib = sample(case_header());
                for slot in delay_tables(&mut lib.cells[cell].pins[pin].arcs[0]) {
                    widen(&mut slot.index_1, last);
                }
                if reversed {
                    lib.cells.reverse();
                }
                assert_eq!(default_max_transition(&lib).as_deref(), Some(expected), "cell {}, {}", cell, reversed);
            }
        }
    }

    #[test]
    fn limits_in_picoseconds_and_femtofarads() {
        let lib = sample(ps_ff_header());
        let pins = [
            ("case_inv", "A", "max_transition"),
            ("case_inv", "Y", "max_capacitance"),
            ("case_dff", "CLK", "max_transition"),
            ("case_dff", "D", "max_transition"),
            ("case_dff", "Q", "max_capacitance"),
        ];
        let expected = ["250", "48", "250", "250", "48"];
        assert_eq!(limits(&lib, &pins), expected.map(|x| Some(x.to_string())));
        assert_eq!(default_max_transition(&lib).as_deref(), Some("250"));
    }

    #[test]
    fn pins_never_characterized_get_no_limit() {
        let mut lib = sample(case_header());
        lib.cells[0].pins[1].arcs.clear();
        lib.cells[1].pins.insert(1, input("EN", 1.5e-15, false, vec![]));
        let text = library(&lib).unwrap();
        assert_eq!(pin_attribute(&text, "case_inv", "A", "max_transition"), None);
        assert_eq!(pin_attribute(&text, "case_inv", "Y", "max_capacitance"), None);
        assert_eq!(pin_attribute(&text, "case_dff", "EN", "max_transition"), None);
        assert_eq!(pin_attribute(&text, "case_dff", "CLK", "max_transition").as_deref(), Some("0.25"));
        assert_eq!(library_attribute(&text, "default_max_transition").as_deref(), Some("0.25"));

        // Delay tables over the input transition alone hold no load
        let mut lib = sample(case_header());
        for slot in delay_tables(&mut lib.cells[0].pins[1].arcs[0]) {
            *slot = table(&SLEWS, &[], 1e-11, 1e-12, 0.0, 0.0);
        }
        assert_eq!(pin_attribute(&library(&lib).unwrap(), "case_inv", "Y", "max_capacitance"), None);
        assert_eq!(max_transition(&lib, "case_inv", "A").as_deref(), Some("0.25"));

        for cell in &mut lib.cells {
            for pin in &mut cell.pins {
                pin.arcs.clear();
            }
        }
        assert_eq!(default_max_transition(&lib), None);
    }

    #[test]
    fn limits_of_zero_or_from_the_kit_fail() {
        fails(
            |l| {
                for slot in delay_tables(&mut l.cells[0].pins[1].arcs[0]) {
                    *slot = table(&SLEWS, &[0.0], 1e-11, 1e-12, 0.0, 0.0);
                }
            },
            "pin Y: max_capacitance must be positive, not 0",
        );
        fails(
            |l| {
                for arc in &mut l.cells[1].pins[1].arcs {
                    for slot in constraint_tables(arc) {
                        *slot = table(&[0.0], &CLOCK_SLEWS, 1e-11, 0.0, 1e-12, 0.0);
                    }
                }
            },
            "pin D: max_transition must be positive, not 0",
        );
        fails(|l| rise_constraint(&mut l.cells[1].pins[1].arcs[1]).index_2[1] = f64::NAN, "index_2[1] is NaN");
        fails(|l| fall_constraint(&mut l.cells[1].pins[1].arcs[0]).index_1.clear(), "index_1 is empty");
        fails(
            |l| l.header.attributes.push(("default_max_transition".into(), "1.5".into())),
            "the header carries a default_max_transition;",
        );
    }

    #[test]
    fn largest_needs_positive_finite_entries() {
        assert_eq!(largest(&[], "limit").unwrap(), None);
        assert_eq!(largest(&[1.0, 3.0, 2.0], "limit").unwrap(), Some(3.0));
        assert_eq!(largest(&[3.0, 1.0, 2.0], "limit").unwrap(), Some(3.0));
        assert_eq!(largest(&[1.0, 2.0, 3.0], "limit").unwrap(), Some(3.0));
        for (entries, expected) in [
            (vec![0.0], "limit must be positive, not 0"),
            (vec![1.0, f64::NAN], "limit is NaN"),
            (vec![f64::NAN, 1.0], "limit is NaN"),
            (vec![f64::INFINITY], "limit is inf"),
            (vec![-1.0, -2.0], "limit must be positive, not -1"),
        ] {
            let error = largest(&entries, "limit").unwrap_err().to_string();
            assert_eq!(error, expected);
        }
    }

    const SKY130_TT: &str = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";

    /// The sample in the sky130 header, with the kit's supply pins.
    fn sky130_sample() -> Library {
        let mut lib = sample(read::header(Path::new(SKY130_TT)).unwrap());
        let pg =
            |name: &str, pg_type: &str| PgPin { name: name.into(), pg_type: pg_type.into(), voltage_name: name.into() };
        for cell in &mut lib.cells {
            cell.pg_pins =
                vec![pg("VGND", "primary_ground"), pg("VNB", "pwell"), pg("VPB", "nwell"), pg("VPWR", "primary_power")];
        }
        lib
    }

    /// Read the kit's Liberty, then the written library and the netlist, and run the commands.
    fn sta_beside_the_kit(lib: &Library, netlist: Option<&str>, commands: &str) -> String {
        let dir = tempfile::tempdir().unwrap();
        let lib_path = dir.path().join("written.lib");
        to_file(lib, &lib_path).unwrap();
        let script = dir.path().join("beside.tcl");
        let mut text = format!("read_liberty {}\nread_liberty {}\n", SKY130_TT, lib_path.display());
        if let Some(netlist) = netlist {
            let netlist_path = dir.path().join("top.v");
            fs::write(&netlist_path, netlist).unwrap();
            text += &format!("read_verilog {}\nlink_design top\n", netlist_path.display());
        }
        fs::write(&script, text + commands).unwrap();
        run("sta", &["-no_init", "-no_splash", "-exit", script.to_str().unwrap()])
    }

    /// A flop with an active-low clear and an inverted output, as sg13g2_dfrbp_1 has.
    fn reset_flop() -> Cell {
        let mut clear = Arc::new("RESET_B", TimingType::Clear, Sense::PositiveUnate);
        clear.cell_fall = Some(table(&SLEWS, &LOADS, 2.3e-10, 1.1e-11, 3.1e-12, 1.3e-13));
        clear.fall_transition = Some(table(&SLEWS, &LOADS, 1.7e-11, 1.2e-11, 5.3e-12, 1.7e-13));
        let mut preset = Arc::new("RESET_B", TimingType::Preset, Sense::NegativeUnate);
        preset.cell_rise = Some(table(&SLEWS, &LOADS, 1.9e-10, 1.4e-11, 3.7e-12, 1.9e-13));
        preset.rise_transition = Some(table(&SLEWS, &LOADS, 3.5e-11, 1.5e-11, 6.1e-12, 2.9e-13));
        let mut recovery = Arc::new("CLK", TimingType::RecoveryRising, Sense::NonUnate);
        recovery.rise_constraint = Some(table(&SLEWS, &CLOCK_SLEWS, 1.2e-10, 2.3e-11, -4.3e-12, 1e-13));
        let mut removal = Arc::new("CLK", TimingType::RemovalRising, Sense::NonUnate);
        removal.rise_constraint = Some(table(&SLEWS, &CLOCK_SLEWS, -1e-10, -2.9e-11, 3.9e-12, 2e-13));
        Cell {
            name: "case_dfrbp".into(),
            area: 52.6,
            pg_pins: supplies(),
            sequential: Some(Sequential::Ff {
                clocked_on: "CLK".into(),
                next_state: "D".into(),
                clear: Some("!RESET_B".into()),
                preset: None,
                variables: [STATE.into(), "IQN".into()],
            }),
            pins: vec![
                input("CLK", 1.8e-15, true, vec![]),
                input("D", 1.6e-15, false, vec![constraint_arc(TimingType::SetupRising, 6e-11), constraint_arc(TimingType::HoldRising, -3e-11)]),
                input("RESET_B", 5.1e-15, false, vec![recovery, removal]),
                output("Q", STATE, vec![delay_arc("CLK", TimingType::RisingEdge, Sense::NonUnate, 2.8e-10), clear]),
                output("Q_N", "IQN", vec![delay_arc("CLK", TimingType::RisingEdge, Sense::NonUnate, 3.1e-10), preset]),
            ],
            metastability: None,
        }
    }

    #[test]
    fn a_reset_flop_names_its_states_as_its_kit_does_and_carries_its_clear() {
        let mut lib = sample(case_header());
        lib.cells.push(reset_flop());
        let text = library(&lib).unwrap();
        let at = text.find("cell (\"case_dfrbp\")").unwrap();
        let cell = &text[at..];
        assert!(cell.contains("ff (\"IQ\", \"IQN\") {") && cell.contains("clear : \"!RESET_B\";"), "{cell}");
        // the flop without an inverted output keeps our name
        assert!(text[..at].contains("ff (\"IQ\", \"IQ_N\") {"));
        for (pin, nth, group) in [("Q", 1, "cell_fall"), ("Q_N", 1, "cell_rise"), ("RESET_B", 0, "rise_constraint"), ("RESET_B", 1, "rise_constraint")] {
            let (index_1, _, rows) = read_back(&text, "case_dfrbp", pin, nth, group);
            assert!(!index_1.is_empty() && !rows.is_empty(), "{pin} {group}");
        }
        assert!(cell.contains("timing_type : clear;") && cell.contains("timing_type : preset;"));
        assert!(cell.contains("timing_type : recovery_rising;") && cell.contains("timing_type : removal_rising;"));
        // a clear arc on an input fails
        let mut wrong = reset_flop();
        let clear = wrong.pins[3].arcs.remove(1);
        wrong.pins[2].arcs.push(clear);
        lib.cells[2] = wrong;
        assert!(library(&lib).is_err());
    }

    #[test]
    fn opensta_reads_the_file_beside_the_kit_and_checks_its_limits() {
        // Distinct limits: A 0.25, CLK 0.4, D 0.35 ns; Y 0.048, Q 0.072 pF
        let mut lib = sky130_sample();
        let dff = &mut lib.cells[1];
        for arc in &mut dff.pins[1].arcs {
            for slot in constraint_tables(arc) {
                widen(&mut slot.index_1, 3.5e-10);
                widen(&mut slot.index_2, 4e-10);
            }
        }
        for slot in delay_tables(&mut dff.pins[2].arcs[0]) {
            widen(&mut slot.index_2, 7.2e-14);
        }
        let netlist = "module top (clk, d, q, y);\n  input clk, d;\n  output q, y;\n  \
                       case_inv u1 (.A(d), .Y(y));\n  case_dff u2 (.CLK(clk), .D(d), .Q(q));\nendmodule\n";
        let commands = "create_clock -name clk -period 10 [get_ports clk]\nset_propagated_clock [all_clocks]\n\
                        set_input_transition 0.5 [get_ports {clk d}]\nset_load 0.1 [get_ports {q y}]\n\
                        report_check_types -max_slew -max_capacitance -violators -digits 4\n";
        let sta = sta_beside_the_kit(&lib, Some(netlist), commands);
        assert!(!sta.to_lowercase().contains("warning") && !sta.to_lowercase().contains("error"), "{}", sta);
        let rows: Vec<Vec<&str>> = sta.lines().map(|l| l.split_whitespace().collect()).collect();
        for (pin, limit, actual) in [
            ("u1/A", "0.2500", "0.5000"),
            ("u2/CLK", "0.4000", "0.5000"),
            ("u2/D", "0.3500", "0.5000"),
            ("u1/Y", "0.0480", "0.1000"),
            ("u2/Q", "0.0720", "0.1000"),
        ] {
            assert!(
                rows.iter().any(|r| r.len() == 5 && r[..3] == [pin, limit, actual] && r[4] == "(VIOLATED)"),
                "OpenSTA did not check {} against {}:\n{}",
                pin,
                limit,
                sta
            );
        }

        // Under the kit's cell names OpenSTA matches our ports, the state variables among them,
        // against the kit's; the kit's flop also carries a min_pulse_width arc, which ours lacks.
        let mut lib = sky130_sample();
        lib.cells[0].name = "sky130_fd_sc_hd__inv_1".into();
        lib.cells[1].name = "sky130_fd_sc_hd__dfxtp_1".into();
        let sta = sta_beside_the_kit(&lib, None, "");
        for line in sta.lines().filter(|l| !l.trim().is_empty()) {
            assert!(!line.contains("IQ"), "{}", sta);
            assert!(
                line.starts_with("Warning 1111: ") && line.contains("CLK -> CLK timing group width not found"),
                "{}",
                sta
            );
        }
    }
}
