#!/usr/bin/env python3
"""Bits read and stored wrong, and the read time of cycle 2, from the waveforms of tb/regfile/smoke.sp."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "readpath"))
from readpath import WaveError, Waves, clock_edges, level_at, post_arguments, print_figures, supply  # noqa: E402

WORDS = range(8)
BITS = range(8)

# inputs of each cycle and the words preset by smoke.sp
CYCLES = [
    {"we": 1, "waddr": 3, "wdata": 0xA5, "raddr": 6},
    {"we": 0, "waddr": 6, "wdata": 0x00, "raddr": 3},
]
STORED = {3: 0x5A, 6: 0x5A}

# a node counts as 1 above nine tenths of VDD and as 0 below a tenth
FULL = 0.9

# RDATA is taken this long before the next rising edge of CLK, ahead of the clock buffer
AHEAD = 50e-12


def words_before(cycle):
    """Each word after the writes of the cycles ahead of the given one."""
    words = {word: STORED.get(word, 0) for word in WORDS}
    for values in CYCLES[:cycle]:
        if values["we"]:
            words[values["waddr"]] = values["wdata"]
    return words


def holds(level, bit, vdd):
    return level >= FULL * vdd if bit else level <= (1 - FULL) * vdd


def cycle_windows(waves, vdd):
    """Start and end of each cycle: its rising edge of CLK, and the next one or the end of the run."""
    edges = clock_edges(waves, vdd)
    if len(edges) != len(CYCLES):
        raise WaveError(f"CLK rises {len(edges)} times, and the deck has {len(CYCLES)} cycles")
    rises = [rise for rise, _ in edges]
    return list(zip(rises, rises[1:] + [waves.time[-1]]))


def read_failures(waves, vdd):
    """RDATA bits at the wrong level at the end of each cycle, as text."""
    found = []
    for cycle, (_, stop) in enumerate(cycle_windows(waves, vdd)):
        word = CYCLES[cycle]["raddr"]
        value = words_before(cycle)[word]
        for bit in BITS:
            level = level_at(waves, f"v(rdata{bit})", stop - AHEAD)
            if not holds(level, value >> bit & 1, vdd):
                found.append(f"cycle {cycle + 1}: RDATA{bit} is {level:.3f} V reading word {word}, which holds {value:#04x}")
    return found


def cell_node(waves, word, bit, node):
    """A bitcell's inner node, under its schematic name or the flat name of an extracted block."""
    name = f"v(xblock.xbit_{word}_{bit}.{node})"
    flat = f"v(xblock.xbit_{word}_{bit}_{node})"
    return waves[flat] if flat in waves.columns and name not in waves.columns else waves[name]


def stored_failures(waves, vdd):
    """Bits whose Q or QB ends at the wrong level, as text, one line a bit."""
    found = []
    for word, value in words_before(len(CYCLES)).items():
        for bit in BITS:
            wanted = value >> bit & 1
            q = cell_node(waves, word, bit, "q")[-1]
            qb = cell_node(waves, word, bit, "qb")[-1]
            if not (holds(q, wanted, vdd) and holds(qb, 1 - wanted, vdd)):
                found.append(f"word {word} bit {bit} ends with Q at {q:.3f} V and QB at {qb:.3f} V and should hold {wanted}")
    return found


def read_time(waves, vdd):
    """From CLK at half VDD to the last crossing of half VDD by any RDATA bit in the last cycle, in seconds."""
    start, stop = cycle_windows(waves, vdd)[-1]
    crossings = [waves.last_crossing(f"v(rdata{bit})", vdd / 2, rising, start, stop) for bit in BITS for rising in (True, False)]
    found = [at for at in crossings if at is not None]
    if not found:
        raise WaveError(f"no RDATA bit crosses half VDD in cycle {len(CYCLES)}")
    return max(found) - start


def report(waves, vdd):
    reads = read_failures(waves, vdd)
    stores = stored_failures(waves, vdd)
    read = read_time(waves, vdd)
    lines = [f"# {line}" for line in reads + stores]
    lines += [
        f"read_ns = {read * 1e9:.4f}",
        f"read_errors = {len(reads)}",
        f"stored_errors = {len(stores)}",
        f"errors = {len(reads) + len(stores)}",
    ]
    return lines


def main(argv=None):
    args = post_arguments(argparse.ArgumentParser(description=__doc__), argv, "smoke.txt")

    return print_figures("smoke", lambda: report(Waves(args.file), supply(args.vdd)))


if __name__ == "__main__":
    sys.exit(main())
