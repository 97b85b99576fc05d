#!/usr/bin/env python3
"""Writes readpath_ss_hot.txt and readpath_ss_hot.figures from a run folder of the read_path bench.

Usage: python3 tests/cases/readpath/cut.py RUN_FOLDER COMMAND
The waveforms keep bit 0 over the whole run, with voltages to 0.1 mV; bit 0 is read every way there. The figures are those the
post script printed for the whole run, after a first line that names the command of that run.
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
KEEP = ["time", "v(clk)", "v(ck)", "v(rwl0)", "v(rwl1)", "v(rbl0)", "v(so0)", "v(xsense0.latch)", "v(rdata0)"]


def main():
    folder, command = Path(sys.argv[1]), sys.argv[2]
    lines = (folder / "readpath.txt").read_text().split("\n")
    names = lines[0].split()
    columns = [names.index(name) for name in KEEP]
    out = [" ".join(KEEP)]
    for line in lines[1:]:
        words = line.split()
        if not words:
            continue
        values = [float(words[index]) for index in columns]
        out.append(" ".join([f"{values[0]:.7e}"] + [f"{value:.4f}" for value in values[1:]]))
    (HERE / "readpath_ss_hot.txt").write_text("\n".join(out) + "\n")

    figures = [line for line in (folder / "post.log").read_text().split("\n") if " = " in line]
    header = f"# {command}, all 8 bits; the .txt beside it keeps bit 0 (cut.py)"
    (HERE / "readpath_ss_hot.figures").write_text("\n".join([header] + figures) + "\n")


if __name__ == "__main__":
    main()
