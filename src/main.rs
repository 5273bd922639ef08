// ---------------------------------------------------------------------------
// main.rs : oblique-trace command line
// ---------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::Result;
use clap::{Parser, Subcommand, ValueEnum};

use oblique_trace::characterise::{flow, study};
use oblique_trace::pad::netlist::OutOfBin;
use oblique_trace::{config, ibis, pad, pending, playback, spice};

#[derive(Parser)]
#[command(name = "oblique-trace", version, about = "IBIS models of the sky130 GPIO pad from ngspice")]
struct Cli {
    #[command(subcommand)]
    command: Verb,
}

#[derive(Clone, Copy, ValueEnum)]
enum OutOfBinChoice {
    Substitute,
    Remove,
}

#[derive(Clone, Copy, ValueEnum)]
enum ReadingChoice {
    LessPad,
    Whole,
}

#[derive(Subcommand)]
enum Verb {
    /// Run the corner and mode sweeps and write the .ibs files
    Characterise {
        #[arg(long, default_value = "config/default.toml")]
        config: PathBuf,
        /// Sign-off configuration: its corners, with those of the file it includes
        #[arg(long, default_value = "signoff/gpio.toml")]
        spec: PathBuf,
        #[arg(long, default_value = "config/kit.toml")]
        kit: PathBuf,
        #[arg(long, default_value = "config/package.toml")]
        package: PathBuf,
        /// Playback nets, which no extra waveform fixture may come near
        #[arg(long, default_value = "config/nets.toml")]
        nets: PathBuf,
        /// Worker processes: a count, or all for one a core
        #[arg(long, default_value = "all", value_parser = parse_jobs)]
        jobs: usize,
        /// What the preparation does with a device that fits no model bin
        #[arg(long, value_enum, default_value = "substitute")]
        out_of_bin: OutOfBinChoice,
    },
    /// Extract the kit layout into the netlist that the kit configuration names
    Extract {
        #[arg(long, default_value = "config/kit.toml")]
        kit: PathBuf,
    },
    /// Time one load of the pad and one 12 ns transient at a corner
    Cost {
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long, default_value = "config/ci.toml")]
        config: PathBuf,
        #[arg(long, default_value = "signoff/gpio.toml")]
        spec: PathBuf,
        #[arg(long, default_value = "config/kit.toml")]
        kit: PathBuf,
    },
    /// Parse an .ibs file and apply the rule check
    Check { file: PathBuf },
    /// Play written files back against the transistor pad at one corner
    Verify {
        #[arg(long)]
        corner: String,
        /// A written file; repeat for each, and every file whose [Source] names the corner is played back
        #[arg(long, required = true)]
        ibs: Vec<PathBuf>,
        /// Sign-off configuration whose corners, with those of the file it includes, are played back
        #[arg(long, default_value = "signoff/gpio.toml")]
        spec: PathBuf,
        #[arg(long, default_value = "config/kit.toml")]
        kit: PathBuf,
        #[arg(long, default_value = "config/package.toml")]
        package: PathBuf,
        #[arg(long, default_value = "config/nets.toml")]
        nets: PathBuf,
        /// Nets to play back: ci, all, or a comma-separated list
        #[arg(long, default_value = "ci")]
        net_choice: String,
        /// Worker processes: a count, or all for one a core
        #[arg(long, default_value = "all", value_parser = parse_jobs)]
        jobs: usize,
        /// A written file whose output models are ranked on the 50 ohm load line at the corner of its typ column
        #[arg(long)]
        rank: Option<PathBuf>,
    },
    /// Measure C_comp, one edge and one kit point of the transistor pad on a netlist
    Pad {
        #[arg(long)]
        corner: String,
        /// Netlist of the pad; without it, the one signoff hands over in SIGNOFF_NETLIST
        #[arg(long)]
        netlist: Option<PathBuf>,
        #[arg(long, default_value = "config/kit.toml")]
        kit: PathBuf,
        #[arg(long, default_value = "signoff/gpio.toml")]
        spec: PathBuf,
        /// Worker processes: a count, or all for one a core
        #[arg(long, default_value = "1", value_parser = parse_jobs)]
        jobs: usize,
    },
    /// Play written files and the pad into the kit Liberty's loads at one corner
    Kit {
        #[arg(long)]
        corner: String,
        /// A written file; repeat for each, and every file whose [Source] names the corner is played back
        #[arg(long, required = true)]
        ibs: Vec<PathBuf>,
        /// Netlist of the pad; without it, the one signoff hands over in SIGNOFF_NETLIST
        #[arg(long)]
        netlist: Option<PathBuf>,
        #[arg(long, default_value = "config/kit.toml")]
        kit: PathBuf,
        #[arg(long, default_value = "signoff/gpio.toml")]
        spec: PathBuf,
        /// What an index_2 value holds: the external load plus the view's PAD capacitance, or the external load alone
        #[arg(long = "index-2", value_enum, default_value = "less-pad")]
        index_2: ReadingChoice,
        /// Worker processes: a count, or all for one a core
        #[arg(long, default_value = "all", value_parser = parse_jobs)]
        jobs: usize,
    },
    /// Measure the gate timing, legs and stages of gpio_strong at one corner
    Study {
        #[arg(long)]
        corner: String,
        /// Run configuration, whose files must name the corner
        #[arg(long, default_value = "config/ci.toml")]
        config: PathBuf,
        #[arg(long, default_value = "signoff/gpio.toml")]
        spec: PathBuf,
        #[arg(long, default_value = "config/kit.toml")]
        kit: PathBuf,
        /// Worker processes: a count, or all for one a core
        #[arg(long, default_value = "all", value_parser = parse_jobs)]
        jobs: usize,
    },
    /// Fail when the pending list holds an accuracy figure
    Pending {
        #[arg(default_value = "signoff/pending")]
        file: PathBuf,
    },
    /// Run one job file in this process
    Worker { job: PathBuf },
}

