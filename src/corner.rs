use crate::config::{Config, Corner, Search};
use crate::kit::{self, Kit, Netlist, Paths};
use crate::liberty::model::{Header, TimingType};
use crate::liberty::read;
use crate::tables::kit::KitLibrary;
use anyhow::{anyhow, bail, Result};
use std::path::PathBuf;

/// One kit and corner, loaded once: every bench of its cells takes this.
pub struct CornerContext {
    pub corner: Corner,
    pub paths: Paths,
    /// The kit's shipped Liberty of the corner, whose header and indexes we take over.
    pub liberty: PathBuf,
    pub header: Header,
    /// The kit's tables of every listed cell of the kit, parsed once.
    pub kit_tables: KitLibrary,
    pub thresholds: Thresholds,
    /// `.lib` or `.include` lines that load the device models.
    pub models: String,
    /// Every file the model entry file reaches, and the kit's start-up file with the compiled
    /// models it loads, for the cache key.
    pub model_files: Vec<PathBuf>,
    pub search: Search,
    /// The netlist the benches simulate.
    pub netlist: Netlist,
}

impl CornerContext {
    pub fn load(config: &Config, corner: &Corner, netlist: Option<Netlist>) -> Result<CornerContext> {
        let netlist = corner.kit.netlist(netlist)?;
        let paths = Paths::of(corner.kit);
        let liberty = paths.liberty(&corner.process, corner.vdd, corner.temp)?;
        let cells: Vec<&str> =
            config.cells.iter().filter(|c| c.kit == corner.kit).map(|c| c.name.as_str()).collect();
        let kit_tables = KitLibrary::read_all(&paths.table_liberties(&corner.process, corner.vdd, corner.temp)?, &cells)?;
        let header = kit_tables.header.clone();
        let search = config
            .search
            .get(&corner.kit)
            .cloned()
            .ok_or_else(|| anyhow!("no search settings for {}", corner.kit))?;
        Ok(CornerContext {
            corner: corner.clone(),
            thresholds: Thresholds::from_header(&header)?,
            models: model_lines(corner)?,
            model_files: model_files(&paths)?,
            paths,
            liberty,
            header,
            kit_tables,
            search,
            netlist,
        })
    }

    pub fn kit(&self) -> Kit {
        self.corner.kit
    }

    /// File holding the cell's netlist on this context's choice, written first where it is a
    /// run-time copy.
    pub fn netlist_file(&self, root: &std::path::Path, cell: &str) -> Result<PathBuf> {
        crate::extract::netlist_ready(root, self.corner.kit, self.netlist, cell)
    }

    /// Folder name under build/ for this kit and netlist.
    pub fn place(&self) -> String {
        self.corner.kit.place(self.netlist)
    }

    /// The middle clock-slew index of the cell's clock-to-Q cell_rise table in the kit's
    /// Liberty (clock-to-QN of a cell with QN alone), seconds.
    pub fn clock_slew(&self, cell: &str) -> Result<f64> {
        let output = if !self.kit_tables.has_pin(cell, "Q") && self.kit_tables.has_pin(cell, "QN") { "QN" } else { "Q" };
        let table = self.kit_tables.table(cell, output, "CLK", TimingType::RisingEdge, "cell_rise")?;
        if table.index_1.is_empty() {
            bail!("{}: the cell_rise table of {} has no index_1", self.liberty.display(), cell);
        }
        Ok(table.index_1[table.index_1.len() / 2])
    }
}

/// `.lib` or `.include` lines that load a kit's device models for a corner.
pub fn model_lines(corner: &Corner) -> Result<String> {
    let paths = Paths::of(corner.kit);
    match corner.kit {
        Kit::Sky130 => Ok(format!(".lib \"{}\" {}", paths.models.display(), corner.process)),
        // the cells use the low-voltage transistors only
        Kit::IhpSg13g2 if corner.process == "tt" => Ok(format!(".lib \"{}\" mos_tt", paths.models.display())),
        Kit::IhpSg13g2 => bail!("the ihp-sg13g2 models are not wired into the benches yet at process {} (tt only)", corner.process),
        Kit::Asap7 if corner.process == "tt" => {
            let osdi = paths.osdi.as_ref().ok_or_else(|| anyhow!("the asap7 kit names no compiled BSIM-CMG model"))?;
            crate::finfet::check_compiled(osdi)?;
            let osdi = osdi.display().to_string();
            // pre_osdi takes its path bare: quoted, ngspice looks for a file named with the quotes
            if osdi.contains(char::is_whitespace) {
                bail!("the compiled model's path {osdi} holds a space, which ngspice's pre_osdi cannot take");
            }
            Ok(format!(".control\npre_osdi {osdi}\n.endc\n.include \"{}\"", paths.models.display()))
        }
        Kit::Asap7 => bail!("the asap7 models are not wired into the benches yet at process {} (tt only)", corner.process),
    }
}

