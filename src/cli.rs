use crate::config::{self, CellKind, Config};
use crate::kit::Kit;
use anyhow::{bail, Result};
use clap::{Parser, Subcommand, ValueEnum};

#[derive(Parser)]
#[command(name = "hungflop", version, about = "Metastability constants of flip-flops and latches, measured with ngspice")]
pub struct Cli {
    #[command(subcommand)]
    pub command: Command,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, ValueEnum)]
pub enum Sample {
    /// The CI sample: cells tagged `ci` in config/cells.txt, at the nominal corner.
    Ci,
    /// Every cell at every corner of its kit.
    All,
}

#[derive(clap::Args, Clone, Debug)]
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
}

#[derive(Subcommand)]
pub enum Command {
    /// Characterize the chosen cells and corners and write their Liberty files.
    Run {
        #[command(flatten)]
        selection: Selection,
        /// ngspice sessions side by side (default: one per core).
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Check the measured model against its bounds (all proofs, or one).
    Prove {
        #[arg(value_enum)]
        proof: Option<Proof>,
        #[command(flatten)]
        selection: Selection,
    },
    /// Extract the sky130 cells of the list from the kit's Magic views.
    Extract {
        /// Folder to write the netlists to.
        #[arg(long, default_value = "netlists/sky130")]
        out: std::path::PathBuf,
    },
    /// Print the rendered metastability search deck of one cell, corner and data edge, to rerun
    /// by hand with `ngspice -b`.
    Deck {
        #[command(flatten)]
        selection: Selection,
        #[arg(long, value_enum, default_value = "rise")]
        edge: EdgeArg,
    },
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, ValueEnum)]
pub enum EdgeArg {
    /// Data rising onto a stored 0.
    Rise,
    /// Data falling onto a stored 1.
    Fall,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, ValueEnum)]
pub enum Proof {
    Unseen,
    Setup,
    Mtbf,
    Path,
}

/// Cells and corners a selection names, in list order; an unknown name is an error.
pub fn select(config: &Config, selection: &Selection) -> Result<Vec<(config::Cell, config::Corner)>> {
    let kit = selection.kit.as_deref().map(Kit::parse).transpose()?;
    let named = selection.kit.is_some() || selection.cell.is_some() || selection.corner.is_some();
    let sample = selection.sample.or(if named { None } else { Some(Sample::Ci) });
    if let Some(name) = &selection.cell {
        if !config.cells.iter().any(|c| &c.name == name && kit.map_or(true, |k| k == c.kit)) {
            bail!("{}: no cell '{}'{}", config::CELLS, name, kit.map(|k| format!(" in kit {k}")).unwrap_or_default());
        }
    }
    if let Some(name) = &selection.corner {
        if !config.corners.iter().any(|c| &c.name == name && kit.map_or(true, |k| k == c.kit)) {
            bail!("{}: no corner '{}'", config::CORNERS, name);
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

pub fn is_sequential(kind: CellKind) -> bool {
    matches!(kind, CellKind::Flop | CellKind::Latch)
}

pub fn main() -> i32 {
    let cli = Cli::parse();
    match dispatch(cli) {
        Ok(code) => code,
        Err(e) => {
            eprintln!("hungflop: error: {e:#}");
            1
        }
    }
}

fn dispatch(cli: Cli) -> Result<i32> {
    let root = config::project_root()?;
    match cli.command {
        Command::Extract { out } => {
            let config = Config::load(&root)?;
            let cells: Vec<String> =
                config.cells.iter().filter(|c| c.kit == Kit::Sky130).map(|c| c.name.clone()).collect();
            for path in crate::extract::extract_all(&root, &root.join(out), &cells)? {
                println!("wrote {}", path.strip_prefix(&root).unwrap_or(&path).display());
            }
            Ok(0)
        }
        Command::Deck { selection, edge } => {
            let config = Config::load(&root)?;
            let chosen = select(&config, &selection)?;
            let [(cell, corner)] = chosen.as_slice() else {
                bail!("deck needs exactly one cell and corner; the selection names {}", chosen.len());
            };
            let bench = crate::run::bench(&config, cell, corner)?;
            let edges = [match edge {
                EdgeArg::Rise => crate::points::Edge::Rise,
                EdgeArg::Fall => crate::points::Edge::Fall,
            }];
            let program = crate::search::search_program(&root, &bench, &edges)?;
            print!("{}", crate::search::prepare(&root, cell, corner, &bench, &program)?.deck);
            Ok(0)
        }
        Command::Run { selection, jobs } => crate::report::run(&root, &selection, jobs),
        Command::Prove { proof, selection } => crate::prove::run(&root, proof, &selection),
    }
}
