use crate::liberty::group::{parse_library, Group};
use crate::liberty::model::{Header, Table, TimingType};
use crate::liberty::read;
use anyhow::{anyhow, bail, Context, Result};
use std::path::{Path, PathBuf};

fn numbers(text: &str) -> Result<Vec<f64>> {
    text.split(',')
        .map(|w| {
            w.trim()
                .parse::<f64>()
                .ok()
                .filter(|v| v.is_finite())
                .ok_or_else(|| anyhow!("'{}' is not a number", w.trim()))
        })
        .collect()
}

/// The kit's shipped Liberty of a corner: the cells we read indexes from, and its templates.
/// A kit whose cells are spread over several files (asap7's flop and inverter) is read from
/// each; the header is the first file's.
pub struct KitLibrary {
    pub path: PathBuf,
    /// The header attributes we take over, read from the same text.
    pub header: Header,
    files: Vec<KitFile>,
}

/// One shipped Liberty file with its own templates and units.
struct KitFile {
    path: PathBuf,
    library: Group,
    time: f64,
    capacitance: f64,
}

/// Which quantity a kit table index holds.
fn variable_scale(variable: &str, time: f64, capacitance: f64) -> Result<f64> {
    match variable {
        "input_net_transition" | "related_pin_transition" | "constrained_pin_transition" => Ok(time),
        "total_output_net_capacitance" => Ok(capacitance),
        other => bail!("table variable '{}' is not one the tables here use", other),
    }
}

impl KitLibrary {
    pub fn read(path: &Path, cells: &[&str]) -> Result<KitLibrary> {
        KitLibrary::read_all(std::slice::from_ref(&path.to_path_buf()), cells)
    }

    /// Read each file, gzipped or not; a cell held by two of them fails.
    pub fn read_all(paths: &[PathBuf], cells: &[&str]) -> Result<KitLibrary> {
        let mut read: Option<KitLibrary> = None;
        for path in paths {
            let text = read::text(path).with_context(|| format!("cannot read the kit Liberty {}", path.display()))?;
            let mut next = KitLibrary::parse(&text, cells).map_err(|e| anyhow!("{}: {}", path.display(), e))?;
            next.files[0].path = path.clone();
            match &mut read {
                None => {
                    next.path = path.clone();
                    read = Some(next);
                }
                Some(first) => {
                    for cell in cells {
                        let holders: Vec<&KitFile> = first.files.iter().chain(&next.files).filter(|f| f.library.child("cell", cell).is_ok()).collect();
                        if let [a, b, ..] = holders.as_slice() {
                            bail!("cell {} is in both {} and {}", cell, a.path.display(), b.path.display());
                        }
                    }
                    first.files.append(&mut next.files);
                }
            }
        }
        read.ok_or_else(|| anyhow!("no kit Liberty to read"))
    }

    pub fn parse(text: &str, cells: &[&str]) -> Result<KitLibrary> {
        let keep = |kind: &str, args: &[String]| match kind {
            "cell" => args.first().map(|a| cells.contains(&a.as_str())).unwrap_or(false),
            "lu_table_template" => true,
            _ => false,
        };
        let library = parse_library(text, &keep)?;
        let header = read::header_text(text)?;
        Ok(KitLibrary {
            path: PathBuf::new(),
            files: vec![KitFile {
                path: PathBuf::new(),
                library,
                time: read::time_unit_seconds(&header)?,
                capacitance: read::capacitance_unit_farads(&header)?,
            }],
            header,
        })
    }

    /// The file that holds the cell.
    fn file(&self, cell: &str) -> Result<&KitFile> {
        self.files.iter().find(|f| f.library.child("cell", cell).is_ok()).ok_or_else(|| {
            let names: Vec<String> = self.files.iter().map(|f| f.path.display().to_string()).collect();
            anyhow!("no kit Liberty read holds cell {} ({})", cell, names.join(", "))
        })
    }

    /// Does the kit's cell have this pin?
    pub fn has_pin(&self, cell: &str, pin: &str) -> bool {
        self.file(cell).is_ok_and(|f| f.library.child("cell", cell).and_then(|c| c.child("pin", pin)).is_ok())
    }

    fn timing(&self, cell: &str, pin: &str, related: &str, timing_type: TimingType) -> Result<&Group> {
        let pin_group = self.file(cell)?.library.child("cell", cell)?.child("pin", pin)?;
        let found: Vec<&Group> = pin_group
            .children("timing")
            .filter(|t| {
                t.simple("related_pin") == Some(related) && t.simple("timing_type") == Some(timing_type.liberty_name())
            })
            .collect();
        match found.as_slice() {
            [one] => Ok(one),
            [] => bail!(
                "{} pin {} has no {} arc from {}",
                cell,
                pin,
                timing_type.liberty_name(),
                related
            ),
            _ => bail!(
                "{} pin {} has {} {} arcs from {}",
                cell,
                pin,
                found.len(),
                timing_type.liberty_name(),
                related
            ),
        }
    }

