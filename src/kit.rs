use crate::liberty::read;
use anyhow::{anyhow, bail, Context, Result};
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Kit {
    Sky130,
    IhpSg13g2,
    Asap7,
}

/// Which netlist of a cell the benches simulate.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash, clap::ValueEnum)]
pub enum Netlist {
    /// Our Magic extraction with wiring capacitance (sky130).
    Extracted,
    /// The kit's own SPICE netlist of the cell library, without wiring.
    Plain,
}

impl Netlist {
    pub fn name(self) -> &'static str {
        match self {
            Netlist::Extracted => "extracted",
            Netlist::Plain => "plain",
        }
    }
}

impl fmt::Display for Netlist {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.name())
    }
}

impl Kit {
    /// Netlists the kit's cells can be simulated on; the first is the default and the one the
    /// library and sign-off use.
    pub fn netlists(self) -> &'static [Netlist] {
        match self {
            Kit::Sky130 => &[Netlist::Extracted, Netlist::Plain],
            Kit::IhpSg13g2 | Kit::Asap7 => &[Netlist::Plain],
        }
    }

    /// The kit's netlist choice, checked; none given is the default.
    pub fn netlist(self, chosen: Option<Netlist>) -> Result<Netlist> {
        let choices = self.netlists();
        match chosen {
            None => Ok(choices[0]),
            Some(n) if choices.contains(&n) => Ok(n),
            Some(n) => bail!(
                "{self} has no {n} netlists (its choices: {})",
                choices.iter().map(|c| c.name()).collect::<Vec<_>>().join(", ")
            ),
        }
    }

    /// Folder name under build/ for results on a netlist: the kit's name for its default
    /// netlist, with the netlist's name added otherwise, so the two never share a file.
    pub fn place(self, netlist: Netlist) -> String {
        if netlist == self.netlists()[0] {
            self.name().to_string()
        } else {
            format!("{}-{}", self.name(), netlist.name())
        }
    }

    pub const ALL: [Kit; 3] = [Kit::Sky130, Kit::IhpSg13g2, Kit::Asap7];

    pub fn name(self) -> &'static str {
        match self {
            Kit::Sky130 => "sky130",
            Kit::IhpSg13g2 => "ihp-sg13g2",
            Kit::Asap7 => "asap7",
        }
    }

    pub fn parse(text: &str) -> Result<Kit> {
        Kit::ALL
            .into_iter()
            .find(|k| k.name() == text)
            .ok_or_else(|| {
                anyhow!(
                    "unknown kit '{}' (known: {})",
                    text,
                    Kit::ALL.map(|k| k.name()).join(", ")
                )
            })
    }

    /// The inverted state's name in `ff` and `latch` groups, as the kit's own Liberty writes
    /// it: OpenSTA warns when a cell read from two libraries names it differently.
    pub fn inverted_state(self) -> &'static str {
        match self {
            Kit::Sky130 => "IQ_N",
            Kit::IhpSg13g2 | Kit::Asap7 => "IQN",
        }
    }

    /// Supply and body pins, with the level each is tied to (true: vdd).
    pub fn supplies(self) -> &'static [(&'static str, bool)] {
        match self {
            Kit::Sky130 => &[("VGND", false), ("VNB", false), ("VPB", true), ("VPWR", true)],
            Kit::IhpSg13g2 => &[("VDD", true), ("VSS", false)],
            Kit::Asap7 => &[("VDD", true), ("VSS", false)],
        }
    }

    pub fn inverter(self) -> &'static str {
        match self {
            Kit::Sky130 => "sky130_fd_sc_hd__inv_1",
            Kit::IhpSg13g2 => "sg13g2_inv_1",
            Kit::Asap7 => "INVx1_ASAP7_75t_R",
        }
    }
}

impl fmt::Display for Kit {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.name())
    }
}

