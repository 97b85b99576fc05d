#!/usr/bin/env python3
"""Read access and bitline time of the 8x8 block from the waveforms of tb/regfile/read.sp."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "readpath"))
from readpath import WaveError, Waves, clock_edges, level_at, post_arguments, print_figures, supply  # noqa: E402

WORDS = range(8)
BITS = range(8)

# stored by read.sp before the first edge
PRESET = {word: 0x55 if word % 2 == 0 else 0xAA for word in WORDS}

# Word read in each cycle. Cycle 0 only sets RDATA. Cycles 1 to 16 read each word twice as preset, first after
# the other data and then after itself; by then the write port has put the inverse into every word read, and
# cycles 17 to 32 read each word twice more, after itself and after the other data.
READS = [7] + [word for word in WORDS for _ in range(2)] + [0] + [word for word in WORDS[1:] for _ in range(2)] + [0]

# RDATA is taken this long before the next rising edge of CLK
AHEAD = 50e-12


def writes():
    """Word and data that the write port writes in each cycle: always four words away from the read, with the
    inverse of the preset once the word has been read twice."""
    found = []
    for cycle, read in enumerate(READS):
        word = (read + 4) % len(WORDS)
        done = READS[:cycle].count(word) >= 2
        found.append((word, PRESET[word] ^ 0xFF if done else PRESET[word]))
    return found


def expected():
    """Data that each cycle's read returns, from the presets and the writes of the cycles before it."""
    words, found = dict(PRESET), []
    for read, (word, data) in zip(READS, writes()):
        if word == read:
            raise ValueError(f"a cycle writes the word it reads ({word})")
        found.append(words[read])
        words[word] = data
    return found


def coverage():
    """(word, bit, value, value before) of every read after cycle 0."""
    data = expected()
    return {(READS[cycle], bit, data[cycle] >> bit & 1, data[cycle - 1] >> bit & 1)
            for cycle in range(1, len(READS)) for bit in BITS}


def wordline(waves, vdd, cycle, start, stop):
    """Time at which the read word's RWL rises past half VDD, checking that no other RWL does."""
    fired = [(row, at) for row in WORDS
             if (at := waves.crossing(f"v(xblock.rwl{row})", vdd / 2, True, start, stop)) is not None]
    rows = [row for row, _ in fired]
    if rows != [READS[cycle]]:
        named = ", ".join(f"RWL{row}" for row in rows) or "none"
        raise WaveError(f"cycle {cycle}: {named} rise{'s' if len(rows) == 1 else ''}, and the cycle reads word {READS[cycle]}")
    return fired[0][1]


def measure(waves, vdd, cycles=len(READS)):
    """Worst read access and bitline time in seconds, each with the cycle and bit that give it, over the first
    cycles of READS."""
    half = vdd / 2
    edges = clock_edges(waves, vdd)
    if len(edges) != cycles:
        raise WaveError(f"CLK rises {len(edges)} times, and the deck has {cycles} cycles")
    rises = [rise for rise, _ in edges]
    data = expected()

    access, bitline = [], []
    for cycle in range(1, cycles):
        start = rises[cycle]
        stop = rises[cycle + 1] if cycle + 1 < len(rises) else waves.time[-1]
        rwl = wordline(waves, vdd, cycle, start, stop)
        for bit in BITS:
            value, before = data[cycle] >> bit & 1, data[cycle - 1] >> bit & 1
            rdata = f"v(rdata{bit})"
            where = (cycle, READS[cycle], bit, value)

            # RDATA at the end of the cycle
            level = level_at(waves, rdata, stop - AHEAD)
            if (level > half) != bool(value):
                raise WaveError(f"cycle {cycle}: RDATA{bit} is {level:.3f} V reading word {READS[cycle]}, which holds {data[cycle]:#04x}")

            # last crossing of half VDD into the value read; a read of the value already there counts only if RDATA dips
            last = waves.last_crossing(rdata, half, bool(value), start, stop)
            if last is None and value != before:
                raise WaveError(f"cycle {cycle}: RDATA{bit} never {'rises' if value else 'falls'}")
            if last is not None:
                access.append((last - start, where))

            # bitline, where the cell pulls RBL down
            if value:
                so = waves.crossing(f"v(xblock.so{bit})", half, True, rwl, stop)
                if so is None:
                    raise WaveError(f"cycle {cycle}: SO{bit} never rises after RWL{READS[cycle]}")
                bitline.append((so - rwl, where))
    if not access:
        raise WaveError("no RDATA bit crosses half VDD")
    return max(access), max(bitline)


def report(waves, vdd, cycles=len(READS)):
    (access, (cycle, word, bit, value)), (bitline, (cycle_b, word_b, bit_b, _)) = measure(waves, vdd, cycles)
    return [
        f"# slowest read: cycle {cycle}, word {word}, bit {bit}, reading {value}",
        f"# slowest bitline: cycle {cycle_b}, word {word_b}, bit {bit_b}",
        f"access_ns = {access * 1e9:.4f}",
        f"bitline_ps = {bitline * 1e12:.1f}",
    ]


def cycle_count(text):
    count = int(text)
    if not 2 <= count <= len(READS):
        raise argparse.ArgumentTypeError(f"{text} is not from 2 to {len(READS)}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=cycle_count, default=len(READS),
                        help=f"the deck runs the first CYCLES cycles of the read bench (default {len(READS)})")
    args = post_arguments(parser, argv, "read.txt")

    return print_figures("read", lambda: report(Waves(args.file), supply(args.vdd), args.cycles))


if __name__ == "__main__":
    sys.exit(main())