fn parse_jobs(text: &str) -> Result<usize, String> {
    match text {
        "all" => Ok(spice::worker::default_workers()),
        _ => match text.parse::<usize>() {
            Ok(count) if count > 0 => Ok(count),
            _ => Err(format!("`{text}` is not a positive count or all")),
        },
    }
}

fn run(cli: Cli) -> Result<()> {
    let root = std::env::current_dir()?;
    match cli.command {
        Verb::Characterise { config, spec, kit, package, nets, jobs, out_of_bin } => {
            let run_label = format!("oblique-trace characterise --config {}", config.display());
            flow::characterise(&flow::Options {
                root,
                config,
                spec,
                kit,
                package,
                nets,
                workers: jobs,
                out_of_bin: match out_of_bin {
                    OutOfBinChoice::Substitute => OutOfBin::Substitute,
                    OutOfBinChoice::Remove => OutOfBin::Remove,
                },
                run_label,
            })?;
            Ok(())
        }
        Verb::Extract { kit } => {
            let kit = config::Kit::read(&kit)?;
            eprintln!("extract: netlist {}", pad::extract::extract(&root, &kit)?.describe());
            Ok(())
        }
        Verb::Cost { corner, config, spec, kit } => {
            let options = flow::Options {
                root,
                config,
                spec,
                package: PathBuf::from("config/package.toml"),
                nets: PathBuf::from("config/nets.toml"),
                kit: kit.clone(),
                workers: 1,
                out_of_bin: OutOfBin::Substitute,
                run_label: String::new(),
            };
            let cost = flow::cost(&options, &corner)?;
            println!(
                "cost {} {corner}: load {:.1} s, 12 ns transient {:.1} s",
                kit.display(),
                cost.load_seconds,
                cost.transient_seconds
            );
            Ok(())
        }
        Verb::Check { file } => ibis::check_file(&file),
        Verb::Verify { corner, ibs, spec, kit, package, nets, net_choice, jobs, rank } => playback::verify::verify(&playback::verify::Options {
            root,
            corner,
            ibs,
            spec,
            kit,
            package,
            nets,
            net_choice,
            workers: jobs,
            rank,
        }),
        Verb::Pad { corner, netlist, kit, spec, jobs } => {
            playback::pad::pad(&playback::pad::Options { root, corner, netlist, kit, spec, workers: jobs })
        }
        Verb::Kit { corner, ibs, netlist, kit, spec, index_2, jobs } => playback::kit_loads::kit(&playback::kit_loads::Options {
            root,
            corner,
            ibs,
            netlist,
            kit,
            spec,
            reading: match index_2 {
                ReadingChoice::LessPad => playback::kit_loads::Reading::LessPad,
                ReadingChoice::Whole => playback::kit_loads::Reading::Whole,
            },
            workers: jobs,
        }),
        Verb::Study { corner, config, spec, kit, jobs } => {
            let run_label = format!("oblique-trace study --corner {corner} --config {}", config.display());
            study::study(
                &flow::Options {
                    root,
                    config,
                    spec,
                    kit,
                    package: PathBuf::from("config/package.toml"),
                    nets: PathBuf::from("config/nets.toml"),
                    workers: jobs,
                    out_of_bin: OutOfBin::Substitute,
                    run_label,
                },
                &corner,
            )
        }
        Verb::Pending { file } => pending::check_file(&file),
        Verb::Worker { job } => spice::worker::run_job_file(&job),
    }
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("oblique-trace: {error:#}");
            ExitCode::FAILURE
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn job_count_is_a_positive_count_or_all() {
        assert_eq!(parse_jobs("2"), Ok(2));
        assert_eq!(parse_jobs("1"), Ok(1));
        assert_eq!(parse_jobs("all"), Ok(spice::worker::default_workers()));
        for bad in ["0", "-1", "two", "", "2.5"] {
            assert!(parse_jobs(bad).is_err(), "{bad}");
        }
    }
}
