use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::error::ErrorKind;
use clap::{Parser, Subcommand};

use doorport_tiler::generator::Generator;
use doorport_tiler::layout::Library;
use doorport_tiler::netlist::Netlist;
use doorport_tiler::output::write_all_atomic;
use doorport_tiler::primitives::guard_ring;
use doorport_tiler::regfile::{self, MAX_WORDS, MIN_WORDS};

const USAGE: &str = "doorport-tiler regfile --words <N> --out <DIR>";

#[derive(Parser)]
#[command(
    name = "doorport-tiler",
    version,
    about = "Draws the SKY130 layout and SPICE views of the register file",
    override_usage = USAGE
)]
struct Cli {
    #[command(subcommand)]
    block: Block,
}

#[derive(Subcommand)]
enum Block {
    /// The register file and the cells it is built from
    Regfile {
        /// Words of 8 bits
        #[arg(long, value_name = "N", value_parser = clap::value_parser!(u64).range(MIN_WORDS as u64..=MAX_WORDS as u64))]
        words: u64,

        /// Folder that gets gds/ and spice/
        #[arg(long, value_name = "DIR")]
        out: PathBuf,
    },
}

/// Every file of the views, built in memory before anything is written.
fn build(words: usize) -> Vec<(PathBuf, Vec<u8>)> {
    let mut library = Library::new("doorport_tiler");
    let mut netlist = Netlist::default();
    let mut gds = Vec::new();
    let mut spice = Vec::new();
    let block = regfile::block::Block::new(words).expect("words checked by the parser");
    let cells = regfile::cells().into_iter().chain(guard_ring::example_cells());
    for cell in cells.chain(std::iter::once(Box::new(block) as Box<dyn Generator>)) {
        let name = cell.name();
        cell.layout(&mut library);
        cell.schematic(&mut netlist);

        let mut bytes = Vec::new();
        library.to_gds(&name).write(&mut bytes).expect("GDS to memory");
        gds.push((Path::new("gds").join(format!("{name}.gds")), bytes));
        spice.push((Path::new("spice").join(format!("{name}.spice")), netlist.to_spice(&name).into_bytes()));
    }
    let lef = doorport_tiler::lef::block_lef(&library, &block.name(), &block.lef_ports()).expect("block LEF");
    let mut files = gds;
    files.extend(spice);
    files.push((Path::new("lef").join(format!("{}.lef", block.name())), lef.into_bytes()));
    files
}

fn write(out: &Path, files: Vec<(PathBuf, Vec<u8>)>) -> Result<(), String> {
    let files: Vec<(PathBuf, Vec<u8>)> = files.into_iter().map(|(path, bytes)| (out.join(path), bytes)).collect();
    write_all_atomic(&files).map_err(|e| format!("cannot write {e}"))
}

/// clap's message up to its first blank line, on one line.
fn one_line(error: &clap::Error) -> String {
    let text = error.render().to_string();
    let head: Vec<&str> = text.lines().take_while(|l| !l.trim().is_empty()).map(str::trim).collect();
    head.join(" ").trim_start_matches("error: ").to_string()
}

fn main() -> ExitCode {
    let cli = match Cli::try_parse() {
        Ok(cli) => cli,
        Err(error) if matches!(error.kind(), ErrorKind::DisplayHelp | ErrorKind::DisplayVersion) => {
            print!("{}", error.render());
            return ExitCode::SUCCESS;
        }
        Err(error) if error.kind() == ErrorKind::DisplayHelpOnMissingArgumentOrSubcommand => {
            eprintln!("doorport-tiler: no block given (usage: {USAGE})");
            return ExitCode::FAILURE;
        }
        Err(error) => {
            eprintln!("doorport-tiler: {}", one_line(&error));
            return ExitCode::FAILURE;
        }
    };

    let Block::Regfile { words, out } = cli.block;
    match write(&out, build(words as usize)) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("doorport-tiler: {message}");
            ExitCode::FAILURE
        }
    }
}