    /// A table in seconds and farads; constraint tables come with index_1 the constrained pin's
    /// transition and index_2 the related pin's, whatever order the kit's template has.
    pub fn table(&self, cell: &str, pin: &str, related: &str, timing_type: TimingType, name: &str) -> Result<Table> {
        let where_ = || {
            format!(
                "{} {} {} {} from {}",
                cell,
                pin,
                name,
                timing_type.liberty_name(),
                related
            )
        };
        let group = self
            .timing(cell, pin, related, timing_type)?
            .children(name)
            .next()
            .ok_or_else(|| anyhow!("{}: no such table", where_()))?;
        let template_name = group
            .args
            .first()
            .ok_or_else(|| anyhow!("{}: the table names no template", where_()))?;
        let file = self.file(cell)?;
        let template = file.library.child("lu_table_template", template_name)?;
        let variable_1 = template
            .simple("variable_1")
            .ok_or_else(|| anyhow!("template {} has no variable_1", template_name))?;
        let variable_2 = template
            .simple("variable_2")
            .ok_or_else(|| anyhow!("template {} has no variable_2", template_name))?;
        let index = |key: &str| -> Result<Vec<f64>> {
            let args = group
                .complex(key)
                .or_else(|| template.complex(key))
                .ok_or_else(|| anyhow!("{}: no {}", where_(), key))?;
            numbers(&args.join(",")).map_err(|e| anyhow!("{}: {}: {}", where_(), key, e))
        };
        let index_1: Vec<f64> = index("index_1")?;
        let index_2: Vec<f64> = index("index_2")?;
        let rows = group
            .complex("values")
            .ok_or_else(|| anyhow!("{}: no values", where_()))?;
        let values: Vec<Vec<f64>> = rows
            .iter()
            .map(|r| numbers(r).map(|v| v.into_iter().map(|x| x * file.time).collect()))
            .collect::<Result<_>>()
            .map_err(|e| anyhow!("{}: values: {}", where_(), e))?;
        if values.len() != index_1.len() || values.iter().any(|r| r.len() != index_2.len()) {
            bail!(
                "{}: values do not fit the {} x {} index",
                where_(),
                index_1.len(),
                index_2.len()
            );
        }
        let scale_1 = variable_scale(variable_1, file.time, file.capacitance)?;
        let scale_2 = variable_scale(variable_2, file.time, file.capacitance)?;
        let table = Table {
            index_1: index_1.iter().map(|v| v * scale_1).collect(),
            index_2: index_2.iter().map(|v| v * scale_2).collect(),
            values,
        };
        match (variable_1, variable_2) {
            ("related_pin_transition", "constrained_pin_transition") => Ok(transpose(&table)),
            _ => Ok(table),
        }
    }
}

pub fn transpose(table: &Table) -> Table {
    Table {
        index_1: table.index_2.clone(),
        index_2: table.index_1.clone(),
        values: (0..table.index_2.len())
            .map(|j| table.values.iter().map(|r| r[j]).collect())
            .collect(),
    }
}


#[cfg(test)]
mod tests {
    use super::*;

    const SKY130_TT: &str = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";


    #[test]
    fn kit_indexes_of_the_flop() {
        let kit = KitLibrary::read(Path::new(SKY130_TT), &["sky130_fd_sc_hd__dfxtp_1"]).unwrap();
        let d = kit
            .table(
                "sky130_fd_sc_hd__dfxtp_1",
                "Q",
                "CLK",
                TimingType::RisingEdge,
                "cell_rise",
            )
            .unwrap();
        assert_eq!(d.index_1.len(), 7);
        assert_eq!(d.index_2.len(), 7);
        assert!((d.index_1[0] - 0.01e-9).abs() < 1e-24 && (d.index_1[6] - 1.5e-9).abs() < 1e-21);
        assert!((d.index_2[0] - 0.0005e-12).abs() < 1e-27 && (d.index_2[6] - 0.162058e-12).abs() < 1e-21);
        let s = kit
            .table(
                "sky130_fd_sc_hd__dfxtp_1",
                "D",
                "CLK",
                TimingType::SetupRising,
                "rise_constraint",
            )
            .unwrap();
        assert_eq!(s.index_1.len(), 3);
        assert!((s.index_2[1] - 0.5e-9).abs() < 1e-21);
        assert!(kit
            .table(
                "sky130_fd_sc_hd__dfxtp_1",
                "Q",
                "D",
                TimingType::RisingEdge,
                "cell_rise"
            )
            .is_err());
        assert!(kit
            .table(
                "sky130_fd_sc_hd__inv_1",
                "Y",
                "A",
                TimingType::Combinational,
                "cell_rise"
            )
            .is_err());
    }

