use std::path::{Path, PathBuf};
use std::process::ExitCode;

use doorport_tiler::layout::Library;
use doorport_tiler::netlist::write_spice;
use doorport_tiler::regfile::{array, bitcell, MAX_WORDS, MIN_WORDS};
use doorport_tiler::write_all_atomic;

const USAGE: &str = "usage: doorport-tiler regfile --words N --out DIR";

struct Options {
    /// Checked now, used once the tiler builds the block; the cells written so far do not depend on it.
    #[allow(dead_code)]
    words: usize,
    out: PathBuf,
}

fn parse(args: &[String]) -> Result<Options, String> {
    let (block, rest) = args.split_first().ok_or(USAGE)?;
    if block != "regfile" {
        return Err(format!("unknown block '{block}' ({USAGE})"));
    }
    let mut words = None;
    let mut out = None;
    let mut rest = rest.iter();
    while let Some(flag) = rest.next() {
        let value = rest.next().ok_or_else(|| format!("{flag} needs a value"))?;
        match flag.as_str() {
            "--words" => {
                let n: usize = value.parse().map_err(|_| format!("--words takes a number, not '{value}'"))?;
                if !(MIN_WORDS..=MAX_WORDS).contains(&n) {
                    return Err(format!("--words {n} is outside {MIN_WORDS} to {MAX_WORDS}"));
                }
                words = Some(n);
            }
            "--out" => out = Some(PathBuf::from(value)),
            _ => return Err(format!("unknown option '{flag}' ({USAGE})")),
        }
    }
    Ok(Options {
        words: words.ok_or(USAGE)?,
        out: out.ok_or(USAGE)?,
    })
}

/// Every file of the block, built in memory before anything is written.
fn build(_options: &Options) -> Vec<(PathBuf, Vec<u8>)> {
    let params = bitcell::Params::default();
    let small = array::ArrayParams {
        rows: 3,
        columns: 3,
        cell: params,
    };
    let mut files = Vec::new();

    let mut lib = Library::new("doorport_tiler");
    lib.add(bitcell::layout(&params));
    let small_name = array::layout(&mut lib, &small);
    for top in [bitcell::NAME, small_name.as_str()] {
        let mut bytes = Vec::new();
        lib.to_gds(top).write(&mut bytes).expect("GDS to memory");
        files.push((PathBuf::from("gds").join(format!("{top}.gds")), bytes));
    }

    let cell = bitcell::schematic(&params);
    let small_schematic = array::schematic(&small);
    files.push((
        PathBuf::from("spice").join(format!("{}.spice", bitcell::NAME)),
        write_spice("regfile_bitcell, written by doorport-tiler", &[&cell]).into_bytes(),
    ));
    files.push((
        PathBuf::from("spice").join(format!("{small_name}.spice")),
        write_spice(&format!("{small_name}, written by doorport-tiler"), &[&cell, &small_schematic]).into_bytes(),
    ));
    files
}

fn write(out: &Path, files: Vec<(PathBuf, Vec<u8>)>) -> Result<(), String> {
    let files: Vec<(PathBuf, Vec<u8>)> = files.into_iter().map(|(path, bytes)| (out.join(path), bytes)).collect();
    write_all_atomic(&files).map_err(|e| format!("cannot write {e}"))
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = parse(&args).and_then(|options| write(&options.out, build(&options)));
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("doorport-tiler: {message}");
            ExitCode::FAILURE
        }
    }
}
