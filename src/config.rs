use crate::kit::{Kit, Paths};
use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use toml::Spanned;

pub const CELLS: &str = "config/cells.txt";
pub const CORNERS: &str = "config/corners.toml";

/// Range of temperatures the corner reader accepts, Celsius.
pub const TEMP_RANGE: (f64, f64) = (-40.0, 125.0);

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum CellKind {
    Flop,
    Latch,
    Inverter,
}

impl CellKind {
    /// The word `cells.txt` uses.
    pub fn name(self) -> &'static str {
        match self {
            CellKind::Flop => "flop",
            CellKind::Latch => "latch",
            CellKind::Inverter => "inverter",
        }
    }

    pub fn is_sequential(self) -> bool {
        matches!(self, CellKind::Flop | CellKind::Latch)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub kit: Kit,
    pub name: String,
    pub kind: CellKind,
    /// Part of the CI sample.
    pub ci: bool,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub kit: Kit,
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

/// Per-kit search settings from the corner list.
#[derive(Clone, Debug, PartialEq)]
pub struct Search {
    /// Width of pass 0's window, seconds.
    pub window: f64,
    /// Offset at the centre of pass 0's window, seconds.
    pub centre: f64,
    /// Time the bench watches the output after the edge under test, seconds.
    pub observe: f64,
}

#[derive(Clone, Debug)]
pub struct Config {
    pub cells: Vec<Cell>,
    pub corners: Vec<Corner>,
    pub search: BTreeMap<Kit, Search>,
}

fn at(file: &Path, line: usize) -> String {
    format!("{}:{}", file.display(), line)
}

/// Read `cells.txt`: `KIT CELL KIND [ci]` a line, `#` comments. Each cell must be in its kit's
/// netlist; with `check_kit` false the kit files are not opened (tests on other machines).
pub fn read_cells(file: &Path, text: &str, check_kit: bool) -> Result<Vec<Cell>> {
    let mut cells: Vec<Cell> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let content = raw.split('#').next().unwrap_or("").trim();
        if content.is_empty() {
            continue;
        }
        let words: Vec<&str> = content.split_whitespace().collect();
        if !(3..=4).contains(&words.len()) {
            bail!("{}: expected 'KIT CELL KIND [ci]', found {:?}", at(file, line), content);
        }
        let kit = Kit::parse(words[0]).map_err(|e| anyhow!("{}: {}", at(file, line), e))?;
        let kind = match words[2] {
            "flop" => CellKind::Flop,
            "latch" => CellKind::Latch,
            "inverter" => CellKind::Inverter,
            other => bail!("{}: unknown kind '{}' (flop, latch or inverter)", at(file, line), other),
        };
        let ci = match words.get(3) {
            None => false,
            Some(&"ci") => true,
            Some(other) => bail!("{}: unknown tag '{}' (only 'ci')", at(file, line), other),
        };
        let name = words[1].to_string();
        if cells.iter().any(|c| c.kit == kit && c.name == name) {
            bail!("{}: {} is listed twice", at(file, line), name);
        }
        if check_kit && !Paths::of(kit).holds_cell(&name)? {
            bail!(
                "{}: the {} netlist {} holds no cell {}",
                at(file, line),
                kit,
                Paths::of(kit).cell_spice.display(),
                name
            );
        }
        cells.push(Cell { kit, name, kind, ci });
    }
    if cells.is_empty() {
        bail!("{}: lists no cell", file.display());
    }
    Ok(cells)
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawCorner {
    process: Spanned<String>,
    vdd: Spanned<f64>,
    temp: Spanned<f64>,
}

fn line_of(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].matches('\n').count() + 1
}

