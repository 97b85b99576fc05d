mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use common::Scratch;

const BINARY: &str = env!("CARGO_BIN_EXE_doorport-tiler");

const LEAVES: [&str; 30] = [
    "gds/guard_ring_empty.gds",
    "gds/guard_ring_nfet.gds",
    "gds/regfile_address_latch.gds",
    "gds/regfile_bitcell.gds",
    "gds/regfile_bitcell_3x3.gds",
    "gds/regfile_clock_buffer.gds",
    "gds/regfile_data_flop.gds",
    "gds/regfile_late_clock.gds",
    "gds/regfile_precharge.gds",
    "gds/regfile_predecoder.gds",
    "gds/regfile_row_decoder.gds",
    "gds/regfile_rwl_driver.gds",
    "gds/regfile_sense.gds",
    "gds/regfile_write_driver.gds",
    "gds/regfile_wwl_driver.gds",
    "spice/guard_ring_empty.spice",
    "spice/guard_ring_nfet.spice",
    "spice/regfile_address_latch.spice",
    "spice/regfile_bitcell.spice",
    "spice/regfile_bitcell_3x3.spice",
    "spice/regfile_clock_buffer.spice",
    "spice/regfile_data_flop.spice",
    "spice/regfile_late_clock.spice",
    "spice/regfile_precharge.spice",
    "spice/regfile_predecoder.spice",
    "spice/regfile_row_decoder.spice",
    "spice/regfile_rwl_driver.spice",
    "spice/regfile_sense.spice",
    "spice/regfile_write_driver.spice",
    "spice/regfile_wwl_driver.spice",
];

/// Every file of a run: the leaf cells' views and the block's GDS, SPICE and LEF, in the order files_under gives.
fn expected(words: &str) -> Vec<String> {
    let mut all: Vec<String> = LEAVES.iter().map(|name| name.to_string()).collect();
    for (folder, extension) in [("gds", "gds"), ("lef", "lef"), ("spice", "spice")] {
        all.push(format!("{folder}/regfile_{words}x8.{extension}"));
    }
    all.sort();
    all
}

fn run(args: &[&str]) -> Output {
    Command::new(BINARY).args(args).output().expect("binary runs")
}

fn run_into(out: &Path, args: &[&str]) -> Output {
    let out = out.to_str().unwrap();
    let mut all: Vec<&str> = args.to_vec();
    all.extend(["--out", out]);
    run(&all)
}

/// Every file below `folder`, relative to it and sorted.
fn files_under(folder: &Path) -> Vec<PathBuf> {
    fn walk(root: &Path, folder: &Path, out: &mut Vec<PathBuf>) {
        let Ok(entries) = std::fs::read_dir(folder) else {
            return;
        };
        for entry in entries {
            let path = entry.unwrap().path();
            if path.is_dir() {
                walk(root, &path, out);
            } else {
                out.push(path.strip_prefix(root).unwrap().to_path_buf());
            }
        }
    }
    let mut out = Vec::new();
    walk(folder, folder, &mut out);
    out.sort();
    out
}

/// Names in `folder` itself, files and folders, sorted.
fn entries(folder: &Path) -> Vec<String> {
    let mut out: Vec<String> =
        std::fs::read_dir(folder).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
    out.sort();
    out
}

fn names(files: &[PathBuf]) -> Vec<String> {
    files.iter().map(|f| f.to_string_lossy().into_owned()).collect()
}

fn assert_one_line_failure(output: &Output, what: &str) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{what}: exit status {}", output.status);
    assert_eq!(stderr.lines().count(), 1, "{what}: stderr is\n{stderr}");
    assert!(stderr.ends_with('\n') && stderr.trim().len() > 1, "{what}: stderr is {stderr:?}");
    assert!(output.stdout.is_empty(), "{what}: stdout is {:?}", String::from_utf8_lossy(&output.stdout));
}