/// Root of the installed process kits.
pub fn pdk_root() -> PathBuf {
    std::env::var_os("PDK_ROOT")
        .map(PathBuf::from)
        .unwrap_or_else(|| PathBuf::from("/opt/pdk"))
}

/// Where a kit's files lie on this machine.
#[derive(Clone, Debug)]
pub struct Paths {
    pub kit: Kit,
    /// Model entry file that the deck's `.lib` or `.include` line names.
    pub models: PathBuf,
    /// The kit's own SPICE library of the cells (its subcircuits name the cells it holds).
    pub cell_spice: PathBuf,
    /// Magic views, sky130 only.
    pub mag: Option<PathBuf>,
    pub lef: PathBuf,
    pub liberty_dir: PathBuf,
    /// ngspice start-up file that the kit's models need beside the deck, and the environment it
    /// reads.
    pub start_up: Option<StartUp>,
    /// Compiled device model that the deck loads itself, with `pre_osdi` in a control block.
    pub osdi: Option<PathBuf>,
}

/// A kit's own ngspice start-up file (`.spiceinit`), which loads compiled device models.
#[derive(Clone, Debug)]
pub struct StartUp {
    pub file: PathBuf,
    /// Variables the file names, with their values.
    pub environment: Vec<(&'static str, String)>,
}

impl StartUp {
    /// The file's text with the variables it names written out, so that a deck beside a copy
    /// reruns by hand in any environment.
    pub fn resolved(&self) -> Result<String> {
        let mut text = fs::read_to_string(&self.file)
            .with_context(|| format!("cannot read the kit's ngspice start-up file {}", self.file.display()))?;
        // longest names first: $PDK is the start of $PDK_ROOT
        let mut environment = self.environment.clone();
        environment.sort_by_key(|(name, _)| std::cmp::Reverse(name.len()));
        for (name, value) in &environment {
            text = text.replace(&format!("${name}"), value);
        }
        Ok(text)
    }

    /// The file itself and every compiled model its `osdi` lines load, each of which must exist.
    pub fn files(&self) -> Result<Vec<PathBuf>> {
        let text = self.resolved()?;
        let mut files = vec![self.file.clone()];
        for line in text.lines() {
            let mut words = line.trim().splitn(2, char::is_whitespace);
            if words.next() != Some("osdi") {
                continue;
            }
            let name = words.next().unwrap_or("").trim().trim_matches(|c| c == '\'' || c == '"');
            if name.is_empty() || name.contains('$') {
                bail!("{}: an osdi line this reader cannot resolve: {}", self.file.display(), line.trim());
            }
            let file = PathBuf::from(name);
            if !file.is_file() {
                bail!("{}: the compiled model {} is missing", self.file.display(), file.display());
            }
            files.push(file);
        }
        if files.len() == 1 {
            bail!("{} loads no compiled model", self.file.display());
        }
        Ok(files)
    }
}

impl Paths {
    pub fn of(kit: Kit) -> Paths {
        let root = pdk_root();
        match kit {
            Kit::Sky130 => {
                let lib = root.join("sky130A/libs.ref/sky130_fd_sc_hd");
                Paths {
                    kit,
                    models: root.join("sky130A/libs.tech/combined/sky130.lib.spice"),
                    cell_spice: lib.join("spice/sky130_fd_sc_hd.spice"),
                    mag: Some(lib.join("mag")),
                    lef: lib.join("lef/sky130_fd_sc_hd.lef"),
                    liberty_dir: lib.join("lib"),
                    start_up: None,
                    osdi: None,
                }
            }
            Kit::IhpSg13g2 => {
                let lib = root.join("ihp-sg13g2/libs.ref/sg13g2_stdcell");
                Paths {
                    kit,
                    models: root.join("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"),
                    cell_spice: lib.join("spice/sg13g2_stdcell.spice"),
                    mag: None,
                    lef: lib.join("lef/sg13g2_stdcell.lef"),
                    liberty_dir: lib.join("lib"),
                    // the kit's PSP transistors are OSDI devices, which its start-up file loads
                    start_up: Some(StartUp {
                        file: root.join("ihp-sg13g2/libs.tech/ngspice/.spiceinit"),
                        environment: vec![
                            ("PDK_ROOT", root.display().to_string()),
                            ("PDK", "ihp-sg13g2".to_string()),
                        ],
                    }),
                    osdi: None,
                }
            }
            Kit::Asap7 => Paths {
                kit,
                models: root.join("asap7/models/ngspice/7nm_TT.pm"),
                cell_spice: root.join("asap7/netlist/asap7sc7p5t_28_R.sp"),
                mag: None,
                lef: flow_home().join("platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef"),
                liberty_dir: flow_home().join("platforms/asap7/lib/NLDM"),
                start_up: None,
                osdi: Some(root.join("asap7/models/osdi/bsimcmg.osdi")),
            },
        }
    }

