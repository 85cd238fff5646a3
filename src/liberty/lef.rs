use anyhow::{anyhow, bail, Result};
use std::fs;
use std::path::Path;

/// Width and height in microns of a macro, from its `SIZE w BY h ;` line.
pub fn cell_size(lef_path: &Path, cell: &str) -> Result<(f64, f64)> {
    let bytes = fs::read(lef_path).map_err(|e| anyhow!("{}: cannot read: {}", lef_path.display(), e))?;
    cell_size_text(&String::from_utf8_lossy(&bytes), cell).map_err(|e| anyhow!("{}: {}", lef_path.display(), e))
}

/// Area in square microns of a macro.
pub fn cell_area(lef_path: &Path, cell: &str) -> Result<f64> {
    let (width, height) = cell_size(lef_path, cell)?;
    Ok(width * height)
}

/// Tokens of LEF text; `#` starts a comment outside quotes, and a quoted string is one token.
fn tokens(text: &str) -> Vec<&str> {
    let mut tokens = Vec::new();
    for line in text.lines() {
        let mut rest = line;
        loop {
            rest = rest.trim_start();
            if rest.is_empty() || rest.starts_with('#') {
                break;
            }
            let end = if let Some(inside) = rest.strip_prefix('"') {
                inside.find('"').map(|i| i + 2).unwrap_or(rest.len())
            } else {
                rest.find(char::is_whitespace).unwrap_or(rest.len())
            };
            tokens.push(&rest[..end]);
            rest = &rest[end..];
        }
    }
    tokens
}

fn micron(text: &str, cell: &str) -> Result<f64> {
    text.parse::<f64>()
        .ok()
        .filter(|v| v.is_finite() && *v > 0.0)
        .ok_or_else(|| anyhow!("macro {}: SIZE holds '{}', not a positive number", cell, text))
}

/// `cell_size` on LEF text.
pub fn cell_size_text(text: &str, cell: &str) -> Result<(f64, f64)> {
    let tokens = tokens(text);
    let start = tokens
        .windows(2)
        .position(|pair| pair[0] == "MACRO" && pair[1] == cell)
        .ok_or_else(|| anyhow!("no MACRO {}", cell))?;
    let body = &tokens[start + 2..];
    let end = body
        .windows(2)
        .position(|pair| pair[0] == "END" && pair[1] == cell)
        .ok_or_else(|| anyhow!("MACRO {} has no 'END {}'", cell, cell))?;
    let body = &body[..end];
    let at = body.iter().position(|t| *t == "SIZE").ok_or_else(|| anyhow!("MACRO {} has no SIZE", cell))?;
    match body.get(at..at + 5) {
        Some([_, width, by, height, semicolon]) if *by == "BY" && *semicolon == ";" => {
            Ok((micron(width, cell)?, micron(height, cell)?))
        }
        _ => bail!("MACRO {}: SIZE is not 'SIZE w BY h ;'", cell),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SKY130_LEF: &str = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";

    const TEXT: &str = "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nSITE core\n  SIZE 0.2 BY 1.5 ;\nEND core\n\
MACRO inv_a # comment SIZE 9 BY 9 ;\n  CLASS CORE ;\n  SIZE 1.25 BY 2.5 ;\n  PIN A\n  END A\nEND inv_a\n\
MACRO inv_b\n  CLASS CORE ;\n  PIN A\n  END A\nEND inv_b\n\
MACRO inv_c\n  SIZE 1.0 BY ;\nEND inv_c\n\
MACRO inv_d\n  SIZE 1.0 BY 2.0 ;\n";

    #[test]
    fn dfxtp_size_from_installed_lef() {
        let (width, height) = cell_size(Path::new(SKY130_LEF), "sky130_fd_sc_hd__dfxtp_1").unwrap();
        assert_eq!((width, height), (7.36, 2.72));
        let area = cell_area(Path::new(SKY130_LEF), "sky130_fd_sc_hd__dfxtp_1").unwrap();
        assert!((area - 20.0192).abs() < 1e-9, "{}", area);
    }

    #[test]
    fn asap7_sizes_from_the_flows_lef() {
        let lef = crate::kit::Paths::of(crate::kit::Kit::Asap7).lef;
        assert_eq!(cell_size(&lef, "DFFHQNx1_ASAP7_75t_R").unwrap(), (1.08, 0.27));
        assert!((cell_area(&lef, "INVx1_ASAP7_75t_R").unwrap() - 0.04374).abs() < 1e-12);
    }

    #[test]
    fn missing_macro_fails_naming_the_file() {
        let error = cell_size(Path::new(SKY130_LEF), "sky130_fd_sc_hd__nokit_1").unwrap_err().to_string();
        assert!(error.contains("sky130_fd_sc_hd.lef") && error.contains("no MACRO"), "{}", error);
        assert!(cell_size(Path::new("/nonexistent/cells.lef"), "inv_a").is_err());
    }

    #[test]
    fn size_inside_its_own_macro() {
        assert_eq!(cell_size_text(TEXT, "inv_a").unwrap(), (1.25, 2.5));
        assert!(cell_size_text(TEXT, "inv_b").unwrap_err().to_string().contains("no SIZE"));
        assert!(cell_size_text(TEXT, "inv_c").is_err());
        assert!(cell_size_text(TEXT, "inv_d").unwrap_err().to_string().contains("END inv_d"));
        assert!(cell_size_text(TEXT, "inv").is_err());
        assert!(cell_size_text(TEXT, "core").is_err());
    }
}