    #[test]
    fn the_asap7_inverter_is_read_from_the_gzipped_invbuf_file() {
        let paths = crate::kit::Paths::of(crate::kit::Kit::Asap7);
        let files = paths.table_liberties("tt", 0.7, 25.0).unwrap();
        assert_eq!(files.len(), 2);
        assert!(files[1].to_string_lossy().ends_with("asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"), "{files:?}");
        let cells = ["DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"];
        let kit = KitLibrary::read_all(&files, &cells).unwrap();
        assert_eq!(kit.path, files[0]);
        let inverter = kit.table("INVx1_ASAP7_75t_R", "Y", "A", TimingType::Combinational, "cell_rise").unwrap();
        assert_eq!(inverter.index_1.len(), 7);
        assert!((inverter.index_1[0] - 5e-12).abs() < 1e-24 && (inverter.index_2[6] - 46.08e-15).abs() < 1e-27);
        let flop = kit.table("DFFHQNx1_ASAP7_75t_R", "QN", "CLK", TimingType::RisingEdge, "cell_rise").unwrap();
        assert!((flop.index_1[3] - 40e-12).abs() < 1e-24);
        assert!(kit.has_pin("INVx1_ASAP7_75t_R", "A") && kit.has_pin("DFFHQNx1_ASAP7_75t_R", "QN"));
        assert!(!kit.has_pin("DFFHQNx1_ASAP7_75t_R", "Q") && !kit.has_pin("nokit_cell", "A"));
        let err = kit.table("nokit_cell", "Y", "A", TimingType::Combinational, "cell_rise").unwrap_err().to_string();
        assert!(err.contains("no kit Liberty read holds cell nokit_cell"), "{err}");
        // the flop alone is not in the INVBUF file, nor the inverter in the SEQ file
        assert!(KitLibrary::read_all(&files[..1], &cells).unwrap().table("INVx1_ASAP7_75t_R", "Y", "A", TimingType::Combinational, "cell_rise").is_err());
    }

    #[test]
    fn a_cell_in_two_kit_files_or_a_missing_file_fails() {
        let folder = tempfile::tempdir().unwrap();
        let (a, b) = (folder.path().join("a.lib"), folder.path().join("b.lib"));
        std::fs::write(&a, SMALL).unwrap();
        std::fs::write(&b, SMALL).unwrap();
        let err = KitLibrary::read_all(&[a.clone(), b.clone()], &["ff"]).err().unwrap().to_string();
        assert!(err.contains("cell ff is in both") && err.contains("a.lib") && err.contains("b.lib"), "{err}");
        let other = SMALL.replace("cell (ff)", "cell (other)");
        std::fs::write(&b, other).unwrap();
        let both = KitLibrary::read_all(&[a.clone(), b.clone()], &["ff", "other"]).unwrap();
        assert!(both.has_pin("ff", "D") && both.has_pin("other", "D"));
        let err = KitLibrary::read_all(&[a, folder.path().join("gone.lib.gz")], &["ff"]).err().unwrap();
        assert!(format!("{err:#}").contains("gone.lib.gz"), "{err:#}");
        assert!(KitLibrary::read_all(&[], &["ff"]).is_err());
    }

    const SMALL: &str = r#"library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
  lu_table_template (vio) { variable_1 : related_pin_transition; variable_2 : constrained_pin_transition;
    index_1 ("1, 2"); index_2 ("1, 2"); }
  /* a comment { with a brace */
  cell (ff) {
    pin (D) { direction : input;
      timing () { related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (vio) { index_1 ("0.1, 0.2, 0.4"); index_2 ("0.01, 0.5");
          values ("1, 2", \
                  "3, 4", "5, 6"); }
      }
    }
  }
}
"#;

    #[test]
    fn constraint_tables_come_data_first() {
        let kit = KitLibrary::parse(SMALL, &["ff"]).unwrap();
        let t = kit
            .table("ff", "D", "CLK", TimingType::SetupRising, "rise_constraint")
            .unwrap();
        // the kit's index_1 is the clock's: ours is the data's
        assert_eq!(t.index_1.len(), 2);
        assert!((t.index_1[1] - 0.5e-9).abs() < 1e-21);
        assert!((t.index_2[2] - 0.4e-9).abs() < 1e-21);
        assert!((t.values[1][0] - 2e-9).abs() < 1e-21);
        assert!((t.values[0][2] - 5e-9).abs() < 1e-21);
    }

    #[test]
    fn garbled_kit_liberty_fails() {
        assert!(KitLibrary::parse(&SMALL.replace("\"5, 6\"); }", "\"5, 6\");"), &["ff"]).is_err());
        let bad = KitLibrary::parse(&SMALL.replace("\"3, 4\"", "\"3, x\""), &["ff"]).unwrap();
        assert!(bad
            .table("ff", "D", "CLK", TimingType::SetupRising, "rise_constraint")
            .is_err());
        let short = KitLibrary::parse(&SMALL.replace(", \"5, 6\"", ""), &["ff"]).unwrap();
        assert!(short
            .table("ff", "D", "CLK", TimingType::SetupRising, "rise_constraint")
            .is_err());
        let untemplated = KitLibrary::parse(
            &SMALL.replace("lu_table_template (vio)", "lu_table_template (other)"),
            &["ff"],
        )
        .unwrap();
        assert!(untemplated
            .table("ff", "D", "CLK", TimingType::SetupRising, "rise_constraint")
            .is_err());
        assert!(KitLibrary::parse(&SMALL.replace("/* a comment", "/* a comment never closed"), &["ff"]).is_ok());
        assert!(KitLibrary::parse(&SMALL.replace("*/", ""), &["ff"]).is_err());
    }

}