    /// The kit's shipped Liberty for a corner, whose header we take over.
    pub fn liberty(&self, process: &str, vdd: f64, temp: f64) -> Result<PathBuf> {
        match self.kit {
            Kit::Sky130 => {
                let t = if temp < 0.0 {
                    format!("n{:02}C", -temp as i64)
                } else {
                    format!("{:03}C", temp as i64)
                };
                let v = format!("{}v{:02}", vdd.trunc() as i64, ((vdd.fract() * 100.0).round()) as i64);
                let path = self.liberty_dir.join(format!("sky130_fd_sc_hd__{process}_{t}_{v}.lib"));
                if path.exists() {
                    Ok(path)
                } else {
                    bail!("the kit ships no Liberty for {process}, {vdd} V, {temp} C ({} is missing)", path.display())
                }
            }
            Kit::IhpSg13g2 => {
                let speed = match process {
                    "tt" => "typ",
                    "ss" => "slow",
                    "ff" => "fast",
                    _ => bail!("the kit ships no Liberty for process {process}: its files are named for tt, ss and ff only"),
                };
                let t = if temp < 0.0 { format!("m{}", -temp as i64) } else { format!("{}", temp as i64) };
                let v = format!("{}p{:02}", vdd.trunc() as i64, ((vdd.fract() * 100.0).round()) as i64);
                let path = self.liberty_dir.join(format!("sg13g2_stdcell_{speed}_{v}V_{t}C.lib"));
                if path.exists() {
                    Ok(path)
                } else {
                    bail!("the kit ships no Liberty for {process}, {vdd} V, {temp} C ({} is missing)", path.display())
                }
            }
            Kit::Asap7 => {
                // the files are named for the process alone: their header states supply and temperature
                let speed = match process {
                    "tt" => "TT",
                    "ss" => "SS",
                    "ff" => "FF",
                    _ => bail!("the kit ships no Liberty for process {process}: its files are named for tt, ss and ff only"),
                };
                let path = self.liberty_dir.join(format!("asap7sc7p5t_SEQ_RVT_{speed}_nldm_220123.lib"));
                asap7_nominal(&path, process, vdd, temp)?;
                Ok(path)
            }
        }
    }

    /// Every shipped Liberty of a corner that holds listed cells, the header's first: asap7's
    /// inverter sits in the flow's gzipped INVBUF file.
    pub fn table_liberties(&self, process: &str, vdd: f64, temp: f64) -> Result<Vec<PathBuf>> {
        let mut paths = vec![self.liberty(process, vdd, temp)?];
        if self.kit == Kit::Asap7 {
            let speed = process.to_ascii_uppercase();
            let path = self.liberty_dir.join(format!("asap7sc7p5t_INVBUF_RVT_{speed}_nldm_220122.lib.gz"));
            asap7_nominal(&path, process, vdd, temp)?;
            paths.push(path);
        }
        Ok(paths)
    }