#[test]
fn writes_gds_and_spice() {
    let scratch = Scratch::new("cli");
    let out = scratch.path().join("build");
    let output = run_into(&out, &["regfile", "--words", "8"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(output.stderr.is_empty(), "{}", String::from_utf8_lossy(&output.stderr));

    assert_eq!(names(&files_under(&out)), expected("8"));
    for name in expected("8") {
        let bytes = std::fs::read(out.join(&name)).unwrap();
        assert!(!bytes.is_empty(), "{name} is empty");
    }
    let spice = std::fs::read_to_string(out.join("spice/regfile_bitcell.spice")).unwrap();
    assert!(spice.starts_with("* "), "SPICE title line missing");
    assert!(spice.contains(".subckt regfile_bitcell WBL WBLB RBL WWL RWL VDD VSS\n"));
}

#[test]
fn bad_arguments_fail_with_one_line_and_write_nothing() {
    let cases: [(&str, &[&str], &str); 11] = [
        ("too few words", &["regfile", "--words", "3", "--out", "OUT"], "3 is not in 4..=16"),
        ("too many words", &["regfile", "--words", "17", "--out", "OUT"], "17 is not in 4..=16"),
        ("words not a number", &["regfile", "--words", "eight", "--out", "OUT"], "invalid value 'eight'"),
        ("words with no value", &["regfile", "--out", "OUT", "--words"], "a value is required for '--words <N>'"),
        (
            "words twice",
            &["regfile", "--words", "8", "--words", "9", "--out", "OUT"],
            "'--words <N>' cannot be used multiple times",
        ),
        (
            "out twice",
            &["regfile", "--words", "8", "--out", "OUT", "--out", "OUT"],
            "'--out <DIR>' cannot be used multiple times",
        ),
        ("unknown block", &["rom", "--words", "8", "--out", "OUT"], "unrecognized subcommand 'rom'"),
        (
            "unknown option",
            &["regfile", "--words", "8", "--colour", "blue", "--out", "OUT"],
            "unexpected argument '--colour'",
        ),
        ("no out folder", &["regfile", "--words", "8"], "not provided: --out <DIR>"),
        ("no words", &["regfile", "--out", "OUT"], "not provided: --words <N>"),
        ("no block", &[], "no block given"),
    ];
    for (what, args, reason) in cases {
        let scratch = Scratch::new("cli");
        let out = scratch.path().join("build");
        std::fs::create_dir(&out).unwrap();

        let folder = out.to_str().unwrap();
        let args: Vec<&str> = args.iter().map(|&a| if a == "OUT" { folder } else { a }).collect();
        let output = run(&args);

        assert_one_line_failure(&output, what);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(stderr.starts_with("doorport-tiler: "), "{what}: stderr is {stderr}");
        assert!(stderr.contains(reason), "{what}: stderr is {stderr}");
        assert_eq!(std::fs::read_dir(&out).unwrap().count(), 0, "{what}: something was created");
    }
}

#[test]
fn help_and_version_exit_zero() {
    for flag in ["--help", "-h"] {
        let output = run(&[flag]);
        assert!(output.status.success(), "{flag}: exit status {}", output.status);
        assert!(output.stderr.is_empty(), "{flag}: {}", String::from_utf8_lossy(&output.stderr));
        let stdout = String::from_utf8_lossy(&output.stdout);
        assert!(stdout.contains("Usage: doorport-tiler regfile --words <N> --out <DIR>\n"), "{stdout}");
    }

    let output = run(&["regfile", "--help"]);
    assert!(output.status.success());
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(stdout.contains("--words <N>") && stdout.contains("--out <DIR>"), "{stdout}");

    let output = run(&["--version"]);
    assert!(output.status.success());
    assert_eq!(String::from_utf8_lossy(&output.stdout), format!("doorport-tiler {}\n", env!("CARGO_PKG_VERSION")));
}

#[test]
fn readme_gives_the_usage_that_help_prints() {
    let output = run(&["--help"]);
    let stdout = String::from_utf8_lossy(&output.stdout);
    let usage = stdout.lines().find_map(|l| l.strip_prefix("Usage: ")).expect("--help prints a usage line");
    let readme = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("README.md")).unwrap();
    assert!(readme.contains(&format!("`{usage}`")), "README.md does not give `{usage}`");
}

#[test]
fn both_ends_of_the_words_range_build() {
    for words in ["4", "16"] {
        let scratch = Scratch::new("cli");
        let out = scratch.path().join("build");
        let output = run_into(&out, &["regfile", "--words", words]);
        assert!(output.status.success(), "{words}: {}", String::from_utf8_lossy(&output.stderr));
        assert_eq!(names(&files_under(&out)), expected(words));
    }
}

#[test]
fn unwritable_folder_fails_with_one_line() {
    let scratch = Scratch::new("cli");
    let blocker = scratch.path().join("file");
    std::fs::write(&blocker, "in the way\n").unwrap();

    // a folder below a regular file cannot be made, even by root
    let output = run_into(&blocker.join("sub"), &["regfile", "--words", "8"]);
    assert_one_line_failure(&output, "folder under a file");
    assert_eq!(entries(scratch.path()), ["file"]);
    assert_eq!(std::fs::read_to_string(&blocker).unwrap(), "in the way\n");
}

/// Runs the front end under a file size limit in KiB. SIGXFSZ is ignored so that
/// the write returns EFBIG instead of killing the process.
fn run_with_file_limit(out: &Path, kib: u32) -> Output {
    let script = format!("trap '' XFSZ; ulimit -f {kib}; exec \"$0\" regfile --words 8 --out \"$1\"");
    Command::new("bash").args(["-c", &script, BINARY, out.to_str().unwrap()]).output().expect("bash runs")
}

#[test]
fn failed_write_leaves_no_partial_file() {
    let scratch = Scratch::new("cli");
    let out = scratch.path().join("build");

    // 2 KiB stops the first GDS part way
    let output = run_with_file_limit(&out, 2);
    assert_one_line_failure(&output, "write over the size limit");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains("regfile_bitcell.gds"), "{stderr}");
    assert!(!out.exists(), "{} was left behind", out.display());
    assert!(entries(scratch.path()).is_empty());
}

