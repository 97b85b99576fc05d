# doorport-tiler

doorport-tiler is a Rust library that draws SKY130 layout and writes the matching SPICE netlists for a small
set of primitives, and the blocks built from them. The first block is a register file with one write port and
one read port, 8 bits wide and 4 to 16 words deep, which buffers the bits between the cyclic ADC and the cyclic
DAC of a switched-capacitor arithmetic cell. The second is a shared-bias op-amp pair used as a times-two residue
stage. Every circuit runs from 1.2 V on sky130_fd_pr__nfet_01v8_lvt and sky130_fd_pr__pfet_01v8_lvt, drawn
under the ordinary logic rules of the kit.

Each cell has a `schematic()` and a `layout()`, written apart and sharing one parameter struct, so that LVS
compares two real descriptions. GDS and LEF are written with gds21 and lef21 at version `=3.0.0-pre.2`, the
versions served by crates.io here; `Cargo.lock` pins them.

## Commands

| Command | What it does |
| --- | --- |
| `make` | builds the crate and writes every view that exists into `build/` (`build/gds`, `build/spice`, `build/lef`) |
| `make test` | runs the unit and integration tests, the bench scripts' tests, the build, the block's schematic smoke run (`make smoke`) and `signoff run signoff/regfile.toml` |

The front end can also be called alone, as `target/release/doorport-tiler` after the build. Its usage, as
`--help` prints it, is `doorport-tiler regfile --words <N> --out <DIR>`. The words are checked against the
range 4 to 16, and the block of that depth (`regfile_<N>x8`) is written with every leaf cell; `make` builds
8 words, and `make WORDS=16` another depth. A run that fails leaves nothing behind in `DIR`.

`make depths` runs DRC, LVS and the LEF check of the block at every depth from 4 to 16. It is not part of
`make test`.

`make signoff-block` runs the whole sign-off, `signoff/regfile_block.toml`: everything that `make signoff` runs,
and the read bench of the extracted 8x8 block. One read run of the extracted block takes about two hours of one
core, so it is not part of `make test` or CI (`doc/budget.rst`). Its open rows are keyed `regfile-block:` in
`signoff/pending`.

`.ci/run` also runs `cargo fmt --check` (with the settings of `rustfmt.toml`) and
`cargo clippy --all-targets -- -D warnings` ahead of `make test`.

## Sign-off

The project needs the `signoff` command of this machine image, together with ngspice, Magic, Netgen and
KLayout and the sky130A PDK under `$PDK_ROOT`. `signoff run signoff/regfile.toml` judges what was just built
against the locked specification in `signoff/regfile.limits.toml`. Only a run whose last line is
`SIGNOFF PASS` is signed off. CI runs that configuration; `signoff/regfile_block.toml` adds the block's transient
benches, which take hours, and is the whole sign-off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`,
which holds every row of the specification not met yet and every part not built yet, with its reason.

## Status

| Cell | State |
| --- | --- |
| `regfile_bitcell` | 8T bitcell, clean in DRC, LVS and extraction; hold noise margin over 50 mismatch samples in the sign-off |
| `regfile_bitcell_3x3` | the bitcell mirrored in both directions, so that every edge meets a mirrored neighbour; clean in DRC and LVS |
| `regfile_clock_buffer` | CLK to CKB and CK for the read path; clean in DRC, LVS and extraction |
| `regfile_rwl_driver` | NAND of SEL and CK and the RWL driver, at the row pitch; clean in DRC, LVS and extraction |
| `regfile_precharge` | RBL precharge and keeper, at the column pitch; clean in DRC, LVS and extraction |
| `regfile_sense` | sense inverter, output latch and RDATA driver, at the column pitch; clean in DRC, LVS and extraction |
| `regfile_late_clock` | CKL and CKLB, the late clock tap of the address latches; clean in DRC, LVS and extraction |
| `regfile_address_latch` | latch for WE, WADDR and RADDR, open only while CK and CKL are low; clean in DRC, LVS and extraction |
| `regfile_predecoder`, `regfile_row_decoder` | AND3 and AND2 decode gates at the row pitch; clean in DRC, LVS and extraction |
| `regfile_wwl_driver` | NAND of SEL and CK and the WWL driver, at the row pitch; clean in DRC, LVS and extraction |
| `regfile_data_flop`, `regfile_write_driver` | rising-edge WDATA flop and the WBL and WBLB driver, at the column pitch; clean in DRC, LVS and extraction |
| `guard_ring_empty`, `guard_ring_nfet` | the guard ring primitive around an empty box and around one nfet; clean in DRC (the empty ring has no LVS, see `signoff/pending`) |
| `regfile_8x8` | the tiled block with its guard ring, pins and LEF (`views/regfile_8x8.lef`); clean in DRC, LVS, extraction and the LEF check; its read bench (`make signoff-block`) meets the read access, 2.6052 ns at ss and 85 C, with CLK low for 7.5 ns, because the published minimum low time does not hold on the block (Design review, M4); its bitline bench and the three read-stack faults run in CI; its pattern and leakage benches are not built yet, see `signoff/pending` |
| residue stage | not built yet, see `signoff/pending` |

Design notes are in `doc/`: the bitcell (`doc/bitcell.rst`), the register file's operation, clocking rules and
timing figures (`doc/regfile.rst`), the read path and its budget (`doc/read_path.rst`), the write and address
path (`doc/write_path.rst`), the guard ring (`doc/guard_ring.rst`), the residue stage's rules (`doc/residue.rst`),
the run and time budget (`doc/budget.rst`) and the design review table (`doc/design_review.rst`).