/// Read `corners.toml`: a table for each kit (`window_ps`, `centre_ps`, `observe_ps`) holding a table for
/// each corner (`process`, `vdd`, `temp`).
pub fn read_corners(file: &Path, text: &str) -> Result<(Vec<Corner>, BTreeMap<Kit, Search>)> {
    let table: toml::Table = text
        .parse()
        .map_err(|e: toml::de::Error| anyhow!("{}: {}", file.display(), e.to_string().trim_end()))?;
    let mut corners = Vec::new();
    let mut search = BTreeMap::new();
    for (kit_name, value) in &table {
        let kit_line = text
            .find(&format!("[{kit_name}]"))
            .or_else(|| text.find(&format!("[\"{kit_name}\"]")))
            .map(|o| line_of(text, o))
            .unwrap_or(1);
        let kit = Kit::parse(kit_name).map_err(|e| anyhow!("{}: {}", at(file, kit_line), e))?;
        let toml::Value::Table(kit_table) = value else {
            bail!("{}: '{}' must be a table", at(file, kit_line), kit_name);
        };
        let number = |key: &str| -> Result<f64> {
            match kit_table.get(key) {
                Some(toml::Value::Float(f)) => Ok(*f),
                Some(toml::Value::Integer(i)) => Ok(*i as f64),
                Some(_) => bail!("{}: {}.{} must be a number", at(file, kit_line), kit_name, key),
                None => bail!("{}: kit {} has no {}", at(file, kit_line), kit_name, key),
            }
        };
        let window = number("window_ps")?;
        let centre = number("centre_ps")?;
        let observe = number("observe_ps")?;
        if !(window > 0.0) {
            bail!("{}: {}.window_ps must be positive", at(file, kit_line), kit_name);
        }
        if !(observe > 0.0) {
            bail!("{}: {}.observe_ps must be positive", at(file, kit_line), kit_name);
        }
        search.insert(kit, Search { window: window * 1e-12, centre: centre * 1e-12, observe: observe * 1e-12 });
        for (key, value) in kit_table {
            if ["window_ps", "centre_ps", "observe_ps"].contains(&key.as_str()) {
                continue;
            }
            let header = format!("[{kit_name}.{key}]");
            let header_alt = format!("[\"{kit_name}\".{key}]");
            let start = text.find(&header).or_else(|| text.find(&header_alt));
            let corner_line = start.map(|o| line_of(text, o)).unwrap_or(kit_line);
            if !matches!(value, toml::Value::Table(_)) {
                bail!("{}: unknown key {}.{}", at(file, corner_line), kit_name, key);
            }
            // Spans: deserialize this corner from its own section of the text.
            let section_start = start.unwrap_or(0);
            let section_end = text[section_start + 1..]
                .find("\n[")
                .map(|e| section_start + 1 + e + 1)
                .unwrap_or(text.len());
            let section = &text[section_start..section_end];
            let body = section.split_once('\n').map(|x| x.1).unwrap_or("");
            let raw: RawCorner = toml::from_str(body).map_err(|e: toml::de::Error| {
                anyhow!("{}: corner {}.{}: {}", at(file, corner_line), kit_name, key, e.message())
            })?;
            let body_offset = section_start + (section.len() - body.len());
            let line_at = |span: std::ops::Range<usize>| line_of(text, body_offset + span.start);
            let temp = *raw.temp.get_ref();
            if !(TEMP_RANGE.0..=TEMP_RANGE.1).contains(&temp) {
                bail!(
                    "{}: temperature {} C of {}.{} is outside {} to {} C",
                    at(file, line_at(raw.temp.span())),
                    temp,
                    kit_name,
                    key,
                    TEMP_RANGE.0,
                    TEMP_RANGE.1
                );
            }
            let vdd = *raw.vdd.get_ref();
            if !(vdd > 0.0 && vdd < 5.0) {
                bail!("{}: supply {} V of {}.{} is not a supply", at(file, line_at(raw.vdd.span())), vdd, kit_name, key);
            }
            let process = raw.process.get_ref().clone();
            if !["tt", "ss", "ff", "sf", "fs"].contains(&process.as_str()) {
                bail!("{}: unknown process '{}'", at(file, line_at(raw.process.span())), process);
            }
            corners.push(Corner { kit, name: key.clone(), process, vdd, temp });
        }
    }
    if corners.is_empty() {
        bail!("{}: lists no corner", file.display());
    }
    Ok((corners, search))
}

impl Config {
    pub fn load(root: &Path) -> Result<Config> {
        let cells_path = root.join(CELLS);
        let corners_path = root.join(CORNERS);
        let cells_text = fs::read_to_string(&cells_path)
            .with_context(|| format!("cannot read {}", cells_path.display()))?;
        let corners_text = fs::read_to_string(&corners_path)
            .with_context(|| format!("cannot read {}", corners_path.display()))?;
        let cells = read_cells(Path::new(CELLS), &cells_text, true)?;
        let (corners, search) = read_corners(Path::new(CORNERS), &corners_text)?;
        for cell in &cells {
            if !search.contains_key(&cell.kit) {
                bail!("{}: kit {} of {} has no corners", CORNERS, cell.kit, cell.name);
            }
        }
        Ok(Config { cells, corners, search })
    }