#[test]
fn a_later_failed_write_keeps_none_of_the_earlier_files() {
    let scratch = Scratch::new("cli");
    let out = scratch.path().join("build");

    // 10 KiB lets the bitcell's GDS through and stops the 3x3 array's
    let output = run_with_file_limit(&out, 10);
    assert_one_line_failure(&output, "second file over the size limit");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains("regfile_bitcell_3x3.gds"), "{stderr}");
    assert!(!out.exists(), "{} was left behind", out.display());
}

#[test]
fn a_failed_write_keeps_a_folder_that_was_there() {
    let scratch = Scratch::new("cli");
    let out = scratch.path().join("build");
    std::fs::create_dir(&out).unwrap();
    std::fs::write(out.join("notes.txt"), "kept\n").unwrap();

    let output = run_with_file_limit(&out, 2);
    assert_one_line_failure(&output, "write over the size limit");
    assert_eq!(entries(&out), ["notes.txt"]);
}

#[test]
fn two_runs_give_the_same_bytes() {
    let scratch = Scratch::new("cli");
    let first = scratch.path().join("first");
    let second = scratch.path().join("second");
    for out in [&first, &second] {
        let output = run_into(out, &["regfile", "--words", "8"]);
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    }

    let files = files_under(&first);
    assert_eq!(names(&files), expected("8"));
    assert_eq!(files_under(&second), files);
    for file in &files {
        let a = std::fs::read(first.join(file)).unwrap();
        let b = std::fs::read(second.join(file)).unwrap();
        assert!(a == b, "{} differs between runs", file.display());
    }
}