/// Every file the model lines reach, and the kit's start-up file with the compiled models it
/// loads: all enter the cache key.
pub fn model_files(paths: &Paths) -> Result<Vec<PathBuf>> {
    let mut files = kit::model_files(&paths.models)?;
    if let Some(start) = &paths.start_up {
        files.extend(start.files()?);
    }
    files.extend(paths.osdi.iter().cloned());
    Ok(files)
}


/// Measurement thresholds of the kit's Liberty header, as shares of the supply.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub lower_rise: f64,
    pub upper_rise: f64,
    pub lower_fall: f64,
    pub upper_fall: f64,
    /// Library transition times this factor is the time between the slew thresholds.
    pub derate: f64,
}

impl Thresholds {
    pub fn from_header(header: &Header) -> Result<Thresholds> {
        let slew = read::slew_thresholds(header)?;
        let share = |name: &str| -> Result<f64> {
            let v = read::number(header, name)?;
            if !(0.0 < v && v < 100.0) {
                bail!("the Liberty header's {} is outside 0 to 100: {}", name, v);
            }
            Ok(v / 100.0)
        };
        // Liberty's default when the attribute is absent
        let derate = match read::attribute(header, "slew_derate_from_library") {
            Some(_) => read::number(header, "slew_derate_from_library")?,
            None => 1.0,
        };
        if !(derate > 0.0 && derate <= 1.0) {
            bail!(
                "the Liberty header's slew_derate_from_library is outside (0, 1]: {}",
                derate
            );
        }
        Ok(Thresholds {
            input_rise: share("input_threshold_pct_rise")?,
            input_fall: share("input_threshold_pct_fall")?,
            output_rise: share("output_threshold_pct_rise")?,
            output_fall: share("output_threshold_pct_fall")?,
            lower_rise: slew.lower_rise / 100.0,
            upper_rise: slew.upper_rise / 100.0,
            lower_fall: slew.lower_fall / 100.0,
            upper_fall: slew.upper_fall / 100.0,
            derate,
        })
    }

    /// Full 0 to 100 percent time of a straight ramp whose library transition is `slew`.
    pub fn ramp(&self, slew: f64, rising: bool) -> f64 {
        let span = if rising {
            self.upper_rise - self.lower_rise
        } else {
            self.upper_fall - self.lower_fall
        };
        slew * self.derate / span
    }

    /// Time from a ramp's start to its input threshold.
    pub fn to_input_threshold(&self, ramp: f64, rising: bool) -> f64 {
        if rising {
            self.input_rise * ramp
        } else {
            (1.0 - self.input_fall) * ramp
        }
    }

    /// Library transition from the measured time between the slew thresholds.
    pub fn transition(&self, measured: f64) -> f64 {
        measured / self.derate
    }
}