    pub fn corner(&self, kit: Kit, name: &str) -> Result<&Corner> {
        self.corners
            .iter()
            .find(|c| c.kit == kit && c.name == name)
            .ok_or_else(|| anyhow!("{}: kit {} has no corner '{}'", CORNERS, kit, name))
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, clap::ValueEnum)]
pub enum Sample {
    /// The CI sample: cells tagged `ci` in config/cells.txt, at the nominal corner.
    Ci,
    /// Every cell at every corner of its kit.
    All,
}

#[derive(clap::Args, Clone, Debug, Default)]
pub struct Selection {
    /// Kit (sky130, ihp-sg13g2, asap7).
    #[arg(long)]
    pub kit: Option<String>,
    /// Cell name, as in config/cells.txt.
    #[arg(long)]
    pub cell: Option<String>,
    /// Corner name, as in config/corners.toml.
    #[arg(long)]
    pub corner: Option<String>,
    /// A fixed sample; with no kit, cell or corner named, the CI sample.
    #[arg(long, value_enum)]
    pub sample: Option<Sample>,
    /// Netlist to simulate: extracted (sky130's default, the library's) or plain (the kit's own
    /// SPICE, the only one of the other kits). Results on each are kept apart.
    #[arg(long, value_enum)]
    pub netlist: Option<crate::kit::Netlist>,
}

impl Selection {
    /// Names nothing, so it stands for the CI sample.
    pub fn is_default(&self) -> bool {
        self.kit.is_none() && self.cell.is_none() && self.corner.is_none() && self.sample.is_none()
    }
}

/// Cells and corners a selection names, in list order; an unknown name is an error.
pub fn select(config: &Config, selection: &Selection) -> Result<Vec<(Cell, Corner)>> {
    let kit = selection.kit.as_deref().map(Kit::parse).transpose()?;
    let named = selection.kit.is_some() || selection.cell.is_some() || selection.corner.is_some();
    let sample = selection.sample.or(if named { None } else { Some(Sample::Ci) });
    if let Some(name) = &selection.cell {
        if !config.cells.iter().any(|c| &c.name == name && kit.map_or(true, |k| k == c.kit)) {
            bail!("{}: no cell '{}'{}", CELLS, name, kit.map(|k| format!(" in kit {k}")).unwrap_or_default());
        }
    }
    if let Some(name) = &selection.corner {
        if !config.corners.iter().any(|c| &c.name == name && kit.map_or(true, |k| k == c.kit)) {
            let mut known: Vec<&str> = Vec::new();
            for corner in config.corners.iter().filter(|c| kit.map_or(true, |k| k == c.kit)) {
                if !known.contains(&corner.name.as_str()) {
                    known.push(&corner.name);
                }
            }
            bail!("{}: no corner '{}'; give --corner one of {}", CORNERS, name, known.join(", "));
        }
    }
    let mut chosen = Vec::new();
    for cell in &config.cells {
        if kit.map_or(false, |k| k != cell.kit) {
            continue;
        }
        if selection.cell.as_ref().map_or(false, |n| n != &cell.name) {
            continue;
        }
        if sample == Some(Sample::Ci) && !cell.ci {
            continue;
        }
        for corner in config.corners.iter().filter(|c| c.kit == cell.kit) {
            if selection.corner.as_ref().map_or(false, |n| n != &corner.name) {
                continue;
            }
            if sample == Some(Sample::Ci) && corner.name != "nominal" {
                continue;
            }
            chosen.push((cell.clone(), corner.clone()));
        }
    }
    if chosen.is_empty() {
        bail!("the selection names no cell and corner");
    }
    Ok(chosen)
}

/// The one cell and corner a selection names; when it names more, the error says which
/// argument is missing.
pub fn select_one(config: &Config, selection: &Selection) -> Result<(Cell, Corner)> {
    let chosen = select(config, selection)?;
    if let [one] = chosen.as_slice() {
        return Ok(one.clone());
    }
    let (mut cells, mut corners): (Vec<&str>, Vec<&str>) = (Vec::new(), Vec::new());
    for (cell, corner) in &chosen {
        if !cells.contains(&cell.name.as_str()) {
            cells.push(&cell.name);
        }
        if !corners.contains(&corner.name.as_str()) {
            corners.push(&corner.name);
        }
    }
    let named = |names: &[&str], what: &str| match names {
        [one] => one.to_string(),
        _ => format!("{} {what}", names.len()),
    };
    let mut missing = Vec::new();
    for (names, argument) in [(&cells, "--cell"), (&corners, "--corner")] {
        if names.len() > 1 {
            missing.push(format!("{argument} (one of {})", names.join(", ")));
        }
    }
    bail!(
        "one cell at one corner is needed, and the selection names {} at {}; give {}",
        named(&cells, "cells"),
        named(&corners, "corners"),
        missing.join(" and ")
    );
}

