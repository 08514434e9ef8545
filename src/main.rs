use std::path::PathBuf;

use anyhow::Result;
use clap::{Parser, Subcommand};

#[derive(Parser)]
#[command(name = "pirb", about = "Power regression bench for standard cells")]
struct Command {
    #[command(subcommand)]
    action: Action,
}

#[derive(Subcommand)]
enum Action {
    /// One ngspice session, cases on stdin (started by `pirb run`)
    #[command(hide = true)]
    Worker {
        #[arg(long)]
        folder: PathBuf,
    },
}

fn main() -> Result<()> {
    match Command::parse().action {
        Action::Worker { folder } => pirb::worker::serve(&folder),
    }
}
