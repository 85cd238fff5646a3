use crate::config::{self, CellKind, Config, Selection};
use crate::corner::CornerContext;
use crate::kit::Kit;
use crate::points::Edge;
use crate::prove::Proof;
use anyhow::{anyhow, bail, Result};
use clap::{Parser, Subcommand, ValueEnum};

#[derive(Parser)]
#[command(name = "hungflop", version, about = "Metastability constants of flip-flops and latches, measured with ngspice")]
pub struct Cli {
    #[command(subcommand)]
    pub command: Command,
}

#[derive(Subcommand)]
pub enum Command {
    /// Characterize the chosen cells and corners and write their Liberty files.
    Run {
        #[command(flatten)]
        selection: Selection,
        /// ngspice sessions side by side (default: one per core).
        #[arg(long, value_parser = parse_jobs)]
        jobs: Option<usize>,
        /// Take every result from the cache and simulate nothing; a cell or corner whose runs
        /// are not all cached fails.
        #[arg(long)]
        cached: bool,
    },
    /// Check the measured model against its bounds (all proofs, or one).
    Prove {
        #[arg(value_enum)]
        proof: Option<Proof>,
        #[command(flatten)]
        selection: Selection,
    },
    /// MTBF of the two-stage synchronizer of each chosen flip-flop or latch at each chosen corner:
    /// tau and T_w from the written Liberty, t from OpenSTA on the synchronizer Yosys maps onto it.
    Mtbf {
        #[command(flatten)]
        selection: Selection,
        /// Clock rate f_c (1GHz, 250MHz, 1e9).
        #[arg(long, value_parser = crate::mtbf::parse_frequency)]
        clock: f64,
        /// Data transitions per second f_d (1e8); a data input toggling at f has f_d = 2f.
        #[arg(long = "data-rate", value_parser = crate::mtbf::parse_rate)]
        data_rate: f64,
        /// Independent synchronizers N; together they fail N times as often.
        #[arg(long, default_value_t = 1, value_parser = clap::value_parser!(u64).range(1..))]
        synchronizers: u64,
        /// Required MTBF of the N synchronizers together (10y, 36s, 5h).
        #[arg(long, value_parser = crate::mtbf::parse_duration)]
        required: f64,
    },
    /// Extract the sky130 cells of the list from the kit's Magic views.
    Extract {
        /// Folder to write the netlists to.
        #[arg(long, default_value = "netlists/sky130")]
        out: std::path::PathBuf,
    },
    /// Print the rendered metastability search deck of one flip-flop or latch, corner and data
    /// edge, to rerun by hand with `ngspice -b`; a latch's needs the cached runs of its setup tables.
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

pub fn parse_jobs(text: &str) -> std::result::Result<usize, String> {
    match text.parse::<usize>() {
        Ok(0) => Err("0 sessions would run nothing; give 1 or more".into()),
        Ok(n) => Ok(n),
        Err(_) => Err(format!("'{text}' is not a whole number of sessions")),
    }
}

/// The benches built for each kind of cell, for messages that refuse the others.
pub fn benches_built(kind: CellKind) -> &'static str {
    match kind {
        CellKind::Flop => "the metastability search bench and the clock-to-Q, setup, hold and capacitance benches",
        CellKind::Latch => {
            "the metastability search bench, whose normal completions take the setup tables' runs, and the gate-to-Q, data-to-Q, setup, hold and capacitance benches"
        }
        CellKind::Inverter => "the delay and capacitance benches only; an inverter has no metastability bench",
    }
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
            let (cell, corner) = config::select_one(&config, &selection).map_err(|e| anyhow!("deck: {e:#}"))?;
            let (cell, corner) = (&cell, &corner);
            if cell.kind == CellKind::Inverter {
                bail!(
                    "deck prints the metastability search deck of a flip-flop or latch; {} is an inverter, whose benches built are {}",
                    cell.name,
                    benches_built(cell.kind)
                );
            }
            let ctx = CornerContext::load(&config, corner, selection.netlist)?;
            let bench = crate::search::Bench::of(&root, &ctx, cell)?;
            let edges = [match edge {
                EdgeArg::Rise => Edge::Rise,
                EdgeArg::Fall => Edge::Fall,
            }];
            let program = crate::search::search_program(&root, &bench, &edges)?;
            print!("{}", crate::search::prepare(&root, &ctx, cell, &bench, &Edge::BOTH, &program)?.deck);
            Ok(0)
        }
        Command::Run { selection, jobs, cached } => crate::report::run(&root, &selection, jobs, cached),
        Command::Prove { proof, selection } => crate::prove::run(&root, proof, &selection),
        Command::Mtbf { selection, clock, data_rate, synchronizers, required } => {
            crate::report::mtbf(&root, &selection, clock, data_rate, synchronizers, required)
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn jobs_of_zero_are_refused() {
        assert!(parse_jobs("0").unwrap_err().contains("1 or more"));
        assert_eq!(parse_jobs("1").unwrap(), 1);
        assert!(parse_jobs("-1").is_err());
        assert!(parse_jobs("two").is_err());
        assert!(Cli::try_parse_from(["hungflop", "run", "--jobs", "0"]).is_err());
        assert!(Cli::try_parse_from(["hungflop", "run", "--jobs", "2"]).is_ok());
    }

    #[test]
    fn mtbf_arguments_are_checked() {
        let args = |extra: &[&str]| {
            let mut all = vec!["hungflop", "mtbf", "--clock", "1GHz", "--data-rate", "1e8", "--required", "10y"];
            all.extend_from_slice(extra);
            Cli::try_parse_from(all)
        };
        assert!(args(&[]).is_ok());
        assert!(args(&["--synchronizers", "1000"]).is_ok());
        assert!(args(&["--synchronizers", "0"]).is_err());
        assert!(args(&["--clock", "1 furlong"]).is_err());
        assert!(Cli::try_parse_from(["hungflop", "mtbf", "--clock", "1GHz", "--data-rate", "1e8"]).is_err());
        assert!(Cli::try_parse_from(["hungflop", "mtbf", "--clock", "1GHz", "--data-rate", "-1", "--required", "1y"]).is_err());
    }

    #[test]
    fn every_kind_says_which_benches_are_built() {
        assert!(benches_built(CellKind::Latch).contains("metastability search"));
        assert!(benches_built(CellKind::Inverter).contains("no metastability bench"));
        assert!(benches_built(CellKind::Flop).contains("metastability search"));
    }
}
