#!/usr/bin/env python3
"""Shortest CLK high phase after which every RDATA bit holds its word through the following low phase."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from readpath import WORDS, WaveError, Waves, clock_edges  # noqa: E402
from runs import RunError, ngspice, sign_off_deck  # noqa: E402

DECK = Path(__file__).resolve().parent / "read_path.sp"

# rows read by read_path.sp, one per cycle
ROWS = [1, 0, 0, 1, 1]

# RDATA band, a tenth of VDD from either rail
BAND = 0.1


class SearchError(RunError):
    pass


def failures(waves, vdd, rows=ROWS, words=WORDS):
    """Bits that do not hold their word in the low phase after each high phase but the first, as text.

    A bit holds if RDATA reaches its band before CLK rises again and stays in it from then on. It may
    still be on its way at the falling edge, because the latch has closed on the right value by then.
    """
    edges = clock_edges(waves, vdd)
    if len(edges) != len(rows):
        raise WaveError(f"CLK rises {len(edges)} times, and the deck reads {len(rows)} words")
    bits = waves.indices(r"v\(rdata(\d+)\)")
    if not bits:
        raise WaveError(f"{waves.path}: no column v(rdataN)")
    found = []
    for cycle in range(1, len(rows)):
        fall = edges[cycle][1]
        if fall is None:
            raise WaveError(f"cycle {cycle}: CLK never falls")
        stop = edges[cycle + 1][0] if cycle + 1 < len(edges) else waves.time[-1]
        for bit in bits:
            value = words[rows[cycle]] >> bit & 1
            levels = waves.window(f"v(rdata{bit})", fall, stop)
            if not levels:
                raise WaveError(f"cycle {cycle}: no row of RDATA{bit} in the low phase")
            inside = [(level >= (1 - BAND) * vdd) if value else (level <= BAND * vdd) for level in levels]
            if True not in inside:
                worst = max(levels) if value else min(levels)
                found.append(f"cycle {cycle} RDATA{bit} should hold {value} and gets only to {worst:.3f} V")
                continue
            entered = levels[inside.index(True):]
            worst = min(entered) if value else max(entered)
            if not all(inside[inside.index(True):]):
                found.append(f"cycle {cycle} RDATA{bit} should hold {value} and falls back to {worst:.3f} V")
    return found


def deck_text(template, high):
    """The read path deck with its own high time, after the sign-off's header and netlist."""
    text, count = re.subn(r"(?m)^(\.param\s+thigh\s*=\s*)\S+", rf"\g<1>{high:.6g}", template)
    if count != 1:
        raise SearchError(f"{DECK.name}: expected one '.param thigh=' line, found {count}")
    return sign_off_deck(text, DECK.name)


def trial(template, high, folder, vdd):
    """Failures of one run with the given high time in ns."""
    run = folder / f"high_{high:.4f}"
    ngspice(run, deck_text(template, high), f"at {high:.4f} ns high")
    return failures(Waves(run / "readpath.txt"), vdd)


def search(check, low, high, steps):
    """Bisection in a fixed number of steps. check(t) is True when the read holds with t ns high.

    Returns the shortest passing time found and the width of the last interval.
    """
    if not check(high):
        raise SearchError(f"the read fails with {high:g} ns high, the upper end of the search")
    if check(low):
        raise SearchError(f"the read holds with {low:g} ns high, the lower end of the search")
    for _ in range(steps):
        middle = (low + high) / 2
        if check(middle):
            high = middle
        else:
            low = middle
    return high, high - low


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--low", type=float, default=0.3, help="lower end in ns, where the read must fail")
    parser.add_argument("--high", type=float, default=4.0, help="upper end in ns, where the read must hold")
    parser.add_argument("--steps", type=int, default=8, help="bisection steps after the two ends")
    args = parser.parse_args(argv)

    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        print(f"minimum_high: {', '.join(missing)} not set; run it as a sign-off command bench", file=sys.stderr)
        return 1
    if not 0 < args.low < args.high or args.steps < 1:
        parser.error("need 0 < --low < --high and --steps >= 1")

    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    template = DECK.read_text()
    runs = []

    def check(high):
        found = trial(template, high, folder, vdd)
        runs.append((high, found))
        return not found

    try:
        shortest, step = search(check, args.low, args.high, args.steps)
    except (RunError, WaveError) as error:
        print(f"minimum_high: {error}", file=sys.stderr)
        return 1
    for high, found in sorted(runs):
        print(f"# {high:.4f} ns: {'holds' if not found else found[0] + (f' and {len(found) - 1} more' if len(found) > 1 else '')}")
    print(f"min_high_ns = {shortest:.4f}")
    print(f"min_high_step_ns = {step:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