#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::{Cell, CellKind};
    use std::collections::BTreeMap;
    use std::path::Path;

    const SKY130_TT: &str = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";

    #[test]
    fn ramp_meets_the_slew_between_thresholds() {
        let header = read::header(Path::new(SKY130_TT)).unwrap();
        let t = Thresholds::from_header(&header).unwrap();
        assert!((t.ramp(1.5e-9, true) - 2.5e-9).abs() < 1e-21);
        assert!((t.to_input_threshold(2.5e-9, false) - 1.25e-9).abs() < 1e-21);
        let mut derated = header.clone();
        derated.attributes.retain(|(n, _)| n != "slew_derate_from_library");
        derated
            .attributes
            .push(("slew_derate_from_library".into(), "0.5".into()));
        let d = Thresholds::from_header(&derated).unwrap();
        assert!((d.ramp(1.5e-9, true) - 1.25e-9).abs() < 1e-21);
        assert!((d.transition(1e-10) - 2e-10).abs() < 1e-22);
        derated.attributes.retain(|(n, _)| n != "slew_derate_from_library");
        derated
            .attributes
            .push(("slew_derate_from_library".into(), "1.01".into()));
        assert!(Thresholds::from_header(&derated).is_err());
    }


    fn config(cells: &[&str]) -> Config {
        let mut search = BTreeMap::new();
        search.insert(Kit::Sky130, Search { window: 500e-12, centre: -100e-12, observe: 1.5e-9 });
        Config {
            cells: cells
                .iter()
                .map(|n| Cell { kit: Kit::Sky130, name: n.to_string(), kind: CellKind::Flop, ci: false })
                .collect(),
            corners: vec![nominal()],
            search,
        }
    }

    fn nominal() -> Corner {
        Corner { kit: Kit::Sky130, name: "nominal".into(), process: "tt".into(), vdd: 1.8, temp: 25.0 }
    }

    #[test]
    fn one_load_serves_every_listed_cell() {
        let ctx = CornerContext::load(&config(&["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4"]), &nominal(), None).unwrap();
        assert_eq!(ctx.liberty, Path::new(SKY130_TT));
        assert!((ctx.clock_slew("sky130_fd_sc_hd__dfxtp_1").unwrap() - 0.122474e-9).abs() < 1e-14);
        assert!(ctx.clock_slew("sky130_fd_sc_hd__dfrtp_4").is_ok());
        // a cell the list does not name is not parsed
        assert!(ctx.clock_slew("sky130_fd_sc_hd__dfxtp_2").is_err());
        assert!(ctx.models.starts_with(".lib \"") && ctx.models.ends_with("\" tt"));
        assert!(!ctx.model_files.is_empty());
        assert_eq!(ctx.thresholds.derate, 1.0);
    }

    #[test]
    fn ihp_models_load_at_tt_only() {
        let mut corner = Corner { kit: Kit::IhpSg13g2, name: "nominal".into(), process: "tt".into(), vdd: 1.2, temp: 25.0 };
        let models = Paths::of(Kit::IhpSg13g2).models;
        assert_eq!(model_lines(&corner).unwrap(), format!(".lib \"{}\" mos_tt", models.display()));
        corner.process = "ss".into();
        let err = model_lines(&corner).unwrap_err().to_string();
        assert!(err.contains("not wired") && err.contains("process ss"), "{err}");
    }

    #[test]
    fn asap7_models_load_the_compiled_device_then_the_card_at_tt_only() {
        let mut corner = Corner { kit: Kit::Asap7, name: "nominal".into(), process: "tt".into(), vdd: 0.7, temp: 25.0 };
        let paths = Paths::of(Kit::Asap7);
        let lines = model_lines(&corner).unwrap();
        let osdi = paths.osdi.clone().unwrap();
        assert_eq!(lines, format!(".control\npre_osdi {}\n.endc\n.include \"{}\"", osdi.display(), paths.models.display()));
        assert!(model_files(&paths).unwrap().contains(&osdi));
        corner.process = "ss".into();
        let err = model_lines(&corner).unwrap_err().to_string();
        assert!(err.contains("not wired") && err.contains("process ss"), "{err}");
    }

    #[test]
    fn the_asap7_nominal_corner_loads_its_flops_clock_slew_from_the_qn_table() {
        let corner = Corner { kit: Kit::Asap7, name: "nominal".into(), process: "tt".into(), vdd: 0.7, temp: 25.0 };
        let mut c = config(&[]);
        c.cells.push(Cell { kit: Kit::Asap7, name: "DFFHQNx1_ASAP7_75t_R".into(), kind: CellKind::Flop, ci: false });
        c.search.insert(Kit::Asap7, Search { window: 100e-12, centre: -20e-12, observe: 400e-12 });
        let ctx = CornerContext::load(&c, &corner, None).unwrap();
        assert!(ctx.liberty.ends_with("asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"));
        // the middle of the kit's index 5, 10, 20, 40, 80, 160, 320 ps
        assert!((ctx.clock_slew("DFFHQNx1_ASAP7_75t_R").unwrap() - 40e-12).abs() < 1e-20);
        assert_eq!((ctx.thresholds.lower_rise, ctx.thresholds.upper_rise), (0.1, 0.9));
    }

    #[test]
    fn the_ihp_nominal_corner_loads_with_its_start_up_files() {
        let corner = Corner { kit: Kit::IhpSg13g2, name: "nominal".into(), process: "tt".into(), vdd: 1.2, temp: 25.0 };
        let mut c = config(&[]);
        c.cells.push(Cell { kit: Kit::IhpSg13g2, name: "sg13g2_dfrbp_1".into(), kind: CellKind::Flop, ci: false });
        c.search.insert(Kit::IhpSg13g2, Search { window: 500e-12, centre: -100e-12, observe: 1.5e-9 });
        let ctx = CornerContext::load(&c, &corner, None).unwrap();
        assert!(ctx.liberty.ends_with("sg13g2_stdcell_typ_1p20V_25C.lib"));
        assert!(ctx.clock_slew("sg13g2_dfrbp_1").unwrap() > 0.0);
        assert!(ctx.model_files.iter().any(|f| f.ends_with(".spiceinit")));
        assert!(ctx.model_files.iter().any(|f| f.ends_with("psp103.osdi")));
        assert!(ctx.model_files.iter().any(|f| f.ends_with("sg13g2_moslv_mod.lib")));
    }

    #[test]
    fn a_kit_with_no_search_settings_fails() {
        let mut c = config(&["sky130_fd_sc_hd__dfxtp_1"]);
        c.search.clear();
        assert!(CornerContext::load(&c, &nominal(), None).is_err());
    }

    #[test]
    fn a_corner_the_kit_ships_no_liberty_for_fails() {
        let mut corner = nominal();
        corner.vdd = 1.23;
        let err = CornerContext::load(&config(&["sky130_fd_sc_hd__dfxtp_1"]), &corner, None).err().unwrap().to_string();
        assert!(err.contains("ships no Liberty"), "{err}");
    }
}