    /// Does the kit's SPICE library hold a subcircuit of this name?
    pub fn holds_cell(&self, cell: &str) -> Result<bool> {
        let text = fs::read_to_string(&self.cell_spice)
            .with_context(|| format!("cannot read the kit's cell netlists {}", self.cell_spice.display()))?;
        Ok(subckt_ports(&text, cell).is_some())
    }

    /// Port order of a cell in the kit's SPICE library.
    pub fn ports(&self, cell: &str) -> Result<Vec<String>> {
        let text = fs::read_to_string(&self.cell_spice)
            .with_context(|| format!("cannot read {}", self.cell_spice.display()))?;
        subckt_ports(&text, cell)
            .ok_or_else(|| anyhow!("{} holds no subcircuit {}", self.cell_spice.display(), cell))
    }
}

/// An asap7 Liberty file named for the process must state the corner's supply and temperature
/// in its header.
fn asap7_nominal(path: &Path, process: &str, vdd: f64, temp: f64) -> Result<()> {
    if !path.exists() {
        bail!("the kit ships no Liberty for {process}, {vdd} V, {temp} C ({} is missing)", path.display());
    }
    let header = read::header(path)?;
    let nominal = (read::number(&header, "nom_voltage")?, read::number(&header, "nom_temperature")?);
    if (nominal.0 - vdd).abs() > 1e-9 || (nominal.1 - temp).abs() > 1e-9 {
        bail!(
            "the kit ships no Liberty for {process}, {vdd} V, {temp} C: {} is for {} V, {} C",
            path.display(),
            nominal.0,
            nominal.1
        );
    }
    Ok(())
}

pub fn flow_home() -> PathBuf {
    std::env::var_os("FLOW_HOME")
        .map(PathBuf::from)
        .unwrap_or_else(|| PathBuf::from("/opt/orfs/flow"))
}

/// Ports of `.subckt NAME ...`, continuation lines included; case-insensitive on the keyword.
pub fn subckt_ports(text: &str, cell: &str) -> Option<Vec<String>> {
    let mut lines = text.lines().peekable();
    while let Some(line) = lines.next() {
        let mut words = line.split_whitespace();
        let is_subckt = words.next().map(|w| w.eq_ignore_ascii_case(".subckt")).unwrap_or(false);
        if !is_subckt || words.next() != Some(cell) {
            continue;
        }
        let mut ports: Vec<String> = words.take_while(|w| !w.contains('=')).map(String::from).collect();
        while let Some(next) = lines.peek() {
            let Some(rest) = next.trim_start().strip_prefix('+') else { break };
            ports.extend(rest.split_whitespace().take_while(|w| !w.contains('=')).map(String::from));
            lines.next();
        }
        return Some(ports);
    }
    None
}

/// Nets inside `.subckt NAME`, ports left out, in order of first use: the nodes of its device
/// lines (X, M, C, R, D). An element of another kind fails, since its nodes are unknown.
pub fn subckt_nets(text: &str, cell: &str) -> Result<Vec<String>> {
    let ports = subckt_ports(text, cell).ok_or_else(|| anyhow!("no subcircuit {cell}"))?;
    let mut lines: Vec<String> = Vec::new();
    let mut inside = false;
    for line in text.lines() {
        let trimmed = line.trim();
        let mut words = trimmed.split_whitespace();
        let first = words.next().unwrap_or("");
        if !inside {
            inside = first.eq_ignore_ascii_case(".subckt") && words.next() == Some(cell);
            continue;
        }
        if first.eq_ignore_ascii_case(".ends") {
            break;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.push(' ');
                last.push_str(rest);
            }
        } else if !trimmed.is_empty() && !trimmed.starts_with('*') {
            lines.push(trimmed.to_string());
        }
    }
    if !inside {
        bail!("no subcircuit {cell}");
    }
    let mut nets: Vec<String> = Vec::new();
    for line in &lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        let element = words[0].chars().next().unwrap_or(' ').to_ascii_uppercase();
        let nodes: &[&str] = match element {
            'X' => {
                let named = words.iter().take_while(|w| !w.contains('=')).count();
                if named < 3 {
                    bail!("{cell}: subcircuit line without nodes: {line}");
                }
                &words[1..named - 1]
            }
            // N: an OSDI transistor of the asap7 copies, with the same four nodes
            'M' | 'N' if words.len() >= 6 => &words[1..5],
            'C' | 'R' | 'D' if words.len() >= 4 => &words[1..3],
            '.' => continue,
            _ => bail!("{cell}: an element whose nodes are not known: {line}"),
        };
        for node in nodes {
            let ground = *node == "0" || node.eq_ignore_ascii_case("gnd");
            // ngspice reads names in any case: the asap7 cells tie their parts to `vss`, a port `VSS`
            let port = ports.iter().any(|p| p.eq_ignore_ascii_case(node));
            if !ground && !port && !nets.iter().any(|n| n.eq_ignore_ascii_case(node)) {
                nets.push(node.to_string());
            }
        }
    }
    Ok(nets)
}

