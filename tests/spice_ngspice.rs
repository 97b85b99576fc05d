mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use common::Scratch;
use doorport_tiler::generator::Generator;
use doorport_tiler::netlist::Netlist;
use doorport_tiler::regfile::bitcell::{self, Bitcell};

fn model_library() -> PathBuf {
    let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the folder that holds sky130A");
    let path = Path::new(&root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    assert!(
        path.is_file(),
        "sky130A model library {} is missing (set PDK_ROOT to the folder that holds sky130A)",
        path.display()
    );
    path
}

fn deck(models: &Path, netlist: &Path, q: f64, qb: f64) -> String {
    format!(
        "* regfile_bitcell hold, q={q} qb={qb}
.lib {models} tt
.include {netlist}

x1 wbl wblb rbl wwl rwl vdd vss {cell}
vvdd vdd 0 1.2
vvss vss 0 0
vwbl wbl 0 1.2
vwblb wblb 0 1.2
vrbl rbl 0 1.2
vwwl wwl 0 0
vrwl rwl 0 0

.nodeset v(x1.q)={q} v(x1.qb)={qb}

.control
op
print v(x1.q) v(x1.qb)
.endc
.end
",
        models = models.display(),
        netlist = netlist.display(),
        cell = bitcell::NAME,
    )
}

fn printed(stdout: &str, name: &str) -> f64 {
    let prefix = format!("{name} = ");
    let line = stdout
        .lines()
        .find_map(|l| l.trim().strip_prefix(&prefix))
        .unwrap_or_else(|| panic!("ngspice printed no {name}:\n{stdout}"));
    line.trim().parse().unwrap_or_else(|_| panic!("{name} = {line} is not a number"))
}

/// Runs one deck and returns v(x1.q) and v(x1.qb).
fn operating_point(folder: &Path, deck_name: &str, text: &str) -> (f64, f64) {
    let path = folder.join(deck_name);
    std::fs::write(&path, text).unwrap();
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(&path)
        .current_dir(folder)
        .output()
        .unwrap_or_else(|e| panic!("cannot run ngspice, which must be on PATH: {e}"));
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    let log = format!("{deck_name}\n--- stdout\n{stdout}--- stderr\n{stderr}");

    assert!(output.status.success(), "ngspice failed ({})\n{log}", output.status);
    assert!(
        !stdout.to_lowercase().contains("error") && !stderr.to_lowercase().contains("error"),
        "ngspice reported an error\n{log}"
    );
    (printed(&stdout, "v(x1.q)"), printed(&stdout, "v(x1.qb)"))
}

#[test]
fn bitcell_holds_both_states() {
    let models = model_library();
    let scratch = Scratch::new("spice");
    let netlist = scratch.path().join(format!("{}.spice", bitcell::NAME));
    let mut cells = Netlist::default();
    Bitcell::default().schematic(&mut cells);
    std::fs::write(&netlist, cells.to_spice(bitcell::NAME)).unwrap();

    // one run after the other, each loads the models once
    let (q, qb) = operating_point(scratch.path(), "hold_one.sp", &deck(&models, &netlist, 1.2, 0.0));
    assert!(q > 1.1 && qb < 0.1, "holding a 1 gave q={q} qb={qb}");

    let (q, qb) = operating_point(scratch.path(), "hold_zero.sp", &deck(&models, &netlist, 0.0, 1.2));
    assert!(q < 0.1 && qb > 1.1, "holding a 0 gave q={q} qb={qb}");
}