/// Folder of the project: the nearest parent holding `config/cells.txt`.
pub fn project_root() -> Result<PathBuf> {
    let mut dir = std::env::current_dir().map_err(|e| anyhow!("cannot read the current folder ({e}): run hungflop from the project"))?;
    loop {
        if dir.join(CELLS).exists() {
            return Ok(dir);
        }
        if !dir.pop() {
            bail!("no {} in this folder or any parent; run hungflop from the project", CELLS);
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const CORNERS_OK: &str = "[sky130]\nwindow_ps = 500\ncentre_ps = -100\nobserve_ps = 1500\n\n[sky130.nominal]\nprocess = \"tt\"\nvdd = 1.80\ntemp = 25\n";

    fn corners(text: &str) -> Result<(Vec<Corner>, BTreeMap<Kit, Search>)> {
        read_corners(Path::new("corners.toml"), text)
    }

    #[test]
    fn good_corner_list() {
        let (c, s) = corners(CORNERS_OK).unwrap();
        assert_eq!(c.len(), 1);
        assert_eq!(c[0].vdd, 1.80);
        assert!((s[&Kit::Sky130].window - 5e-10).abs() < 1e-22);
    }

    #[test]
    fn temperature_just_outside_fails_with_line() {
        for (bad, shown) in [("-41", "-41"), ("126", "126")] {
            let text = CORNERS_OK.replace("temp = 25", &format!("temp = {bad}"));
            let err = corners(&text).unwrap_err().to_string();
            assert!(err.contains("corners.toml:9") && err.contains(shown), "{err}");
        }
        for edge in ["-40", "125"] {
            let text = CORNERS_OK.replace("temp = 25", &format!("temp = {edge}"));
            assert!(corners(&text).is_ok());
        }
    }

    #[test]
    fn unknown_kit_in_corners_fails() {
        let text = CORNERS_OK.replace("sky130", "nokit");
        let err = corners(&text).unwrap_err().to_string();
        assert!(err.contains("nokit") && err.contains("corners.toml:1"), "{err}");
    }

    #[test]
    fn garbled_corner_list_fails() {
        assert!(corners("[sky130\nwindow_ps = 500\n").is_err());
        let text = CORNERS_OK.replace("vdd = 1.80", "vdd = \"high\"");
        assert!(corners(&text).is_err());
        let text = CORNERS_OK.replace("temp = 25", "temp = 25\nhumidity = 3");
        assert!(corners(&text).is_err());
    }

    fn cells(text: &str) -> Result<Vec<Cell>> {
        read_cells(Path::new("cells.txt"), text, false)
    }

    #[test]
    fn cell_list_errors_name_the_line() {
        assert_eq!(cells("# list\nsky130 sky130_fd_sc_hd__dfxtp_1 flop ci\n").unwrap().len(), 1);
        let err = cells("sky130 a flop\nnokit b flop\n").unwrap_err().to_string();
        assert!(err.contains("cells.txt:2") && err.contains("nokit"), "{err}");
        let err = cells("sky130 a flop extra words\n").unwrap_err().to_string();
        assert!(err.contains("cells.txt:1"), "{err}");
        assert!(cells("sky130 a gate\n").is_err());
        assert!(cells("sky130 a flop\nsky130 a flop\n").is_err());
        assert!(cells("# nothing\n").is_err());
    }

    #[test]
    fn cell_missing_from_the_kit_netlist_fails() {
        let paths = Paths::of(Kit::Sky130);
        if !paths.cell_spice.exists() {
            panic!("the sky130 kit is not installed at {}", paths.cell_spice.display());
        }
        let err = read_cells(Path::new("cells.txt"), "sky130 sky130_fd_sc_hd__nocell_1 flop\n", true)
            .unwrap_err()
            .to_string();
        assert!(err.contains("cells.txt:1") && err.contains("nocell"), "{err}");
        assert!(read_cells(Path::new("cells.txt"), "sky130 sky130_fd_sc_hd__dfxtp_1 flop\n", true).is_ok());
    }
}