/// Every file a model entry file reaches through `.include` and `.lib`, itself first.
pub fn model_files(entry: &Path) -> Result<Vec<PathBuf>> {
    let mut seen: Vec<PathBuf> = Vec::new();
    let mut stack = vec![entry.to_path_buf()];
    while let Some(path) = stack.pop() {
        let canonical = fs::canonicalize(&path)
            .with_context(|| format!("model file {} is missing", path.display()))?;
        if seen.contains(&canonical) {
            continue;
        }
        let text = fs::read(&canonical).with_context(|| format!("cannot read {}", canonical.display()))?;
        let text = String::from_utf8_lossy(&text);
        let dir = canonical.parent().map(Path::to_path_buf).unwrap_or_default();
        for line in text.lines() {
            let trimmed = line.trim_start();
            let lower = trimmed.to_ascii_lowercase();
            let rest = if lower.starts_with(".include") || lower.starts_with(".inc ") {
                trimmed.split_once(char::is_whitespace).map(|x| x.1)
            } else if lower.starts_with(".lib ") {
                let rest = trimmed[4..].trim();
                // `.lib SECTION` opens a section; `.lib FILE SECTION` names a file
                if rest.split_whitespace().count() >= 2 {
                    Some(rest)
                } else {
                    None
                }
            } else {
                None
            };
            if let Some(rest) = rest {
                let name = rest.split_whitespace().next().unwrap_or("").trim_matches(|c| c == '"' || c == '\'');
                if name.is_empty() {
                    continue;
                }
                let file = if Path::new(name).is_absolute() { PathBuf::from(name) } else { dir.join(name) };
                stack.push(file);
            }
        }
        seen.push(canonical);
    }
    Ok(seen)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn netlist_choices_and_their_folders() {
        assert_eq!(Kit::Sky130.netlist(None).unwrap(), Netlist::Extracted);
        assert_eq!(Kit::Sky130.netlist(Some(Netlist::Plain)).unwrap(), Netlist::Plain);
        assert_eq!(Kit::IhpSg13g2.netlist(None).unwrap(), Netlist::Plain);
        let err = Kit::Asap7.netlist(Some(Netlist::Extracted)).unwrap_err().to_string();
        assert!(err.contains("asap7 has no extracted netlists"), "{err}");
        assert_eq!(Kit::Sky130.place(Netlist::Extracted), "sky130");
        assert_eq!(Kit::Sky130.place(Netlist::Plain), "sky130-plain");
        assert_eq!(Kit::IhpSg13g2.place(Netlist::Plain), "ihp-sg13g2");
    }

    #[test]
    fn unknown_kit_is_named() {
        let err = Kit::parse("nokit").unwrap_err().to_string();
        assert!(err.contains("nokit") && err.contains("sky130"), "{err}");
        assert_eq!(Kit::parse("asap7").unwrap(), Kit::Asap7);
    }

    #[test]
    fn subckt_ports_with_continuation() {
        let text = ".subckt other A Y\n.ends\n.SUBCKT cell CLK D\n+ VGND Q w=1\n.ends\n";
        assert_eq!(subckt_ports(text, "cell").unwrap(), ["CLK", "D", "VGND", "Q"]);
        assert!(subckt_ports(text, "missing").is_none());
    }

    #[test]
    fn subckt_nets_of_every_element_kind() {
        let text = ".subckt other A Y\nX0 Y A n9 other_fet\n.ends\n.subckt cell CLK D VSS Q\n\
                    X0 n1 CLK VSS VSS nfet w=1 l=1\nM1 n2 n1\n+ D VSS pfet w=1\nC0 n2 0 1f\nR1 n3 Q 10\n\
                    * a comment\nD1 VSS n3 diode\n.ends\n";
        assert_eq!(subckt_nets(text, "cell").unwrap(), ["n1", "n2", "n3"]);
        assert!(subckt_nets(text, "missing").is_err());
        let unknown = text.replace("R1 n3 Q 10", "L1 n3 Q 1n");
        assert!(subckt_nets(&unknown, "cell").unwrap_err().to_string().contains("L1 n3 Q 1n"));
    }

    #[test]
    fn the_extracted_dfxtp_has_eleven_inner_nets() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let text = fs::read_to_string(root.join("netlists/sky130/sky130_fd_sc_hd__dfxtp_1.spice")).unwrap();
        let nets = subckt_nets(&text, "sky130_fd_sc_hd__dfxtp_1").unwrap();
        assert_eq!(nets.len(), 11, "{nets:?}");
        assert!(nets.iter().all(|n| n.starts_with("a_") && n.ends_with('#')), "{nets:?}");
    }

    #[test]
    fn sky130_liberty_name() {
        let paths = Paths::of(Kit::Sky130);
        let p = paths.liberty("tt", 1.80, 25.0).unwrap();
        assert!(p.ends_with("sky130_fd_sc_hd__tt_025C_1v80.lib"));
        let p = paths.liberty("ss", 1.44, -40.0).unwrap();
        assert!(p.ends_with("sky130_fd_sc_hd__ss_n40C_1v44.lib"));
    }

    #[test]
    fn ihp_liberty_names() {
        let paths = Paths::of(Kit::IhpSg13g2);
        let p = paths.liberty("tt", 1.20, 25.0).unwrap();
        assert!(p.ends_with("sg13g2_stdcell_typ_1p20V_25C.lib"));
        let p = paths.liberty("ss", 1.08, 125.0).unwrap();
        assert!(p.ends_with("sg13g2_stdcell_slow_1p08V_125C.lib"));
        let p = paths.liberty("ff", 1.32, -40.0).unwrap();
        assert!(p.ends_with("sg13g2_stdcell_fast_1p32V_m40C.lib"));
    }

    #[test]
    fn an_ihp_corner_the_kit_ships_no_liberty_for_fails_naming_the_file() {
        let paths = Paths::of(Kit::IhpSg13g2);
        // the kit's cold-low-supply corner has no Liberty
        let err = paths.liberty("ss", 1.08, -40.0).unwrap_err().to_string();
        assert!(err.contains("sg13g2_stdcell_slow_1p08V_m40C.lib is missing"), "{err}");
        let err = paths.liberty("tt", 1.21, 25.0).unwrap_err().to_string();
        assert!(err.contains("sg13g2_stdcell_typ_1p21V_25C.lib is missing"), "{err}");
        let err = paths.liberty("sf", 1.20, 25.0).unwrap_err().to_string();
        assert!(err.contains("process sf"), "{err}");
    }

    #[test]
    fn asap7_liberty_is_the_seq_rvt_file_of_the_process_at_its_own_supply_and_temperature() {
        let paths = Paths::of(Kit::Asap7);
        let p = paths.liberty("tt", 0.70, 25.0).unwrap();
        assert!(p.ends_with("asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"), "{}", p.display());
        assert!(paths.liberty("ss", 0.63, 100.0).unwrap().ends_with("asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib"));
        // the SS file is for 100 C: the cold-low-supply corner has no Liberty
        let err = paths.liberty("ss", 0.63, -40.0).unwrap_err().to_string();
        assert!(err.contains("ships no Liberty for ss, 0.63 V, -40 C") && err.contains("is for 0.63 V, 100 C"), "{err}");
        assert!(paths.liberty("tt", 0.71, 25.0).unwrap_err().to_string().contains("is for 0.7 V, 25 C"));
        assert!(paths.liberty("tt", 0.69, 25.0).is_err());
        assert!(paths.liberty("sf", 0.70, 25.0).unwrap_err().to_string().contains("process sf"));
        let gone = Paths { liberty_dir: PathBuf::from("/nonexistent"), ..paths };
        assert!(gone.liberty("tt", 0.70, 25.0).unwrap_err().to_string().contains("is missing"));
    }

    #[test]
    fn nets_of_an_osdi_transistor_and_a_port_in_other_case() {
        let text = ".subckt cell VSS VDD A Y\nNM0 Y n1 VSS VSS nmos_rvt L=2e-08 nfin=2\nx_PM vss A n1 PM_A\nc1 n1 vss 1f\n.ends\n";
        assert_eq!(subckt_nets(text, "cell").unwrap(), ["n1"]);
    }

    #[test]
    fn ihp_start_up_loads_compiled_models_that_exist() {
        let start = Paths::of(Kit::IhpSg13g2).start_up.unwrap();
        let files = start.files().unwrap();
        assert_eq!(files[0], start.file);
        assert!(files.iter().any(|f| f.ends_with("psp103.osdi")), "{files:?}");
        assert!(Paths::of(Kit::Sky130).start_up.is_none());
    }

    #[test]
    fn a_start_up_file_with_a_missing_or_unresolved_model_fails() {
        let dir = tempfile::tempdir().unwrap();
        let model = dir.path().join("m.osdi");
        fs::write(&model, b"\0").unwrap();
        let file = dir.path().join(".spiceinit");
        let start = StartUp {
            file: file.clone(),
            environment: vec![("R", "wrong".into()), ("ROOT", dir.path().display().to_string())],
        };
        fs::write(&file, "* models\nosdi '$ROOT/m.osdi'\n").unwrap();
        assert_eq!(start.files().unwrap(), vec![file.clone(), model.clone()]);
        assert!(start.resolved().unwrap().contains(&format!("'{}'", model.display())));
        fs::write(&file, "osdi '$ROOT/gone.osdi'\n").unwrap();
        assert!(start.files().unwrap_err().to_string().contains("gone.osdi is missing"));
        fs::write(&file, "osdi '$OTHER/m.osdi'\n").unwrap();
        assert!(start.files().unwrap_err().to_string().contains("cannot resolve"));
        fs::write(&file, "* nothing\n").unwrap();
        assert!(start.files().is_err());
        fs::remove_file(&file).unwrap();
        assert!(start.files().unwrap_err().to_string().contains("cannot read"));
    }

    #[test]
    fn model_closure_reaches_included_files() {
        let dir = tempfile::tempdir().unwrap();
        fs::write(dir.path().join("entry.lib"), ".lib tt\n.include sub/a.spice\n.endl tt\n").unwrap();
        fs::create_dir(dir.path().join("sub")).unwrap();
        fs::write(dir.path().join("sub/a.spice"), ".include b.spice\n").unwrap();
        fs::write(dir.path().join("sub/b.spice"), "* params\n").unwrap();
        let files = model_files(&dir.path().join("entry.lib")).unwrap();
        assert_eq!(files.len(), 3);
        fs::remove_file(dir.path().join("sub/b.spice")).unwrap();
        assert!(model_files(&dir.path().join("entry.lib")).is_err());
    }
}
